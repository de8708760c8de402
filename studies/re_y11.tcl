set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind

set out [file join $root build studies re_y11]
file delete -force $out
file mkdir $out

# EXTRACTION AND WELL DIODE
# signoff extracts the layout as its y11 runs see it, and the well diode comes from the layout's well report.
if {$argc > 0} {
    set netlist [file normalize [lindex $argv 0]]
} else {
    exec signoff extract [file join $root signoff gyrator_wk4n.toml] --to [file join $out extracted] -j 1 >@ stdout 2>@ stderr
    set netlist [file join $out extracted gyrator_wk4n.spice]
}
set wells [file join $root build gyrator_wk4n gyrator_wk4n_wells.spice]
::solvind::bench::readable $netlist "extracted netlist"
::solvind::bench::readable $wells "well diode netlist"

# EVERY CORNER AND CROSSING
set points [::solvind::crossings::corners [::solvind::config::read [file join $root signoff gyrator_wk4n_crossings.toml]]]
set runs [file join $out runs]
file mkdir $runs
set figures {re_min_ms re_min_ghz re_low_ms re_high_ms re_high_ghz}
set least {}
puts [format "%-18s %10s %8s %14s %15s %9s" point "least (mS)" "at (GHz)" "below 0.1 GHz" "above 20 GHz" "at (GHz)"]
foreach point $points {
    lassign $point name kind models vdd temp
    set found [::solvind::bench::run [file join $here re_y11.sp] $netlist $runs \
        -corner $models -vdd $vdd -temp $temp -include [list $wells] -require $figures]
    puts [format "%-18s %10.4f %8.3f %14.4f %15.4f %9.2f" $name {*}[lmap figure $figures {dict get $found $figure}]]
    if {$least eq "" || [dict get $found re_min_ms] < [lindex $least 1]} {
        set least [list $name [dict get $found re_min_ms] [dict get $found re_min_ghz]]
    }
}
puts [format "least of all: %.4f mS at %.3f GHz at %s" [lindex $least 1] [lindex $least 2] [lindex $least 0]]
