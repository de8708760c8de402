# Runs inside Magic. A block is one device of the sizes dict, drawn by the kit's
# generator with straps of our own, in a cell of its own. Its pins are Metal3
# stubs that reach down to its bottom edge; a block in the lower row is placed
# upside down.

namespace eval ::solvind::layout {
    variable bar 500
    variable stub 300
    variable track_space 600
    # GDS layers of each resistor that Magic does not write: EXTBlock 111/0, nSD 7/0.
    variable implants {rhigh {111 7} rppd {111}}
}

# Finger width and length in nm, on the 10 nm grid that a centred finger needs.
proc ::solvind::layout::finger {name device} {
    set w [dict get $device w]
    set l [dict get $device l]
    set ng [dict get $device ng]
    set width [expr {10 * round($w * 100.0 / $ng)}]
    set length [expr {10 * round($l * 100.0)}]
    if {abs($width * $ng / 1000.0 - $w) > 0.005 * $w} {
        ::solvind::fail "device $name: w/ng = [expr {$w / $ng}] um is not on the 10 nm grid closely enough to draw"
    }
    if {abs($length / 1000.0 - $l) > 1e-6} {
        ::solvind::fail "device $name: l = $l um is not on the 10 nm grid"
    }
    # Narrower fingers leave the kit's contacts short of Metal1 area and room for a via.
    if {$width < 500} {
        ::solvind::fail "device $name: fingers of [microns $width] um are under the 0.5 um drawn; use fewer fingers"
    }
    return [list $width $length]
}

# Magic stores a shape as several tiles; join the tiles that touch.
proc ::solvind::layout::joined {rects} {
    set shapes {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set kept {}
        foreach shape $shapes {
            lassign $shape u1 v1 u2 v2
            if {$x1 <= $u2 && $u1 <= $x2 && $y1 <= $v2 && $v1 <= $y2} {
                lassign [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]] x1 y1 x2 y2
            } else {
                lappend kept $shape
            }
        }
        set shapes [concat $kept [list [list $x1 $y1 $x2 $y2]]]
    }
    return $shapes
}

proc ::solvind::layout::centres {rects axis} {
    set found {}
    foreach rect [joined $rects] {
        lassign $rect x1 y1 x2 y2
        lappend found [expr {$axis eq "x" ? ($x1 + $x2) / 2 : ($y1 + $y2) / 2}]
    }
    return [lsort -integer -unique $found]
}

# MOS

# Gate contacts along the bottom only, joined by the kit's Metal1 strap. Drains
# rise on Metal2 to a bar above the fingers, sources fall to a bar below the gate
# strap, and the gate leaves through a via stack at the left end of its strap.
proc ::solvind::layout::mos_block {prefix name device} {
    variable bar
    variable stub
    lassign [finger $name $device] width length
    lassign [dict get $device pins] drain gate source body
    set ng [dict get $device ng]
    set generator [dict get {nmos sg13_lv_nmos pmos sg13_lv_pmos} [dict get $device type]]
    # Vias cover only the end of each column that leads to its bar, so that
    # drain and source Metal2 do not run side by side along the fingers.
    set kit [kit_cell ${prefix}_${name}_device $generator [list \
        w [microns $width] l [microns $length] nf $ng guard 0 topc 0 botc 1 \
        conn_gates 1 viagate 0 viasrc +30 viadrn -30 doports 1]]

    set columns [centres [dict get $kit layers via1] x]
    if {[llength $columns] != $ng + 1} {
        error "device $name: found [llength $columns] source and drain columns, expected [expr {$ng + 1}]"
    }
    set column_top -1000000000
    set column_bottom 1000000000
    foreach rect [concat [dict get $kit layers via1] [dict get $kit layers metal2]] {
        lassign $rect x1 y1 x2 y2
        set column_top [expr {max($column_top, $y2)}]
        set column_bottom [expr {min($column_bottom, $y1)}]
    }
    set gate_y [lindex [centres [dict get $kit layers polycont] y] 0]
    set gate_x [lindex [centres [dict get $kit layers polycont] x] 0]
    set drains {}
    set sources {}
    foreach {d s} $columns {
        lappend drains $d
        if {$s ne ""} {lappend sources $s}
    }
    set left [lindex $columns 0]

    set cell ${prefix}_${name}
    edit $cell
    place ${prefix}_${name}_device 0 0 0 0

    # DRAIN BAR
    set drain_y [expr {$column_top + 250}]
    foreach x $drains {
        rect m2 [expr {$x - 100}] [expr {$column_top - 100}] [expr {$x + 100}] $drain_y
    }
    rect m2 [expr {[lindex $drains 0] - 100}] $drain_y [expr {[lindex $drains end] + 100}] [expr {$drain_y + $bar}]

    # SOURCE BAR
    set source_y [expr {min($column_bottom - 300, $gate_y - 250)}]
    foreach x $sources {
        rect m2 [expr {$x - 100}] $source_y [expr {$x + 100}] [expr {$column_bottom + 100}]
    }
    rect m2 [expr {[lindex $sources 0] - 100}] [expr {$source_y - $bar}] [expr {[lindex $sources end] + 100}] $source_y

    # GATE EXIT
    set gate_via [expr {$left - 560}]
    rect m1 [expr {$gate_via - 160}] [expr {$gate_y - 100}] $gate_x [expr {$gate_y + 100}]
    rect m1 [expr {$gate_via - 160}] [expr {$gate_y - 130}] [expr {$gate_via + 160}] [expr {$gate_y + 130}]
    via_stack m1 m3 $gate_via $gate_y

    # PINS
    # The source leaves beyond the last column, so that its stub keeps clear of
    # the drain stub however short the channel is.
    set bottom [expr {min($source_y - $bar, $gate_y - 200) - 300}]
    set drain_x [lindex $drains end]
    set source_x [expr {[lindex $columns end] + 600}]
    rect m2 [lindex $sources end] [expr {$source_y - $bar}] [expr {$source_x + 150}] $source_y
    set half [expr {$stub / 2}]
    foreach x [list $drain_x $source_x] y [list [expr {$drain_y + $bar / 2}] [expr {$source_y - $bar / 2}]] {
        cut via2 $x $y
        rect m3 [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$y + 200}]
    }
    rect m3 [expr {$gate_via - $half}] $bottom [expr {$gate_via + $half}] $gate_y

    save $cell
    set bbox [cell_bbox $cell]
    return [dict create cell $cell kind mos type [dict get $device type] body $body bbox $bbox edge $bottom \
        pins [list [list $gate $gate_via] [list $drain $drain_x] [list $source $source_x]]]
}

# MIRROR

# The members of the sizes dict's mirror, checked against their devices:
# {gate source body unit_w unit_l members {{name count drain} ...}}, reference first.
proc ::solvind::layout::mirror_plan {sizes} {
    set mirror [dict get $sizes mirror]
    set devices [dict get $sizes devices]
    foreach key {reference unit_w unit_l outputs} {
        if {![dict exists $mirror $key]} {
            ::solvind::fail "mirror: no '$key'"
        }
    }
    set unit_w [dict get $mirror unit_w]
    set unit_l [dict get $mirror unit_l]
    ::solvind::sizes::number $unit_w "mirror: unit_w"
    ::solvind::sizes::number $unit_l "mirror: unit_l"
    set reference [dict get $mirror reference]
    set members {}
    set common ""
    foreach name [concat [list $reference] [dict get $mirror outputs]] {
        if {![dict exists $devices $name]} {
            ::solvind::fail "mirror: $name is not a device"
        }
        set device [dict get $devices $name]
        if {[dict get $device type] ne "nmos"} {
            ::solvind::fail "mirror: $name is [dict get $device type], the mirror is drawn in nmos"
        }
        lassign [dict get $device pins] drain gate source body
        set count [expr {[dict get $device w] / double($unit_w)}]
        if {abs($count - round($count)) > 1e-6 || round($count) < 1} {
            ::solvind::fail "mirror: w of $name ([dict get $device w]) is not a whole number of units of $unit_w"
        }
        set count [expr {int(round($count))}]
        if {[dict get $device ng] != $count} {
            ::solvind::fail "mirror: $name has ng [dict get $device ng] for $count units; each unit is one finger"
        }
        if {abs([dict get $device l] - $unit_l) > 1e-9} {
            ::solvind::fail "mirror: l of $name ([dict get $device l]) is not unit_l ($unit_l)"
        }
        if {$common eq ""} {
            set common [list $gate $source $body]
            if {$drain ne $gate} {
                ::solvind::fail "mirror: reference $name is not diode-connected (drain $drain, gate $gate)"
            }
            if {$source ne $body} {
                ::solvind::fail "mirror: sources ($source) and bodies ($body) differ; the sources are drawn on substrate tap strips"
            }
        } elseif {[list $gate $source $body] ne $common} {
            ::solvind::fail "mirror: $name has gate, source and body [list $gate $source $body], the reference has $common"
        }
        lappend members [list $name $count $drain]
    }
    lassign $common gate source body
    return [dict create gate $gate source $source body $body unit_w $unit_w unit_l $unit_l members $members]
}

# Common-centroid placement in rows by columns. Cells pair off through the centre
# of the array; each member takes whole pairs, so its centroid is the array's.
# A member with an odd count puts its last unit in the centre cell, or, when that
# is taken or absent, in the free cell nearest the centre, paired with another
# member's odd unit. Cells left over are dummies. Returns one list of names per row.
proc ::solvind::layout::centroid {members rows columns pitch_x pitch_y} {
    set centre_r [expr {($rows - 1) / 2.0}]
    set centre_c [expr {($columns - 1) / 2.0}]
    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set mr [expr {$rows - 1 - $r}]
            set mc [expr {$columns - 1 - $c}]
            if {$r * $columns + $c > $mr * $columns + $mc} continue
            set distance [expr {hypot(($r - $centre_r) * $pitch_y, ($c - $centre_c) * $pitch_x)}]
            lappend pairs [list $distance $r $c $mr $mc]
        }
    }
    set pairs [lsort -real -index 0 $pairs]
    for {set r 0} {$r < $rows} {incr r} {
        lappend grid [lrepeat $columns ""]
    }

    set odd {}
    set halves [dict create]
    foreach member $members {
        lassign $member name count
        dict set halves $name [expr {$count / 2}]
        if {$count % 2} {lappend odd $name}
    }

    # ODD UNITS
    set first [lindex $pairs 0]
    if {[lindex $first 1] == [lindex $first 3] && [lindex $first 2] == [lindex $first 4]} {
        set pairs [lrange $pairs 1 end]
        if {[llength $odd]} {
            lset grid [lindex $first 1] [lindex $first 2] [lindex $odd 0]
            set odd [lrange $odd 1 end]
        }
    }
    while {[llength $odd]} {
        lassign [lindex $pairs 0] distance r c mr mc
        set pairs [lrange $pairs 1 end]
        lset grid $r $c [lindex $odd 0]
        lset grid $mr $mc [lindex $odd 1]
        set odd [lrange $odd 2 end]
    }

    # WHOLE PAIRS
    set left $halves
    foreach pair $pairs {
        lassign $pair distance r c mr mc
        set best ""
        set most 0.0
        dict for {name remaining} $left {
            if {$remaining == 0} continue
            set share [expr {double($remaining) / [dict get $halves $name]}]
            if {$share > $most} {
                set most $share
                set best $name
            }
        }
        if {$best eq ""} break
        dict incr left $best -1
        lset grid $r $c $best
        lset grid $mr $mc $best
    }
    return $grid
}

# Units of unit_w by unit_l, one finger each, in rows with a dummy at each end.
# Under each row runs a band of Metal2 tracks, one per drain net and one for the
# source over a substrate tap strip. Trunks on Metal3 at the left join each net's
# tracks and carry it to the pins; the gate strap of every row meets the gate trunk.
proc ::solvind::layout::mirror_block {prefix plan rows} {
    variable stub
    variable track_space
    lassign [finger mirror [dict create w [dict get $plan unit_w] l [dict get $plan unit_l] ng 1]] unit_w unit_l
    set gate [dict get $plan gate]
    set source [dict get $plan source]
    set common [list w [microns $unit_w] l [microns $unit_l] nf 1 guard 0 viasrc 100 viadrn 100 viagate 0 doports 1]
    set unit [kit_cell ${prefix}_unit sg13_lv_nmos [concat $common {topc 0 botc 1}]]
    set dummy [kit_cell ${prefix}_dummy sg13_lv_nmos [concat $common {topc 1 botc 0}]]
    lassign [centres [dict get $unit layers via1] x] drain_x source_x
    set gate_y [lindex [centres [dict get $unit layers polycont] y] 0]
    set dummy_gate_y [lindex [centres [dict get $dummy layers polycont] y] 0]

    # The kit centres a device on its outline, not on its channel, so a dummy with
    # its gate contact on the other side sits lower in its own cell.
    set middle [lindex [centres [dict get $unit layers via1] y] 0]
    set shift [expr {$middle - [lindex [centres [dict get $dummy layers via1] y] 0]}]
    lassign [dict get $unit bbox] ux1 uy1 ux2 uy2
    lassign [dict get $dummy bbox] dx1 dy1 dx2 dy2
    set pitch [expr {max($ux2, $dx2) - min($ux1, $dx1) + 300}]

    set units 0
    foreach member [dict get $plan members] {
        incr units [lindex $member 1]
    }
    set columns [expr {($units + $rows - 1) / $rows}]
    set drains [dict create]
    foreach member [dict get $plan members] {
        dict set drains [lindex $member 0] [lindex $member 2]
    }
    set nets [list $source $gate]
    foreach member [dict get $plan members] {
        if {[lindex $member 2] ni $nets} {lappend nets [lindex $member 2]}
    }

    # TRUNK POSITIONS
    set trunk [dict create]
    set x 450
    foreach net $nets {
        dict set trunk $net $x
        incr x 600
    }
    set first_centre [expr {$x + 300 - min($ux1, $dx1)}]

    # ROWS
    # The row pitch only weighs distances to the centre, so a rough one will do.
    set row_pitch [expr {$uy2 - $uy1 + 2300}]
    set grid [centroid [dict get $plan members] $rows $columns $pitch $row_pitch]
    set cell $prefix
    edit $cell
    set y 300
    set reach [dict create]
    set right [expr {$first_centre + ($columns + 1) * $pitch + $source_x + 200}]
    foreach row $grid {
        set row_nets {}
        foreach name $row {
            if {$name ne ""} {
                set net [dict get $drains $name]
                if {$net ni $row_nets} {lappend row_nets $net}
            }
        }

        # BAND
        set tracks [dict create]
        set strip [expr {$first_centre - $pitch / 2}]
        rect psd $strip [expr {$y + 20}] $right [expr {$y + 380}]
        rect psc [expr {$strip + 100}] [expr {$y + 100}] [expr {$right - 100}] [expr {$y + 300}]
        rect m1 [expr {$strip + 100}] [expr {$y + 50}] [expr {$right - 100}] [expr {$y + 350}]
        for {set x [expr {$strip + 400}]} {$x < $right - 400} {incr x 2000} {
            cut via1 $x [expr {$y + 200}]
        }
        # Drain tracks end at their last unit and keep wide apart: they are the
        # gyrator's signal nodes, and their coupling adds straight to its capacitances.
        set ends [dict create $source $right]
        set centre $first_centre
        foreach name $row {
            incr centre $pitch
            if {$name ne ""} {
                dict set ends [dict get $drains $name] [expr {$centre + $drain_x + 250}]
            }
        }
        dict set tracks $source [list $y [expr {$y + 400}]]
        set y [expr {$y + 400 + $track_space}]
        foreach net $row_nets {
            if {$net eq $source} continue
            dict set tracks $net [list $y [expr {$y + 300}]]
            set y [expr {$y + 300 + $track_space}]
        }
        dict for {net span} $tracks {
            lassign $span y1 y2
            set x1 [expr {[dict get $trunk $net] - 150}]
            rect m2 $x1 $y1 [dict get $ends $net] $y2
            cut via2 [dict get $trunk $net] [expr {($y1 + $y2) / 2}]
            dict set reach $net [expr {$y2 + 100}]
        }

        # UNITS
        set origin [expr {$y + 80 - $uy1}]
        set strap_y [expr {$origin + $gate_y}]
        set last_active $first_centre
        set centre [expr {$first_centre - $pitch}]
        foreach name [concat [list ""] $row [list ""]] {
            incr centre $pitch
            if {$name eq ""} {
                place ${prefix}_dummy 0 0 $centre [expr {$origin + $shift}]
                set drain_net $source
                set tie_x [expr {$centre + $source_x}]
                set tie_y [expr {$origin + $shift + $dummy_gate_y}]
                rect m1 $centre [expr {$tie_y - 100}] [expr {$tie_x + 150}] [expr {$tie_y + 100}]
                rect m1 [expr {$tie_x - 150}] [expr {$origin + $middle}] [expr {$tie_x + 150}] [expr {$tie_y + 100}]
            } else {
                place ${prefix}_unit 0 0 $centre $origin
                set drain_net [dict get $drains $name]
                set last_active $centre
            }
            foreach column [list $drain_x $source_x] net [list $drain_net $source] {
                set column [expr {$centre + $column}]
                set track [lindex [dict get $tracks $net] 0]
                set track_y [expr {$track + ($net eq $source ? 200 : 150)}]
                rect m2 [expr {$column - 100}] [expr {$origin + $middle - 400}] [expr {$column + 100}] [expr {$origin + $middle + 400}]
                cut via2 $column [expr {$origin + $middle}]
                cut via2 $column $track_y
                rect m3 [expr {$column - 150}] [expr {$track_y - 200}] [expr {$column + 150}] [expr {$origin + $middle + 200}]
            }
        }

        # GATE STRAP
        set gate_trunk [dict get $trunk $gate]
        rect m1 [expr {$gate_trunk - 160}] [expr {$strap_y - 100}] [expr {$last_active + $unit_l / 2}] [expr {$strap_y + 100}]
        rect m1 [expr {$gate_trunk - 160}] [expr {$strap_y - 130}] [expr {$gate_trunk + 160}] [expr {$strap_y + 130}]
        via_stack m1 m3 $gate_trunk $strap_y
        set previous [expr {[dict exists $reach $gate] ? [dict get $reach $gate] : 0}]
        dict set reach $gate [expr {max($previous, $strap_y + 200)}]

        set y [expr {$origin + max($uy2, $dy2 + $shift) + 300}]
    }

    # TRUNKS
    dict for {net x} $trunk {
        if {![dict exists $reach $net]} continue
        rect m3 [expr {$x - $stub / 2}] 0 [expr {$x + $stub / 2}] [dict get $reach $net]
    }

    save $cell
    set pins {}
    dict for {net x} $trunk {
        if {[dict exists $reach $net]} {lappend pins [list $net $x]}
    }
    return [dict create cell $cell kind mirror type nmos body [dict get $plan body] \
        bbox [cell_bbox $cell] edge 0 pins $pins grid $grid]
}

# RESISTOR

# Straight segments of the kit's resistor laid on their side, stacked and joined
# end to end on Metal2 into one series string. An odd number of segments puts the
# two ends at opposite sides. The block carries the implant marks that Magic
# leaves out of its GDS.
proc ::solvind::layout::resistor_block {prefix name device segments} {
    variable stub
    variable implants
    set type [dict get $device type]
    lassign [dict get $device pins] first second body
    set width [nm [dict get $device w]]
    set length [nm [dict get $device l]]
    if {$width % 10} {
        ::solvind::fail "device $name: w = [dict get $device w] um is not on the 10 nm grid"
    }
    if {[dict get $device b] != 0} {
        ::solvind::fail "device $name: b = [dict get $device b]; only straight resistors (b 0) are drawn"
    }
    if {$segments % 2 == 0} {
        error "resistor segments must be odd, not $segments"
    }
    set pieces {}
    set left $length
    for {set index $segments} {$index > 0} {incr index -1} {
        set piece [expr {10 * round($left / 10.0 / $index)}]
        lappend pieces $piece
        set left [expr {$left - $piece}]
    }

    set kits [dict create]
    foreach piece [lsort -unique -integer $pieces] {
        set kit_name ${prefix}_${name}_device_$piece
        dict set kits $piece [kit_cell $kit_name $type [list w [microns $width] l [microns $piece] \
            m 1 nx 1 guard 0 bar 0 vias 1 snake 0 doports 1]]
    }

    set cell ${prefix}_${name}_x$segments
    edit $cell
    set y 0
    set ends {}
    set marks {}
    set layers [dict get $implants $type]
    foreach piece $pieces {
        set kit [dict get $kits $piece]
        lassign [dict get $kit bbox] x1 y1 x2 y2
        # Rotated a quarter turn clockwise the kit's (x, y) lands on (y, -x).
        set centre_y [expr {$y + $x2}]
        place ${prefix}_${name}_device_$piece 0 0 0 $centre_y 90
        set heads [centres [dict get $kit layers via1] y]
        lappend ends [list [lindex $heads 0] $centre_y [lindex $heads end]]
        set poly ""
        foreach layer {poly polycont xpolyres ppolyres npolyres} {
            if {![dict exists $kit layers $layer]} continue
            foreach rect [dict get $kit layers $layer] {
                set poly [union_bbox $poly $rect]
            }
        }
        lassign $poly p1 q1 p2 q2
        foreach layer $layers {
            lappend marks [list $layer [expr {$q1 - 180}] [expr {$centre_y - $p2 - 180}] \
                [expr {$q2 + 180}] [expr {$centre_y - $p1 + 180}]]
        }
        set y [expr {$y + $x2 - $x1 + 1200}]
    }

    # SERIES LINKS
    set side 2
    foreach end [lrange $ends 0 end-1] next [lrange $ends 1 end] {
        set x [lindex $end $side]
        rect m2 [expr {$x - 200}] [lindex $end 1] [expr {$x + 200}] [lindex $next 1]
        set side [expr {2 - $side}]
    }

    # PINS
    set start [lindex $ends 0]
    set finish [lindex $ends end]
    set bottom [expr {[lindex [cell_bbox $cell] 1] - 600}]
    set pins {}
    foreach end [list $start $finish] side {0 2} net [list $first $second] {
        set x [lindex $end $side]
        set head_y [lindex $end 1]
        via_stack m2 m3 $x $head_y
        rect m3 [expr {$x - $stub / 2}] $bottom [expr {$x + $stub / 2}] $head_y
        lappend pins [list $net $x]
    }
    save $cell
    # The marks reach past the drawn cell; neighbours keep clear of them too.
    set bbox [cell_bbox $cell]
    foreach mark $marks {
        set bbox [union_bbox $bbox [lrange $mark 1 end]]
    }
    lassign $bbox x1 y1 x2 y2
    set bbox [list [expr {$x1 - 100}] $y1 [expr {$x2 + 100}] [expr {$y2 + 100}]]
    return [dict create cell $cell kind resistor type $type body $body bbox $bbox edge $bottom \
        pins $pins marks $marks]
}

# CAPACITOR

proc ::solvind::layout::capacitor_block {prefix name device} {
    set width [nm [dict get $device w]]
    set length [nm [dict get $device l]]
    if {$width % 10 || $length % 10} {
        ::solvind::fail "device $name: w and l must be on the 10 nm grid"
    }
    set cell ${prefix}_${name}
    set kit [kit_cell $cell cap_cmim [list w [microns $width] l [microns $length] nx 1 ny 1 doports 1]]
    lassign [dict get $device pins] top bottom
    return [dict create cell $cell kind capacitor type mim bbox [dict get $kit bbox] edge [lindex [dict get $kit bbox] 1] \
        mim [list [expr {-$width / 2}] [expr {-$length / 2}] [expr {$width / 2}] [expr {$length / 2}]] \
        top $top bottom $bottom]
}
