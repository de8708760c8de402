set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind

set out [file join $root build studies signal_path_crossings]
file delete -force $out
file mkdir $out
set kit ihp-sg13g2
set template [dict get $::solvind::gyrator::templates $kit]
set solvind [file join $root bin solvind]
set config [::solvind::read_file [file join $root signoff gyrator_wk4n_crossings.toml]]

# SIGNAL PATHS
# M2 narrower than gyrator_wk4n's at its 50 units, and the 3 nH design of a 2 mA budget. Each gets
# the sizer's netlist and well estimate under the cell's name, and the schematic crossings of the
# cell's configuration with the netlist replaced.
puts [format "%-5s %-6s %6s %8s %8s %8s %10s %10s %10s" units w2_um misses slow_nh slow_q slow_g_mv least_g_mv least_m3_mv least_j2_mv]
foreach {units w2} {50 30.6 50 40 50 45 50 50 50 55 50 60 50 64.8 69 93.42} {
    set design [::solvind::gyrator::design wengkuo $template $units $w2]
    set folder [file join $out ${units}_$w2]
    file mkdir $folder
    lassign [::solvind::gyrator::write_netlist $design gyrator_wk4n $kit $folder] netlist well

    # the configuration's bench places the layout's wells subcircuit
    set wells [file join $folder gyrator_wk4n_wells.spice]
    ::solvind::write_file $wells [string map {gyrator_wk4n_well gyrator_wk4n_wells} [::solvind::read_file $well]]
    set toml [file join $folder crossings.toml]
    ::solvind::write_file $toml [string map [list build/gyrator_wk4n/gyrator_wk4n.spice $netlist build/gyrator_wk4n/gyrator_wk4n_wells.spice $wells] $config]

    # a miss is expected here, so the exit status is not the result
    catch {exec [info nameofexecutable] $solvind crossings $toml [file join $folder runs] 2>@1} log
    set misses [regexp -all -line {^MISS } $log]
    set lines [split [string trim [::solvind::read_file [file join $folder runs crossings.csv]]] \n]
    set names [split [lindex $lines 0] ,]
    set least_g 1e9
    set least_m3 1e9
    set least_j2 1e9
    foreach line [lrange $lines 1 end] {
        set row [dict create]
        foreach name $names value [split $line ,] {
            dict set row [lindex $name 0] $value
        }
        set least_g [expr {min($least_g, [dict get $row shift_feed_mv])}]
        set least_m3 [expr {min($least_m3, [dict get $row m3_margin_mv])}]
        set least_j2 [expr {min($least_j2, [dict get $row j2_margin_mv])}]
        if {[dict get $row crossing] eq "slow"} {
            set slow $row
        }
    }
    puts [format "%-5s %-6s %6d %8.3f %8.3f %8.1f %10.1f %10.1f %10.1f" $units $w2 $misses [dict get $slow l_2g4_nh] [dict get $slow q_2g4] \
        [dict get $slow shift_feed_mv] $least_g $least_m3 $least_j2]
}
