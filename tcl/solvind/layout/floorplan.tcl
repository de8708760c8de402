namespace eval ::solvind::layout {
    variable gap 600
    variable pitch 600
    variable rail 400
}

proc ::solvind::layout::snap {value} {
    return [expr {5 * round($value / 5.0)}]
}

proc ::solvind::layout::width_of {block} {
    lassign [dict get $block bbox] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc ::solvind::layout::height_of {block} {
    lassign [dict get $block bbox] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# PLACEMENT

# Place a block with the lower left of its box at (x, y), upside down when flip
# is set, and return it with its pins and its Metal3 and Metal4 moved to the top cell.
proc ::solvind::layout::put {block x y {flip 0}} {
    lassign [dict get $block bbox] x1 y1 x2 y2
    if {$flip} {
        place [dict get $block cell] $x1 $y2 $x $y v
    } else {
        place [dict get $block cell] $x1 $y1 $x $y
    }
    set transform [list $x $y $x1 $y1 $y2 $flip]
    dict set block transform $transform
    set moved {}
    foreach {role pin} [dict get $block pins] {
        set net [lindex $pin 0]
        lappend moved $role [concat [list $net] [moved_rect [lrange $pin 1 end] $transform]]
    }
    dict set block pins $moved
    set layers [read_mag [dict get $block cell].mag]
    foreach {layer kind} {metal3 m3 metal4 m4} {
        if {![dict exists $layers $layer]} continue
        foreach rect [joined [dict get $layers $layer]] {
            lassign [moved_rect [concat [list $kind] $rect] $transform] kind r1 r2 r3 r4
            set owner ""
            foreach {role pin} $moved {
                lassign $pin net pin_layer p1 p2 p3 p4
                if {$pin_layer eq $kind && $p1 < $r3 && $r1 < $p3 && $p2 < $r4 && $r2 < $p4} {
                    set owner $net
                }
            }
            reserve $kind $owner $r1 $r2 $r3 $r4
        }
    }
    return $block
}

proc ::solvind::layout::moved_rect {rect transform} {
    lassign $rect layer a1 b1 a2 b2
    lassign $transform x y x1 y1 y2 flip
    set c1 [expr {$x + $a1 - $x1}]
    set c2 [expr {$x + $a2 - $x1}]
    if {$flip} {
        set d1 [expr {$y + $y2 - $b2}]
        set d2 [expr {$y + $y2 - $b1}]
    } else {
        set d1 [expr {$y + $b1 - $y1}]
        set d2 [expr {$y + $b2 - $y1}]
    }
    return [list $layer $c1 $d1 $c2 $d2]
}

proc ::solvind::layout::pin {block role} {
    return [dict get [dict get $block pins] $role]
}

# A point of a pin, by fractions of its width and height.
proc ::solvind::layout::spot {pin {fx 0.5} {fy 0.5}} {
    lassign $pin net layer x1 y1 x2 y2
    return [list [snap [expr {$x1 + $fx * ($x2 - $x1)}]] [snap [expr {$y1 + $fy * ($y2 - $y1)}]]]
}

# ROUTING

proc ::solvind::layout::hwire {layer net x1 x2 y width} {
    set half [expr {$width / 2}]
    wire $layer $net [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc ::solvind::layout::vwire {layer net x y1 y2 width} {
    set half [expr {$width / 2}]
    wire $layer $net [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# A via stack whose pads are recorded with their net.
proc ::solvind::layout::stack {net from to x y} {
    variable metals
    via_stack $from $to $x $y
    set low [lsearch -exact $metals $from]
    set high [lsearch -exact $metals $to]
    for {set index $low} {$index <= $high} {incr index} {
        set size [expr {[lindex $metals $index] eq "m5" && $index < $high ? 620 : 400}]
        set half [expr {$size / 2}]
        reserve [lindex $metals $index] $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc ::solvind::layout::clear {layer net x1 y1 x2 y2} {
    return [free $layer $net $x1 $y1 $x2 $y2 250 any]
}

# From a pin at (x, y) on layer up to Metal3, then on Metal4 to the net's spine
# line, at the free height nearest y that stays above the bottom edge. The
# Metal3 wire is checked at its own width and the via pads at theirs, so that
# a feeder may leave a trunk that has another net's trunk a pitch away.
proc ::solvind::layout::feed {net layer x y spine} {
    if {![dict exists $spine $net]} {
        ::solvind::fail "net $net has no line in the spine ([join [dict keys $spine] {, }])"
    }
    set line [dict get $spine $net]
    for {set step 0} {$step < 6000} {incr step 50} {
        foreach level [list [expr {$y + $step}] [expr {$y - $step}]] {
            if {$level < 200} continue
            if {![clear m3 $net [expr {$x - 150}] [expr {min($y, $level) - 150}] [expr {$x + 150}] [expr {max($y, $level) + 150}]]} continue
            if {![clear m3 $net [expr {$x - 200}] [expr {$level - 200}] [expr {$x + 200}] [expr {$level + 200}]]} continue
            if {$layer ne "m3" && ![clear m3 $net [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]]} continue
            if {![clear m4 $net [expr {$line - 200}] [expr {$level - 200}] [expr {$x + 200}] [expr {$level + 200}]]} continue
            # The check above passes every shape of the own net, but another feeder of
            # the net may land on the line too. Its pads and Via3 must keep a notch width away.
            if {![free m4 "" [expr {$line - 200}] [expr {$level - 200}] [expr {$line + 200}] [expr {$level + 200}] 210]} continue
            if {$layer ne "m3"} {stack $net $layer m3 $x $y}
            vwire m3 $net $x $y $level 300
            stack $net m3 m4 $x $level
            hwire m4 $net $line $x $level 300
            stack $net m3 m4 $line $level
            return $level
        }
    }
    ::solvind::fail "no free feeder for net $net from ([microns $x], [microns $y]) um"
}

# Keep every later feeder's Metal3 and Metal4 out of a box, such as the
# footprint of a MIM plate.
proc ::solvind::layout::keep_out {x1 y1 x2 y2} {
    foreach layer {m3 m4} {
        reserve $layer "" $x1 $y1 $x2 $y2
    }
}

# Diode connection of a mos block: its gate pad on Metal2 to its top or bottom bar.
proc ::solvind::layout::diode {block {role top}} {
    lassign [pin $block gate] net layer gx1 gy1 gx2 gy2
    lassign [pin $block $role] bar_net layer tx1 ty1 tx2 ty2
    set gx [expr {($gx1 + $gx2) / 2}]
    set gy [expr {($gy1 + $gy2) / 2}]
    set ty [expr {($ty1 + $ty2) / 2}]
    set tx [expr {$gx < $tx1 ? $tx1 + 100 : $tx2 - 100}]
    stack $net m1 m2 $gx $gy
    vwire m2 $net $gx $gy $ty 400
    hwire m2 $net $gx $tx $ty 300
    return [list $gx $gy]
}

# A tap strip: diffusion, contacts and Metal1 stitched to a Metal2 rail.
proc ::solvind::layout::tap_strip {diffusion contact net x1 y1 x2 y2} {
    rect $diffusion $x1 [expr {$y1 + 20}] $x2 [expr {$y2 - 20}]
    rect $contact [expr {$x1 + 100}] [expr {$y1 + 100}] [expr {$x2 - 100}] [expr {$y2 - 100}]
    rect m1 [expr {$x1 + 100}] [expr {$y1 + 50}] [expr {$x2 - 100}] [expr {$y2 - 50}]
    set middle [expr {($y1 + $y2) / 2}]
    for {set x [expr {$x1 + 400}]} {$x <= $x2 - 400} {incr x 1000} {
        cut via1 $x $middle
    }
    wire m2 $net $x1 $y1 $x2 $y2
}

# BUILD

proc ::solvind::layout::generate {sizes} {
    variable shapes
    variable gap
    variable pitch
    variable rail
    variable implants
    set shapes {}
    set cell [dict get $sizes cell]
    set devices [dict get $sizes devices]
    foreach key {topology polarity mirrors arrays} {
        if {![dict exists $sizes $key]} {
            ::solvind::fail "the layout needs '$key' in the sizes"
        }
    }
    if {[dict get $sizes topology] ne "wengkuo" || [dict get $sizes polarity] ne "nmos_input"} {
        ::solvind::fail "the layout draws the nmos_input wengkuo cell, not [dict get $sizes polarity] [dict get $sizes topology]"
    }
    set wanted {m1 nmos m3 nmos m2 pmos md pmos rls rhigh cls mim mb3 nmos mr nmos mt nmos cb3 mim cpb mim}
    foreach {name type} $wanted {
        if {![dict exists $devices $name]} {
            ::solvind::fail "the layout needs device $name ($type)"
        }
        if {[dict get $devices $name type] ne $type} {
            ::solvind::fail "device $name is [dict get $devices $name type], the layout draws it as $type"
        }
    }
    foreach array {pbias_x pbias_n pbias_p pbias_b nbias} {
        if {![dict exists $sizes arrays $array]} {
            ::solvind::fail "the layout needs array $array"
        }
    }
    check_arrays $sizes
    set known [concat [dict keys $wanted] [lsort -unique [concat {*}[lmap {array members} [dict get $sizes arrays] {dict keys $members}]]]]
    foreach name [dict keys $devices] {
        if {$name ni $known} {
            ::solvind::fail "device $name has no place in the layout"
        }
    }
    set x_net [lindex [dict get $devices cls pins] 0]
    set g_net [lindex [dict get $devices cls pins] 1]
    set marks {}

    # BLOCKS
    set m1 [mos_block $cell m1 [dict get $devices m1] odd both]
    set m3 [mos_block $cell m3 [dict get $devices m3] odd left]
    set m2 [mos_block $cell m2 [dict get $devices m2] even right]
    set md [mos_block $cell md [dict get $devices md] odd right]
    set mb3 [mos_block $cell mb3 [dict get $devices mb3] odd left]
    set mr [mos_block $cell mr [dict get $devices mr] even left]
    set mt [mos_block $cell mt [dict get $devices mt] even right]
    set x_plan [array_plan $sizes pbias_x]
    set pbias_x [mirror_block ${cell}_pbias_x $x_plan 1]
    set n_plan [array_plan $sizes pbias_n]
    set pbias_n [mirror_block ${cell}_pbias_n $n_plan 2]
    set p_plan [array_plan $sizes pbias_p]
    set pbias_p [mirror_block ${cell}_pbias_p $p_plan 2]
    set b_plan [array_plan $sizes pbias_b]
    set pbias_b [mirror_block ${cell}_pbias_b $b_plan 2]
    set nbias_plan [array_plan $sizes nbias]
    set nbias [array_block ${cell}_nbias $nbias_plan 1 0 {} {}]
    set cb3 [capacitor_block $cell cb3 [dict get $devices cb3]]
    set cpb [capacitor_block $cell cpb [dict get $devices cpb]]
    set cls [capacitor_block $cell cls [dict get $devices cls]]
    set rls_device [dict get $devices rls]
    if {[dict get $rls_device b] != 0} {
        ::solvind::fail "device rls: b = [dict get $rls_device b]; only straight resistors (b 0) are drawn"
    }
    set rls_kit [kit_cell ${cell}_rls rhigh [list w [dict get $rls_device w] l [dict get $rls_device l] \
        m 1 nx 1 guard 0 bar 0 vias 1 snake 0 doports 1]]

    # SPINE
    set vss [dict get $nbias_plan rail]
    set vdd [dict get $x_plan rail]
    set pb [dict get $x_plan gate]
    set port [lindex [dict get $devices m1 pins] 1]
    set n_net [lindex [dict get $devices m1 pins] 0]
    set vb3 [lindex [dict get $devices m3 pins] 1]
    set vr [lindex [dict get $devices mb3 pins] 2]
    set p4_net [dict get $b_plan gate]
    set spine_nets [list $vss $vdd $pb $vb3 $p4_net]
    set spine [dict create]
    foreach net $spine_nets {
        dict set spine $net [expr {450 + [dict size $spine] * $pitch}]
    }
    set column_left [expr {450 + [llength $spine_nets] * $pitch + $gap}]

    edit $cell

    # LOWER BAND
    # VSS rail with its substrate taps along the bottom. nbias and pbias_p stand
    # side by side under pbias_n, pbias_p at the right so that P reaches m1's
    # gate pad across the gap. pbias_n's n track is in line with the bars that
    # join m1's drain to m3's source, and pbias_x lies upside down on m3 with
    # its x track on m3's drain bar. pbias_n and pbias_p keep to the band's
    # right edge when the band is wider than pbias_n. The band also widens
    # until the shelf on pbias_n fits left of pbias_x, whose offset from m1
    # follows from the pins of m1, m3 and pbias_x.
    set rail_top $rail
    set core_left $column_left
    set row_y [expr {$rail_top + 600}]
    set row_height [expr {max([height_of $pbias_p], [height_of $nbias])}]
    set shelf_width [expr {3 * $gap}]
    foreach block [list $pbias_b $mb3 $mr $mt] {
        incr shelf_width [width_of $block]
    }
    lassign [pin $m1 top] net layer n1 n2 n3 n4
    lassign [pin $m3 bottom] net layer j1 j2 j3 j4
    lassign [pin $m3 top] net layer t1 t2 t3 t4
    lassign [pin $pbias_x track] net layer p1 p2 p3 p4
    set x_offset [expr {(($n1 + $n3) - ($j1 + $j3) + ($t1 + $t3) - ($p1 + $p3)) / 2 \
        - [lindex [dict get $m1 bbox] 0] + [lindex [dict get $pbias_x bbox] 0]}]
    set band [expr {max([width_of $pbias_n], [width_of $nbias] + 2 * $gap + [width_of $pbias_p], \
        $shelf_width + $gap - 1200 - $x_offset + 20)}]
    set band_right [expr {$core_left + $band}]
    set pbias_n [put $pbias_n [expr {$band_right - [width_of $pbias_n]}] [expr {$row_y + $row_height}]]
    set pbias_p [put $pbias_p [expr {$band_right - [width_of $pbias_p]}] $row_y]
    set nbias [put $nbias $core_left $row_y]
    # The n track meets m3's source bar below m3's gate pad, whose via stack
    # needs the Metal2 space above it.
    lassign [pin $pbias_n track] net layer k1 k2 k3 k4
    set m1_x [snap [expr {$band_right + 1200}]]
    lassign [pin $m1 top] net layer n1 n2 n3 n4
    set m1 [put $m1 $m1_x [expr {$k4 + 160 - ($n2 - [lindex [dict get $m1 bbox] 1])}]]
    set m1_width [width_of $m1]
    lassign [pin $m1 top] net layer n1 n2 n3 n4
    lassign [pin $m3 bottom] net layer j1 j2 j3 j4
    set m3_x [snap [expr {($n1 + $n3) / 2.0 - (($j1 + $j3) / 2.0 - [lindex [dict get $m3 bbox] 0])}]]
    set m3 [put $m3 $m3_x [expr {$n2 - ([lindex [pin $m3 bottom] 3] - [lindex [dict get $m3 bbox] 1])}]]
    wire m2 $n_net $k3 $k2 [expr {$n1 + 200}] $k4
    lassign [pin $m3 top] top_net layer t1 t2 t3 t4
    lassign [pin $pbias_x track] xnet layer p1 p2 p3 p4
    lassign [dict get $pbias_x bbox] b1 b2 b3 b4
    set pbias_x_x [snap [expr {($t1 + $t3) / 2.0 - (($p1 + $p3) / 2.0 - $b1)}]]
    # The x track overlaps m3's drain bar by 0.2 um and keeps the array's
    # n-well clear of m3's diffusion.
    set pbias_x_y [expr {$t2 + 300 - ($b4 - $p4)}]
    set pbias_x [put $pbias_x $pbias_x_x $pbias_x_y 1]
    lassign [pin $pbias_x track] xnet layer x1 x2 x3 x4
    set x_y [expr {($x2 + $x4) / 2}]

    # P from pbias_p's track to m1's left gate pad; m1's gate strap carries
    # it to the right pad.
    lassign [pin $pbias_p track] net layer q1 q2 q3 q4
    lassign [pin $m1 gate] net layer g1 g2 g3 g4
    set p_y [expr {($q2 + $q4) / 2}]
    set pad_x [expr {($g1 + $g3) / 2}]
    set pad_y [expr {($g2 + $g4) / 2}]
    wire m2 $port $q3 $q2 [expr {$pad_x + 200}] $q4
    stack $port m1 m2 $pad_x $pad_y
    vwire m2 $port $pad_x $p_y $pad_y 400

    # md beside the array, its x bar in line with the array's x track.
    set md_x [expr {$pbias_x_x + [width_of $pbias_x] + 400}]
    lassign [pin $md bottom] net layer q1 q2 q3 q4
    set md [put $md $md_x [expr {$x2 - ($q2 - [lindex [dict get $md bbox] 1])}]]
    lassign [pin $md bottom] net layer d1 d2 d3 d4
    wire m2 $x_net $x3 $x2 [expr {$d1 + 100}] $x4
    lassign [diode $md] g_x g_y
    lassign [pin $md top] net layer h1 h2 h3 h4
    set md_bar_y [expr {($h2 + $h4) / 2}]
    lassign [dict get $md bbox] e1 e2 e3 e4

    # One n-well for the array and md.
    set md_layers [read_mag [dict get $md cell]_device.mag]
    set md_well [lindex [dict get $md_layers nwell] 0]
    lassign [moved_rect [concat nwell $md_well] [dict get $md transform]] layer w1 w2 w3 w4
    set well_top [expr {max($w4, $pbias_x_y + [height_of $pbias_x])}]
    rect nwell [expr {$md_x - 500}] $w2 $w3 $well_top

    # m2 upside down under md, its gate pad under md's.
    lassign [pin $m2 gate] net layer r1 r2 r3 r4
    lassign [dict get $m2 bbox] b1 b2 b3 b4
    set m2_x [expr {$g_x - (($r1 + $r3) / 2 - $b1)}]
    set m2_y [expr {$x2 - 1000 - ($b4 - $b2)}]
    set column_right [expr {max($m1_x + $m1_width, $m3_x + [width_of $m3])}]
    set m2_x [expr {max($m2_x, $column_right + 700)}]
    set m2 [put $m2 $m2_x $m2_y 1]
    lassign [pin $m2 gate] net layer r1 r2 r3 r4
    set gate2_x [expr {($r1 + $r3) / 2}]
    set gate2_y [expr {($r2 + $r4) / 2}]
    stack $g_net m1 m2 $gate2_x $gate2_y
    vwire m2 $g_net $g_x $gate2_y $g_y 300

    # m2's own n-well and its taps on P, under its source bar.
    lassign [pin $m2 top] p_net layer s1 s2 s3 s4
    set m2_layers [read_mag [dict get $m2 cell]_device.mag]
    lassign [moved_rect [concat nwell [lindex [dict get $m2_layers nwell] 0]] [dict get $m2 transform]] layer v1 v2 v3 v4
    set strip_top [expr {$s2 - 500}]
    tap_strip nsd nsc $p_net $v1 [expr {$strip_top - 400}] $v3 $strip_top
    wire m2 $p_net $s1 $strip_top $s3 $s2
    rect nwell [expr {$v1 - 300}] [expr {$strip_top - 700}] [expr {$v3 + 300}] $v2
    if {$strip_top - 1000 < $rail_top + 600} {
        ::solvind::fail "m2 and its taps do not fit above the VSS rail"
    }
    lassign [pin $m1 gate_right] net layer g1 g2 g3 g4
    set right_pad_x [expr {($g1 + $g3) / 2}]
    set right_pad_y [expr {($g2 + $g4) / 2}]
    stack $port m1 m2 $right_pad_x $right_pad_y
    vwire m2 $port $right_pad_x $right_pad_y [expr {($s2 + $s4) / 2}] 400
    hwire m2 $port $right_pad_x $s1 [expr {($s2 + $s4) / 2}] 400

    # rls upright beside m2's gate pad, from g down to the VSS rail.
    lassign [dict get $rls_kit bbox] k1 k2 k3 k4
    set rls_x [expr {max($v3 + 300, $g_x + 200, $gate2_x + 200) + 600 - $k1}]
    set rls_top [expr {$gate2_y + 200}]
    place ${cell}_rls 0 $k4 $rls_x $rls_top
    set heads [centres [dict get $rls_kit layers via1] y]
    set head_top [expr {$rls_top - $k4 + [lindex $heads end]}]
    set head_bottom [expr {$rls_top - $k4 + [lindex $heads 0]}]
    # The g bar at m2's gate is as tall as the gate's via pad and starts flush
    # with the wire from md, so that the three leave no notch between them.
    wire m2 $g_net [expr {$g_x - 150}] [expr {$gate2_y - 200}] [expr {$rls_x + 180}] [expr {$gate2_y + 200}]
    vwire m2 $g_net $rls_x $gate2_y $head_top 360
    vwire m2 $vss $rls_x $head_bottom [expr {$rail_top - 200}] 360
    lassign [poly_bbox $rls_kit] o1 o2 o3 o4
    foreach layer [dict get $implants rhigh] {
        lappend marks [list $layer [expr {$rls_x + $o1 - 180}] [expr {$rls_top - $k4 + $o2 - 180}] \
            [expr {$rls_x + $o3 + 180}] [expr {$rls_top - $k4 + $o4 + 180}]]
    }
    set lower_right [expr {max($rls_x + max($k3, $o3 + 180), $v3 + 300, $e3)}]
    set lower_top [expr {max($pbias_x_y + [height_of $pbias_x], $e4, $well_top, $rls_top, $row_y + $row_height + [height_of $pbias_n])}]

    # VSS rail, with m1's source bar and m2's drain bar on it.
    tap_strip psd psc $vss [expr {[dict get $spine $vss] - 200}] 0 $lower_right $rail_top
    lassign [pin $m1 bottom] net layer a1 a2 a3 a4
    wire m2 $vss $a1 [expr {$rail_top - 100}] $a3 $a2
    lassign [pin $m2 bottom] net layer f1 f2 f3 f4
    set vss_x [expr {min($f1, $s1) - 500}]
    hwire m2 $vss $vss_x $f1 [expr {($f2 + $f4) / 2}] 400
    stack $vss m2 m3 $vss_x [expr {($f2 + $f4) / 2}]
    vwire m3 $vss $vss_x [expr {($f2 + $f4) / 2}] 200 300
    stack $vss m2 m3 $vss_x 200
    stack $vss m2 m3 [dict get $spine $vss] 200

    # SHELF
    # pbias_b stands on pbias_n at the left, where its n-well merges with
    # pbias_n's. mb3 follows with its drain bar in line with pbias_b's vb3
    # track, then mr and mt with their vr bars in line with mb3's source bar,
    # so that vb3 and vr are short Metal2 bars. mt's gate leaves at its right
    # end, clear of the vr bar.
    set pbias_n_top [expr {$row_y + $row_height + [height_of $pbias_n]}]
    lassign [pin $pbias_b track] track_net layer t1 t2 t3 t4
    lassign [pin $mb3 top] top_net layer u1 u2 u3 u4
    if {$track_net ne $top_net} {
        ::solvind::fail "array pbias_b drains into $track_net; its track meets mb3's drain bar, which is on $top_net"
    }
    foreach name {mr mt} {
        set block [set $name]
        set bottom_net [lindex [pin $block bottom] 0]
        if {$bottom_net ne $vr} {
            ::solvind::fail "device $name drains into $bottom_net; its drain bar meets mb3's source bar, which is on $vr"
        }
    }
    if {[lindex [pin $mr gate] 0] ne $vr} {
        ::solvind::fail "device mr has its gate on [lindex [pin $mr gate] 0]; it is drawn as a diode on $vr"
    }
    set track_rise [expr {($t2 + $t4) / 2 - [lindex [dict get $pbias_b bbox] 1]}]
    set bar_rise [expr {($u2 + $u4) / 2 - [lindex [dict get $mb3 bbox] 1]}]
    # A lift under the n-well space of 0.62 um would leave a notch between the two wells.
    set lift [expr {$gap - ($track_rise - $bar_rise)}]
    set lift [expr {$lift <= 0 ? 0 : max($lift, 700)}]
    set pbias_b [put $pbias_b $core_left [expr {$pbias_n_top + $lift}]]
    set mb3_x [expr {$core_left + [width_of $pbias_b] + $gap}]
    set mb3 [put $mb3 $mb3_x [expr {$pbias_n_top + $lift + $track_rise - $bar_rise}]]
    lassign [pin $mb3 top] net layer u1 u2 u3 u4
    lassign [pin $pbias_b track] net layer t1 t2 t3 t4
    wire m2 $vb3 [expr {$t3 - 100}] $t2 [expr {$u1 + 200}] $t4
    lassign [pin $mb3 bottom] net layer v1 v2 v3 v4
    set vr_y [expr {($v2 + $v4) / 2}]
    set next_x [expr {$mb3_x + [width_of $mb3] + $gap}]
    foreach name {mr mt} {
        set block [set $name]
        lassign [pin $block bottom] net layer a1 a2 a3 a4
        set rise [expr {($a2 + $a4) / 2 - [lindex [dict get $block bbox] 1]}]
        set $name [put $block $next_x [expr {$vr_y - $rise}]]
        set next_x [expr {$next_x + [width_of $block] + $gap}]
    }
    lassign [pin $mt bottom] net layer a1 a2 a3 a4
    set vr_bar [list m2 [expr {$v3 - 100}] $v2 [expr {$a1 + 100}] $v4]
    wire m2 $vr {*}[lrange $vr_bar 1 end]
    diode $mr bottom
    set shelf_right [expr {$next_x - $gap}]
    set shelf_top 0
    foreach block [list $pbias_b $mb3 $mr $mt] {
        set shelf_top [expr {max($shelf_top, [lindex [dict get $block transform] 1] + [height_of $block])}]
    }
    if {$shelf_right + $gap > $pbias_x_x} {
        ::solvind::fail "pbias_b, mb3, mr and mt ([microns [expr {$shelf_right - $core_left}]] um) do not fit on pbias_n left of pbias_x ([microns [expr {$pbias_x_x - $gap - $core_left}]] um)"
    }

    # CLS
    # cls stands on the core, its right edge on the core's, with nothing under
    # it. x reaches the top plate through a TopMetal1 tab under its lower edge,
    # straight above md's x bar; g rises from md's top bar to the bottom plate.
    lassign [dict get $cls bbox] c1 c2 c3 c4
    set cls_x [expr {$lower_right - ($c3 - $c1)}]
    # The capacitors hang from cls's top edge; their tabs reach 1.4 um under them.
    set cap_height [tcl::mathfunc::max [height_of $cb3] [height_of $cpb]]
    set cls_y [expr {max($lower_top + 300, $shelf_top + $gap + 1400 + $cap_height - ($c4 - $c2))}]
    place [dict get $cls cell] $c1 $c2 $cls_x $cls_y
    set cls_box [list $cls_x $cls_y [expr {$cls_x + $c3 - $c1}] [expr {$cls_y + $c4 - $c2}]]
    lassign [dict get $cls mim] m_1 m_2 m_3 m_4
    set mim_x1 [expr {$cls_x + $m_1 - $c1}]
    set mim_x2 [expr {$cls_x + $m_3 - $c1}]
    set mim_y1 [expr {$cls_y + $m_2 - $c2}]
    reserve m5 $g_net {*}$cls_box
    set x_drop [expr {$d1 + 300}]
    set tab_x [expr {min(max($x_drop, $mim_x1 + 820), $mim_x2 - 820)}]
    set tab_y [expr {$cls_y - 560}]
    stack $x_net m2 m4 $x_drop $x_y
    vwire m4 $x_net $x_drop $x_y $tab_y 300
    if {$tab_x != $x_drop} {
        hwire m4 $x_net $x_drop $tab_x $tab_y 300
    }
    stack $x_net m4 m6 $tab_x $tab_y
    rect m6 [expr {$tab_x - 820}] [expr {$tab_y - 820}] [expr {$tab_x + 820}] [expr {$mim_y1 + 1700}]
    set plate_y [expr {$cls_y + 300}]
    stack $g_net m2 m4 $g_x $md_bar_y
    vwire m4 $g_net $g_x $md_bar_y $plate_y 300
    stack $g_net m4 m5 $g_x $plate_y
    keep_out {*}$cls_box

    # TOP LEFT
    # cb3 and cpb side by side left of cls, flush with its top, over the shelf
    # and the feeders of pbias_x. The capacitors start at the cell's left edge,
    # over the ends of the spine lines, to keep their plates as far from cls
    # as the width allows; nearer, their fringe adds to the capacitance of x
    # and g.
    set cls_top [lindex $cls_box 3]
    set cell_left [expr {[dict get $spine $vss] - 200}]
    set cap_x $cell_left
    set caps {}
    foreach block [list $cb3 $cpb] {
        lassign [dict get $block bbox] c1 c2 c3 c4
        set cap_y [expr {$cls_top - ($c4 - $c2)}]
        place [dict get $block cell] $c1 $c2 $cap_x $cap_y
        dict set block box [list $cap_x $cap_y [expr {$cap_x + $c3 - $c1}] $cls_top]
        keep_out {*}[dict get $block box]
        lappend caps $block
        set cap_x [expr {$cap_x + $c3 - $c1 + $gap}]
    }
    if {$cap_x > $cls_x} {
        ::solvind::fail "cb3 and cpb ([microns [expr {$cap_x - $gap - $cell_left}]] um together) do not fit left of cls ([microns [expr {$cls_x - $cell_left}]] um)"
    }

    # FEEDERS
    set feeds [dict create]
    dict set feeds $vss 200
    lassign [pin $m3 gate] net layer g1 g2 g3 g4
    dict lappend feeds $vb3 [feed $vb3 m1 [expr {($g1 + $g3) / 2}] [expr {($g2 + $g4) / 2}] $spine]
    foreach block [list $pbias_p $pbias_n $pbias_x $nbias $pbias_b] {
        foreach {role pin} [dict get $block pins] {
            set net [lindex $pin 0]
            if {![dict exists $spine $net] || $role eq "track"} continue
            lassign [spot $pin] px py
            dict lappend feeds $net [feed $net m3 $px $py $spine]
        }
    }
    lassign [diode $mb3] bx by
    dict lappend feeds $vb3 [feed $vb3 m2 $bx $by $spine]
    lassign [pin $mt gate] net layer g1 g2 g3 g4
    dict lappend feeds $net [feed $net m1 [expr {($g1 + $g3) / 2}] [expr {($g2 + $g4) / 2}] $spine]
    foreach block [list $mr $mt] {
        set bar [pin $block top]
        lassign [spot $bar] px py
        dict lappend feeds [lindex $bar 0] [feed [lindex $bar 0] m2 $px $py $spine]
    }

    # Each capacitor takes its top plate through a TopMetal1 tab under its
    # lower edge and its bottom plate through a via in the plate's margin,
    # which drops out from under the plate at once. A tab or via whose net's
    # spine line runs under that edge lands on the line itself.
    foreach block $caps {
        lassign [dict get $block box] cx cy
        lassign [dict get $block bbox] c1 c2 c3 c4
        lassign [dict get $block mim] m_1 m_2 m_3 m_4
        set top [dict get $block top]
        set bottom [dict get $block bottom]
        set mim_left [expr {$cx + $m_1 - $c1}]
        set mim_right [expr {$cx + $m_3 - $c1}]
        set tab_x [expr {$mim_left + 1100}]
        set tab_y [expr {$cy - 560}]
        set tab_on_line 0
        if {[dict exists $spine $top]} {
            set line [dict get $spine $top]
            set tab_on_line [expr {$line >= $mim_left + 820 && $line <= $mim_right - 820}]
        }
        if {$tab_on_line} {
            set tab_x $line
        }
        stack $top m3 m6 $tab_x $tab_y
        rect m6 [expr {$tab_x - 820}] [expr {$tab_y - 820}] [expr {$tab_x + 820}] [expr {$cy + $m_2 - $c2 + 1200}]
        if {$tab_on_line} {
            dict lappend feeds $top $tab_y
        } else {
            dict lappend feeds $top [feed $top m3 $tab_x $tab_y $spine]
        }

        set via_y [expr {$cy + 300}]
        set line [expr {[dict exists $spine $bottom] ? [dict get $spine $bottom] : -1}]
        if {$line >= $cx + 200 && $line <= $tab_x - $pitch} {
            stack $bottom m3 m5 $line $via_y
            dict lappend feeds $bottom $via_y
        } else {
            set via_x [expr {$cx + 400}]
            stack $bottom m3 m5 $via_x $via_y
            vwire m3 $bottom $via_x $via_y [expr {$cy - 450}] 300
            dict lappend feeds $bottom [feed $bottom m3 $via_x [expr {$cy - 450}] $spine]
        }
    }

    # SPINE LINES
    set labels [dict create]
    dict for {net line} $spine {
        if {![dict exists $feeds $net]} {
            ::solvind::fail "no feeder reaches the spine line of net $net"
        }
        set levels [dict get $feeds $net]
        set low [tcl::mathfunc::min {*}$levels]
        set high [tcl::mathfunc::max {*}$levels]
        vwire m3 $net $line $low $high 300
        dict set labels $net [list m3 [expr {$line - 150}] [expr {$low - 150}] [expr {$line + 150}] [expr {$high + 150}]]
    }

    # LABELS
    set ibias [dict get $nbias_plan gate]
    set ibias_pin [lrange [pin $nbias $ibias] 1 end]
    rect {*}$ibias_pin
    dict set labels $ibias $ibias_pin
    dict set labels $port [lrange [pin $pbias_p track] 1 end]
    set index 0
    foreach name [dict get $sizes ports] {
        incr index
        if {![dict exists $labels $name]} {
            ::solvind::fail "port $name has no labelled wire"
        }
        port_label $name {*}[dict get $labels $name] $index
    }
    foreach {net layer x1 y1 x2 y2} [list \
        $x_net m2 $x3 $x2 [expr {$d1 + 100}] $x4 \
        $g_net m2 [expr {$g_x - 150}] [expr {min($gate2_y, $g_y)}] [expr {$g_x + 150}] [expr {max($gate2_y, $g_y)}] \
        {*}[pin $pbias_n track] \
        {*}[concat [list $vb3] [dict get $labels $vb3]] \
        {*}[concat [list $pb] [dict get $labels $pb]] \
        {*}[concat [list $p4_net] [dict get $labels $p4_net]] \
        $vr {*}$vr_bar] {
        select_box $x1 $y1 $x2 $y2
        label $net c $layer
    }

    set grids [dict create]
    foreach {array block} [list pbias_x $pbias_x pbias_n $pbias_n pbias_p $pbias_p pbias_b $pbias_b nbias $nbias] {
        dict set grids $array [dict get $block grid]
    }
    return [dict create marks $marks grids $grids]
}
