source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder crossings]
set limits {j2_margin_mv 50 m3_margin_mv 50 m1_margin_mv 50 shift_feed_mv 20}
set passing {j2_margin_mv 50 m3_margin_mv 50 m1_margin_mv 50 shift_feed_mv 20 x_v 0.6}

# Limits
test crossings-1.1 {every figure at its limit passes} -body {
    ::solvind::crossings::misses $passing $limits
} -result {}

set index 2
foreach {figure limit} $limits {
    test crossings-1.$index "$figure just under its limit is a miss" -body {
        ::solvind::crossings::misses [dict replace $passing $figure [expr {$limit - 0.01}]] $limits
    } -result [list [list $figure [expr {$limit - 0.01}] $limit]]
    incr index
}

test crossings-1.6 {a missing figure is a miss} -body {
    ::solvind::crossings::misses [dict remove $passing m3_margin_mv] $limits
} -result {{m3_margin_mv missing 50}}

test crossings-1.7 {two misses are both reported, in either order of size} -body {
    list \
        [::solvind::crossings::misses [dict replace $passing j2_margin_mv 10 m1_margin_mv 40] $limits] \
        [::solvind::crossings::misses [dict replace $passing j2_margin_mv 40 m1_margin_mv 10] $limits]
} -result {{{j2_margin_mv 10 50} {m1_margin_mv 40 50}} {{j2_margin_mv 40 50} {m1_margin_mv 10 50}}}

test crossings-1.8 {the project's limits are the ones above} -body {
    set ::solvind::crossings::limits
} -result $limits

# Headroom bench against a second reading
# The bench reads vdss through @-vectors; here ngspice's show reads the same devices in another run.
proc shown_vdss {} {
    set folder [file join $::work show]
    set options [::solvind::bench::options {-corner {mos tt}}]
    ::solvind::write_file [file join $folder .spiceinit] [::solvind::bench::startup ihp-sg13g2 1]
    ::solvind::write_file [file join $folder run.sp] \
        [::solvind::bench::deck [file join $::cases headroom_show.sp] [file join $::cases headroom_cell.sp] $options]
    set log [exec ngspice -b [file join $folder run.sp] 2>@1]

    # show prints a device line and a vdss line for each group of columns
    set shown {}
    foreach line [split $log \n] {
        if {[regexp {^\s*device\s+(.*)$} $line -> names]} {
            set devices $names
        } elseif {[regexp {^\s*vdss\s+(.*)$} $line -> values]} {
            foreach device $devices value $values {
                dict set shown [lindex [split $device .] 2] $value
            }
        }
    }
    if {[dict size $shown] != 3} {
        error "show gave [dict size $shown] saturation voltages: $log"
    }
    return $shown
}

test crossings-2.1 {headroom margins equal node voltages less vdss from show} -body {
    set figures [::solvind::bench::run [file join $root benches gyrator_headroom.sp] [file join $cases headroom_cell.sp] $work \
        -corner {mos tt} -require {j2_margin_mv m3_margin_mv m1_margin_mv shift_feed_mv x_v}]
    set vdss [shown_vdss]

    # the case holds VDD 1.2 V, x 0.6 V, n 0.3 V, g 0.1 V
    set expected [list \
        j2_margin_mv [expr {1000 * (1.2 - 0.6 - [dict get $vdss xmpj2])}] \
        m3_margin_mv [expr {1000 * (0.6 - 0.3 - [dict get $vdss xm3])}] \
        m1_margin_mv [expr {1000 * (0.3 - [dict get $vdss xm1])}] \
        shift_feed_mv 100.0 x_v 0.6]
    set found {}
    dict for {name value} $expected {
        if {abs([dict get $figures $name] - $value) > 0.01} {
            lappend found "$name = [dict get $figures $name], expected $value"
        }
    }
    set found
} -result {}

test crossings-3.1 {a missing netlist fails before any run} -body {
    failure {::solvind::crossings::run [file join $work no_such.spice] [file join $work missing]}
} -match glob -result {cell netlist */no_such.spice does not exist}

cleanupTests
