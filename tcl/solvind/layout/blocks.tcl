namespace eval ::solvind::layout {
    variable bar 500
    variable stub 300
    variable track_space 600
    # GDS layers of each resistor that Magic does not write: EXTBlock 111/0, nSD 7/0.
    variable implants {rhigh {111 7}}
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

# Gate contacts along the bottom only, joined by the kit's strap. One set of
# source and drain columns rises on Metal2 to a bar above the fingers, the other
# falls to a bar below the gate strap; side names the set that rises (the odd
# columns are the inner, shared ones). The gate leaves at one end of its strap
# on a Metal1 pad. Pins are {role {net layer x1 y1 x2 y2}} with roles top,
# bottom and gate.
proc ::solvind::layout::mos_block {prefix name device side gate_end} {
    variable bar
    lassign [finger $name $device] width length
    lassign [dict get $device pins] drain gate source body
    set ng [dict get $device ng]
    set generator [dict get {nmos sg13_lv_nmos pmos sg13_lv_pmos} [dict get $device type]]
    # Vias cover only the end of each column that leads to its bar, so that
    # the two sets do not run side by side on Metal2 along the fingers.
    set high [expr {$side eq "odd" ? {viasrc -30 viadrn +30} : {viasrc +30 viadrn -30}}]
    set kit [kit_cell ${prefix}_${name}_device $generator [concat [list \
        w [microns $width] l [microns $length] nf $ng guard 0 topc 0 botc 1 \
        conn_gates 1 viagate 0 doports 1] $high]]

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
    set gate_xs [centres [dict get $kit layers polycont] x]
    set even {}
    set odd {}
    foreach {a b} $columns {
        lappend even $a
        if {$b ne ""} {lappend odd $b}
    }
    # The kit's odd columns are its drains.
    if {$side eq "odd"} {
        set rising $odd
        set falling $even
        set top_net $drain
        set bottom_net $source
    } else {
        set rising $even
        set falling $odd
        set top_net $source
        set bottom_net $drain
    }

    set cell ${prefix}_${name}
    edit $cell
    place ${prefix}_${name}_device 0 0 0 0

    # TOP BAR
    set top_y [expr {$column_top + 250}]
    foreach x $rising {
        rect m2 [expr {$x - 100}] [expr {$column_top - 100}] [expr {$x + 100}] $top_y
    }
    set top [list m2 [expr {[lindex $rising 0] - 100}] $top_y [expr {[lindex $rising end] + 100}] [expr {$top_y + $bar}]]
    rect {*}$top

    # BOTTOM BAR
    set bottom_y [expr {min($column_bottom - 300, $gate_y - 250)}]
    foreach x $falling {
        rect m2 [expr {$x - 100}] $bottom_y [expr {$x + 100}] [expr {$column_bottom + 100}]
    }
    set bottom [list m2 [expr {[lindex $falling 0] - 100}] [expr {$bottom_y - $bar}] [expr {[lindex $falling end] + 100}] $bottom_y]
    rect {*}$bottom

    # GATE EXIT
    # With gate_end both, the strap itself carries the gate net across the
    # device, and the right pad is the pin gate_right.
    set pins [dict create top [concat [list $top_net] $top] bottom [concat [list $bottom_net] $bottom]]
    set ends [expr {$gate_end eq "both" ? {left right} : [list $gate_end]}]
    foreach end $ends {
        if {$end eq "left"} {
            set gate_x [expr {[lindex $columns 0] - 560}]
            set strap_x [lindex $gate_xs 0]
            set role gate
        } else {
            set gate_x [expr {[lindex $columns end] + 560}]
            set strap_x [lindex $gate_xs end]
            set role [expr {$gate_end eq "both" ? "gate_right" : "gate"}]
        }
        rect m1 [expr {min($gate_x - 160, $strap_x)}] [expr {$gate_y - 100}] [expr {max($gate_x + 160, $strap_x)}] [expr {$gate_y + 100}]
        rect m1 [expr {$gate_x - 200}] [expr {$gate_y - 200}] [expr {$gate_x + 200}] [expr {$gate_y + 200}]
        dict set pins $role [list $gate m1 [expr {$gate_x - 200}] [expr {$gate_y - 200}] [expr {$gate_x + 200}] [expr {$gate_y + 200}]]
    }

    save $cell
    return [dict create cell $cell type [dict get $device type] body $body bbox [cell_bbox $cell] pins $pins]
}

# ARRAYS

# The members of one array of the sizes dict, checked against their devices and
# their mirror: {type gate rail members {{name count drain} ...}}. Every member
# shares the gate, source and body of the mirror's reference, and its units are
# the mirror's unit, one finger each.
proc ::solvind::layout::array_plan {sizes array} {
    set devices [dict get $sizes devices]
    if {![dict exists $sizes arrays $array]} {
        ::solvind::fail "no array '$array' in the sizes"
    }
    set mirror ""
    dict for {key candidate} [dict get $sizes mirrors] {
        set names [concat [list [dict get $candidate reference]] [dict get $candidate outputs]]
        foreach {name count} [dict get $sizes arrays $array] {
            if {$name in $names} {set mirror $key}
        }
    }
    if {$mirror eq ""} {
        ::solvind::fail "array $array: its members belong to no mirror"
    }
    set plan [dict get $sizes mirrors $mirror]
    foreach key {reference outputs unit_w unit_l} {
        if {![dict exists $plan $key]} {
            ::solvind::fail "mirror $mirror: no '$key'"
        }
    }
    set unit_w [dict get $plan unit_w]
    set unit_l [dict get $plan unit_l]
    ::solvind::sizes::number $unit_w "mirror $mirror: unit_w"
    ::solvind::sizes::number $unit_l "mirror $mirror: unit_l"
    set names [concat [list [dict get $plan reference]] [dict get $plan outputs]]
    lassign [dict get $devices [dict get $plan reference] pins] drain gate source body
    if {$drain ne $gate} {
        ::solvind::fail "mirror $mirror: reference [dict get $plan reference] is not diode-connected"
    }
    if {$source ne $body} {
        ::solvind::fail "mirror $mirror: sources ($source) and bodies ($body) differ; the sources sit on the rail's tap strips"
    }
    set type [dict get $devices [dict get $plan reference] type]
    set members {}
    foreach {name count} [dict get $sizes arrays $array] {
        if {$name ni $names} {
            ::solvind::fail "array $array: $name is not in mirror $mirror"
        }
        if {![string is integer -strict $count] || $count < 1} {
            ::solvind::fail "array $array: $name needs a whole number of units, not '$count'"
        }
        set device [dict get $devices $name]
        if {[dict get $device type] ne $type} {
            ::solvind::fail "array $array: $name is [dict get $device type], the mirror is $type"
        }
        if {abs([dict get $device l] - $unit_l) > 1e-9} {
            ::solvind::fail "array $array: l of $name ([dict get $device l]) is not unit_l ($unit_l)"
        }
        if {[lrange [dict get $device pins] 1 end] ne [list $gate $source $body]} {
            ::solvind::fail "array $array: $name has gate, source and body [lrange [dict get $device pins] 1 end], the reference has [list $gate $source $body]"
        }
        lappend members [list $name $count [lindex [dict get $device pins] 0]]
    }
    return [dict create name $array type $type gate $gate rail $source unit_w $unit_w unit_l $unit_l members $members]
}

# Every mirror unit must sit in exactly one array, and each device's units in
# the arrays must add up to its width.
proc ::solvind::layout::check_arrays {sizes} {
    set devices [dict get $sizes devices]
    set placed [dict create]
    dict for {array members} [dict get $sizes arrays] {
        foreach {name count} $members {
            dict incr placed $name $count
        }
    }
    dict for {key plan} [dict get $sizes mirrors] {
        foreach name [concat [list [dict get $plan reference]] [dict get $plan outputs]] {
            if {![dict exists $devices $name]} {
                ::solvind::fail "mirror $key: $name is not a device"
            }
            set device [dict get $devices $name]
            set units [expr {[dict get $device w] / double([dict get $plan unit_w])}]
            if {abs($units - round($units)) > 1e-6} {
                ::solvind::fail "mirror $key: w of $name ([dict get $device w]) is not a whole number of units"
            }
            set units [expr {int(round($units))}]
            if {[dict get $device ng] != $units} {
                ::solvind::fail "mirror $key: $name has ng [dict get $device ng] for $units units; each unit is one finger"
            }
            set drawn [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
            if {$drawn != $units} {
                ::solvind::fail "mirror $key: the arrays hold $drawn units of $name, its width needs $units"
            }
        }
    }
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

# Slots of one finger or, for a member with an even count when pairs is set,
# of two fingers that share their drain, in rows with a dummy at each end.
# Under each row run Metal2 tracks, the drain nets first and then the rail over
# a tap strip. Trunks on Metal3 at the left join the tracks of each net and
# carry it to the bottom edge, except for the nets in open, whose tracks are
# their pins. Pins are {net {net layer x1 y1 x2 y2}} pairs.
proc ::solvind::layout::array_block {prefix plan rows pairs order open} {
    variable stub
    variable track_space
    set type [dict get $plan type]
    lassign [finger array [dict create w [dict get $plan unit_w] l [dict get $plan unit_l] ng 1]] unit_w unit_l
    set gate [dict get $plan gate]
    set rail [dict get $plan rail]
    set generator [dict get {nmos sg13_lv_nmos pmos sg13_lv_pmos} $type]
    set common [list w [microns $unit_w] l [microns $unit_l] guard 0 viasrc 100 viadrn 100 viagate 0 doports 1]
    set single [kit_cell ${prefix}_single $generator [concat $common {nf 1 topc 0 botc 1}]]
    set double [kit_cell ${prefix}_double $generator [concat $common {nf 2 topc 0 botc 1 conn_gates 1}]]
    set dummy [kit_cell ${prefix}_dummy $generator [concat $common {nf 1 topc 1 botc 0}]]
    set single_columns [centres [dict get $single layers via1] x]
    set double_columns [centres [dict get $double layers via1] x]
    set gate_y [lindex [centres [dict get $single layers polycont] y] 0]
    set dummy_gate_y [lindex [centres [dict get $dummy layers polycont] y] 0]

    # The kit centres a device on its outline, not on its channel, so a dummy with
    # its gate contact on the other side sits lower in its own cell.
    set middle [lindex [centres [dict get $single layers via1] y] 0]
    set shift [expr {$middle - [lindex [centres [dict get $dummy layers via1] y] 0]}]
    set diffusion [expr {$type eq "pmos" ? "pdiff" : "ndiff"}]
    set reach 0
    foreach kit [expr {$pairs ? [list $single $double] : [list $single]}] {
        foreach rect [dict get $kit layers $diffusion] {
            set reach [expr {max($reach, abs([lindex $rect 0]), abs([lindex $rect 2]))}]
        }
    }
    set slot_pitch [expr {2 * $reach + 300}]
    lassign [dict get $single bbox] ux1 uy1 ux2 uy2
    lassign [dict get $dummy bbox] dx1 dy1 dx2 dy2

    # SLOTS
    set slots {}
    set drains [dict create]
    foreach member [dict get $plan members] {
        lassign $member name count drain
        dict set drains $name $drain
        set doubled [expr {$pairs && $count % 2 == 0}]
        dict set kinds $name [expr {$doubled ? "double" : "single"}]
        lappend slots [list $name [expr {$doubled ? $count / 2 : $count}]]
    }
    set total 0
    foreach slot $slots {
        incr total [lindex $slot 1]
    }
    set columns [expr {($total + $rows - 1) / $rows}]
    set nets $order
    foreach member [dict get $plan members] {
        if {[lindex $member 2] ni $nets} {lappend nets [lindex $member 2]}
    }
    if {$gate ni $nets} {lappend nets $gate}
    if {$rail ni $nets} {lappend nets $rail}

    # TRUNK POSITIONS
    set trunk [dict create]
    set x 450
    foreach net [concat [list $rail $gate] $nets] {
        if {$net in $open || [dict exists $trunk $net]} continue
        dict set trunk $net $x
        incr x 600
    }
    set first_centre [expr {$x + $slot_pitch / 2}]

    set row_pitch [expr {$uy2 - $uy1 + 2300}]
    set grid [centroid $slots $rows $columns $slot_pitch $row_pitch]
    set cell $prefix
    edit $cell
    set y 300
    set tops [dict create]
    set spans [dict create]
    set right [expr {$first_centre + ($columns + 1) * $slot_pitch + $reach}]
    set strip [expr {$first_centre - $reach}]
    set well_bottom ""
    foreach row $grid {
        set row_nets {}
        foreach name $row {
            if {$name ne ""} {
                set net [dict get $drains $name]
                if {$net ni $row_nets} {lappend row_nets $net}
            }
        }

        # BAND
        # Drain tracks end at their last slot: they are the gyrator's signal
        # nodes, and every micron of them adds to its capacitances.
        set tracks [dict create]
        set first_x [dict create]
        set last_x [dict create]
        set centre $first_centre
        foreach name $row {
            incr centre $slot_pitch
            if {$name eq ""} continue
            set net [dict get $drains $name]
            if {![dict exists $first_x $net]} {dict set first_x $net $centre}
            dict set last_x $net $centre
        }
        foreach net $nets {
            if {$net ni $row_nets} continue
            dict set tracks $net [list $y [expr {$y + 300}]]
            set y [expr {$y + 300 + $track_space}]
        }
        set rail_y $y
        dict set tracks $rail [list $y [expr {$y + 400}]]
        set tap [expr {$type eq "pmos" ? {nsd nsc} : {psd psc}}]
        rect [lindex $tap 0] $strip [expr {$y + 20}] $right [expr {$y + 380}]
        rect [lindex $tap 1] [expr {$strip + 100}] [expr {$y + 100}] [expr {$right - 100}] [expr {$y + 300}]
        rect m1 [expr {$strip + 100}] [expr {$y + 50}] [expr {$right - 100}] [expr {$y + 350}]
        for {set x [expr {$strip + 400}]} {$x < $right - 400} {incr x 1000} {
            cut via1 $x [expr {$y + 200}]
        }
        if {$well_bottom eq ""} {set well_bottom [expr {$y - 300}]}
        set y [expr {$y + 400 + 300}]
        dict for {net span} $tracks {
            lassign $span y1 y2
            if {$net eq $rail} {
                set x1 [expr {[dict exists $trunk $net] ? [dict get $trunk $net] - 150 : $first_centre - 1850}]
                set x2 $right
            } elseif {$net eq $gate && ![dict exists $trunk $net]} {
                set x1 [expr {$first_centre - 1850}]
                set x2 [expr {[dict get $last_x $net] + $reach}]
            } else {
                set x1 [expr {[dict exists $trunk $net] ? [dict get $trunk $net] - 150 : [dict get $first_x $net] - $reach}]
                set x2 [expr {[dict get $last_x $net] + $reach}]
            }
            rect m2 $x1 $y1 $x2 $y2
            dict lappend spans $net [list m2 $x1 $y1 $x2 $y2]
            if {[dict exists $trunk $net]} {
                cut via2 [dict get $trunk $net] [expr {($y1 + $y2) / 2}]
                dict set tops $net [expr {$y2 + 100}]
            }
        }

        # UNITS
        set origin [expr {$y + 80 - $uy1}]
        set strap_y [expr {$origin + $gate_y}]
        set last_active $first_centre
        set centre [expr {$first_centre - $slot_pitch}]
        foreach name [concat [list ""] $row [list ""]] {
            incr centre $slot_pitch
            if {$name eq ""} {
                place ${prefix}_dummy 0 0 $centre [expr {$origin + $shift}]
                set tie_x [expr {$centre + [lindex $single_columns end]}]
                set tie_y [expr {$origin + $shift + $dummy_gate_y}]
                rect m1 [expr {$centre - 100}] [expr {$tie_y - 100}] [expr {$tie_x + 150}] [expr {$tie_y + 100}]
                rect m1 [expr {$tie_x - 150}] [expr {$origin + $middle}] [expr {$tie_x + 150}] [expr {$tie_y + 100}]
                set links [list [lindex $single_columns 0] $rail [lindex $single_columns end] $rail]
            } elseif {[dict get $kinds $name] eq "double"} {
                place ${prefix}_double 0 0 $centre $origin
                set drain [dict get $drains $name]
                set links [list [lindex $double_columns 0] $rail [lindex $double_columns 1] $drain [lindex $double_columns 2] $rail]
                set last_active $centre
            } else {
                place ${prefix}_single 0 0 $centre $origin
                set links [list [lindex $single_columns 0] $rail [lindex $single_columns 1] [dict get $drains $name]]
                set last_active $centre
            }
            foreach {column net} $links {
                set column [expr {$centre + $column}]
                set track [dict get $tracks $net]
                set track_y [expr {[lindex $track 0] + ($net eq $rail ? 200 : 150)}]
                rect m2 [expr {$column - 100}] [expr {$origin + $middle - 400}] [expr {$column + 100}] [expr {$origin + $middle + 400}]
                cut via2 $column [expr {$origin + $middle}]
                cut via2 $column $track_y
                rect m3 [expr {$column - 150}] [expr {$track_y - 200}] [expr {$column + 150}] [expr {$origin + $middle + 200}]
            }
        }

        # GATE STRAP
        set strap_left [expr {[dict exists $trunk $gate] ? [dict get $trunk $gate] : $first_centre - 900}]
        rect m1 [expr {$strap_left - 160}] [expr {$strap_y - 100}] [expr {$last_active + $unit_l / 2}] [expr {$strap_y + 100}]
        rect m1 [expr {$strap_left - 200}] [expr {$strap_y - 200}] [expr {$strap_left + 200}] [expr {$strap_y + 200}]
        via_stack m1 m3 $strap_left $strap_y
        if {[dict exists $trunk $gate]} {
            set previous [expr {[dict exists $tops $gate] ? [dict get $tops $gate] : 0}]
            dict set tops $gate [expr {max($previous, $strap_y + 200)}]
        } else {
            # An open gate drops on Metal3 to its own track.
            set track [dict get $tracks $gate]
            set track_y [expr {[lindex $track 0] + 150}]
            rect m3 [expr {$strap_left - 150}] [expr {$track_y - 200}] [expr {$strap_left + 150}] $strap_y
            cut via2 $strap_left $track_y
        }

        set y [expr {$origin + max($uy2, $dy2 + $shift) + 300}]
    }
    if {$type eq "pmos"} {
        rect nwell [expr {$strip - 400}] $well_bottom [expr {$right + 400}] [expr {$y - 300 + 310}]
    }

    # TRUNKS
    set pins {}
    dict for {net x} $trunk {
        if {![dict exists $tops $net]} continue
        rect m3 [expr {$x - $stub / 2}] 0 [expr {$x + $stub / 2}] [dict get $tops $net]
        lappend pins $net [list $net m3 [expr {$x - $stub / 2}] 0 [expr {$x + $stub / 2}] [expr {$stub}]]
    }
    foreach net $open {
        if {[dict exists $spans $net]} {
            lappend pins $net [concat [list $net] [lindex [dict get $spans $net] 0]]
        }
    }
    save $cell
    return [dict create cell $cell type $type body $rail bbox [cell_bbox $cell] pins $pins grid $grid]
}

# One or two rows of the units of a p-channel mirror, a dummy at each
# end. Each row has its rail over an n-tap strip on its outer side and its gate
# strap next to it; the drain track runs on the inner side, so that two rows
# face each other across one shared track and the drain stubs are a micron
# long. The member with the most units drains into the track; the reference
# ties its drain down to the gate strap, and any other member takes its drain
# out on Metal3 across the rail. The track member and the reference take their
# units in two-finger pairs that share the drain, with one single unit when
# the count is odd. The gates and the rails of the two rows meet on Metal3 at
# the left. Pins are {role {net layer x1 y1 x2 y2}} with roles track, gate,
# rail and one per other drain net.
proc ::solvind::layout::mirror_block {prefix plan rows} {
    variable stub
    if {[dict get $plan type] ne "pmos"} {
        ::solvind::fail "array [dict get $plan name]: mirror rows are drawn in pmos only"
    }
    if {$rows ni {1 2}} {
        ::solvind::fail "array [dict get $plan name]: mirror rows come one or two to a block, not $rows"
    }
    lassign [finger array [dict create w [dict get $plan unit_w] l [dict get $plan unit_l] ng 1]] unit_w unit_l
    set gate [dict get $plan gate]
    set rail [dict get $plan rail]

    # MEMBERS
    set main ""
    set most 0
    set reference ""
    foreach member [dict get $plan members] {
        lassign $member name count drain
        if {$drain eq $gate} {
            set reference $name
        } elseif {$count > $most} {
            set most $count
            set main $drain
        }
    }
    if {$main eq ""} {
        ::solvind::fail "array [dict get $plan name]: no member drains into a net other than the gate"
    }
    # An odd unit left over from a member's pairs takes the slot key NAME_1, so
    # that the centroid places it as a member of its own.
    set slots {}
    set drains [dict create]
    set kinds [dict create]
    set members [dict create]
    foreach member [dict get $plan members] {
        lassign $member name count drain
        set single [expr {$drain eq $main ? "single" : "down"}]
        if {$drain in [list $main $gate] && $count > 1} {
            lappend slots [list $name [expr {$count / 2}]]
            dict set kinds $name [dict get [list $main double $gate double_down] $drain]
            dict set drains $name $drain
            dict set members $name $name
            if {$count % 2} {
                lappend slots [list ${name}_1 1]
                dict set kinds ${name}_1 $single
                dict set drains ${name}_1 $drain
                dict set members ${name}_1 $name
            }
        } else {
            lappend slots [list $name $count]
            dict set kinds $name $single
            dict set drains $name $drain
            dict set members $name $name
        }
    }

    # UNIT CELLS
    # Drain vias sit at the top end of their column and rail vias at the bottom
    # end, so that drain and rail Metal2 never run side by side along a finger.
    set common [list w [microns $unit_w] l [microns $unit_l] guard 0 viagate 0 doports 1]
    set units [dict create \
        single [kit_cell ${prefix}_single sg13_lv_pmos [concat $common {nf 1 topc 0 botc 1 viasrc -30 viadrn +30}]] \
        double [kit_cell ${prefix}_double sg13_lv_pmos [concat $common {nf 2 topc 0 botc 1 conn_gates 1 viasrc -30 viadrn +30}]] \
        down [kit_cell ${prefix}_down sg13_lv_pmos [concat $common {nf 1 topc 0 botc 1 viasrc +30 viadrn +30}]] \
        double_down [kit_cell ${prefix}_double_down sg13_lv_pmos [concat $common {nf 2 topc 0 botc 1 conn_gates 1 viasrc +30 viadrn +30}]] \
        dummy [kit_cell ${prefix}_dummy sg13_lv_pmos [concat $common {nf 1 topc 1 botc 0 viasrc +30 viadrn +30}]]]
    set reach 0
    dict for {kind kit} $units {
        foreach rect [dict get $kit layers pdiff] {
            set reach [expr {max($reach, abs([lindex $rect 0]), abs([lindex $rect 2]))}]
        }
    }
    set slot_pitch [expr {2 * $reach + 300}]
    set single [dict get $units single]
    lassign [dict get $single bbox] ux1 uy1 ux2 uy2
    set gate_y [lindex [centres [dict get $single layers polycont] y] 0]
    set diffusion_bottom [tcl::mathfunc::min {*}[lmap rect [dict get $single layers pdiff] {lindex $rect 1}]]
    set diffusion_top [tcl::mathfunc::max {*}[lmap rect [dict get $single layers pdiff] {lindex $rect 3}]]
    set dummy [dict get $units dummy]
    set shift [expr {$diffusion_bottom - [tcl::mathfunc::min {*}[lmap rect [dict get $dummy layers pdiff] {lindex $rect 1}]]}]
    set dummy_gate_y [expr {[lindex [centres [dict get $dummy layers polycont] y] 0] + $shift}]
    set dummy_top [expr {[lindex [dict get $dummy bbox] 3] + $shift}]

    # Columns of each kind, {x via_bottom via_top}, left to right.
    set columns [dict create]
    dict for {kind kit} $units {
        set found {}
        foreach x [centres [dict get $kit layers via1] x] {
            set low ""
            set high ""
            foreach rect [dict get $kit layers via1] {
                lassign $rect x1 y1 x2 y2
                if {$x1 < $x && $x < $x2} {
                    set low [expr {$low eq "" ? $y1 : min($low, $y1)}]
                    set high [expr {$high eq "" ? $y2 : max($high, $y2)}]
                }
            }
            if {$kind eq "dummy"} {
                set low [expr {$low + $shift}]
                set high [expr {$high + $shift}]
            }
            lappend found [list $x $low $high]
        }
        dict set columns $kind $found
    }

    # GRID
    set total 0
    foreach slot $slots {
        incr total [lindex $slot 1]
    }
    set count [expr {($total + $rows - 1) / $rows}]
    set grid [centroid $slots $rows $count $slot_pitch [expr {$uy2 - $uy1 + 1500}]]

    # ROW GEOMETRY
    # In a row's own frame the rail is at the bottom and the track on top.
    set rail_top 400
    set origin [expr {$rail_top + 380 - $uy1}]
    set strap_y [expr {$origin + $gate_y}]
    set content_top [expr {$origin + max($uy2, $dummy_top)}]
    set track_y1 [expr {$origin + $diffusion_top + 300}]
    set track_y2 [expr {$track_y1 + 400}]
    set gate_x 0
    set rail_x 700
    set first_centre [expr {$rail_x + 300 + $slot_pitch / 2}]
    set right [expr {$first_centre + ($count + 1) * $slot_pitch + $reach}]
    set strip [expr {$rail_x - 300}]
    set height [expr {$rows == 1 ? max($content_top, $track_y2) + 300 : $track_y1 + $track_y2}]

    set cell $prefix
    edit $cell
    set pins [dict create]
    set track_x1 ""
    set track_x2 ""
    set others [dict create]
    set index 0
    foreach row $grid {
        # Row 1 is the upper row, turned upside down about the shared track.
        set flip [expr {$index == 1}]
        incr index
        set Y [list apply {{flip height y} {expr {$flip ? $height - $y : $y}}} $flip $height]

        # RAIL
        set y1 [{*}$Y 20]
        set y2 [{*}$Y 380]
        rect nsd $strip $y1 $right $y2
        rect nsc [expr {$strip + 100}] [{*}$Y 100] [expr {$right - 100}] [{*}$Y 300]
        rect m1 [expr {$strip + 100}] [{*}$Y 50] [expr {$right - 100}] [{*}$Y 350]
        for {set x [expr {$strip + 400}]} {$x < $right - 400} {incr x 1000} {
            cut via1 $x [{*}$Y 200]
        }
        rect m2 [expr {$rail_x - 200}] [{*}$Y 0] $right [{*}$Y $rail_top]
        cut via2 $rail_x [{*}$Y 200]
        dict lappend pins rail [list $rail m2 [expr {$rail_x - 200}] [{*}$Y 0] $right [{*}$Y $rail_top]]

        # UNITS
        set centre [expr {$first_centre - $slot_pitch}]
        set first_active ""
        set last_active ""
        foreach name [concat [list ""] $row [list ""]] {
            incr centre $slot_pitch
            set kind [expr {$name eq "" ? "dummy" : [dict get $kinds $name]}]
            set y [expr {$kind eq "dummy" ? $origin + $shift : $origin}]
            place ${prefix}_$kind 0 0 $centre [{*}$Y $y] [expr {$flip ? "v" : 0}]
            set links [dict get $columns $kind]
            if {$kind eq "dummy"} {
                lassign [lindex $links end] tie_x
                set tie_x [expr {$centre + $tie_x}]
                set tie_y [expr {$origin + $dummy_gate_y}]
                rect m1 [expr {$centre - 100}] [{*}$Y [expr {$tie_y - 100}]] [expr {$tie_x + 150}] [{*}$Y [expr {$tie_y + 100}]]
                rect m1 [expr {$tie_x - 150}] [{*}$Y [expr {$origin + $diffusion_top - 200}]] [expr {$tie_x + 150}] [{*}$Y [expr {$tie_y + 100}]]
                set roles [lrepeat [llength $links] rail]
            } else {
                if {$first_active eq ""} {set first_active $centre}
                set last_active $centre
                set net [dict get $drains $name]
                switch $kind {
                    double {set roles {rail track rail}}
                    single {set roles {rail track}}
                    down {set roles [list rail [expr {$net eq $gate ? "gate" : "other"}]]}
                    double_down {set roles {rail gate rail}}
                }
            }
            foreach column $links role $roles {
                lassign $column x low high
                set x [expr {$centre + $x}]
                set low [expr {$origin + $low}]
                set high [expr {$origin + $high}]
                switch $role {
                    rail {
                        rect m2 [expr {$x - 100}] [{*}$Y [expr {$rail_top - 100}]] [expr {$x + 100}] [{*}$Y [expr {$high + 45}]]
                    }
                    track {
                        rect m2 [expr {$x - 100}] [{*}$Y [expr {$low - 45}]] [expr {$x + 100}] [{*}$Y [expr {$track_y1 + 200}]]
                        set track_x1 [expr {$track_x1 eq "" ? $x : min($track_x1, $x)}]
                        set track_x2 [expr {$track_x2 eq "" ? $x : max($track_x2, $x)}]
                    }
                    gate {
                        rect m2 [expr {$x - 100}] [{*}$Y $strap_y] [expr {$x + 100}] [{*}$Y [expr {$high + 45}]]
                        # The pad grows away from the columns, which leave no room for a square one.
                        set via_y [expr {$strap_y - 30}]
                        rect m1 [expr {$x - 200}] [{*}$Y [expr {$strap_y - 160}]] [expr {$x + 200}] [{*}$Y [expr {$strap_y + 100}]]
                        patch m2 $x [{*}$Y $via_y] 300 400
                        cut via1 $x [{*}$Y $via_y]
                    }
                    other {
                        # Another drain leaves across the rail on Metal3.
                        set middle [expr {10 * (($low + $high) / 20)}]
                        patch m2 $x [{*}$Y $middle] 300 500
                        cut via2 $x [{*}$Y $middle]
                        rect m3 [expr {$x - 150}] [{*}$Y [expr {-$stub}]] [expr {$x + 150}] [{*}$Y [expr {$middle + 200}]]
                        set ends [list [{*}$Y [expr {-$stub}]] [{*}$Y 0]]
                        dict set others $net [list $net m3 [expr {$x - 150}] [tcl::mathfunc::min {*}$ends] [expr {$x + 150}] [tcl::mathfunc::max {*}$ends]]
                    }
                }
            }
        }

        # GATE STRAP
        # The strap runs under the left dummy to a pad beyond the rail's link.
        rect m1 [expr {$gate_x - 200}] [{*}$Y [expr {$strap_y - 100}]] [expr {$last_active + $reach}] [{*}$Y [expr {$strap_y + 100}]]
        via_stack m1 m3 $gate_x [{*}$Y $strap_y]
        dict lappend pins gate [list $gate m3 [expr {$gate_x - 200}] [{*}$Y [expr {$strap_y - 200}]] [expr {$gate_x + 200}] [{*}$Y [expr {$strap_y + 200}]]]
    }

    # TRACK
    set track [list $main m2 [expr {$track_x1 - 100}] $track_y1 [expr {$track_x2 + 100}] $track_y2]
    rect {*}[lrange $track 1 end]
    if {$rows == 2} {
        foreach role {gate rail} x [list $gate_x $rail_x] {
            lassign [lindex [dict get $pins $role] 0] net layer a1 b1 a2 b2
            lassign [lindex [dict get $pins $role] 1] net layer c1 d1 c2 d2
            set low [expr {($b1 + $b2) / 2}]
            set high [expr {($d1 + $d2) / 2}]
            if {$role eq "rail"} {cut via2 $x $high}
            rect m3 [expr {$x - 150}] [expr {min($low, $high) - 150}] [expr {$x + 150}] [expr {max($low, $high) + 150}]
            dict set pins $role [list [list $net m3 [expr {$x - 150}] [expr {min($low, $high) - 150}] [expr {$x + 150}] [expr {max($low, $high) + 150}]]]
        }
    } else {
        rect m3 [expr {$rail_x - 200}] 0 [expr {$rail_x + 200}] 400
        dict set pins rail [list [list $rail m3 [expr {$rail_x - 200}] 0 [expr {$rail_x + 200}] 400]]
    }
    # A single row's well stops at its units, so that it may lie against an
    # n-channel device's drain bar.
    rect nwell [expr {$gate_x - 500}] -300 [expr {$right + 400}] [expr {$rows == 1 ? $content_top : $height + 300}]

    save $cell
    set result [dict create track $track gate [lindex [dict get $pins gate] 0] rail [lindex [dict get $pins rail] 0]]
    dict for {net pin} $others {
        dict set result $net $pin
    }
    set grid [lmap row $grid {lmap key $row {expr {$key eq "" ? "" : [dict get $members $key]}}}]
    return [dict create cell $cell type pmos body $rail bbox [cell_bbox $cell] pins $result grid $grid]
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
