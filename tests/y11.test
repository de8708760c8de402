source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder y11]
set bench [file join $root benches gyrator_y11.sp]
set figures {l_2g4_nh q_2g4 l_1g_nh q_1g fsr_ghz idd_ma re_min_ms re_min_ghz}

set no_wells [file join $cases wells_none.spice]

proc y11 {case args} {
    ::solvind::bench::run $::bench [file join $::cases $case] $::work -require $::figures -include [list $::no_wells] {*}$args
}

# Series R and L with C across the port
# Y = 1/(R + jwL) + jwC, L11 = -1/(w Im Y), Q = -Im Y / Re Y = (wL - wC (R^2 + w^2 L^2)) / R
# fsr = sqrt(1/(LC) - R^2/L^2) / 2 pi
# idd = VDD / 1.2 kohm + 25 uA from the fixture's IBIAS source
test y11-1.1 {4 nH, 5 ohm, 0.3 pF} -body {
    misses [y11 y11_rlc.sp] {
        l_1g_nh 4.37372 q_1g 4.77900 l_2g4_nh 5.55324 q_2g4 8.74921 fsr_ghz 4.59010 idd_ma 1.025
    } 0.02
} -result {}

test y11-1.2 {the supply parameter sets idd} -body {
    misses [y11 y11_rlc.sp -vdd 1.0] {idd_ma 0.858333} 0.02
} -result {}

test y11-1.3 {negative series resistance gives a negative Q} -body {
    misses [y11 y11_negative.sp] {
        l_1g_nh 4.37372 q_1g -4.77900 l_2g4_nh 5.55324 q_2g4 -8.74921 fsr_ghz 4.59010
    } 0.02
} -result {}

# Sweep end
test y11-2.1 {no resonance below 20 GHz gives the sweep end} -body {
    set fsr [dict get [y11 y11_no_resonance.sp] fsr_ghz]
    expr {abs($fsr - 20.0) < 1e-6}
} -result 1

test y11-2.2 {a resonance just inside the sweep end} -body {
    misses [y11 y11_resonance_19g.sp] {fsr_ghz 19.0216} 0.02
} -result {}

# First crossing
# Inductive start, lossless: (x L1 C1 - 1)(1 - x L2 C2) + x L1 C2 = 0 with x = w^2, roots 3.9467 GHz and 18.528 GHz
test y11-3.1 {upward crossing first, then a pole and another crossing} -body {
    misses [y11 y11_parallel_first.sp] {fsr_ghz 3.94668} 0.02
} -result {}

# Capacitive start: series resonance 1/(2 pi sqrt(LC)), which the 0.05 pF moves by under 0.01 %
test y11-3.2 {downward crossing first, then an upward one} -body {
    misses [y11 y11_series_first.sp] {fsr_ghz 4.59441} 0.02
} -result {}

# Bad decks
test y11-4.1 {a missing deck fails} -body {
    failure {::solvind::bench::run [file join $work gyrator_y11.sp] [file join $cases y11_rlc.sp] $work}
} -match glob -result {deck */gyrator_y11.sp does not exist}

test y11-4.2 {the bench cut off inside its control block fails} -body {
    set lines [split [text_of $bench] \n]
    set cut [file join $work gyrator_y11_cut.sp]
    set channel [open $cut w]
    puts $channel [join [lrange $lines 0 [expr {[lsearch $lines "* SELF-RESONANCE"] - 1}]] \n]
    close $channel
    failure {::solvind::bench::run $cut [file join $cases y11_rlc.sp] $work -require $figures -include [list $no_wells]}
} -match glob -result {ngspice on *gyrator_y11_cut.sp: Warning: Missing .endc statement!*}

test y11-4.3 {a garbled deck fails} -body {
    failure {::solvind::bench::run [file join $cases garbled.sp] [file join $cases y11_rlc.sp] $work -require $figures}
} -match glob -result {ngspice on *garbled.sp: *}

test y11-4.4 {the bench without the wells subcircuit fails} -body {
    failure {::solvind::bench::run $bench [file join $cases y11_rlc.sp] $work -require $figures}
} -match glob -result {ngspice on *gyrator_y11.sp: *gyrator_wk4n_wells*}

test y11-4.5 {the bench cut off before its least Re Y11 fails} -body {
    set lines [split [text_of $bench] \n]
    set cut [file join $work gyrator_y11_no_least.sp]
    set keep [lrange $lines 0 [expr {[lsearch $lines "* LEAST RE Y11 OVER THE SWEEP"] - 1}]]
    ::solvind::write_file $cut "[join $keep \n]\nprint l_2g4_nh q_2g4 l_1g_nh q_1g fsr_ghz\n.endc\n.end\n"
    failure {::solvind::bench::run $cut [file join $cases y11_rlc.sp] $work -require $figures -include [list $no_wells]}
} -match glob -result {*gyrator_y11_no_least.sp did not print re_min_ms; see *}

# Least Re Y11
# Re Y11 of each case in closed form, in mS at F in GHz
proc re_series_rl {r l f} {
    set w [expr {2 * acos(-1) * $f * 1e9}]
    expr {1000 * $r / ($r * $r + $w * $w * $l * $l)}
}

proc re_rising {r c shunt f} {
    set wcr [expr {2 * acos(-1) * $f * 1e9 * $c * $r}]
    expr {1000 * (1.0 / $shunt + $wcr * $wcr / $r / (1 + $wcr * $wcr))}
}

# Series rs into a parallel tank: Re Y = (rs D + G) / (rs^2 D + 2 rs G + 1) with D = G^2 + B^2, least where B = 0
proc re_dip {rs rt l c shunt f} {
    set w [expr {2 * acos(-1) * $f * 1e9}]
    set g [expr {1.0 / $rt}]
    set b [expr {$w * $c - 1.0 / ($w * $l)}]
    set d [expr {$g * $g + $b * $b}]
    expr {1000 * (($rs * $d + $g) / ($rs * $rs * $d + 2 * $rs * $g + 1) + 1.0 / $shunt)}
}

# The bench's value against the closed form at the bench's own frequency, and both against the true least and where it lies.
# The sweep has 200 points a decade, so the frequency may lie one step (1.16 %) from the true one.
proc least_misses {figures least ghz closed} {
    set found {}
    set value [dict get $figures re_min_ms]
    set at [dict get $figures re_min_ghz]
    set there [{*}$closed $at]
    if {abs($value - $there) > 1e-4 * abs($there)} {
        lappend found "re_min_ms = $value, closed form at $at GHz $there"
    }
    if {abs($value - $least) > 0.005 * abs($least)} {
        lappend found "re_min_ms = $value, least $least"
    }
    if {abs($at - $ghz) > 0.0117 * $ghz} {
        lappend found "re_min_ghz = $at, least at $ghz"
    }
    return $found
}

test y11-5.1 {least at the sweep start where Re Y11 rises} -body {
    least_misses [y11 y11_re_rising.sp] [re_rising 50 1e-12 1e4 0.1] 0.1 {re_rising 50 1e-12 1e4}
} -result {}

test y11-5.2 {least at the sweep end where Re Y11 falls} -body {
    least_misses [y11 y11_rlc.sp] [re_series_rl 5 4e-9 20] 20 {re_series_rl 5 4e-9}
} -result {}

test y11-5.3 {least in the middle, at a tank resonance of 3 GHz} -body {
    least_misses [y11 y11_re_dip.sp] [expr {1000.0 / 220}] 3 {re_dip 20 200 1e-9 2.81448e-12 1e300}
} -result {}

test y11-5.4 {a negative least in the middle stays negative} -body {
    set dip [y11 y11_re_dip_negative.sp]
    list [expr {[dict get $dip re_min_ms] < 0}] \
        [least_misses $dip [expr {1000.0 / 220 - 1000.0 / 150}] 3 {re_dip 20 200 1e-9 2.81448e-12 -150}]
} -result {1 {}}

test y11-5.5 {a negative least at the sweep start stays negative} -body {
    set start [y11 y11_negative.sp]
    list [expr {[dict get $start re_min_ms] < 0}] [least_misses $start [re_series_rl -5 4e-9 0.1] 0.1 {re_series_rl -5 4e-9}]
} -result {1 {}}

cleanupTests
