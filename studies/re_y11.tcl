set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind

set netlist [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build gyrator_wk4n gyrator_wk4n.spice]}]
set out [file join $root build studies re_y11]
file delete -force $out
file mkdir $out

set corners {
    typ  {{mos tt res typ cap typ} 1.2 27}
    slow {{mos ss res wcs cap wcs} 1.14 85}
    fast {{mos ff res bcs cap bcs} 1.26 -40}
}
puts [format "%-6s %12s %10s" corner re_min_ms at_ghz]
dict for {name corner} $corners {
    lassign $corner models vdd temp
    set figures [::solvind::bench::run [file join $here re_y11.sp] $netlist $out \
        -corner $models -vdd $vdd -temp $temp -require {re_min_ms re_min_ghz}]
    puts [format "%-6s %12.4f %10.3f" $name [dict get $figures re_min_ms] [dict get $figures re_min_ghz]]
}
