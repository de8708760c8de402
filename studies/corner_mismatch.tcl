set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind

if {$argc == 0 || $argc % 2} {
    ::solvind::fail "give pairs of corner and signoff sim folder, for example: slow build/signoff/mismatch_slow"
}

set rows [dict create]
foreach row [dict get [::solvind::config::read [file join $root signoff gyrator_wk4n.limits.toml]] spec] {
    dict set rows [dict get $row name] $row
}
foreach name {inductance_mismatch supply_current} {
    if {![dict exists $rows $name]} {
        ::solvind::fail "the limits file has no $name row"
    }
}

puts [format "%-6s %8s %16s %8s %18s %8s %7s %10s %9s %12s" \
    corner "L (nH)" "L range (nH)" sigma "margin (sigma)" outside "least Q" "idd max" "idd sigma" "idd outside"]
foreach {corner folder} $argv {
    set values [::solvind::values::read [file join $folder spec values.csv]]
    set nominal [dict get [::solvind::values::places $values inductance layout] $corner inductance]
    set inductance [::solvind::values::samples $values inductance_mismatch $corner]
    set quality [::solvind::values::samples $values quality_mismatch $corner]
    if {[llength $quality] != [llength $inductance]} {
        ::solvind::fail "$corner has [llength $inductance] samples of L and [llength $quality] of Q"
    }

    # The supply current has no row with samples, so values.csv does not hold it, and each sample's log is read instead.
    set supply {}
    for {set sample 1} {$sample <= [llength $inductance]} {incr sample} {
        set log [file join $folder spec y11 ${corner}_sample_$sample run.log]
        ::solvind::bench::readable $log "log of $corner sample $sample"
        set figures [::solvind::bench::figures [::solvind::read_file $log] $log]
        if {![dict exists $figures idd_ma]} {
            ::solvind::fail "$log has no idd_ma"
        }
        lappend supply [dict get $figures idd_ma]
    }

    set spread [::solvind::values::spread $inductance]
    lassign [::solvind::values::against [dict get $rows inductance_mismatch] $nominal [dict get $spread sigma]] distance bound
    set outside [::solvind::values::outside [dict get $rows inductance_mismatch] $inductance]
    set current [::solvind::values::spread $supply]
    set over [::solvind::values::outside [dict get $rows supply_current] $supply]
    puts [format "%-6s %8.3f %7.3f to %5.3f %8.3f %9.2f to %-5g %8d %7.2f %10.3f %9.3f %12d" \
        $corner $nominal [dict get $spread least] [dict get $spread greatest] [dict get $spread sigma] \
        $distance $bound $outside [tcl::mathfunc::min {*}$quality] [dict get $current greatest] [dict get $current sigma] $over]
}
