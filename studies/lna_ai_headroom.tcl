# Saturation margins of the LNA's active inductor and its bias inside lna_wlan24, over the schematic
# crossings, TUNE 0.3, 0.6 and 0.9 V and the reference at 0.9, 1.0 and 1.1 times (DR12, DR13, DR24).
# Run from the project root after make wlan24: tclsh studies/lna_ai_headroom.tcl [-jobs N].
# Prints the least margin of each device with its crossing, and every margin under 50 mV.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind

set netlist [file join $root build wlan24 lna_wlan24.spice]
set work [file join $root build studies lna_ai_headroom]
set floor 50
set triode {m1r mt}
set scales {0.9 1.0 1.1}
set tunes {0.3 0.6 0.9}

# DEVICES
# Every MOS of the AI cell but the diodes, whose drain is their gate and so never leave saturation.
# M1r of the replica stack, and mt of the older diode stack, work in triode by design.
proc ai_devices {text} {
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt lna_wlan24_ai } $line]} {
            set inside 1
            continue
        }
        if {[regexp {^\.ends} $line]} {
            set inside 0
        }
        if {$inside && [regexp {^x(\S+) (\S+) (\S+) \S+ \S+ (sg13_lv_[np]mos) } $line -> name drain gate type]} {
            if {$drain ne $gate} {
                lappend devices $name $type
            }
        }
    }
    if {[llength $devices] == 0} {
        ::solvind::fail "no MOS devices found in lna_wlan24_ai in $netlist"
    }
    return $devices
}

# REFERENCE SPREAD
# The AI's bias is mai's share of the reference plus mto's TUNE current, so both widths are scaled.
proc scaled {text scale} {
    foreach name {mai mto} {
        if {![regexp "\nx$name \[^\n\]* w=(\[0-9.\]+)u" $text -> width]} {
            ::solvind::fail "x$name not found in the LNA netlist"
        }
        regsub "(\nx$name \[^\n\]* w=)\[0-9.\]+u" $text "\\1[expr {$width * $scale}]u" text
    }
    return $text
}

# ONE CROSSING
# A worker runs one crossing at one reference scale and prints MARGINS lines for the three TUNE settings.
if {[lindex $argv 0] eq "-worker"} {
    lassign [lrange $argv 1 end] mos passive vdd temp scale folder
    set text [::solvind::read_file $netlist]
    set devices [ai_devices $text]
    file mkdir $folder
    ::solvind::write_file [file join $folder lna.spice] [scaled $text $scale]
    set lines [list "lna_wlan24 active-inductor headroom" "vdd vdd 0 {vdd}" "vpd pd 0 0" "vtune tune 0 0.6" \
        "xdut rfin rfout vdd 0 pd tune lna_wlan24" ".option method=gear gmin=1e-14 rshunt=1e12 noopiter" ".control" \
        "foreach setting $::tunes" "  alter vtune dc = \$setting" "  op"]
    set figures {}
    foreach {name type} $devices {
        lappend lines "  let m_$name = 1000 * (abs(@n.xdut.xai.x$name.n$type\[vds\]) - abs(@n.xdut.xai.x$name.n$type\[vdss\]))"
        lappend figures "\$&m_$name"
    }
    lappend lines "  let feed = 1000 * v(xdut.xai.g)" "  let rise = 1000 * (v(xdut.xai.vb3) - v(xdut.xai.x))"
    lappend lines "  echo MARGINS \$setting \$&feed \$&rise [join $figures]" "end" "let done = 1" "print done" ".endc" ".end"
    set deck [file join $folder headroom.sp]
    ::solvind::write_file $deck "[join $lines \n]\n"
    set hbt [expr {$passive eq "typ" ? "typ" : $passive}]
    set corner [dict create mos $mos res $passive cap $passive hbt $hbt dio tt]
    ::solvind::bench::run $deck [file join $folder lna.spice] $folder -corner $corner -vdd $vdd -temp $temp -require done
    set run [lindex [lsort -dictionary [glob -directory $folder headroom.lna.*]] end]
    puts "DEVICES [dict keys $devices]"
    puts "TRIODE $triode"
    foreach line [split [::solvind::read_file [file join $run run.log]] \n] {
        if {[string match "MARGINS *" $line]} {
            puts $line
        }
    }
    exit 0
}

# CROSSINGS
set jobs 4
if {[lindex $argv 0] eq "-jobs"} {
    set jobs [lindex $argv 1]
}
file delete -force $work
file mkdir $work
set crossings {}
foreach mos {ss ff sf fs} {
    foreach passive {bcs wcs} {
        foreach vdd {1.14 1.26} {
            foreach temp {-40 85} {
                lappend crossings [list $mos $passive $vdd $temp]
            }
        }
    }
}
foreach vdd {1.14 1.26} {
    foreach temp {-40 85} {
        lappend crossings [list tt typ $vdd $temp]
    }
}
set commands {}
set runs {}
foreach crossing $crossings {
    foreach scale $scales {
        set folder [file join $work run[llength $runs]]
        lappend runs [list {*}$crossing $scale]
        lappend commands [list [info nameofexecutable] [info script] -worker {*}$crossing $scale $folder]
    }
}

proc finished {index status output seconds} {
    global runs results
    if {$status ne "0"} {
        ::solvind::fail "the run at [lindex $runs $index] ended with $status: [string range $output 0 400]"
    }
    dict set results $index $output
}
set results [dict create]
::solvind::pool::run $commands $jobs finished

# LEAST MARGINS
set least [dict create]
set misses {}
set rises {}
dict for {index output} $results {
    lassign [lindex $runs $index] mos passive vdd temp scale
    set names {}
    set found 0
    foreach line [split $output \n] {
        if {[regexp {^DEVICES (.*)$} $line -> names]} {
            continue
        }
        if {![regexp {^MARGINS (\S+) (.*)$} $line -> tune values]} {
            continue
        }
        incr found
        set where "$mos $passive [format %g $vdd] V [format %g $temp] C TUNE $tune ref $scale"
        foreach name [list feed rise {*}$names] value $values {
            if {![string is double -strict $value]} {
                ::solvind::fail "$name at $where is not a number: '$value'"
            }
            if {$name eq "rise"} {
                lappend rises $value
                continue
            }
            if {![dict exists $least $name] || $value < [lindex [dict get $least $name] 0]} {
                dict set least $name [list $value $where]
            }
            if {$name ne "feed" && $name ni $triode && $value < $floor} {
                lappend misses [format "%-5s %7.1f mV at %s" $name $value $where]
            }
        }
    }
    if {$found != [llength $tunes]} {
        ::solvind::fail "the run at [lindex $runs $index] printed $found of [llength $tunes] TUNE settings"
    }
}

set points [expr {[llength $crossings] * [llength $scales] * [llength $tunes]}]
puts "least margin over [llength $crossings] crossings, TUNE [join $tunes {, }] V and the reference at [join $scales {, }] times ($points points, mV)"
foreach name [lsort [dict keys $least]] {
    puts [format "  %-5s %7.1f  at %s" $name {*}[dict get $least $name]]
}
puts "  ([join $triode { and }] work in triode by design and are not held to the floor)"
puts [format "vb3 above X: %.0f mV to %.0f mV" [tcl::mathfunc::min {*}$rises] [tcl::mathfunc::max {*}$rises]]
puts "[llength $misses] margins under $floor mV"
foreach miss $misses {
    puts "  $miss"
}
