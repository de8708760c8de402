# Runs inside Magic. Coordinates are whole nanometres; Magic's internal unit for
# this kit is 5 nm, so every coordinate must be a multiple of 5.

namespace eval ::solvind::layout {
    variable shapes {}
    variable metals {m1 m2 m3 m4 m5 m6}
    variable cuts {via1 via2 via3 via4 via5}
}

# UNITS

proc ::solvind::layout::nm {microns} {
    return [expr {5 * round($microns * 200.0)}]
}

proc ::solvind::layout::microns {value} {
    return [expr {$value / 1000.0}]
}

proc ::solvind::layout::internal {value} {
    if {$value % 5} {
        error "coordinate $value nm is off the 5 nm grid"
    }
    return [expr {$value / 5}]
}

# PAINT

proc ::solvind::layout::select_box {x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
}

proc ::solvind::layout::rect {layer x1 y1 x2 y2} {
    select_box $x1 $y1 $x2 $y2
    paint $layer
}

proc ::solvind::layout::patch {layer x y width height} {
    set left [expr {$x - $width / 2}]
    set bottom [expr {$y - $height / 2}]
    rect $layer $left $bottom [expr {$left + $width}] [expr {$bottom + $height}]
}

proc ::solvind::layout::port_label {text layer x1 y1 x2 y2 index} {
    select_box $x1 $y1 $x2 $y2
    label $text c $layer
    port make $index
}

# VIAS

proc ::solvind::layout::cut {kind x y} {
    set size [expr {$kind eq "via5" ? 620 : 200}]
    patch $kind $x $y $size $size
}

# Cuts from one metal to another at one point, each metal with a square pad of
# at least its minimum area. TopVia1's Metal5 pad is its own 0.62 um cut box,
# which already holds the 0.1 um enclosure.
proc ::solvind::layout::via_stack {from to x y} {
    variable metals
    variable cuts
    set low [lsearch -exact $metals $from]
    set high [lsearch -exact $metals $to]
    if {$low < 0 || $high < 0 || $low >= $high} {
        error "no via stack from $from to $to"
    }
    for {set index $low} {$index <= $high} {incr index} {
        set metal [lindex $metals $index]
        switch $metal {
            m5 {set size [expr {$index < $high ? 620 : 400}]}
            m6 {set size 1640}
            default {set size 400}
        }
        patch $metal $x $y $size $size
    }
    for {set index $low} {$index < $high} {incr index} {
        cut [lindex $cuts $index] $x $y
    }
}

# ROUTING RECORD
# Wires of the top cell are recorded with their nets, so that a later wire can
# look for a place that keeps clear of every other net.

proc ::solvind::layout::reserve {layer net x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc ::solvind::layout::wire {layer net x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    reserve $layer $net $x1 $y1 $x2 $y2
}

# True when the rectangle keeps space from every recorded shape on layer of
# another net; net "" keeps clear of every net. Unless own is "any", a shape of
# the same net may only lie exactly in line with it, so that no two cuts crowd.
proc ::solvind::layout::free {layer net x1 y1 x2 y2 space {own aligned}} {
    variable shapes
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    foreach shape $shapes {
        lassign $shape other_layer other_net a1 b1 a2 b2
        if {$other_layer ne $layer} continue
        if {$net ne "" && $other_net eq $net && ($own eq "any" || ($a1 == $x1 && $a2 == $x2))} continue
        if {$x1 < $a2 + $space && $a1 < $x2 + $space && $y1 < $b2 + $space && $b1 < $y2 + $space} {
            return 0
        }
    }
    return 1
}

# CELLS

# Rectangles of a saved cell by layer, in nanometres.
proc ::solvind::layout::read_mag {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set layers [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {5 * $x1}] [expr {5 * $y1}] [expr {5 * $x2}] [expr {5 * $y2}]]
        }
    }
    return $layers
}

proc ::solvind::layout::cell_bbox {name} {
    load $name
    select top cell
    set values [box values]
    select clear
    return [lmap value $values {expr {5 * $value}}]
}

proc ::solvind::layout::union_bbox {a b} {
    if {$a eq ""} {return $b}
    lassign $a x1 y1 x2 y2
    lassign $b u1 v1 u2 v2
    return [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
}

# Poly extent of a kit cell from kit_cell, resistor body included
proc ::solvind::layout::poly_bbox {kit} {
    set poly ""
    foreach layer {poly polycont xpolyres ppolyres npolyres} {
        if {![dict exists $kit layers $layer]} continue
        foreach rect [dict get $kit layers $layer] {
            set poly [union_bbox $poly $rect]
        }
    }
    return $poly
}

# A kit device drawn by the kit's generator in a cell of its own, saved in the
# run folder: {layers {layer {rect ...}} bbox {x1 y1 x2 y2}}.
proc ::solvind::layout::kit_cell {name generator parameters} {
    set full [dict merge [sg13g2::${generator}_defaults] $parameters]
    cellname create $name
    pushstack $name
    set status [catch {sg13g2::${generator}_draw $full} message]
    popstack
    if {$status} {
        error "kit generator $generator failed for $name: $message"
    }
    load $name
    save $name
    return [dict create layers [read_mag $name.mag] bbox [cell_bbox $name]]
}

proc ::solvind::layout::edit {name} {
    if {[cellname list exists $name] eq "0"} {
        cellname create $name
    }
    load $name
}

# An instance of cell whose point (x, y) lands on (to_x, to_y) of the cell being edited.
proc ::solvind::layout::place {cell x y to_x to_y {orientation 0}} {
    return [getcell $cell $orientation child [internal $x] [internal $y] parent [internal $to_x] [internal $to_y]]
}
