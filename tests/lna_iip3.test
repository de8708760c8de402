source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder lna_iip3]
set tones {CELL lna_wlan24 F1 2.4e9 F2 2.41e9 Z0 50 CLOAD 1e-12 TUNE 0.6
    AI_INSTANCE xai AI_P_NET ai AI_IBIAS_NET ibias AI_WELL ai_stand_in_well}
set required {p1db_dbm pin_dbm iip3_low_dbm iip3_high_dbm iip3_dbm im3_slope_low im3_slope_high}

# The iip3 bench on the cell in CASE, with CHANGES over the 2.40 and 2.41 GHz tones
proc iip3 {case {changes {}} args} {
    set deck [::solvind::decks::fill [file join $::root benches lna_iip3.sp] [dict merge $::tones $changes] \
        [file join $::work lna_iip3.sp]]
    ::solvind::bench::run $deck [file join $::cases $case] $::work -corner {mos tt dio tt} \
        -include [list [file join $::cases lna_ai_stand_in.sp]] -require $::required {*}$args
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

# HAND CALCULATION
# For y = a1 x + a3 x^3 with x the voltage across the matched 50 ohm input, the intercept's input
# amplitude is sqrt(4 a1 / (3 |a3|)) and the 1 dB point's is sqrt(0.10875 * 4 a1 / (3 |a3|)), each
# as available power A^2 / (2 * 50). With a1 = 4 and a3 = -533.333 these are -10.00 and -19.64 dBm.
proc dbm {amplitude_squared} {
    expr {10 * log10($amplitude_squared / (2 * 50) / 1e-3)}
}

proc intercept_dbm {a1 coefficient} {
    dbm [expr {4 * $a1 / $coefficient}]
}

test lna-iip3-1.1 {a memoryless cubic against the closed form} -body {
    set figures [iip3 lna_cubic.sp]
    list [near [dict get $figures iip3_dbm] [intercept_dbm 4 [expr {3 * 533.333}]] 0.5] \
        [near [dict get $figures p1db_dbm] [dbm [expr {(1 - pow(10, -0.05)) * 4 * 4 / (3 * 533.333)}]] 0.5] \
        [near [dict get $figures im3_slope_low] 3 0.1] [near [dict get $figures im3_slope_high] 3 0.1] \
        [near [dict get $figures pin_dbm] [expr {[dict get $figures p1db_dbm] - 26}] 1e-3]
} -result {ok ok ok ok ok}

# With 4 x - 2000 x^3 + 1700 x(t) x(t - 12.5 ns)^2 the intercept's A^2 is 4 a1 / |3 a3 + b K|, where
# K sums the delay's phase over the three ways of taking a product's tones from the three factors.
# At 2.40 and 2.41 GHz the lower product has K = 1 + 2 exp(j pi/4) and the upper K = -j + 2 exp(-j pi/4).
# At 2.43 and 2.44 GHz each becomes the other's conjugate, so the worse side changes over.
proc memory_intercepts {} {
    set root2 [expr {sqrt(2)}]
    list [intercept_dbm 4 [expr {hypot(-6000 + 1700 * (1 + $root2), 1700 * $root2)}]] \
        [intercept_dbm 4 [expr {hypot(-6000 + 1700 * $root2, -1700 * (1 + $root2))}]]
}

test lna-iip3-1.2 {products of unequal size, the upper one worse} -body {
    lassign [memory_intercepts] lower upper
    set figures [iip3 lna_cubic_memory.sp]
    list [near [dict get $figures iip3_low_dbm] $lower 0.5] [near [dict get $figures iip3_high_dbm] $upper 0.5] \
        [expr {[dict get $figures iip3_dbm] == [dict get $figures iip3_high_dbm]}] [expr {$upper < $lower - 2}]
} -result {ok ok 1 1}

test lna-iip3-1.3 {products of unequal size, the lower one worse} -body {
    lassign [memory_intercepts] lower upper
    set figures [iip3 lna_cubic_memory.sp {F1 2.43e9 F2 2.44e9}]
    list [near [dict get $figures iip3_low_dbm] $upper 0.5] [near [dict get $figures iip3_high_dbm] $lower 0.5] \
        [expr {[dict get $figures iip3_dbm] == [dict get $figures iip3_low_dbm]}]
} -result {ok ok 1}

# SLOPE CHECK
# A fixed 2.39 GHz tone added to the lower product bends its slope. The amplitudes were found by a
# scan of this case: 7.5e-8 V gives 3.47, 8.0e-8 V 3.52, -1.0e-7 V 2.52 and -1.1e-7 V 2.48.
test lna-iip3-2.1 {a lower slope just under 3.5 passes} -body {
    near [dict get [iip3 lna_cubic_spur.sp {} -params {spur 7.5e-8}] im3_slope_low] 3.47 0.02
} -result ok

test lna-iip3-2.2 {a lower slope just over 3.5 fails} -body {
    failure {iip3 lna_cubic_spur.sp {} -params {spur 8.0e-8}}
} -match glob -result {*Error: the lower product rises by 3.5* dB for each dB of input at -45.7* dBm and not by about 3*}

test lna-iip3-2.3 {a lower slope just over 2.5 passes} -body {
    near [dict get [iip3 lna_cubic_spur.sp {} -params {spur -1.0e-7}] im3_slope_low] 2.52 0.02
} -result ok

test lna-iip3-2.4 {a lower slope just under 2.5 fails} -body {
    failure {iip3 lna_cubic_spur.sp {} -params {spur -1.1e-7}}
} -match glob -result {*Error: the lower product rises by 2.4* dB for each dB of input*}

test lna-iip3-2.5 {a fifth-order term alone fails the slope check} -body {
    failure {iip3 lna_quintic.sp}
} -match glob -result {*Error: the * product rises by * dB for each dB of input*}

# COMPRESSION AND TONES
test lna-iip3-3.1 {a linear block never compresses and gives no figure} -body {
    failure {iip3 lna_lowpass.sp}
} -match glob -result {*Error: the gain has not fallen by 1 dB up to +10 dBm*}

# The search steps from -40 dBm to +10 dBm. For 4 x + a3 x^3 the compression point is
# 10 log10(0.10875 * 4 * 4 / (3 |a3|) / 100 / 1e-3) dBm: -40.5 dBm at a3 = -6.51e4, -39.5 dBm at
# -5.17e4, +9.5 dBm at -0.651 and +10.5 dBm at -0.517.
proc compression_dbm {a3} {
    dbm [expr {(1 - pow(10, -0.05)) * 4 * 4 / (3 * abs($a3))}]
}

test lna-iip3-3.1a {compression just under -40 dBm fails} -body {
    failure {iip3 lna_cubic_scaled.sp {} -params {a3 -6.51e4}}
} -match glob -result {*Error: the gain at -40 dBm is already 1 dB under its value at -50 dBm*}

test lna-iip3-3.1b {compression just over -40 dBm is found} -body {
    near [dict get [iip3 lna_cubic_scaled.sp {} -params {a3 -5.17e4}] p1db_dbm] [compression_dbm -5.17e4] 0.5
} -result ok

test lna-iip3-3.1c {compression just under +10 dBm is found} -body {
    near [dict get [iip3 lna_cubic_scaled.sp {} -params {a3 -0.651}] p1db_dbm] [compression_dbm -0.651] 0.5
} -result ok

test lna-iip3-3.1d {compression just over +10 dBm fails} -body {
    failure {iip3 lna_cubic_scaled.sp {} -params {a3 -0.517}}
} -match glob -result {*Error: the gain has not fallen by 1 dB up to +10 dBm*}

test lna-iip3-3.2 {tones off the grid of their spacing fail} -body {
    failure {iip3 lna_cubic.sp {F1 2.405e9 F2 2.415e9}}
} -match glob -result {*Error: the tones must be whole multiples of their spacing*}

test lna-iip3-3.3 {the second tone below the first fails} -body {
    failure {iip3 lna_cubic.sp {F1 2.41e9 F2 2.4e9}}
} -match glob -result {*Error: the second tone must lie above the first*}

test lna-iip3-3.4 {a missing cell netlist fails} -body {
    failure {iip3 no_such_case.sp}
} -match glob -result {cell netlist * does not exist}

cleanupTests
