source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder y11]
set bench [file join $root benches gyrator_y11.sp]
set figures {l_2g4_nh q_2g4 l_1g_nh q_1g fsr_ghz idd_ma}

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

cleanupTests
