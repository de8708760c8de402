# Runs inside Magic. Two rows of blocks face a routing channel: p-channel
# devices above in one n-well, n-channel devices and the mirror below, upside
# down. Resistors go where the rows are shorter. The MIM capacitors lie over
# everything.

namespace eval ::solvind::layout {
    variable track 300
    variable rail 400
    variable space 250
    variable block_gap 600
    variable well_gap 1500
    variable cap_gap 600
    variable tab_zone 1380
    variable shelf_gap 840
}

# DEVICES

proc ::solvind::layout::classify {sizes} {
    set kit [dict get $sizes kit]
    set devices [dict get $sizes devices]
    set mirrored {}
    set plan ""
    if {[dict exists $sizes mirror]} {
        set plan [mirror_plan $sizes]
        foreach member [dict get $plan members] {
            lappend mirrored [lindex $member 0]
        }
    }
    set found [dict create top {} bottom {} resistors {} lengths {} capacitors {} plan $plan]
    set substrate {}
    set well {}
    if {$plan ne ""} {
        lappend substrate [dict get $plan body]
    }
    dict for {name device} $devices {
        set class [dict get [::solvind::kit::device $kit [dict get $device type]] class]
        switch $class {
            mos {
                if {$name in $mirrored} continue
                set body [lindex [dict get $device pins] 3]
                if {[dict get $device type] eq "pmos"} {
                    dict lappend found top $name
                    lappend well $body
                } else {
                    dict lappend found bottom $name
                    lappend substrate $body
                }
            }
            res {
                dict lappend found resistors $name
                dict set found lengths $name [dict get $device l]
                lappend substrate [lindex [dict get $device pins] 2]
            }
            cap {
                dict lappend found capacitors $name
            }
            default {
                ::solvind::fail "device $name: the layout generator draws no [dict get $device type]"
            }
        }
    }
    set substrate [lsort -unique $substrate]
    set well [lsort -unique $well]
    if {[llength $substrate] > 1} {
        ::solvind::fail "n-channel bodies and resistor bulks must share one substrate net, not [join $substrate {, }]"
    }
    if {[llength $well] > 1} {
        ::solvind::fail "p-channel bodies must share one n-well net, not [join $well {, }]"
    }
    dict set found substrate [lindex $substrate 0]
    dict set found well [lindex $well 0]
    return $found
}

proc ::solvind::layout::block_width {block} {
    lassign [dict get $block bbox] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc ::solvind::layout::block_height {block} {
    lassign [dict get $block bbox] x1 y1 x2 y2
    return [expr {$y2 - [dict get $block edge]}]
}

# FLOORPLAN CHOICE

# Blocks of each row, in order: {top {names} bottom {names}}.
proc ::solvind::layout::rows {found blocks resistors} {
    set rows [dict create top [dict get $found top] \
        bottom [concat [dict get $found bottom] [expr {[dict get $found plan] eq "" ? {} : {Mirror}}]]]
    foreach name $resistors {
        set top [row_width [concat [dict get $rows top] [list $name]] $blocks]
        set bottom [row_width [concat [dict get $rows bottom] [list $name]] $blocks]
        dict lappend rows [expr {$top <= $bottom ? "top" : "bottom"}] $name
    }
    return $rows
}

# Left edge of each block in a row, {name x ...}; p-channel blocks keep their
# n-well clear of the blocks that follow them.
proc ::solvind::layout::row_places {names blocks} {
    variable block_gap
    variable well_gap
    set x 0
    set previous ""
    set places {}
    foreach name $names {
        set block [dict get $blocks $name]
        if {$previous eq "pmos" && [dict get $block type] ne "pmos"} {
            incr x $well_gap
        }
        lappend places $name $x
        set x [expr {$x + [block_width $block] + $block_gap}]
        set previous [dict get $block type]
    }
    return $places
}

proc ::solvind::layout::row_width {names blocks} {
    set width 0
    dict for {name x} [row_places $names $blocks] {
        set width [expr {$x + [block_width [dict get $blocks $name]]}]
    }
    return $width
}

# Nets of each half of the channel, in track order from the rows inwards.
proc ::solvind::layout::channel_nets {found blocks rows} {
    set nets [dict create top {} bottom {}]
    foreach side {top bottom} {
        foreach name [dict get $rows $side] {
            foreach pin [dict get [dict get $blocks $name] pins] {
                set net [lindex $pin 0]
                if {$net ni [dict get $nets $side]} {dict lappend nets $side $net}
            }
        }
    }
    set rail [dict create top [dict get $found well] bottom [dict get $found substrate]]
    if {[llength [dict get $rows top]] == 0} {dict set rail top ""}
    foreach side {top bottom} {
        set net [dict get $rail $side]
        if {$net ne "" && $net ni [dict get $nets $side]} {dict lappend nets $side $net}
    }
    foreach name [dict get $found capacitors] {
        foreach net [list [dict get $blocks $name top] [dict get $blocks $name bottom]] {
            if {$net ni [dict get $nets top] && $net ni [dict get $nets bottom]} {
                dict lappend nets bottom $net
            }
        }
    }
    set shared {}
    foreach net [dict get $nets top] {
        if {$net in [dict get $nets bottom]} {lappend shared $net}
    }
    set shared [lsort $shared]

    # Nets that cross to the other half sit next to it, so their links are short.
    set order [dict create]
    foreach side {top bottom} {
        set railnet [dict get $rail $side]
        set alone {}
        set inner {}
        foreach net [lsort [dict get $nets $side]] {
            if {$net eq $railnet} continue
            if {$net in $shared} {lappend inner $net} else {lappend alone $net}
        }
        dict set order $side [concat [expr {$railnet eq "" ? {} : [list $railnet]}] $alone $inner]
    }
    return [dict create order $order rail $rail shared $shared]
}

proc ::solvind::layout::channel_height {nets} {
    variable track
    variable rail
    variable space
    set height 600
    foreach side {top bottom} {
        foreach net [dict get $nets order $side] {
            incr height [expr {($net eq [dict get $nets rail $side] ? $rail : $track) + $space}]
        }
    }
    return $height
}

# Capacitors packed bottom-left under a skyline no wider than width, tallest
# first. Each one's footprint holds its plate, the tab zone under it and the gaps
# to its neighbours. Returns {width height places {{name x y} ...}} with x, y the
# lower left of each plate.
proc ::solvind::layout::pack {blocks names width} {
    variable cap_gap
    variable tab_zone
    variable shelf_gap
    set sorted [lsort -command [list ::solvind::layout::taller $blocks] $names]
    foreach name $sorted {
        set width [expr {max($width, [block_width [dict get $blocks $name]])}]
    }
    set skyline [list [list 0 [expr {$width + $cap_gap}] 0]]
    set places {}
    set right 0
    set top 0
    foreach name $sorted {
        set block [dict get $blocks $name]
        set w [expr {[block_width $block] + $cap_gap}]
        set h [expr {[block_height $block] + $tab_zone + $shelf_gap}]
        set best ""
        foreach segment $skyline {
            set x [lindex $segment 0]
            if {$x + $w > $width + $cap_gap} continue
            set y 0
            foreach other $skyline {
                lassign $other x1 x2 level
                if {$x1 < $x + $w && $x < $x2} {
                    set y [expr {max($y, $level)}]
                }
            }
            if {$best eq "" || $y < [lindex $best 1]} {
                set best [list $x $y]
            }
        }
        lassign $best x y
        lappend places [list $name $x [expr {$y + $tab_zone}]]
        set skyline [raise $skyline $x [expr {$x + $w}] [expr {$y + $h}]]
        set right [expr {max($right, $x + $w - $cap_gap)}]
        set top [expr {max($top, $y + $h - $shelf_gap)}]
    }
    return [dict create width $right height $top places $places]
}

# The skyline with the span from x1 to x2 raised to level.
proc ::solvind::layout::raise {skyline x1 x2 level} {
    set raised {}
    foreach segment $skyline {
        lassign $segment a b y
        if {$b <= $x1 || $a >= $x2} {
            lappend raised $segment
            continue
        }
        if {$a < $x1} {lappend raised [list $a $x1 $y]}
        if {$b > $x2} {lappend raised [list $x2 $b $y]}
    }
    lappend raised [list $x1 $x2 $level]
    return [lsort -integer -index 0 $raised]
}

proc ::solvind::layout::taller {blocks a b} {
    set ha [block_height [dict get $blocks $a]]
    set hb [block_height [dict get $blocks $b]]
    if {$ha != $hb} {return [expr {$ha > $hb ? -1 : 1}]}
    return [string compare $a $b]
}

proc ::solvind::layout::shortest {found} {
    set lengths [dict values [dict get $found lengths]]
    return [expr {[llength $lengths] ? [tcl::mathfunc::min {*}$lengths] : 0.0}]
}

# The smallest bounding box over mirror rows, resistor folds and capacitor
# packing widths. A folded resistor and a mirror of more than two rows must save
# a percent or two to be chosen.
proc ::solvind::layout::choose {found make_blocks} {
    variable cap_gap
    set best ""
    foreach mirror_rows {1 2 3 4} {
        if {[dict get $found plan] eq "" && $mirror_rows > 1} break
        foreach segments {1 3 5} {
            if {$segments > 1 && [shortest $found] / $segments < 4.0} break
            set blocks [{*}$make_blocks $mirror_rows $segments]
            set rows [rows $found $blocks [dict get $found resistors]]
            set width 0
            set height [channel_height [channel_nets $found $blocks $rows]]
            foreach side {top bottom} {
                set width [expr {max($width, [row_width [dict get $rows $side] $blocks])}]
                set tallest 0
                foreach name [dict get $rows $side] {
                    set tallest [expr {max($tallest, [block_height [dict get $blocks $name]])}]
                }
                incr height $tallest
            }
            set caps [dict get $found capacitors]
            set sum 0
            foreach name $caps {
                incr sum [expr {[block_width [dict get $blocks $name]] + $cap_gap}]
            }
            for {set limit $width} {$limit < max($width, $sum) + 1000} {incr limit 1000} {
                set packed [pack $blocks $caps $limit]
                set area [expr {double(max($width, [dict get $packed width])) * max($height, [dict get $packed height])}]
                set cost [expr {$area * (1 + 0.01 * ($segments - 1) + 0.02 * ($mirror_rows > 2))}]
                if {$best eq "" || $cost < [dict get $best cost]} {
                    set best [dict create area $area cost $cost mirror_rows $mirror_rows segments $segments \
                        limit $limit rows $rows]
                }
            }
        }
    }
    return $best
}

# DRAWING

# Place the rows, draw the channel and route every pin; returns the marks for
# the implants that Magic leaves out of the GDS. Each row routes into its own
# half of the channel, one Metal2 track per net, so that the Metal3 stubs of the
# two rows never meet head on; a net used by both rows crosses between its two
# tracks on Metal3 wherever that is free.
proc ::solvind::layout::draw {cell sizes found blocks choice} {
    variable track
    variable rail
    variable space
    variable stub
    variable shapes
    set shapes {}
    set rows [dict get $choice rows]
    set nets [channel_nets $found $blocks $rows]
    set order [dict get $nets order]
    set rails [dict get $nets rail]
    edit $cell

    # HEIGHTS
    set bottom_height 0
    foreach name [dict get $rows bottom] {
        set bottom_height [expr {max($bottom_height, [block_height [dict get $blocks $name]])}]
    }
    set row_b $bottom_height
    set y [expr {$row_b + 300}]
    set tracks [dict create top {} bottom {}]
    foreach net [dict get $order bottom] {
        set size [expr {$net eq [dict get $rails bottom] ? $rail : $track}]
        dict set tracks bottom $net [list $y [expr {$y + $size}]]
        set y [expr {$y + $size + $space}]
    }
    foreach net [lreverse [dict get $order top]] {
        set size [expr {$net eq [dict get $rails top] ? $rail : $track}]
        dict set tracks top $net [list $y [expr {$y + $size}]]
        set y [expr {$y + $size + $space}]
    }
    set row_t [expr {$y + 300}]

    # BLOCKS
    set pins {}
    set marks {}
    set spans [dict create top {} bottom {}]
    foreach side {top bottom} {
        dict for {name x} [row_places [dict get $rows $side] $blocks] {
            set block [dict get $blocks $name]
            lassign [dict get $block bbox] x1 y1 x2 y2
            set edge [dict get $block edge]
            if {$side eq "top"} {
                place [dict get $block cell] $x1 $edge $x $row_t
                set transform [list $x $x1 $row_t $edge 1]
            } else {
                place [dict get $block cell] $x1 $edge $x $row_b v
                set transform [list $x $x1 $row_b $edge -1]
            }
            foreach pin [dict get $block pins] {
                lassign $pin net pin_x
                lappend pins [list $side $net [expr {$x + $pin_x - $x1}]]
            }
            if {[dict exists $block marks]} {
                foreach mark [dict get $block marks] {
                    lappend marks [transformed $mark $transform]
                }
            }
            dict lappend spans $side [list [dict get $block type] $x [expr {$x + $x2 - $x1}] \
                [expr {$row_t + [block_height $block]}]]
        }
    }
    set width 0
    foreach span [concat [dict get $spans top] [dict get $spans bottom]] {
        set width [expr {max($width, [lindex $span 2])}]
    }

    # TAP STRIPS
    set reach [dict create]
    set substrate [dict get $rails bottom]
    if {$substrate ne "" && [llength [dict get $spans bottom]]} {
        set first [lindex [dict get $spans bottom] 0 1]
        set last [lindex [dict get $spans bottom] end 2]
        lassign [dict get $tracks bottom $substrate] y1 y2
        tap_strip psd psc $first $y1 $last $y2
        dict set reach [list bottom $substrate] [list $first $last]
    }
    set well [dict get $rails top]
    if {$well ne ""} {
        set first ""
        foreach span [dict get $spans top] {
            lassign $span type x1 x2 top
            if {$type ne "pmos"} continue
            if {$first eq ""} {
                set first $x1
                set well_top $top
            }
            set last $x2
            set well_top [expr {max($well_top, $top)}]
        }
        lassign [dict get $tracks top $well] y1 y2
        tap_strip nsd nsc $first $y1 $last $y2
        rect nwell [expr {$first - 300}] [expr {$y1 - 300}] [expr {$last + 300}] $well_top
        dict set reach [list top $well] [list $first $last]
    }

    # STUBS
    set half [expr {$stub / 2}]
    foreach pin $pins {
        lassign $pin side net x
        lassign [dict get $tracks $side $net] y1 y2
        set middle [expr {($y1 + $y2) / 2}]
        if {$side eq "top"} {
            wire m3 $net [expr {$x - $half}] [expr {$middle - 150}] [expr {$x + $half}] $row_t
        } else {
            wire m3 $net [expr {$x - $half}] $row_b [expr {$x + $half}] [expr {$middle + 150}]
        }
        cut via2 $x $middle
        dict lappend reach [list $side $net] $x
    }

    # LINKS ACROSS THE CHANNEL
    foreach net [dict get $nets shared] {
        lassign [dict get $tracks top $net] t1 t2
        lassign [dict get $tracks bottom $net] b1 b2
        set low [expr {($b1 + $b2) / 2}]
        set high [expr {($t1 + $t2) / 2}]
        set wanted [lmap pin $pins {expr {[lindex $pin 1] eq $net ? [lindex $pin 2] : [continue]}}]
        set x [free_column m3 $net $wanted [expr {$low - 150}] [expr {$high + 150}] 0 $width]
        wire m3 $net [expr {$x - $half}] [expr {$low - 150}] [expr {$x + $half}] [expr {$high + 150}]
        cut via2 $x $low
        cut via2 $x $high
        dict lappend reach [list top $net] $x
        dict lappend reach [list bottom $net] $x
    }

    # CAPACITORS
    set device_top $row_t
    foreach span [dict get $spans top] {
        set device_top [expr {max($device_top, [lindex $span 3])}]
    }
    set packed [pack $blocks [dict get $found capacitors] [dict get $choice limit]]
    set lift [expr {($device_top - [dict get $packed height]) / 2 / 5 * 5}]
    set extent [expr {max($width, [dict get $packed width])}]
    foreach place [dict get $packed places] {
        lassign $place name x y
        set block [dict get $blocks $name]
        lassign [dict get $block bbox] x1 y1 x2 y2
        set plate [list $x [expr {$y + $lift}] [expr {$x + $x2 - $x1}] [expr {$y + $lift + $y2 - $y1}]]
        place [dict get $block cell] $x1 $y1 $x [expr {$y + $lift}]
        reserve m5 [dict get $block bottom] {*}$plate
        lassign [dict get $block mim] mim_x1 mim_y1 mim_x2 mim_y2
        set mim [list [expr {$x + $mim_x1 - $x1}] [expr {$y + $lift + $mim_y1 - $y1}] \
            [expr {$x + $mim_x2 - $x1}] [expr {$y + $lift + $mim_y2 - $y1}]]
        # The top plate is the MIM less 0.2 um all round.
        lassign $mim left bottom right top
        reserve m6 [dict get $block top] [expr {$left + 200}] [expr {$bottom + 200}] [expr {$right - 200}] [expr {$top - 200}]
        dict set blocks $name placed [concat $plate $mim]
    }
    foreach name [dict get $found capacitors] {
        set block [dict get $blocks $name]
        foreach terminal {top bottom} {
            set net [dict get $block $terminal]
            lassign [drop $name $terminal $net [dict get $block placed] $tracks $pins $extent] side x
            dict lappend reach [list $side $net] $x
        }
    }

    # TRACKS
    dict for {key xs} $reach {
        lassign $key side net
        lassign [dict get $tracks $side $net] y1 y2
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 300}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 300}]
        rect m2 $x1 $y1 $x2 $y2
        dict set tracks $side $net [list $y1 $y2 $x1 $x2]
    }

    # PORTS
    set index 0
    foreach port [dict get $sizes ports] {
        incr index
        set side [expr {[dict exists $tracks bottom $port] && [llength [dict get $tracks bottom $port]] == 4 ? "bottom" : "top"}]
        if {![dict exists $tracks $side $port] || [llength [dict get $tracks $side $port]] != 4} {
            ::solvind::fail "port $port has no track in the channel"
        }
        lassign [dict get $tracks $side $port] y1 y2 x1 x2
        port_label $port m2 $x1 $y1 $x2 $y2 $index
    }
    return $marks
}

proc ::solvind::layout::transformed {mark transform} {
    lassign $mark layer x1 y1 x2 y2
    lassign $transform x origin_x y origin_y sign
    set a [expr {$x + $x1 - $origin_x}]
    set b [expr {$x + $x2 - $origin_x}]
    set c [expr {$y + $sign * ($y1 - $origin_y)}]
    set d [expr {$y + $sign * ($y2 - $origin_y)}]
    return [list $layer $a [expr {min($c, $d)}] $b [expr {max($c, $d)}]]
}

# A tap strip under a rail: diffusion, contacts and Metal1 stitched to the rail's Metal2.
proc ::solvind::layout::tap_strip {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 [expr {$y1 + 20}] $x2 [expr {$y2 - 20}]
    rect $contact [expr {$x1 + 100}] [expr {$y1 + 100}] [expr {$x2 - 100}] [expr {$y2 - 100}]
    rect m1 [expr {$x1 + 100}] [expr {$y1 + 50}] [expr {$x2 - 100}] [expr {$y2 - 50}]
    set middle [expr {($y1 + $y2) / 2}]
    for {set x [expr {$x1 + 400}]} {$x <= $x2 - 400} {incr x 1000} {
        cut via1 $x $middle
    }
    rect m2 $x1 $y1 $x2 $y2
}

# The free x nearest to any wanted one for a vertical wire from y1 to y2.
proc ::solvind::layout::free_column {layer net wanted y1 y2 low high} {
    variable stub
    variable space
    set half [expr {$stub / 2}]
    foreach x $wanted {
        if {[free $layer $net [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 $space]} {
            return $x
        }
    }
    # Away from the pins, keep clear of the net's own wires too, so that no two cuts crowd.
    set centre [expr {[llength $wanted] ? [tcl::mathop::+ {*}$wanted] / [llength $wanted] / 5 * 5 : ($low + $high) / 2 / 5 * 5}]
    for {set step 0} {$step < $high - $low} {incr step 50} {
        foreach x [list [expr {$centre + $step}] [expr {$centre - $step}]] {
            if {$x - $half < $low || $x + $half > $high} continue
            if {[free $layer "" [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 $space]} {
                return $x
            }
        }
    }
    ::solvind::fail "no free column for net $net between y $y1 and $y2 nm"
}

# A capacitor terminal's way down: the bottom plate through Via4 on the plate
# itself, the top plate through a TopMetal1 tab below the plate to a TopVia1 and
# Via4 clear of the Metal5 plate. Either then runs on Metal4 to its track, with
# a jog along the track where the Metal3 above it is taken. Returns {side x}.
proc ::solvind::layout::drop {name terminal net placed tracks pins width} {
    variable space
    lassign $placed plate_x1 plate_y1 plate_x2 plate_y2 mim_x1 mim_y1 mim_x2 mim_y2

    # SIDES, NEAREST FIRST
    set sides {}
    foreach side {top bottom} {
        if {![dict exists $tracks $side $net]} continue
        lassign [dict get $tracks $side $net] y1 y2
        set y [expr {($y1 + $y2) / 2}]
        lappend sides [list $side $y [expr {$y < $plate_y1 ? $plate_y1 - $y : ($y > $plate_y2 ? $y - $plate_y2 : 0)}]]
    }
    set sides [lsort -integer -index 2 $sides]

    # DROP POINTS
    if {$terminal eq "top"} {
        set low [expr {$mim_x1 + 1020}]
        set high [expr {$mim_x2 - 1020}]
        if {$low > $high} {
            set low [expr {($mim_x1 + $mim_x2) / 2 / 5 * 5}]
            set high $low
        }
    } else {
        set low [expr {$plate_x1 + 400}]
        set high [expr {$plate_x2 - 400}]
    }
    set wanted [lmap pin $pins {expr {[lindex $pin 1] eq $net && [lindex $pin 2] >= $low && [lindex $pin 2] <= $high ? [lindex $pin 2] : [continue]}}]
    set centre [expr {[llength $wanted] ? [tcl::mathop::+ {*}$wanted] / [llength $wanted] / 5 * 5 : ($low + $high) / 2 / 5 * 5}]

    foreach side $sides {
        lassign $side land_side land_y
        if {$terminal eq "top"} {
            set drop_y [expr {$plate_y1 - 560}]
        } else {
            set drop_y [expr {min(max($land_y, $plate_y1 + 300), $plate_y2 - 300)}]
        }
        set y1 [expr {min($land_y, $drop_y) - 200}]
        set y2 [expr {max($land_y, $drop_y) + 200}]
        for {set step 0} {$step <= $high - $low} {incr step 50} {
            foreach x [list [expr {$centre + $step}] [expr {$centre - $step}]] {
                if {$x < $low || $x > $high} continue
                if {![free m4 "" [expr {$x - 200}] $y1 [expr {$x + 200}] $y2 $space]} continue
                if {$terminal eq "top"} {
                    if {![free m5 $net [expr {$x - 310}] [expr {$drop_y - 310}] [expr {$x + 310}] [expr {$drop_y + 310}] 250 any]} continue
                    if {![free m6 $net [expr {$x - 820}] [expr {$drop_y - 820}] [expr {$x + 820}] [expr {$mim_y1 + 600}] 1640 any]} continue
                }
                set land_x [landing $x $land_y $width]
                if {$land_x eq ""} continue

                # WAY DOWN
                cut via2 $land_x $land_y
                wire m3 $net [expr {$land_x - 200}] [expr {$land_y - 200}] [expr {$land_x + 200}] [expr {$land_y + 200}]
                cut via3 $land_x $land_y
                wire m4 $net [expr {min($x, $land_x) - 200}] [expr {$land_y - 200}] [expr {max($x, $land_x) + 200}] [expr {$land_y + 200}]
                wire m4 $net [expr {$x - 200}] $y1 [expr {$x + 200}] $y2
                if {$terminal eq "top"} {
                    via_stack m4 m6 $x $drop_y
                    wire m6 $net [expr {$x - 820}] [expr {$drop_y - 820}] [expr {$x + 820}] [expr {$mim_y1 + 600}]
                    reserve m5 $net [expr {$x - 310}] [expr {$drop_y - 310}] [expr {$x + 310}] [expr {$drop_y + 310}]
                } else {
                    via_stack m4 m5 $x $drop_y
                }
                return [list $land_side $land_x]
            }
        }
    }
    ::solvind::fail "capacitor $name: no free way down for its $terminal plate ($net)"
}

# The x nearest to x on the track at y where Metal3 is free for a landing and
# Metal4 for the jog to it, or "".
proc ::solvind::layout::landing {x y width} {
    variable space
    for {set step 0} {$step <= $width} {incr step 50} {
        foreach land [list [expr {$x + $step}] [expr {$x - $step}]] {
            if {$land < 300 || $land > $width - 300} continue
            if {![free m3 "" [expr {$land - 200}] [expr {$y - 200}] [expr {$land + 200}] [expr {$y + 200}] $space]} continue
            if {![free m4 "" [expr {min($x, $land) - 200}] [expr {$y - 200}] [expr {max($x, $land) + 200}] [expr {$y + 200}] $space]} continue
            return $land
        }
    }
    return ""
}

# BUILD

proc ::solvind::layout::generate {sizes} {
    variable blocks_made
    set cell [dict get $sizes cell]
    set devices [dict get $sizes devices]
    set found [classify $sizes]
    set blocks_made [dict create]
    set choice [choose $found [list ::solvind::layout::blocks_for $cell $devices $found]]
    set blocks [blocks_for $cell $devices $found [dict get $choice mirror_rows] [dict get $choice segments]]
    set marks [draw $cell $sizes $found $blocks $choice]
    set grid {}
    if {[dict exists $blocks Mirror]} {
        set grid [dict get $blocks Mirror grid]
    }
    return [dict create choice $choice marks $marks grid $grid]
}

# The blocks for one choice, each drawn once.
proc ::solvind::layout::blocks_for {cell devices found mirror_rows segments} {
    variable blocks_made
    set blocks [dict create]
    foreach name [concat [dict get $found top] [dict get $found bottom]] {
        if {![dict exists $blocks_made $name]} {
            dict set blocks_made $name [mos_block $cell $name [dict get $devices $name]]
        }
        dict set blocks $name [dict get $blocks_made $name]
    }
    foreach name [dict get $found capacitors] {
        if {![dict exists $blocks_made $name]} {
            dict set blocks_made $name [capacitor_block $cell $name [dict get $devices $name]]
        }
        dict set blocks $name [dict get $blocks_made $name]
    }
    foreach name [dict get $found resistors] {
        set key $name/$segments
        if {![dict exists $blocks_made $key]} {
            dict set blocks_made $key [resistor_block $cell $name [dict get $devices $name] $segments]
        }
        dict set blocks $name [dict get $blocks_made $key]
    }
    # Device names are lower case, so the mirror's key and cells cannot clash with them.
    if {[dict get $found plan] ne ""} {
        set key Mirror/$mirror_rows
        if {![dict exists $blocks_made $key]} {
            dict set blocks_made $key [mirror_block ${cell}_Mirror$mirror_rows [dict get $found plan] $mirror_rows]
        }
        dict set blocks Mirror [dict get $blocks_made $key]
    }
    return $blocks
}
