source [file join [file dirname [file dirname [file normalize [info script]]]] support.tcl]

# Suites in this folder need the sized LNA in build/wlan24, so make wlan24-headroom runs them after it.
set work [work_folder lna_headroom]
set study [file join $root studies lna_ai_headroom.tcl]
set netlist [file join $root build wlan24 lna_wlan24.spice]
if {![file isfile $netlist]} {
    error "no $netlist: run make wlan24 first"
}

# The least margin at one crossing over the TUNE settings, as {mV device TUNE}, leaving out the devices
# that the study names as working in triode by design.
proc least {mos passive vdd temp scale {tunes {0.3 0.6 0.9}}} {
    set folder [file join $::work [join [list $mos $passive $vdd $temp $scale] _]]
    set output [exec [info nameofexecutable] $::study -worker $mos $passive $vdd $temp $scale $folder 2>@1]
    if {![regexp -line {^DEVICES (.*)$} $output -> names] || ![regexp -line {^TRIODE (.*)$} $output -> triode]} {
        error "no DEVICES or TRIODE line from the study: $output"
    }
    set worst {}
    set found 0
    foreach line [split $output \n] {
        if {![regexp {^MARGINS (\S+) \S+ \S+ (.*)$} $line -> tune values] || $tune ni $tunes} {
            continue
        }
        incr found
        foreach name $names value $values {
            if {$name in $triode} {
                continue
            }
            if {$worst eq "" || $value < [lindex $worst 0]} {
                set worst [list [format %.1f $value] $name $tune]
            }
        }
    }
    if {$found != [llength $tunes]} {
        error "$found of [llength $tunes] TUNE settings printed: $output"
    }
    return $worst
}

# DR13 AND DR24
# The cases where the first LNA schematic lost its cascode or J2: the reference high at fs, wcs,
# 85 C, 1.26 V, the reference at 0.7 times at fs, bcs, 85 C, 1.14 V, and sf, bcs, 85 C, 1.14 V with
# TUNE at its high end and the reference high.

test headroom-1.1 {fs, wcs, 85 C, 1.26 V with 1.1 times the reference: every margin at 50 mV or more (DR13)} -body {
    set worst [least fs wcs 1.26 85 1.1]
    expr {[lindex $worst 0] >= 50 ? 1 : $worst}
} -result 1

test headroom-1.2 {fs, bcs, 85 C, 1.14 V with 0.7 times the reference: every margin at 50 mV or more (DR13)} -body {
    set worst [least fs bcs 1.14 85 0.7]
    expr {[lindex $worst 0] >= 50 ? 1 : $worst}
} -result 1

test headroom-1.3 {sf, bcs, 85 C, 1.14 V at TUNE 0.9 V with 1.1 times the reference: J2 and every other margin at 50 mV or more (DR24)} -body {
    set worst [least sf bcs 1.14 85 1.1 0.9]
    expr {[lindex $worst 0] >= 50 ? 1 : $worst}
} -result 1

cleanupTests
