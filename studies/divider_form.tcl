set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require solvind

set out [file join [file dirname $here] build studies divider_form]
file delete -force $out
file mkdir $out
set cells [list divider_form [file join $here divider_form.spice] \
    gyrator_wk4n [file join [file dirname $here] build gyrator_wk4n gyrator_wk4n.spice]]

puts [format "%-14s %-8s %s" cell corner x_v]
foreach {name netlist} $cells {
    foreach process {sf fs} {
        set figures [::solvind::bench::run [file join $here x_node.sp] $netlist $out \
            -corner [list mos $process res typ cap typ] -vdd 1.14 -temp -40 -require x_v]
        puts [format "%-14s %-8s %.3f" $name ${process}_cold [dict get $figures x_v]]
    }
}
