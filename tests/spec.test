source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder spec]
set shipped [file join $root specs wlan24.spec]
set limits signoff/lna_wlan24.limits.toml

# spec_base.spec with some of its text replaced. A replacement that finds nothing is an error, so no case passes by accident.
proc spec_case {name replacements} {
    set base [text_of [file join $::cases spec_base.spec]]
    foreach {old new} $replacements {
        if {[string first $old $base] < 0} {
            error "spec_base.spec has no '$old'"
        }
    }
    return [variant spec_base.spec $::work $name.spec $replacements]
}

proc disagreement {replacements} {
    set path [spec_case disagreement $replacements]
    failure {::solvind::spec::against_limits [::solvind::spec::load $path] $::root}
}

# SHIPPED SPEC
test spec-1.1 {the shipped spec loads in SI} -body {
    set spec [::solvind::spec::load $shipped]
    list [dict get $spec cell] [dict get $spec frequency] [dict get $spec band] [dict get $spec sweep] \
        [dict get $spec z0] [dict get $spec cload] [dict get $spec vdd] [dict get $spec temperature] [dict get $spec tune]
} -result {lna_wlan24 2400000000.0 {500000000.0 3000000000.0} {100000000.0 20000000000.0} 50.0 1e-12 {1.14 1.2 1.26} {-40.0 27.0 85.0} {0.3 0.6 0.9}}

test spec-1.2 {the shipped spec has every row of the limits file, in its units} -body {
    dict get [::solvind::spec::load $shipped] rows
} -result {s21 {min 10.0 unit dB stretch 0} bandwidth {min 3.0 unit GHz stretch 0} s11 {max -10.0 unit dB stretch 0} nf {max 5.0 unit dB stretch 0} supply_current {max 10.0 unit mA stretch 0} area {max 30000.0 unit um2 stretch 0} stability {min 1.0 stretch 0} s21_crosscheck {max 0.2 unit dB stretch 0} powerdown_current {max 10.0 unit uA stretch 0} wake_time {max 1.0 unit us stretch 0} s21_mismatch {min 10.0 unit dB samples 20 stretch 0} supply_current_mismatch {max 10.0 unit mA samples 20 stretch 0} iip3 {min -10.0 unit dBm stretch 1} s12 {max -30.0 unit dB stretch 1} tuning {min 20.0 unit % stretch 1} s22 {unit dB stretch 1}}

test spec-1.3 {the shipped spec agrees with the locked limits file} -body {
    ::solvind::spec::against_limits [::solvind::spec::load $shipped] $root
} -result {}

test spec-1.4 {the base case agrees with the locked limits file} -body {
    ::solvind::spec::against_limits [::solvind::spec::load [file join $cases spec_base.spec]] $root
} -result {}

test spec-1.5 {SPICE suffixes in bounds and spaced-out comments} -body {
    set path [spec_case suffixes {"max 30000 unit" "max 30k unit" "cload 1p" "  # load\n  cload 1000f"}]
    set spec [::solvind::spec::load $path]
    list [dict get $spec cload] [dict get $spec rows area max]
} -result {1e-12 30000.0}

# REFUSED SPECS
set refusals {
    2.1 {a missing key} missing_key {"z0 50\n" ""}
        {missing key z0}
    2.2 {a garbled number} garbled {"frequency 2.4G" "frequency 2.4Gz"}
        {frequency '2.4Gz' is not a number}
    2.3 {an unknown kit} nokit {"kit ihp-sg13g2" "kit nokit"}
        {kit: unknown kit 'nokit'; known kits: ihp-sg13g2}
    2.4 {a band edge above the sweep} band_above {"band {0.5G 3G}" "band {0.5G 30G}"}
        {band '0.5G 30G' lies outside the sweep '0.1G 20G'}
    2.5 {an unknown key} unknown_key {"z0 50\n" "z0 50\ncolour red\n"}
        {unknown key colour; a spec has cell, kit, limits, frequency, band, sweep, z0, cload, vdd, temperature, tune, rows}
    2.6 {band edges reversed} band_reversed {"band {0.5G 3G}" "band {3G 0.5G}"}
        {band '3G 0.5G' is not in ascending order}
    2.7 {the spec frequency outside the sweep} frequency_outside {"frequency 2.4G" "frequency 24G"}
        {frequency '24G' lies outside the sweep '0.1G 20G'}
    2.8 {a band edge below the sweep} band_below {"band {0.5G 3G}" "band {50meg 3G}"}
        {band '50meg 3G' lies outside the sweep '0.1G 20G'}
    2.9 {two supply values} vdd_two {"vdd {1.14 1.2 1.26}" "vdd {1.14 1.26}"}
        {vdd must be three numbers, not '1.14 1.26'}
    2.10 {temperatures out of order} temperature_order {"temperature {-40 27 85}" "temperature {27 -40 85}"}
        {temperature '27 -40 85' is not in ascending order}
    2.11 {a tune range with a repeated value} tune_repeated {"tune {0.3 0.6 0.9}" "tune {0.3 0.6 0.6}"}
        {tune '0.3 0.6 0.6' is not in ascending order}
    2.12 {a port impedance of zero} z0_zero {"z0 50" "z0 0"}
        {z0 '0' must be positive}
    2.13 {a negative load} cload_negative {"cload 1p" "cload -1p"}
        {cload '-1p' must be positive}
    2.14 {a row without a bound} row_unbound {"s21 {min 10 unit dB}" "s21 {unit dB}"}
        {row s21 has neither min nor max, which only a stretch row may lack}
    2.15 {a row with an unknown key} row_key {"s21 {min 10 unit dB}" "s21 {min 10 unit dB typical 12}"}
        {row s21: unknown key typical; a row has min, max, unit, stretch, samples}
    2.16 {a garbled row bound} row_garbled {"s21 {min 10 unit dB}" "s21 {min 10dB unit dB}"}
        {row s21: min '10dB' is not a number}
    2.17 {a row of no samples} row_samples {"s21_mismatch {min 10 unit dB samples 20}" "s21_mismatch {min 10 unit dB samples 0}"}
        {row s21_mismatch: samples must be a positive whole number, not '0'}
    2.18 {a key given twice} twice {"z0 50\n" "z0 50\nz0 75\n"}
        {}
    2.19 {a file that is not a dict} not_dict {"cell lna_wlan24" "cell lna_wlan24 extra"}
        {}
}
foreach {number title name replacements message} $refusals {
    set path [spec_case $name $replacements]
    set expected [expr {$message eq "" ? "spec file $path is not a dict of distinct keys" : "$path: $message"}]
    test spec-$number "$title is refused" -body {
        failure {::solvind::spec::load $path}
    } -result $expected
}

test spec-2.20 {a missing file is refused} -body {
    failure {::solvind::spec::load [file join $work none.spec]}
} -result "spec file [file join $work none.spec] does not exist"

# AGAINST THE LIMITS FILE
test spec-3.1 {a differing s21 min is named} -body {
    disagreement {"s21 {min 10 unit dB}" "s21 {min 10.1 unit dB}"}
} -result "spec of lna_wlan24 disagrees with $limits: s21 min: spec 10.1, limits 10"

test spec-3.2 {a row missing from the spec is named} -body {
    disagreement {"    s12 {max -30 unit dB stretch 1}\n" ""}
} -result "spec of lna_wlan24 disagrees with $limits: row s12 is in the limits file but not in the spec"

test spec-3.3 {a row the limits file lacks is named} -body {
    disagreement {"s22 {unit dB stretch 1}" "flatness {max 1 unit dB}\n    s22 {unit dB stretch 1}"}
} -result "spec of lna_wlan24 disagrees with $limits: row flatness is in the spec but not in the limits file"

test spec-3.4 {a differing supply range is named} -body {
    disagreement {"vdd {1.14 1.2 1.26}" "vdd {1.08 1.2 1.26}"}
} -result "spec of lna_wlan24 disagrees with $limits: vdd range: spec 1.08 to 1.26, corners 1.14 to 1.26"

test spec-3.4a {TUNE settings other than the supply row's are named} -body {
    list [disagreement {"tune {0.3 0.6 0.9}" "tune {0.3 0.6 1.0}"}] [disagreement {"tune {0.3 0.6 0.9}" "tune {0.2 0.6 0.9}"}]
} -result [list "spec of lna_wlan24 disagrees with $limits: supply_current vtune: spec 0.3 0.6 1.0, limits 0.3 0.6 0.9" \
    "spec of lna_wlan24 disagrees with $limits: supply_current vtune: spec 0.2 0.6 0.9, limits 0.3 0.6 0.9"]

test spec-3.5 {unit, samples, stretch and temperature differences are all named} -body {
    disagreement {
        "bandwidth {min 3 unit GHz}" "bandwidth {min 3 unit MHz}"
        "max 10 unit mA samples 20" "max 10 unit mA samples 40"
        "s12 {max -30 unit dB stretch 1}" "s12 {max -30 unit dB}"
        "temperature {-40 27 85}" "temperature {-40 27 125}"
    }
} -result "spec of lna_wlan24 disagrees with $limits: bandwidth unit: spec MHz, limits GHz;\
    supply_current_mismatch samples: spec 40, limits 20; s12 stretch: spec false, limits true;\
    temperature range: spec -40.0 to 125.0, corners -40 to 85"

test spec-3.6 {a bound the limits file lacks is named} -body {
    disagreement {"s22 {unit dB stretch 1}" "s22 {max -10 unit dB stretch 1}"}
} -result "spec of lna_wlan24 disagrees with $limits: s22 max: spec -10.0, limits none"

test spec-3.7 {a differing kit is named} -body {
    set spec [::solvind::spec::load $shipped]
    dict set spec kit other-kit
    failure {::solvind::spec::against_limits $spec $root}
} -result "spec of lna_wlan24 disagrees with $limits: kit: spec other-kit, limits ihp-sg13g2"

test spec-3.8 {a missing limits file is refused} -body {
    disagreement {"limits signoff/lna_wlan24" "limits signoff/none"}
} -result "limits file [file join $root signoff none.limits.toml] does not exist"

cleanupTests
