source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder lna_bench]
set wlan24 {CELL lna_wlan24 F 2.4e9 BAND_LOW 0.5e9 BAND_HIGH 3e9 SWEEP_LOW 0.1e9 SWEEP_HIGH 20e9 Z0 50 CLOAD 1e-12 TUNE 0.6
    TUNE_LOW 0.3 TUNE_HIGH 0.9 F1 2.4e9 F2 2.41e9 AI_CELL ai_rlc IBIAS 25e-6
    AI_INSTANCE xai AI_P_NET ai AI_IBIAS_NET ibias AI_WELL ai_stand_in_well}
set figures {
    op {idd_ma idd_pd_ua}
    iip3 {p1db_dbm pin_dbm iip3_low_dbm iip3_high_dbm iip3_dbm im3_slope_low im3_slope_high}
    sp {s21_db bw_ghz s11_max_db s12_max_db s22_max_db mu_min s21_ac_diff_db}
    noise {nf_db}
    wake {t_on_us}
    tune {tuning_pct f_peak_low_ghz f_peak_high_ghz}
    ai {l_f_nh q_f fsr_ghz}
}

proc template {bench} {
    file join $::root benches lna_$bench.sp
}

# The wlan24 values that the template of BENCH holds, with CHANGES over them
proc values_for {bench {changes {}}} {
    set names [::solvind::decks::placeholders [text_of [template $bench]]]
    dict filter [dict merge $::wlan24 $changes] script {name value} {expr {$name in $names}}
}

# The kit's MOS and diode models for the stand-in of the active inductor that every test cell holds
set stand_in [list -corner {mos tt dio tt} -include [list [file join $cases lna_ai_stand_in.sp]]]

# The figures of BENCH, filled with the wlan24 values and CHANGES, on the cell in NETLIST
proc lna {bench netlist {changes {}} args} {
    set deck [::solvind::decks::fill [template $bench] [values_for $bench $changes] [file join $::work lna_$bench.sp]]
    ::solvind::bench::run $deck $netlist $::work {*}$::stand_in -require [dict get $::figures $bench] {*}$args
}

proc case {name} {
    file join $::cases $name
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

# COMPLEX ARITHMETIC
# A complex number is a list of its real and imaginary parts.
proc complex_add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc complex_subtract {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc complex_abs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

proc complex_conjugate {a} {
    lassign $a ar ai
    list $ar [expr {-$ai}]
}

proc complex_db {a} {
    expr {20 * log10([complex_abs $a])}
}

proc omega {f} {
    expr {2 * acos(-1) * $f}
}

# S-parameters {s11 s12 s21 s22} of a two-port from its Y-parameters, for ports of z0
proc s_from_y {y11 y12 y21 y22 {z0 50}} {
    foreach name {y11 y12 y21 y22} {
        set $name [complex_multiply [set $name] [list $z0 0]]
    }
    set one {1 0}
    set feedback [complex_multiply $y12 $y21]
    set d [complex_subtract [complex_multiply [complex_add $one $y11] [complex_add $one $y22]] $feedback]
    set s11 [complex_divide [complex_add [complex_multiply [complex_subtract $one $y11] [complex_add $one $y22]] $feedback] $d]
    set s22 [complex_divide [complex_add [complex_multiply [complex_add $one $y11] [complex_subtract $one $y22]] $feedback] $d]
    set s12 [complex_divide [complex_multiply {-2 0} $y12] $d]
    set s21 [complex_divide [complex_multiply {-2 0} $y21] $d]
    list $s11 $s12 $s21 $s22
}

# Edwards-Sinsky: mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|), D = S11 S22 - S12 S21
proc mu {s} {
    lassign $s s11 s12 s21 s22
    set d [complex_subtract [complex_multiply $s11 $s22] [complex_multiply $s12 $s21]]
    set numerator [expr {1 - [complex_abs $s11] ** 2}]
    set denominator [expr {[complex_abs [complex_subtract $s22 [complex_multiply $d [complex_conjugate $s11]]]] \
        + [complex_abs [complex_multiply $s12 $s21]]}]
    expr {$numerator / $denominator}
}

# SWEEP
# 200 points a decade from 0.1 GHz up to the first at or above 20 GHz, which is 20.18 GHz
proc sweep {} {
    set points {}
    set k 0
    while 1 {
        set f [expr {0.1e9 * 10 ** ($k / 200.0)}]
        lappend points $f
        if {$f >= 20e9 * (1 - 1e-12)} {
            return $points
        }
        incr k
    }
}
set sweep_end [lindex [sweep] end]

# The frequency in LOW..HIGH where the command FUNCTION crosses LEVEL, by bisection
proc crossing {function low high level} {
    set below [expr {[{*}$function $low] < $level}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {([{*}$function $middle] < $level) == $below} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# The largest value of FUNCTION over LOW..HIGH, both ends included
proc largest {function low high {count 4000}} {
    set best -1e300
    for {set k 0} {$k <= $count} {incr k} {
        set best [expr {max($best, [{*}$function [expr {$low + ($high - $low) * $k / double($count)}]])}]
    }
    return $best
}

# BANDWIDTH
# S21 of these cells is their transfer from RFIN to RFOUT, because the input is a matched
# 50 ohm and the output is stiff, so RFIN carries half the source voltage. 3 dB is 10^0.3 in power.
proc lowpass_db {f} {
    set fc [expr {1 / (2 * acos(-1) * 1e3 * 31.831e-15)}]
    complex_db [complex_divide {8 0} [list 1 [expr {$f / $fc}]]]
}

proc highpass_db {capacitance f} {
    set x [expr {[omega $f] * 1e3 * $capacitance}]
    complex_db [complex_divide [list 0 [expr {4 * $x}]] [list 1 $x]]
}

# Lowpass of 0.3 GHz with gain 6 plus a series RLC bandpass of 2.4 GHz with gain 4.5, from the values in lna_dip.sp
proc dip_db {f} {
    set w [omega $f]
    set low [complex_divide {6 0} [list 1 [expr {$w * 1e3 * 530.52e-15}]]]
    set band [complex_divide {225 0} [list 50 [expr {$w * 3.3157e-9 - 1 / ($w * 1.3263e-12)}]]]
    complex_db [complex_add $low $band]
}

proc highpass_case {capacitance} {
    variant lna_highpass.sp $::work lna_highpass_$capacitance.sp [list @CAP@ $capacitance]
}

# Lowpass of 5 GHz: the peak is at the sweep start and the upper edge solves
# 1 + (f/fc)^2 = 10^0.3 (1 + (0.1 GHz/fc)^2), f = 4.9901 GHz, so the width is 4.8901 GHz.
test lna-bw-1.1 {a band touching the sweep start} -body {
    set sp [lna sp [case lna_lowpass.sp]]
    set fc [expr {1 / (2 * acos(-1) * 1e3 * 31.831e-15)}]
    set edge [expr {$fc * sqrt(10 ** 0.3 * (1 + (0.1e9 / $fc) ** 2) - 1)}]
    list [near [dict get $sp bw_ghz] [expr {($edge - 0.1e9) / 1e9}] 0.002] \
        [near [dict get $sp s21_db] [lowpass_db 2.4e9] 0.005]
} -result {ok ok}

# Highpass of 1 GHz: the peak is at the sweep end, x = f/fc, and the lower edge solves
# x^2 / (1 + x^2) = r with r = 10^-0.3 xe^2 / (1 + xe^2) at the sweep end, so x^2 = r / (1 - r), f = 0.9999 GHz
# and the width is 19.1837 GHz.
test lna-bw-1.2 {a band touching the sweep end} -body {
    set capacitance 159.155f
    set sp [lna sp [highpass_case $capacitance]]
    set fc [expr {1 / (2 * acos(-1) * 1e3 * 159.155e-15)}]
    set x [expr {$::sweep_end / $fc}]
    set r [expr {10 ** -0.3 * $x * $x / (1 + $x * $x)}]
    set edge [expr {$fc * sqrt($r / (1 - $r))}]
    near [dict get $sp bw_ghz] [expr {($::sweep_end - $edge) / 1e9}] 0.002
} -result ok

test lna-bw-1.3 {2.4 GHz far below a highpass of 8 GHz gives 0} -body {
    dict get [lna sp [highpass_case 20f]] bw_ghz
} -result 0.0

# With 64 fF S21 at 2.4 GHz lies 3.10 dB below the peak at the sweep end, with 67 fF 2.91 dB.
test lna-bw-1.4 {S21 at 2.4 GHz just over 3 dB below the peak gives 0} -body {
    set below [expr {[highpass_db 64e-15 $::sweep_end] - [highpass_db 64e-15 2.4e9]}]
    list [expr {$below > 3 && $below < 3.2}] [dict get [lna sp [highpass_case 64f]] bw_ghz]
} -result {1 0.0}

test lna-bw-1.5 {S21 at 2.4 GHz just under 3 dB below the peak gives the band up to the sweep end} -body {
    set below [expr {[highpass_db 67e-15 $::sweep_end] - [highpass_db 67e-15 2.4e9]}]
    set level [expr {[highpass_db 67e-15 $::sweep_end] - 3}]
    set edge [crossing {highpass_db 67e-15} 1e9 2.4e9 $level]
    list [expr {$below > 2.8 && $below < 3}] [expr {$edge < 2.4e9}] \
        [near [dict get [lna sp [highpass_case 67f]] bw_ghz] [expr {($::sweep_end - $edge) / 1e9}] 0.002]
} -result {1 1 ok}

# S21 is 15.0 dB at 0.1 GHz, dips to 2.5 dB near 0.9 GHz and is 13.4 dB at 2.4 GHz.
# The band is the run around 2.4 GHz above 12.0 dB, from 1.93 GHz to 3.43 GHz.
test lna-bw-1.6 {a low-frequency peak above the in-band gain} -body {
    set peak [largest dip_db 0.1e9 $::sweep_end]
    set level [expr {$peak - 3}]
    set low_edge [crossing dip_db 1.2e9 2.4e9 $level]
    set high_edge [crossing dip_db 2.4e9 6e9 $level]
    set sp [lna sp [case lna_dip.sp]]
    list [expr {abs($peak - [dip_db 0.1e9]) < 1e-9}] [expr {[dip_db 2.4e9] < $peak - 1}] [expr {[dip_db 0.9e9] < $level}] \
        [near [dict get $sp bw_ghz] [expr {($high_edge - $low_edge) / 1e9}] 0.002] \
        [near [dict get $sp s21_db] [dip_db 2.4e9] 0.01]
} -result {1 1 1 ok ok}

# STABILITY
# Each cell's Y-parameters with the fixture's load capacitance across port 2
proc pad_s {capacitance f} {
    set through [expr {1 / 37.5}]
    set shunt [expr {1 / 150.0}]
    s_from_y [list [expr {$shunt + $through}] 0] [list [expr {-$through}] 0] [list [expr {-$through}] 0] \
        [list [expr {$shunt + $through}] [expr {[omega $f] * $capacitance}]]
}

proc negative_out_s {conductance inductance f} {
    set w [omega $f]
    s_from_y {0.021 0} {-0.001 0} {0.049 0} [list [expr {$conductance + 0.001}] [expr {$w * 1e-12 - 1 / ($w * $inductance)}]]
}

# The least mu over the sweep points, and whether it lies at the start or the end
proc least_mu {function} {
    set values [lmap f [sweep] {mu [{*}$function $f]}]
    set least [tcl::mathfunc::min {*}$values]
    set at [lsearch -exact $values $least]
    list $least [expr {$at == 0 ? "start" : $at == [llength $values] - 1 ? "end" : "inside"}]
}

proc negative_out_case {conductance inductance} {
    variant lna_negative_out.sp $::work lna_negative_out_$inductance.sp [list @GOUT@ $conductance @LOUT@ $inductance]
}

# S11 = S22 = 0 and S21 = S12 = 1/2, so D = -1/4 and mu = 1 / (1/4) = 4 at every frequency.
test lna-mu-1.1 {a matched 6 dB pad without load capacitance} -body {
    near [dict get [lna sp [case lna_pad.sp] {CLOAD 1e-18}] mu_min] 4.0 1e-4
} -result ok

# The load capacitance brings mu down to 3.78 at 0.1 GHz and 1.03 at the sweep end.
test lna-mu-1.2 {the pad with 1 pF across its output, least at the sweep end} -body {
    lassign [least_mu {pad_s 1e-12}] least at
    list $at [near [dict get [lna sp [case lna_pad.sp]] mu_min] $least 1e-4]
} -result {end ok}

# Negative output conductance of 5 mS with the 1 pF: mu rises from 0.667 at 0.1 GHz to 0.99.
test lna-mu-1.3 {conditionally stable, mu rising, least at the sweep start} -body {
    lassign [least_mu {negative_out_s -0.005 1}] least at
    list $at [expr {$least < 0.7}] [near [dict get [lna sp [negative_out_case -5m 1]] mu_min] $least 1e-4]
} -result {start 1 ok}

# Negative output conductance of 16 mS with 40 pH across the 1 pF, resonant at 25 GHz:
# mu falls from 1.0 at 0.1 GHz to 0.90 at the sweep end.
test lna-mu-1.4 {conditionally stable, mu falling, least at the sweep end} -body {
    lassign [least_mu {negative_out_s -0.016 40e-12}] least at
    list $at [expr {$least < 0.95}] [near [dict get [lna sp [negative_out_case -16m 40p]] mu_min] $least 1e-4]
} -result {end 1 ok}

# .SP AGAINST .AC
# The tee's Z-parameters are Z11 = 25 + 200, Z12 = Z21 = 200, Z22 = 200 + jwL, inverted to Y
# with the 1 pF added to Y22. S21 at 2.4 GHz is -3.48 dB.
proc tee_s {f} {
    set w [omega $f]
    set z11 {225 0}
    set z12 {200 0}
    set z22 [list 200 [expr {$w * 2e-9}]]
    set determinant [complex_subtract [complex_multiply $z11 $z22] [complex_multiply $z12 $z12]]
    set y11 [complex_divide $z22 $determinant]
    set y12 [complex_divide [complex_multiply {-1 0} $z12] $determinant]
    set y22 [complex_add [complex_divide $z11 $determinant] [list 0 [expr {$w * 1e-12}]]]
    s_from_y $y11 $y12 $y12 $y22
}

proc tee_db {term f} {
    complex_db [lindex [tee_s $f] [lsearch {s11 s12 s21 s22} $term]]
}

test lna-ac-1.1 {a passive tee: S21 by hand, by .sp and by .ac} -body {
    set sp [lna sp [case lna_tee.sp]]
    list [near [dict get $sp s21_db] [tee_db s21 2.4e9] 0.005] [near [dict get $sp s21_ac_diff_db] 0 0.005]
} -result {ok ok}

# WORST IN THE BAND
# The worst of each over 0.5 GHz to 3 GHz, against the largest of the closed form over the band.
proc band_worst {function} {
    largest $function 0.5e9 3e9
}

test lna-band-1.1 {the tee's worst reflections and isolation in the band} -body {
    set sp [lna sp [case lna_tee.sp]]
    lmap term {s11 s12 s22} {near [dict get $sp ${term}_max_db] [band_worst [list tee_db $term]] 0.01}
} -result {ok ok ok}

# Falling case: S11 = 1 / (1 + jw 100 ohm 2 pF), and S22 of 50 ohm with 2.068 nH and the 1 pF, resonant at 3.5 GHz.
# Rising case: S11 = jwL / (100 ohm + jwL) with 2 nH, and S22 of 50 ohm with the 1 pF.
proc reflection_db {kind port f} {
    set w [omega $f]
    if {$port eq "s11"} {
        set z [expr {$kind eq "falling" ? [list 50 [expr {-1 / ($w * 2e-12)}]] : [list 50 [expr {$w * 2e-9}]]}]
        return [complex_db [complex_divide [complex_subtract $z {50 0}] [complex_add $z {50 0}]]]
    }
    set susceptance [expr {$w * 1e-12 - ($kind eq "falling" ? 1 / ($w * 2.068e-9) : 0)}]
    set y [list 1 [expr {50 * $susceptance}]]
    complex_db [complex_divide [complex_subtract {1 0} $y] [complex_add {1 0} $y]]
}

proc reflection_case {kind} {
    set parts [expr {$kind eq "falling" ? {@INPUT@ capacitor_2p @OUTPUT@ inductor_2n068} : {@INPUT@ inductor_2n @OUTPUT@ open}}]
    variant lna_reflection.sp $::work lna_reflection_$kind.sp $parts
}

test lna-band-1.2 {reflections falling over the band, worst at 0.5 GHz} -body {
    set sp [lna sp [reflection_case falling]]
    list [expr {[reflection_db falling s11 0.5e9] > [reflection_db falling s11 3e9]}] \
        [expr {[reflection_db falling s22 0.5e9] > [reflection_db falling s22 3e9]}] \
        [near [dict get $sp s11_max_db] [reflection_db falling s11 0.5e9] 0.01] \
        [near [dict get $sp s22_max_db] [reflection_db falling s22 0.5e9] 0.01] \
        [expr {[dict get $sp s12_max_db] < -150}]
} -result {1 1 ok ok 1}

test lna-band-1.3 {reflections rising over the band, worst at 3 GHz} -body {
    set sp [lna sp [reflection_case rising]]
    list [expr {[reflection_db rising s11 3e9] > [reflection_db rising s11 0.5e9]}] \
        [expr {[reflection_db rising s22 3e9] > [reflection_db rising s22 0.5e9]}] \
        [near [dict get $sp s11_max_db] [reflection_db rising s11 3e9] 0.01] \
        [near [dict get $sp s22_max_db] [reflection_db rising s22 3e9] 0.01]
} -result {1 1 ok ok}

# SWEEP LIMITS
test lna-sp-2.1 {a spec frequency beyond the sweep fails} -body {
    failure {lna sp [case lna_tee.sp] {F 30e9}}
} -match glob -result {ngspice on *lna_sp.sp: Error: the spec frequency and the band must lie inside the sweep*}

test lna-sp-2.2 {a band given high end first fails} -body {
    failure {lna sp [case lna_tee.sp] {BAND_LOW 3e9 BAND_HIGH 0.5e9}}
} -match glob -result {ngspice on *lna_sp.sp: Error: the spec frequency and the band must lie inside the sweep*}

test lna-sp-2.3 {a band reaching below the sweep fails} -body {
    failure {lna sp [case lna_tee.sp] {BAND_LOW 0.05e9}}
} -match glob -result {ngspice on *lna_sp.sp: Error: the spec frequency and the band must lie inside the sweep*}

# NOISE FIGURE
# A matched pad of loss L at temperature T has F = 1 + (L - 1) T / 290 K: 4 at 290 K, 4.105 at 27 C.
test lna-nf-1.1 {a 6 dB pad at 290 K} -body {
    near [dict get [lna noise [case lna_pad.sp] {} -temp 16.85] nf_db] [expr {10 * log10(4)}] 0.005
} -result ok

test lna-nf-1.2 {the same pad at 27 C, still against the source at 290 K} -body {
    near [dict get [lna noise [case lna_pad.sp] {} -temp 27] nf_db] [expr {10 * log10(1 + 3 * 300.15 / 290)}] 0.005
} -result ok

# A noisy 50 ohm shunt at the input of a noiseless amplifier: F = 1 + Rs / Rshunt = 2.
test lna-nf-1.3 {a noisy 50 ohm input resistor ahead of a noiseless gain} -body {
    near [dict get [lna noise [case lna_noise_shunt.sp] {} -temp 16.85] nf_db] [expr {10 * log10(2)}] 0.005
} -result ok

# OPERATING POINT
# Enabled: VDD / 240k + 5 mS VDD + 1 mS TUNE. Powered down: VDD / 240k alone.
proc supply_expected {vdd tune} {
    list [expr {1e3 * ($vdd / 240e3 + 5e-3 * $vdd + 1e-3 * $tune)}] [expr {1e6 * $vdd / 240e3}]
}

proc supply_misses {figures expected} {
    lassign $expected enabled powered_down
    misses $figures [dict create idd_ma $enabled idd_pd_ua $powered_down] 1e-5
}

test lna-op-1.1 {supply current enabled and powered down} -body {
    supply_misses [lna op [case lna_supply.sp]] [supply_expected 1.2 0.6]
} -result {}

test lna-op-1.2 {TUNE at 0.9 V} -body {
    supply_misses [lna op [case lna_supply.sp] {TUNE 0.9}] [supply_expected 1.2 0.9]
} -result {}

test lna-op-1.3 {PD follows the supply at 1.14 V} -body {
    supply_misses [lna op [case lna_supply.sp] {} -vdd 1.14] [supply_expected 1.14 0.6]
} -result {}

# WAKE-UP
# A first-order rise with tau = 1k C is within 5 % after tau ln(1/0.05) = 2.9957 tau.
proc wake_case {capacitance} {
    variant lna_wake.sp $::work lna_wake_$capacitance.sp [list @CAP@ $capacitance]
}

test lna-wake-1.1 {tau of 200 ns} -body {
    near [dict get [lna wake [wake_case 200p]] t_on_us] [expr {0.2 * log(20)}] 0.002
} -result ok

test lna-wake-1.2 {tau of 330 ns, just inside 1 us} -body {
    near [dict get [lna wake [wake_case 330p]] t_on_us] [expr {0.33 * log(20)}] 0.002
} -result ok

test lna-wake-1.3 {tau of 350 ns, just past 1 us} -body {
    set t_on [dict get [lna wake [wake_case 350p]] t_on_us]
    list [expr {$t_on > 1}] [near $t_on [expr {0.35 * log(20)}] 0.002]
} -result {1 ok}

# 6 us to settle against 2.5 us of run after PD falls at 0.5 us
test lna-wake-1.4 {a current still settling at the end of the run gives the run's length} -body {
    set t_on [dict get [lna wake [wake_case 2n]] t_on_us]
    list [expr {$t_on > 1}] [near $t_on 2.4995 0.001]
} -result {1 ok}

# I / 4.8 mA - 1 = -exp(-t / 50 ns) + 0.2 exp(-t / 400 ns) enters the 5 % band near 70 ns,
# overshoots to +15 % and leaves the band for the last time near 0.4 ln 4 = 0.555 us.
proc overshoot {t} {
    expr {-exp(-$t / 0.05) + 0.2 * exp(-$t / 0.4)}
}

test lna-wake-1.5 {an overshoot: the last time outside 5 % counts} -body {
    near [dict get [lna wake [case lna_wake_overshoot.sp]] t_on_us] [crossing overshoot 0.3 2.0 0.05] 0.002
} -result ok

# FILLING THE TEMPLATES
test lna-fill-1.1 {placeholders of each template} -body {
    lmap bench {op sp noise iip3 tune wake ai} {lsort [::solvind::decks::placeholders [text_of [template $bench]]]}
} -result {{AI_IBIAS_NET AI_INSTANCE AI_P_NET AI_WELL CELL TUNE} {AI_IBIAS_NET AI_INSTANCE AI_P_NET AI_WELL BAND_HIGH BAND_LOW CELL CLOAD F SWEEP_HIGH SWEEP_LOW TUNE Z0} {AI_IBIAS_NET AI_INSTANCE AI_P_NET AI_WELL CELL CLOAD F SWEEP_HIGH SWEEP_LOW TUNE Z0} {AI_IBIAS_NET AI_INSTANCE AI_P_NET AI_WELL CELL CLOAD F1 F2 TUNE Z0} {AI_IBIAS_NET AI_INSTANCE AI_P_NET AI_WELL CELL CLOAD F SWEEP_HIGH SWEEP_LOW TUNE_HIGH TUNE_LOW Z0} {AI_IBIAS_NET AI_INSTANCE AI_P_NET AI_WELL CELL CLOAD TUNE} {AI_CELL F IBIAS SWEEP_HIGH SWEEP_LOW}}

test lna-fill-1.2 {a filled deck keeps its title line first and holds no placeholder} -body {
    lmap bench {op sp noise wake} {
        set out [::solvind::decks::fill [template $bench] [values_for $bench] [file join $work filled_$bench.sp]]
        set lines [split [text_of $out] \n]
        list [lindex $lines 0] [lindex $lines 1] [regexp {@[A-Z]} [text_of $out]]
    }
} -result {{{lna_wlan24 operating-point bench} {.param vtune = 0.6} 0} {{lna_wlan24 S-parameter bench} {.param vtune = 0.6} 0} {{lna_wlan24 noise-figure bench} {.param vtune = 0.6} 0} {{lna_wlan24 wake-up bench} {.param vtune = 0.6} 0}}

# Each failure must leave OUT as it was, and no temporary file beside it.
proc fill_leaves {template values} {
    set folder [file join $::work fill_[incr ::fills]]
    file mkdir $folder
    set out [file join $folder out.sp]
    set message [failure {::solvind::decks::fill $template $values $out}]
    list $message [file exists $out] [glob -nocomplain -directory $folder *]
}
set fills 0

test lna-fill-2.1 {a missing template fails} -body {
    fill_leaves [file join $work no_such.sp] [values_for op]
} -match glob -result {{deck template */no_such.sp does not exist} 0 {}}

test lna-fill-2.2 {a template that is a folder fails} -body {
    fill_leaves $work [values_for op]
} -match glob -result {{deck template * is not a readable file} 0 {}}

test lna-fill-2.3 {a placeholder without a value fails} -body {
    fill_leaves [template sp] [dict remove [values_for sp] F]
} -match glob -result {{no value for F in */lna_sp.sp} 0 {}}

test lna-fill-2.4 {a value for a placeholder the template does not hold fails} -body {
    fill_leaves [template op] [dict merge [values_for op] {F 2.4e9}]
} -match glob -result {{*lna_op.sp holds no placeholder F; it holds AI_IBIAS_NET, AI_INSTANCE, AI_P_NET, AI_WELL, CELL, TUNE} 0 {}}

test lna-fill-2.5 {a misspelt placeholder name fails} -body {
    fill_leaves [template op] [dict merge [dict remove [values_for op] TUNE] {TUNING 0.6}]
} -match glob -result {{*lna_op.sp holds no placeholder TUNING; *} 0 {}}

test lna-fill-2.6 {values that are not pairs fail} -body {
    fill_leaves [template op] {CELL lna_wlan24 TUNE}
} -match glob -result {{values for */lna_op.sp must be pairs of name and value, not *} 0 {}}

test lna-fill-2.7 {a value of two words fails} -body {
    fill_leaves [template op] [dict merge [values_for op] {TUNE {0.6 0.9}}]
} -match glob -result {{value of TUNE for */lna_op.sp must be a plain number or a name, not '0.6 0.9'} 0 {}}

test lna-fill-2.8 {a garbled number fails} -body {
    fill_leaves [template sp] [dict merge [values_for sp] {F 2.4x9}]
} -match glob -result {{value of F for */lna_sp.sp must be a plain number or a name, not '2.4x9'} 0 {}}

test lna-fill-2.9 {a failed fill leaves an older deck untouched} -body {
    set out [file join $work older.sp]
    ::solvind::write_file $out "older deck\n"
    set message [failure {::solvind::decks::fill [template op] [dict remove [values_for op] TUNE] $out}]
    list $message [text_of $out]
} -match glob -result {{no value for TUNE in */lna_op.sp} {older deck
}}

# TUNING
# Each tune run goes in a folder of its own under NAME, so that its log and tune.txt can be read back.
proc tune {name netlist {changes {}}} {
    set parent [file join $::work $name]
    file mkdir $parent
    set deck [::solvind::decks::fill [template tune] [values_for tune $changes] [file join $parent lna_tune.sp]]
    ::solvind::bench::run $deck $netlist $parent {*}$::stand_in -require [dict get $::figures tune]
}

proc tune_file {name file} {
    text_of [lindex [glob [file join $::work $name lna_tune.* $file]] 0]
}

# The prominence that the run under NAME gives at TUNE_LOW, read from its log
proc tune_prominence {name} {
    if {![regexp {at TUNE 0.3 V the S21 peak lies at \S+ GHz with a prominence of (\S+) dB} [tune_file $name run.log] -> value]} {
        return "no prominence in the log"
    }
    return $value
}

proc gyrator_case {name control} {
    variant lna_tune_gyrator.sp $::work lna_tune_gyrator_$name.sp [list @CONTROL@ $control]
}

# Each gyrator transconductor is 20 mS/V times the control, both around 1 pF, so the tank's
# 1 pF resonates at gm / (2 pi 1 pF).
proc gyrator_peak {control} {
    expr {20e-3 * $control / (2 * acos(-1) * 1e-12)}
}

proc tuning_pct {low high} {
    expr {abs($high - $low) / (($high + $low) / 2) * 100}
}

proc bumps_case {low high} {
    variant lna_tune_bumps.sp $::work lna_tune_bumps_${low}_$high.sp [list @LOW@ $low @HIGH@ $high]
}

# S21 of lna_tune_bumps.sp in dB: 1 plus each bandpass R / (R + jwL + 1 / jwC) times its gain
proc bumps_db {low high f} {
    set w [omega $f]
    set sum {1 0}
    foreach gain [list $low $high] inductance {29.842e-9 4.7746e-9} capacitance {1.3263e-12 212.21e-15} {
        set band [complex_divide {50 0} [list 50 [expr {$w * $inductance - 1 / ($w * $capacitance)}]]]
        set sum [complex_add $sum [complex_multiply [list $gain 0] $band]]
    }
    complex_db $sum
}

proc resonance {inductance capacitance} {
    expr {1 / (2 * acos(-1) * sqrt($inductance * $capacitance))}
}

# The largest interior local maximum of FUNCTION over the sweep points, its prominence above the
# higher of the lowest points on either side, and those two lowest points
proc sweep_peak {function} {
    set values [lmap f [sweep] {{*}$function $f}]
    set best -1e300
    set at 0
    for {set k 1} {$k < [llength $values] - 1} {incr k} {
        set value [lindex $values $k]
        if {$value > [lindex $values $k-1] && $value >= [lindex $values $k+1] && $value > $best} {
            set best $value
            set at $k
        }
    }
    set left [tcl::mathfunc::min {*}[lrange $values 0 $at]]
    set right [tcl::mathfunc::min {*}[lrange $values $at end]]
    list [expr {$best - max($left, $right)}] $left $right
}

# The frequency of the largest value of FUNCTION between LOW and HIGH, by golden section on log frequency
proc peak_frequency {function low high} {
    set ratio [expr {(sqrt(5) - 1) / 2}]
    set a [expr {log($low)}]
    set b [expr {log($high)}]
    for {set step 0} {$step < 100} {incr step} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        if {[{*}$function [expr {exp($c)}]] > [{*}$function [expr {exp($d)}]]} {
            set b $d
        } else {
            set a $c
        }
    }
    expr {exp(0.5 * ($a + $b))}
}

# 0.955 GHz at 0.3 V and 2.865 GHz at 0.9 V, which is 100 % of their centre
test lna-tune-1.1 {a gyrator tank whose peak rises with TUNE} -body {
    set low [gyrator_peak 0.3]
    set high [gyrator_peak 0.9]
    misses [tune tune_1.1 [gyrator_case rising {v(TUNE)}]] \
        [dict create f_peak_low_ghz [expr {$low / 1e9}] f_peak_high_ghz [expr {$high / 1e9}] tuning_pct [tuning_pct $low $high]] 1e-3
} -result {}

# With the control 1.2 V - TUNE the same seven peaks come in the opposite order.
test lna-tune-1.2 {the gyrator tank with its peak falling with TUNE} -body {
    set low [gyrator_peak 0.9]
    set high [gyrator_peak 0.3]
    misses [tune tune_1.2 [gyrator_case falling {(1.2 - v(TUNE))}]] \
        [dict create f_peak_low_ghz [expr {$low / 1e9}] f_peak_high_ghz [expr {$high / 1e9}] tuning_pct [tuning_pct $low $high]] 1e-3
} -result {}

# The largest S21 of the first and last columns lies within a sweep step of the peaks at the TUNE ends.
test lna-tune-1.3 {tune.txt holds the frequency and S21 at each TUNE value in TUNE order} -body {
    set tuned [tune tune_1.3 [gyrator_case rising {v(TUNE)}]]
    set lines [split [string trim [tune_file tune_1.3 tune.txt]] \n]
    set rows [lmap line [lrange $lines 1 end] {string trim $line}]
    set peaks {}
    foreach {column figure} {1 f_peak_low_ghz 7 f_peak_high_ghz} {
        set values [lmap row $rows {lindex $row $column}]
        set at [lsearch -exact $values [tcl::mathfunc::max {*}$values]]
        set f_ghz [expr {[lindex $rows $at 0] / 1e9}]
        lappend peaks [expr {abs(log($f_ghz / [dict get $tuned $figure])) < log(10) / 200}]
    }
    list [regexp -all -inline {\S+} [lindex $lines 0]] [expr {[llength $rows] == [llength [sweep]]}] \
        [lsort -unique [lmap row $rows {llength $row}]] {*}$peaks
} -result {{frequency s21db_1 s21db_2 s21db_3 s21db_4 s21db_5 s21db_6 s21db_7} 1 8 1 1}

test lna-tune-1.4 {a flat response fails} -body {
    failure {tune tune_1.4 [bumps_case 0 0]}
} -match glob -result {ngspice on *lna_tune.sp: Error: *TUNE 0.3 V * prominence of * dB is under the 0.1 dB needed*}

test lna-tune-1.5 {a lowpass, largest at the sweep start, fails} -body {
    failure {tune tune_1.5 [case lna_lowpass.sp]}
} -match glob -result {ngspice on *lna_tune.sp: Error: S21 at TUNE 0.3 V has no maximum inside the sweep so its peak prominence of 0 dB is under the 0.1 dB needed*}

test lna-tune-1.6 {a highpass, largest at the sweep end, fails} -body {
    failure {tune tune_1.6 [highpass_case 159.155f]}
} -match glob -result {ngspice on *lna_tune.sp: Error: S21 at TUNE 0.3 V has no maximum inside the sweep so its peak prominence of 0 dB is under the 0.1 dB needed*}

# A bump of gain 0.0112 at 5 GHz has a prominence of 0.0960 dB and one of 0.0122 has 0.1045 dB,
# both against the sweep end at 20 GHz.
test lna-tune-1.7 {a bump just under 0.1 dB fails} -body {
    lassign [sweep_peak {bumps_db 0 0.0112}] expected
    set message [failure {tune tune_1.7 [bumps_case 0 0.0112]}]
    set found [expr {[regexp {at TUNE 0.3 V has a prominence of (\S+) dB which is under the 0.1 dB needed} $message -> value] ? $value : $message}]
    list [expr {$expected > 0.095 && $expected < 0.1}] [near $found $expected 1e-4]
} -result {1 ok}

test lna-tune-1.8 {a bump just over 0.1 dB passes} -body {
    lassign [sweep_peak {bumps_db 0 0.0122}] expected
    set tuned [tune tune_1.8 [bumps_case 0 0.0122]]
    set peak [expr {[resonance 4.7746e-9 212.21e-15] / 1e9}]
    list [expr {$expected > 0.1 && $expected < 0.105}] [near [tune_prominence tune_1.8] $expected 1e-4] \
        [misses $tuned [dict create f_peak_low_ghz $peak f_peak_high_ghz $peak] 1e-3] [near [dict get $tuned tuning_pct] 0 1e-6]
} -result {1 ok {} ok}

# With a bump of gain 3 at 0.8 GHz the sweep start lies 0.10 dB above the sweep end, so the
# prominence is taken against the lower side.
test lna-tune-1.9 {a prominence taken against the lower frequency side} -body {
    lassign [sweep_peak {bumps_db 3 0}] expected left right
    set tuned [tune tune_1.9 [bumps_case 3 0]]
    list [expr {$left > $right + 0.05}] [near [tune_prominence tune_1.9] $expected 1e-4] \
        [near [dict get $tuned f_peak_low_ghz] [expr {[resonance 29.842e-9 1.3263e-12] / 1e9}] 1e-3]
} -result {1 ok ok}

# Of two bumps the larger is the peak, whichever side it lies on.
test lna-tune-1.10 {two bumps, the larger at 0.8 GHz} -body {
    set peak [expr {[peak_frequency {bumps_db 1 0.5} 0.5e9 1.2e9] / 1e9}]
    lassign [sweep_peak {bumps_db 1 0.5}] expected left right
    set tuned [tune tune_1.10 [bumps_case 1 0.5]]
    list [expr {$right > $left}] [near [tune_prominence tune_1.10] $expected 1e-4] \
        [misses $tuned [dict create f_peak_low_ghz $peak f_peak_high_ghz $peak] 1e-3]
} -result {1 ok {}}

test lna-tune-1.11 {two bumps, the larger at 5 GHz} -body {
    set peak [expr {[peak_frequency {bumps_db 0.5 1} 3e9 8e9] / 1e9}]
    lassign [sweep_peak {bumps_db 0.5 1}] expected left right
    set tuned [tune tune_1.11 [bumps_case 0.5 1]]
    list [expr {$right > $left}] [near [tune_prominence tune_1.11] $expected 1e-4] \
        [misses $tuned [dict create f_peak_low_ghz $peak f_peak_high_ghz $peak] 1e-3]
} -result {1 ok {}}

test lna-tune-1.12 {a TUNE range given high end first fails} -body {
    failure {tune tune_1.12 [gyrator_case rising {v(TUNE)}] {TUNE_LOW 0.9 TUNE_HIGH 0.3}}
} -match glob -result {ngspice on *lna_tune.sp: Error: the TUNE range runs from 0.9 V to 0.3 V and must run upwards*}

test lna-tune-1.13 {a TUNE range of one value fails} -body {
    failure {tune tune_1.13 [gyrator_case rising {v(TUNE)}] {TUNE_LOW 0.6 TUNE_HIGH 0.6}}
} -match glob -result {ngspice on *lna_tune.sp: Error: the TUNE range runs from 0.6 V to 0.6 V and must run upwards*}

test lna-tune-1.14 {a spec frequency just outside the sweep fails} -body {
    lmap {name f} {tune_1.14_high 20.1e9 tune_1.14_low 0.099e9} {
        failure {tune $name [gyrator_case rising {v(TUNE)}] [list F $f]}
    }
} -match glob -result {{ngspice on *lna_tune.sp: Error: the spec frequency * Hz must lie inside the sweep*} {ngspice on *lna_tune.sp: Error: the spec frequency * Hz must lie inside the sweep*}}

test lna-tune-1.15 {the tune template's placeholders and its filled title line} -body {
    set out [::solvind::decks::fill [template tune] [values_for tune] [file join $work filled_tune.sp]]
    set lines [split [text_of $out] \n]
    list [lsort [::solvind::decks::placeholders [text_of [template tune]]]] [lindex $lines 0] [lindex $lines 1] \
        [regexp {@[A-Z]} [text_of $out]]
} -result {{AI_IBIAS_NET AI_INSTANCE AI_P_NET AI_WELL CELL CLOAD F SWEEP_HIGH SWEEP_LOW TUNE_HIGH TUNE_LOW Z0} {lna_wlan24 tuning bench} {.param vtune = 0.3} 0}

test lna-tune-1.16 {a garbled or missing TUNE end fails in the fill and writes nothing} -body {
    list [fill_leaves [template tune] [dict merge [values_for tune] {TUNE_HIGH 0.9V}]] \
        [fill_leaves [template tune] [dict remove [values_for tune] TUNE_LOW]]
} -match glob -result {{{value of TUNE_HIGH for */lna_tune.sp must be a plain number or a name, not '0.9V'} 0 {}} {{no value for TUNE_LOW in */lna_tune.sp} 0 {}}}

# ACTIVE INDUCTOR ALONE
# For R in series with L, and C across both, Y = j w C + 1 / (R + j w L). The bench's L is
# -1 / (w Im Y) and its Q is -Im Y / Re Y, and Im Y falls to 0 at w^2 = 1 / (L C) - R^2 / L^2.
proc rlc_y {f r l c} {
    set w [expr {2 * acos(-1) * $f}]
    set d [expr {$r * $r + $w * $w * $l * $l}]
    list [expr {$r / $d}] [expr {$w * $c - $w * $l / $d}]
}

test lna-ai-1.1 {L, Q and self-resonance of a lossy inductor with 60 fF across it} -body {
    set got [lna ai [case lna_ai_rlc.sp]]
    lassign [rlc_y 2.4e9 50 10e-9 60e-15] re im
    set w [expr {2 * acos(-1) * 2.4e9}]
    list [near [dict get $got l_f_nh] [expr {-1e9 / ($w * $im)}] 0.01] \
        [near [dict get $got q_f] [expr {-$im / $re}] 0.005] \
        [near [dict get $got fsr_ghz] [expr {sqrt(1 / (10e-9 * 60e-15) - 2500 / 1e-16) / (2 * acos(-1)) / 1e9}] 0.03]
} -result {ok ok ok}

test lna-ai-1.2 {no self-resonance in the sweep gives the sweep end} -body {
    dict get [lna ai [case lna_ai_rlc.sp] {AI_CELL ai_rl}] fsr_ghz
} -result 20.0

test lna-ai-1.3 {a cell missing from the netlist fails} -body {
    failure {lna ai [case lna_ai_rlc.sp] {AI_CELL ai_none}}
} -match glob -result {ngspice on *lna_ai.sp*}

# WELL DIODE ON THE ACTIVE INDUCTOR
# The line that the well check echoed before it quit, read from the run log that MESSAGE names
proc well_error {message} {
    if {![regexp {see (\S+/run\.log)} $message -> log]} {
        return "no run log in '$message'"
    }
    set lines [lsearch -all -inline -regexp [split [text_of $log] \n] {^Error: (the well diode|M1 of the active inductor) }]
    if {[llength $lines] != 1} {
        return "[llength $lines] well errors in $log"
    }
    return [lindex $lines 0]
}

proc offset_case {offset} {
    variant lna_well_offset.sp $::work lna_well_offset_$offset.sp [list @OFFSET@ $offset]
}

set lna_benches {op sp noise iip3 tune wake}

test lna-well-1.1 {every LNA deck places the well on the P of the AI and checks that node against M1} -body {
    lmap bench $lna_benches {
        set text [text_of [::solvind::decks::fill [template $bench] [values_for $bench] [file join $work well_$bench.sp]]]
        list [regexp -line {^xwell xdut\.ai vdd 0 xdut\.ibias ai_stand_in_well$} $text] \
            [expr {[string first {v(xdut.ai)} $text] >= 0}] [expr {[string first {@n.xdut.xai.xm1.nsg13_lv_nmos[vgs]} $text] >= 0}]
    }
} -result [lrepeat 6 {1 1 1}]

# The kit's diode holds a node that nothing else reaches at 0 V, about 0.6 V from VGS.
test lna-well-1.2 {the diode on a misspelt P floats, and every LNA deck fails} -body {
    lmap bench $lna_benches {
        set message [well_error [failure {lna $bench [case lna_pad.sp] {AI_P_NET aj}}]]
        if {![regexp {^Error: the well diode node xdut\.aj sits at (\S+) V and not within 0\.0005 V of the VGS of M1 of (\S+) V$} $message -> node vgs]} {
            set message
        } else {
            list [expr {abs($node) < 1e-6}] [expr {$vgs > 0.5 && $vgs < 0.7}]
        }
    }
} -result [lrepeat 6 {1 1}]

test lna-well-1.3 {a misspelt P on a well without its diode is in no element, and every LNA deck fails} -body {
    lmap bench $lna_benches {
        set message [failure {lna $bench [case lna_pad.sp] {AI_P_NET aj AI_WELL ai_bare_well}}]
        list [string match "ngspice on *lna_$bench.sp: *" $message] [well_error $message]
    }
} -result [lrepeat 6 {1 {Error: the well diode node xdut.aj is not in the circuit}}]

test lna-well-1.4 {a misspelt instance of the AI leaves no M1 to check against} -body {
    well_error [failure {lna op [case lna_pad.sp] {AI_INSTANCE xaj}}]
} -result {Error: M1 of the active inductor xdut.xaj.xm1 is not in the circuit}

test lna-well-2.1 {P 0.49 mV above or below the gate of M1 passes} -body {
    list [misses [lna op [offset_case 0.49m]] {idd_ma 0 idd_pd_ua 0} 0] [misses [lna op [offset_case -0.49m]] {idd_ma 0 idd_pd_ua 0} 0] \
        [near [dict get [lna sp [offset_case 0.49m]] s21_db] [dict get [lna sp [case lna_pad.sp]] s21_db] 1e-6]
} -result {{} {} ok}

# The difference read back from the error line is the offset, so the case lies just past 0.5 mV.
test lna-well-2.2 {P 0.51 mV above the gate of M1 fails in every LNA deck, and 0.51 mV below in op} -body {
    set found {}
    foreach {bench offset} [concat {op -0.51m} [concat {*}[lmap bench $lna_benches {list $bench 0.51m}]]] {
        set message [well_error [failure {lna $bench [offset_case $offset]}]]
        if {![regexp {sits at (\S+) V and not within (\S+) V of the VGS of M1 of (\S+) V$} $message -> node tolerance vgs]} {
            lappend found $message
            continue
        }
        lappend found [near [expr {$node - $vgs}] [string map {m e-3} $offset] 2e-6] $tolerance
    }
    set found
} -result [lrepeat 7 ok 0.0005]

# THE WELL VALUES OF THE FILL
proc block_sizes {instances} {
    ::solvind::sizes::load [variant sizes_lna_ai.tcl $::work sizes_lna_ai_[incr ::blocks].tcl [list @INSTANCES@ $instances]]
}
set blocks 0
set ai_instance {ai {cell block_ai ports {P VDD VSS IBIAS} pins {ai VDD VSS ibias}}}

test lna-well-3.1 {the values from the one instance of the AI} -body {
    ::solvind::lna::well_values [block_sizes $ai_instance] block_ai
} -result {AI_INSTANCE xai AI_P_NET ai AI_IBIAS_NET ibias AI_WELL block_ai_well}

test lna-well-3.2 {a block without the AI fails} -body {
    failure {::solvind::lna::well_values [block_sizes {load {cell block_load ports {P VDD VSS IBIAS} pins {ai VDD VSS ibias}}}] block_ai}
} -result {block holds 0 instances of block_ai, and its benches need exactly one for the well diode}

test lna-well-3.3 {a block with two instances of the AI fails} -body {
    failure {::solvind::lna::well_values [block_sizes [concat $ai_instance {ai2 {cell block_ai ports {P VDD VSS IBIAS} pins {ai VDD VSS ibias}}}]] block_ai}
} -result {block holds 2 instances of block_ai, and its benches need exactly one for the well diode}

test lna-well-3.4 {an AI off the block's VDD or VSS fails} -body {
    lmap pins {{ai vr VSS ibias} {ai VDD gnd ibias}} {
        failure {::solvind::lna::well_values [block_sizes [list ai [list cell block_ai ports {P VDD VSS IBIAS} pins $pins]]] block_ai}
    }
} -result {{instance ai of block_ai in block has its VDD on vr, not on the block's VDD} {instance ai of block_ai in block has its VSS on gnd, not on the block's VSS}}

test lna-well-3.5 {an AI without an IBIAS port fails} -body {
    failure {::solvind::lna::well_values [block_sizes {ai {cell block_ai ports {P VDD VSS} pins {ai VDD VSS}}}] block_ai}
} -result {instance ai of block_ai in block has no port IBIAS for the well diode}

cleanupTests
