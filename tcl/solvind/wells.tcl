namespace eval ::solvind::wells {
    variable header "net\tarea_um2\tperimeter_um"
}

# Rows of a well report as dicts of net, area (um2) and perimeter (um).
proc ::solvind::wells::read {report} {
    variable header
    if {![file exists $report]} {
        ::solvind::fail "well report $report does not exist"
    }
    set text [::solvind::read_file $report]
    if {[string index $text end] ne "\n"} {
        ::solvind::fail "well report $report does not end with a newline, so it may be cut short"
    }
    set lines [split [string range $text 0 end-1] \n]
    if {![string match "#*" [lindex $lines 0]]} {
        ::solvind::fail "well report $report: line 1 is not the generator's comment"
    }
    if {[lindex $lines 1] ne $header} {
        ::solvind::fail "well report $report: line 2 is not the header '[string map {\t { }} $header]' with tabs"
    }

    set wells {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != 3} {
            ::solvind::fail "well report $report:$number: expected a net, an area and a perimeter separated by tabs, not '$line'"
        }
        lassign $fields net area perimeter
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            ::solvind::fail "well report $report:$number: bad net name '$net'"
        }
        foreach {what value} [list area $area perimeter $perimeter] {
            if {![::solvind::bench::number $value] || $value <= 0} {
                ::solvind::fail "well report $report:$number: the $what must be a positive number, not '$value'"
            }
        }
        lappend wells [dict create net $net area [expr {double($area)}] perimeter [expr {double($perimeter)}]]
    }
    return $wells
}

# Sides of the rectangle with the well's area and perimeter, which the diode model takes as w and l.
proc ::solvind::wells::sides {well where} {
    set half [expr {[dict get $well perimeter] / 2.0}]
    set discriminant [expr {$half * $half - 4.0 * [dict get $well area]}]

    # A square well lands on zero, give or take rounding.
    if {$discriminant < 0 && $discriminant > -1e-9 * $half * $half} {
        set discriminant 0.0
    }
    if {$discriminant < 0} {
        ::solvind::fail [format "%s: the well on %s has %g um2 within %g um, which no rectangle has" \
            $where [dict get $well net] [dict get $well area] [dict get $well perimeter]]
    }
    set root [expr {sqrt($discriminant)}]
    return [list [expr {($half + $root) / 2.0}] [expr {($half - $root) / 2.0}]]
}

# The cell's well diodes, from each well's net to the substrate, as a subcircuit CELL_wells with the cell's ports.
proc ::solvind::wells::subckt {sizes wells report} {
    set cell [dict get $sizes cell]
    set ports [dict get $sizes ports]
    set substrate [dict get $sizes substrate]
    set lines [list "* ${cell}_wells, written by solvind wells from $report; do not edit"]
    lappend lines ".subckt ${cell}_wells [join $ports]"
    set index 0
    foreach well $wells {
        set net [dict get $well net]
        if {$net in [dict get $sizes supplies]} {
            ::solvind::fail "well report $report lists a well on the supply $net, which it should leave out"
        }
        if {$net ni $ports} {
            ::solvind::fail "well report $report has a well on $net, which is not a port of $cell, so the bench cannot reach it"
        }
        lassign [sides $well "well report $report"] width length
        incr index
        lappend lines [format "xwell%d %s %s ddnwpsub w=%.6gu l=%.6gu ab=%.6g pb=%.6g" $index $net $substrate \
            $width $length [expr {[dict get $well area] * 1e-12}] [expr {[dict get $well perimeter] * 1e-6}]]
    }
    lappend lines ".ends ${cell}_wells"
    return "[join $lines \n]\n"
}

proc ::solvind::wells::write {report sizesfile out} {
    set sizes [::solvind::sizes::load $sizesfile]
    set text [subckt $sizes [read $report] $report]
    ::solvind::write_file $out $text
    return $out
}
