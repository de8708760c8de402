set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind

set out [file join $root build studies shifter_feed]
file delete -force $out
file mkdir $out
set kit ihp-sg13g2
set template [dict get $::solvind::gyrator::templates $kit]
set headroom [file join $root benches gyrator_headroom.sp]

# the floor lifted, so that the tables' g is read below it too
dict set template feed_floor -1.0

# POINTS WITH THEIR PASSIVES
set points [dict create]
dict for {name point} [dict get $template points] {
    dict set point label $name
    dict set point kit $kit
    dict set point lut [file join $root build lut]
    dict set points $name [dict merge $point [::solvind::gyrator::passives $kit $template $point [file join $out passives_$name]]]
}

# g FROM THE TABLES AGAINST THE SCHEMATIC
# gyrator_wk4n's signal path (50 units, M2 of 64.8 um) and two narrower M2 at the same units.
puts [format "%-6s %-8s %10s %10s %10s" w2_um point table_mv bench_mv offset_mv]
foreach w2 {64.8 50 40} {
    set design [::solvind::gyrator::design wengkuo $template 50 $w2]
    set folder [file join $out w2_$w2]
    file mkdir $folder
    set netlist [lindex [::solvind::gyrator::write_netlist $design gyrator_wk4n $kit $folder] 0]
    foreach name {typ slow fast feed} {
        set point [dict get $points $name]
        if {[catch {::solvind::gyrator::operating_point $design $point} op]} {
            set table "refused"
        } else {
            set table [format %.1f [expr {1000 * [dict get $op g]}]]
        }
        set corner [dict create mos [dict get $point mos] res [dict get $point res] cap [dict get $point cap] dio [dict get $point dio]]
        set figures [::solvind::bench::run $headroom $netlist $folder -kit $kit -corner $corner -vdd [dict get $point vdd] \
            -temp [dict get $point temp] -require shift_feed_mv]
        set bench [dict get $figures shift_feed_mv]
        set offset [expr {[string is double -strict $table] ? [format %.1f [expr {$table - $bench}]] : "-"}]
        puts [format "%-6s %-8s %10s %10.1f %10s" $w2 $name $table $bench $offset]
    }
}

# J2 FROM THE TABLES AGAINST THE SCHEMATIC
# 2 ID / gm at the headroom point and at the crossing where J2 is least on gyrator_wk4n.
set design [::solvind::gyrator::design wengkuo $template 50 64.8]
set netlist [file join $out w2_64.8 gyrator_wk4n.spice]
set crossing {mos sf res bcs cap bcs dio tt temp 85 vdd 1.14 label sf_bcs_hot_low}
dict set crossing kit $kit
dict set crossing lut [file join $root build lut]
set crossing [dict merge $crossing [::solvind::gyrator::passives $kit $template $crossing [file join $out passives_sf]]]
puts ""
puts [format "%-16s %10s %10s" point table_mv bench_mv]
foreach point [list [dict get $points headroom] $crossing] {
    set op [::solvind::gyrator::operating_point $design $point]
    set corner [dict create mos [dict get $point mos] res [dict get $point res] cap [dict get $point cap] dio [dict get $point dio]]
    set figures [::solvind::bench::run $headroom $netlist $out -kit $kit -corner $corner -vdd [dict get $point vdd] \
        -temp [dict get $point temp] -require j2_margin_mv]
    puts [format "%-16s %10.1f %10.1f" [dict get $point label] [expr {1000 * [dict get $op j2_margin]}] [dict get $figures j2_margin_mv]]
}
