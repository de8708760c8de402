# Two-tone intercepts of build/wlan24 at RFOUT and the collector (c) as built, with the AI replaced by its
# linear equivalent and with RFOUT loaded by 1 pF alone, and the budget by stage (DR27). Run from the project
# root after make wlan24, with corner names as arguments (typ and slow by default). Each corner runs in a
# process of its own, two at a time, and each of those runs one ngspice at a time.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind
cd $root

set configfile [file join $root signoff lna_wlan24.toml]
set netlist [file join $root build wlan24 lna_wlan24.spice]
set out [file join $root build studies lna_linearity]
set configurations {built "as built" linear "linear AI" cap "1 pF only"}

# The corner NAME of the configuration as {models vdd temp}
proc corner {config name} {
    foreach corner [dict get $config corner] {
        if {[dict get $corner name] ne $name} {
            continue
        }
        set process [dict get $corner process]
        set models [dict create mos $process]
        foreach part {res cap hbt} {
            dict set models $part [expr {[dict exists $corner $part] ? [dict get $corner $part] : "typ"}]
        }
        dict set models dio [dict get $::solvind::crossings::diodes $process]
        return [list $models [dict get $corner vdd] [dict get $corner temp]]
    }
    ::solvind::fail "the configuration has no corner $name"
}

# ONE CORNER
# The intercepts of every configuration at NAME, as a dict of configuration, node and figures
proc measure_corner {name} {
    global root configfile netlist out
    set config [::solvind::config::read $configfile $root]
    lassign [corner $config $name] models vdd temp
    set work [file join $out $name]
    file delete -force $work
    file mkdir $work

    # simulator options of the configuration
    set options [file join $work options.spice]
    ::solvind::write_file $options ".option [dict get $config spice options]\n"
    set includes [list $options {*}[lmap path [dict get $config spice include] {file join $root $path}]]
    set common [list -corner $models -vdd $vdd -temp $temp -include $includes]

    # AI's own y11
    set aiout [file join $work ai]
    if {[catch {exec signoff sim $configfile ai --corner $name --schematic -j 1 --out $aiout 2>@1} log]} {
        ::solvind::fail "signoff sim of the ai bench at $name failed: [string trim $log]"
    }
    set aifigures [::solvind::linearity::ai_figures [file join $aiout spec values.csv] $name]
    set equivalent [::solvind::linearity::equivalent [dict get $aifigures l_nh] [dict get $aifigures q] [dict get $aifigures fsr_ghz]]

    # as built, with P's swing and M1's bias, then the linear AI on P's and IBIAS's own DC
    set m1 @n.xdut.xai.xm1.nsg13_lv_nmos
    # M2's well diode goes on P as built; the linear AI was fitted to the ai bench, which holds it already
    set well [list -well ${::solvind::linearity::cell}_well]
    set built [::solvind::linearity::measure $netlist [file join $work built] {*}$common {*}$well -probes ai \
        -op [list p "v(xdut.ai)" ibias "v(xdut.ibias)" m1_vth "$m1\[vth\]" m1_vdsat "$m1\[vdss\]"]]
    set text [::solvind::linearity::replace_ai [::solvind::read_file $netlist] \
        [::solvind::linearity::ai_cell $equivalent [dict get $built op_p] [dict get $built op_ibias]] $netlist]
    set linearnetlist [file join $work lna_wlan24_linear_ai.spice]
    ::solvind::write_file $linearnetlist $text
    set linear [::solvind::linearity::measure $linearnetlist [file join $work linear] {*}$common]
    set cap [::solvind::linearity::measure $netlist [file join $work cap] {*}$common {*}$well -load cap]

    return [dict create ai [dict merge $aifigures $equivalent [dict filter $built key op_*] [dict filter $built key probes]] \
        built [dict filter $built key rfout c] linear $linear cap $cap]
}

if {[lindex $argv 0] eq "-corner"} {
    puts "result [list [measure_corner [lindex $argv 1]]]"
    exit 0
}

# EVERY CORNER
set corners [expr {$argc > 0 ? $argv : {typ slow}}]
file mkdir $out
set commands [lmap name $corners {list [info nameofexecutable] [info script] -corner $name}]
set results [dict create]
set failures {}
proc collect {index status output seconds} {
    set name [lindex $::corners $index]
    set line [lindex [lsearch -all -inline -regexp [split $output \n] {^result }] end]
    if {$status != 0 || $line eq ""} {
        lappend ::failures "the run at $name ended with status $status:\n[string trim $output]"
        return
    }
    dict set ::results $name [lindex $line 1]
}
::solvind::pool::run $commands 2 collect
if {[llength $failures] > 0} {
    ::solvind::fail [join $failures \n]
}

# INTERCEPTS
foreach name $corners {
    set result [dict get $results $name]
    set ai [dict get $result ai]
    puts [format "%s, the AI's own y11: L %.3f nH, Q %.3f, self-resonance %.3f GHz" $name \
        [dict get $ai l_nh] [dict get $ai q] [dict get $ai fsr_ghz]]
    puts [format "  linear AI %.3f nH with %.2f ohm and %.1f fF, P at %.4f V, IBIAS at %.4f V" \
        [expr {[dict get $ai l] * 1e9}] [dict get $ai r] [expr {[dict get $ai c] * 1e15}] \
        [dict get $ai op_p] [dict get $ai op_ibias]]
    puts [format "  %-11s %-6s %9s %9s %9s  %-9s  %s" configuration node "IIP3 dBm" lower upper slopes "fitted over (dBm), lower and upper"]
    foreach {key label} $configurations {
        foreach node {rfout c} {
            set figures [dict get $result $key $node]
            puts [format "  %-11s %-6s %9.2f %9.2f %9.2f  %.2f %.2f  %g to %g, %g to %g" $label $node [dict get $figures iip3_dbm] \
                [dict get $figures iip3_low_dbm] [dict get $figures iip3_high_dbm] \
                [dict get $figures slope_low] [dict get $figures slope_high] \
                [dict get $figures from_low] [dict get $figures to_low] [dict get $figures from_high] [dict get $figures to_high]]
        }
    }
}

# M1'S GATE SWING
# P is M1's gate, so each tone's swing at P is set against M1's overdrive. Two equal tones peak at twice
# the amplitude of one.
puts "\nM1's gate swing as built, per tone at f1"
puts [format "  %-6s %7s %7s %9s %9s %9s %11s" corner "Vov mV" "pin dBm" "c mV" "P mV" "P/c dB" "2 P / Vov"]
foreach name $corners {
    set ai [dict get $results $name ai]
    set overdrive [expr {[dict get $ai op_p] - [dict get $ai op_m1_vth]}]
    set collector [dict create]
    foreach row [dict get $results $name built c levels] {
        dict set collector [lindex $row 0] [lindex $row 1]
    }
    foreach row [dict get $ai probes ai] {
        lassign $row pin level
        if {$pin ni {-50.0 -40.0 -30.0}} {
            continue
        }
        set p [expr {pow(10, $level / 20)}]
        set c [expr {pow(10, [dict get $collector $pin] / 20)}]
        puts [format "  %-6s %7.1f %7.1f %9.3f %9.3f %9.2f %11.3f" $name [expr {1e3 * $overdrive}] $pin \
            [expr {1e3 * $c}] [expr {1e3 * $p}] [expr {20 * log10($p / $c)}] [expr {2 * $p / $overdrive}]]
    }
}

# BUDGET BY STAGE
set labels {ce "CE stage" ai "AI" follower "follower into 50 ohm and 1 pF"}
set header [format "%-32s" stage]
foreach name $corners {
    append header [format " %10s" $name]
}
puts "\nbudget, 1/IIP3 = sum of 1/IIP3 of each stage (dBm)"
puts $header
set budgets [dict create]
foreach name $corners {
    set intercepts {}
    foreach key {built linear} {
        dict set intercepts $key [dict create rfout [dict get $results $name $key rfout iip3_dbm] c [dict get $results $name $key c iip3_dbm]]
    }
    dict set budgets $name [::solvind::linearity::shares [dict get $intercepts built] [dict get $intercepts linear]]
}
foreach {key label} $labels {
    set line [format "%-32s" $label]
    foreach name $corners {
        append line [format " %10.2f" [dict get $budgets $name $key]]
    }
    puts $line
}
set sum [format "%-32s" "sum of the stages"]
set measured [format "%-32s" "measured at RFOUT as built"]
set unloaded [format "%-32s" "measured at RFOUT, 1 pF only"]
foreach name $corners {
    append sum [format " %10.2f" [::solvind::linearity::budget [dict get $budgets $name]]]
    append measured [format " %10.2f" [dict get $results $name built rfout iip3_dbm]]
    append unloaded [format " %10.2f" [dict get $results $name cap rfout iip3_dbm]]
}
puts $sum
puts $measured
puts $unloaded
