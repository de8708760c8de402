# The largest change of each figure between two runs of studies/lna_crossings.tcl or
# studies/lna_op_convergence.tcl, given their crossings.csv or samples.csv, first the older.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require solvind
source [file join $here spice_options.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh studies/lna_options_change.tcl BEFORE.csv AFTER.csv"
    exit 2
}
lassign [figure_changes {*}$argv] changes alone
puts [format "%-18s %s" figure "largest change, relative and in the figure's unit"]
dict for {figure change} $changes {
    puts [format "%-18s %s" $figure [change_text $change]]
}
foreach point $alone {
    puts "only in one run: $point"
}
exit [expr {[llength $alone] > 0}]
