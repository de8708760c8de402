source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder wells]
set sizes [file join $cases sizes_wk4n.tcl]
set header "net\tarea_um2\tperimeter_um"

proc layout_case {name} {
    set gds [file join $::work $name.gds]
    set klayout [::solvind::program klayout "the tests draw their GDS cases with KLayout"]
    exec $klayout -b -r [file join $::cases wells_layouts.py] -rd case=$name -rd target=$gds 2>@1
    return $gds
}

# The report of a GDS case, or its failure with the reports left in its folder.
proc report_of {name} {
    set folder [file join $::work $name]
    file mkdir $folder
    set report [file join $folder $name.wells]
    set status [catch {::solvind::layout::wells [layout_case $name] {VDD VSS} $report} message options]
    set left [lsort [glob -nocomplain -tails -directory $folder *]]
    if {$status && [dict get $options -errorcode] eq "SOLVIND"} {
        return [list $message $left]
    }
    if {$status} {
        return "not a solvind failure: [dict get $options -errorinfo]"
    }
    return [lrange [split [text_of $report] \n] 1 end]
}

proc report_case {name rows} {
    variant wells_report.wells $::work $name.wells [list @ROWS@ $rows]
}

# Writes the diodes of REPORT over an older netlist and returns the failure with what is left.
proc bad_report {report} {
    set out [file join $::work [file rootname [file tail $report]].spice]
    ::solvind::write_file $out "* older wells\n"
    set message [failure {::solvind::wells::write $report $::sizes $out}]
    list $message [text_of $out] [lsort [glob -nocomplain -tails -directory $::work [file tail $out]*]]
}

# THE CELL
test wells-1.1 {the layout of gyrator_wk4n reports one well on a signal net, on P} -body {
    set folder [file join $work gyrator_wk4n]
    ::solvind::layout::run $sizes $folder
    set wells [::solvind::wells::read [file join $folder gyrator_wk4n.wells]]
    list [lmap well $wells {dict get $well net}] [lsort [glob -tails -directory $folder *.wells*]]
} -result {P gyrator_wk4n.wells}

# The hand value adds the three terms of ddnwpsub that hold charge: the area and sidewall
# parts of doutcaparea, and doutcapcorner, a sidewall of 14.4 um whatever the well's size.
# Each is C0 / (1 + V / phi)^m at xd = 0 and 27 C.
proc junction {c0 phi m bias} {
    expr {$c0 / pow(1.0 + $bias / $phi, $m)}
}

test wells-1.2 {the diode of the reported well at 0.6 V reverse bias is within 10 % of the hand value} -body {
    set well [lindex [::solvind::wells::read [file join $work gyrator_wk4n gyrator_wk4n.wells]] 0]
    set area [dict get $well area]
    set perimeter [dict get $well perimeter]
    set netlist [::solvind::wells::write [file join $work gyrator_wk4n gyrator_wk4n.wells] $sizes \
        [file join $work gyrator_wk4n gyrator_wk4n_wells.spice]]
    set figures [::solvind::bench::run [file join $cases wells_cap.sp] $netlist $work -corner {dio tt} -require c_ff]
    set hand [expr {1e15 * ([junction [expr {70.13e-18 * $area}] 0.3357 0.3874 0.6] \
        + [junction [expr {471.3e-18 * $perimeter}] 0.6372219 0.2842892 0.6] \
        + [junction [expr {389.8354e-18 * 14.4}] 0.51 0.3029153 0.6])}]
    misses $figures [list c_ff $hand] 0.10
} -result {}

# REPORTS OF DRAWN CASES
test wells-2.1 {a well tied to VDD only gives the header and no row} -body {
    report_of supply
} -result [list $header {}]

test wells-2.2 {two touching boxes on P give one well of 56 um2 and 36 um, and a p+ diffusion on n does not tie it} -body {
    report_of signal
} -result [list $header "P\t56\t36" {}]

test wells-2.3 {a floating well fails and writes no report} -body {
    report_of floating
} -match glob -result {{well report */floating.wells: the n-well at (20, 0) to (30, 5) um is tied to no net; a floating well is a layout error} {}}

test wells-2.4 {a well on a net with no label fails} -body {
    report_of unlabelled
} -match glob -result {{well report *: the n-well at (0, 0) to (10, 5) um is on a net with no label in the top cell} {}}

test wells-2.5 {a p+ diffusion does not tie a well} -body {
    report_of p_diffusion
} -match glob -result {{well report *: the n-well at (0, 0) to (10, 5) um is tied to no net; *} {}}

test wells-2.6 {a label inside a subcell does not name the net} -body {
    report_of subcell_label
} -match glob -result {{well report *: * is on a net with no label in the top cell} {}}

test wells-2.7 {a well on a net with two labels fails} -body {
    report_of two_labels
} -match glob -result {{well report *: * is on a net labelled P, n} {}}

test wells-2.8 {a missing GDS fails} -body {
    failure {::solvind::layout::wells [file join $work not_there.gds] {VDD VSS} [file join $work not_there.wells]}
} -match glob -result {well report *not_there.wells: no GDS *not_there.gds}

test wells-2.9 {a failed report leaves the older one} -body {
    set report [file join $work floating older.wells]
    ::solvind::write_file $report "older report\n"
    set message [failure {::solvind::layout::wells [layout_case floating] {VDD VSS} $report}]
    list [string match {*tied to no net*} $message] [text_of $report] [lsort [glob -tails -directory [file join $work floating] *]]
} -result {1 {older report
} older.wells}

test wells-2.10 {no klayout on PATH fails} -body {
    set path $::env(PATH)
    set ::env(PATH) [file join $work empty_path]
    file mkdir $::env(PATH)
    try {
        failure {::solvind::layout::wells [file join $work not_there.gds] {VDD VSS} [file join $work no_klayout.wells]}
    } finally {
        set ::env(PATH) $path
    }
} -result {klayout is not on PATH; the well report reads the GDS with KLayout}

# READER
test wells-3.1 {a report with a header and no row reads as no well} -body {
    ::solvind::wells::read [report_case header_only {}]
} -result {}

test wells-3.2 {rows read as net, area and perimeter} -body {
    ::solvind::wells::read [report_case two_rows "P\t51.1012\t29.54\nP\t4e1\t2.6E+01\n"]
} -result {{net P area 51.1012 perimeter 29.54} {net P area 40.0 perimeter 26.0}}

test wells-3.3 {a missing report fails} -body {
    failure {::solvind::wells::read [file join $work not_there.wells]}
} -match glob -result {well report */not_there.wells does not exist}

test wells-3.4 {a line with spaces for tabs fails} -body {
    failure {::solvind::wells::read [file join $cases wells_garbled.wells]}
} -match glob -result {well report *wells_garbled.wells:3: expected a net, an area and a perimeter separated by tabs, not 'P 51.1012 29.54'}

test wells-3.5 {a missing header fails} -body {
    failure {::solvind::wells::read [file join $cases wells_no_header.wells]}
} -match glob -result {well report *wells_no_header.wells: line 2 is not the header 'net area_um2 perimeter_um' with tabs}

test wells-3.6 {a report cut short in its last line fails} -body {
    failure {::solvind::wells::read [report_case cut "P\t51.1012\t29"]}
} -match glob -result {well report *cut.wells does not end with a newline, so it may be cut short}

test wells-3.7 {a report without the generator's comment fails} -body {
    set report [file join $work no_comment.wells]
    ::solvind::write_file $report "$header\nP\t51.1012\t29.54\n"
    failure {::solvind::wells::read $report}
} -match glob -result {well report *no_comment.wells: line 1 is not the generator's comment}

set numbers {
    3.8  {an area in another notation} "P\t51,1\t29.54"   {*:3: the area must be a positive number, not '51,1'}
    3.9  {a zero area}                 "P\t0\t29.54"      {*:3: the area must be a positive number, not '0'}
    3.10 {a negative perimeter}        "P\t51\t-29.54"    {*:3: the perimeter must be a positive number, not '-29.54'}
    3.11 {an infinite perimeter}       "P\t51\t1e999"     {*:3: the perimeter must be a positive number, not '1e999'}
    3.12 {nan for an area}             "P\tnan\t29.54"    {*:3: the area must be a positive number, not 'nan'}
    3.13 {a fourth field}              "P\t51\t29.54\t1"  {*:3: expected a net, an area and a perimeter separated by tabs, *}
    3.14 {a bad net name}              "x.1\t51\t29.54"   {*:3: bad net name 'x.1'}
    3.15 {a blank line}                "P\t51\t29.54\n"   {*:4: expected a net, an area and a perimeter separated by tabs, not ''}
}
foreach {number title row expected} $numbers {
    test wells-$number $title -body {
        failure {::solvind::wells::read [report_case number-$number "$row\n"]}
    } -match glob -result $expected
}

# WRITER
test wells-4.1 {a well on P becomes one ddnwpsub from P to the substrate with the cell's ports} -body {
    set report [report_case one_row "P\t51.1012\t29.54\n"]
    set out [::solvind::wells::write $report $sizes [file join $work one_row.spice]]
    lrange [split [text_of $out] \n] 1 end
} -result {{.subckt gyrator_wk4n_wells P VDD VSS IBIAS} {xwell1 P VSS ddnwpsub w=9.23892u l=5.53108u ab=5.11012e-11 pb=2.954e-05} {.ends gyrator_wk4n_wells} {}}

test wells-4.2 {a report with no row gives an empty subcircuit} -body {
    set out [::solvind::wells::write [report_case header_only {}] $sizes [file join $work header_only.spice]]
    text_of $out
} -match glob -result {\* gyrator_wk4n_wells, written by solvind wells from *header_only.wells; do not edit
.subckt gyrator_wk4n_wells P VDD VSS IBIAS
.ends gyrator_wk4n_wells
}

test wells-4.3 {a well on an inner net fails and keeps the older netlist} -body {
    bad_report [report_case inner "P\t51.1012\t29.54\nn\t20\t18\n"]
} -match glob -result {{well report *inner.wells has a well on n, which is not a port of gyrator_wk4n, so the bench cannot reach it} {* older wells
} inner.spice}

test wells-4.4 {a well on a supply fails} -body {
    bad_report [report_case supply_row "VDD\t50\t30\n"]
} -match glob -result {{well report *supply_row.wells lists a well on the supply VDD, which it should leave out} {* older wells
} supply_row.spice}

test wells-4.5 {a garbled report fails and keeps the older netlist} -body {
    bad_report [file join $cases wells_garbled.wells]
} -match glob -result {{well report *wells_garbled.wells:3: expected a net, *} {* older wells
} wells_garbled.spice}

test wells-4.6 {a missing report fails and keeps the older netlist} -body {
    bad_report [file join $work not_there.wells]
} -match glob -result {{well report *not_there.wells does not exist} {* older wells
} not_there.spice}

# A square is the shortest perimeter for an area among rectangles.
test wells-4.7 {a square well gives equal sides} -body {
    set out [::solvind::wells::write [report_case square "P\t16\t16\n"] $sizes [file join $work square.spice]]
    lindex [split [text_of $out] \n] 2
} -result {xwell1 P VSS ddnwpsub w=4u l=4u ab=1.6e-11 pb=1.6e-05}

test wells-4.8 {a perimeter just short of a square's fails} -body {
    bad_report [report_case short "P\t16\t15.99\n"]
} -match glob -result {{well report *short.wells: the well on P has 16 um2 within 15.99 um, which no rectangle has} {* older wells
} short.spice}

test wells-4.9 {solvind wells on a garbled report exits 1 and writes nothing} -body {
    set out [file join $work command.spice]
    set status [catch {exec [info nameofexecutable] [file join $root bin solvind] wells \
        [file join $cases wells_garbled.wells] $sizes $out} message]
    list $status $message [file exists $out]
} -match glob -result {1 {solvind: well report *wells_garbled.wells:3: expected a net, *} 0}

test wells-4.10 {solvind wells with too few arguments prints its usage} -body {
    set status [catch {exec [info nameofexecutable] [file join $root bin solvind] wells $sizes} message]
    list $status [string match {*solvind wells REPORT SIZES.tcl OUT.spice*} $message]
} -result {1 1}

cleanupTests
