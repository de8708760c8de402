source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder lna_linearity]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

proc case {name} {
    file join $::cases $name
}

# The study's measurement on the cell in CASE, in a folder of its own
proc linearity {case name args} {
    set folder [file join $::work $name]
    file mkdir $folder
    ::solvind::linearity::measure [case $case] $folder {*}$args
}

# HAND CALCULATION
# For y = a1 x + a3 x^3 with x the voltage across the matched 50 ohm input, the intercept's amplitude is
# sqrt(4/3 |a1 / a3|), as available power A^2 / (2 * 50). With a1 = 4 and |a3| = 533.333 that is -10.00 dBm.
# The follower b1 c + b3 c^3 with b1 = 0.5 and b3 = a3 / 128 gives RFOUT a third-order coefficient of
# b1 a3 + b3 a1^3 = a3 against a gain of 2, so A^2 halves and RFOUT stands at -13.01 dBm.
proc dbm {amplitude_squared} {
    expr {10 * log10($amplitude_squared / (2 * 50) / 1e-3)}
}

proc intercept_dbm {a1 a3} {
    dbm [expr {4.0 / 3 * abs($a1 / $a3)}]
}

# The fits land within 0.05 dB of the hand figures, so 0.2 dB still catches a factor of 2 in a3 (1.5 dB) or a
# sign swapped between tone and product in the intercept (tens of dB).
test lna-linearity-1.1 {a compressive cubic at the collector and through the follower} -body {
    set found [linearity lna_linearity_cubic.sp compressive -params {a3 -533.333 b3 -4.16667}]
    list [near [dict get $found c iip3_dbm] [intercept_dbm 4 -533.333] 0.2] \
        [near [dict get $found rfout iip3_dbm] [intercept_dbm 2 -533.333] 0.2] \
        [near [dict get $found c slope_low] 3 0.05] [near [dict get $found c slope_high] 3 0.05] \
        [dict get $found c from_low] [dict get $found c to_low] [dict get $found c to_high]
} -result {ok ok ok ok -50.0 -30.0 -30.0}

test lna-linearity-1.2 {an expansive cubic gives the same intercepts} -body {
    set found [linearity lna_linearity_cubic.sp expansive -params {a3 533.333 b3 4.16667}]
    list [near [dict get $found c iip3_dbm] [intercept_dbm 4 533.333] 0.2] \
        [near [dict get $found rfout iip3_dbm] [intercept_dbm 2 533.333] 0.2]
} -result {ok ok}

test lna-linearity-1.3 {a collector cubic twice as strong is 1.5 dB lower} -body {
    set found [linearity lna_linearity_cubic.sp doubled -params {a3 -1066.67 b3 0}]
    near [dict get $found c iip3_dbm] [intercept_dbm 4 -1066.67] 0.2
} -result ok

test lna-linearity-1.4 {RFOUT loaded by 1 pF alone} -body {
    set found [linearity lna_linearity_cubic.sp capacitive -load cap -params {a3 -533.333 b3 0}]
    list [near [dict get $found c iip3_dbm] -10 0.2] [near [dict get $found rfout iip3_dbm] -10 0.2]
} -result {ok ok}

test lna-linearity-1.5 {a fifth-order product voids the run} -body {
    failure {linearity lna_linearity_quintic.sp quintic}
} -match glob -result {*: the lower product rises by 5.0*, 5.0*, * dB for each dB of input from -50.0 to -30.0 dBm, never by about 3 over three powers in a row, so the run is void}

test lna-linearity-1.6 {a cell without the collector net fails} -body {
    failure {linearity lna_linearity_no_collector.sp no_collector}
} -match glob -result {ngspice on *linearity_port.sp: *}

test lna-linearity-1.7 {a missing cell netlist fails} -body {
    failure {linearity no_such_case.sp missing}
} -match glob -result {cell netlist * does not exist}

test lna-linearity-1.8 {an unknown load fails} -body {
    failure {linearity lna_linearity_cubic.sp load -load open}
} -result {the load must be port or cap, not 'open'}

test lna-linearity-1.9 {the well diode goes on P when asked, and a garbled well cell fails} -body {
    set options [dict merge $::solvind::linearity::defaults [dict create -well lna_wlan24_ai_well]]
    set with [regexp -line {^xwell xdut.ai vdd 0 xdut.ibias lna_wlan24_ai_well$} [::solvind::linearity::deck $options]]
    set without [regexp -line {^xwell } [::solvind::linearity::deck $::solvind::linearity::defaults]]
    list $with $without [failure {linearity lna_linearity_cubic.sp wellname -well {a b}}]
} -result {1 0 {'a b' is not a plain cell name for the well diode}}

# SLOPE-1 AND SLOPE-3 LINES
# Made-up levels of an intercept I at each side: the tone at pin + 10 and the product at 3 pin + 10 - 2 I, with
# the lower product's steps above TOP bent to SLOPE dB a dB and its level at -50 dBm raised by FLOOR dB
proc rows {lower upper {top 0} {slope 3} {floor 0}} {
    set rows {}
    foreach pin {-50 -45 -40 -35 -30} {
        set bend [expr {$pin > $top ? ($slope - 3) * ($pin - $top) : 0}]
        set raised [expr {$pin == -50 ? $floor : 0}]
        lappend rows [list $pin [expr {$pin + 10}] [expr {$pin + 10}] \
            [expr {3 * $pin + 10 - 2 * $lower + $bend + $raised}] [expr {3 * $pin + 10 - 2 * $upper}]]
    }
    return $rows
}

test lna-linearity-2.1 {the lower side worse} -body {
    set found [::solvind::linearity::intercept [rows -21 -19] rows]
    list [near [dict get $found iip3_dbm] -21 1e-9] [near [dict get $found iip3_high_dbm] -19 1e-9] \
        [dict get $found from_low] [dict get $found to_low] [near [dict get $found slope_low] 3 1e-9]
} -result {ok ok -50 -30 ok}

test lna-linearity-2.2 {the upper side worse} -body {
    set found [::solvind::linearity::intercept [rows -19 -21] rows]
    list [near [dict get $found iip3_dbm] -21 1e-9] [near [dict get $found iip3_low_dbm] -19 1e-9]
} -result {ok ok}

test lna-linearity-2.3 {a top step just under 2.5 is left out of the fit} -body {
    set found [::solvind::linearity::intercept [rows -21 -21 -35 2.49] rows]
    list [dict get $found to_low] [near [dict get $found iip3_low_dbm] -21 1e-9] [dict get $found to_high]
} -result {-35 ok -30}

test lna-linearity-2.4 {a top step just over 2.5 stays in} -body {
    dict get [::solvind::linearity::intercept [rows -21 -21 -35 2.51] rows] to_low
} -result -30

test lna-linearity-2.5 {a top step just over 3.5 is left out of the fit} -body {
    dict get [::solvind::linearity::intercept [rows -21 -21 -35 3.51] rows] to_low
} -result -35

test lna-linearity-2.6 {a top step just under 3.5 stays in} -body {
    dict get [::solvind::linearity::intercept [rows -21 -21 -35 3.49] rows] to_low
} -result -30

# A floor 2.55 dB over the product at -50 dBm makes its first step 2.49 dB a dB, and 2.45 dB makes it 2.51.
test lna-linearity-2.7 {a bottom step just under 2.5 is left out of the fit} -body {
    set found [::solvind::linearity::intercept [rows -21 -21 0 3 2.55] rows]
    list [dict get $found from_low] [near [dict get $found iip3_low_dbm] -21 1e-9] [dict get $found from_high]
} -result {-45 ok -50}

test lna-linearity-2.8 {a bottom step just over 2.5 stays in} -body {
    dict get [::solvind::linearity::intercept [rows -21 -21 0 3 2.45] rows] from_low
} -result -50

# The rows of an intercept of -21 dBm at POWERS with the lower product stepped up by 10 dB from AT on
proc stepped {powers at} {
    lmap pin $powers {
        list $pin [expr {$pin + 10}] [expr {$pin + 10}] [expr {3 * $pin + 52 + ($pin >= $at ? 10 : 0)}] [expr {3 * $pin + 52}]
    }
}

test lna-linearity-2.9 {the longer stretch below a step is fitted} -body {
    set found [::solvind::linearity::intercept [stepped {-50 -45 -40 -35 -30} -35] rows]
    list [dict get $found from_low] [dict get $found to_low] [near [dict get $found iip3_low_dbm] -21 1e-9]
} -result {-50 -40 ok}

test lna-linearity-2.10 {the longer stretch above a step is fitted} -body {
    set found [::solvind::linearity::intercept [stepped {-50 -45 -40 -35 -30} -40] rows]
    list [dict get $found from_low] [dict get $found to_low] [near [dict get $found iip3_low_dbm] -26 1e-9]
} -result {-40 -30 ok}

test lna-linearity-2.10a {of two stretches of three powers the lower is fitted} -body {
    set found [::solvind::linearity::intercept [stepped {-50 -45 -40 -35 -30 -25} -35] rows]
    list [dict get $found from_low] [dict get $found to_low]
} -result {-50 -40}

test lna-linearity-2.11 {no three powers in a row void the run} -body {
    failure {::solvind::linearity::intercept [rows -21 -21 -45 2] rows}
} -result {rows: the lower product rises by 3.00, 2.00, 2.00, 2.00 dB for each dB of input from -50 to -30 dBm, never by about 3 over three powers in a row, so the run is void}

test lna-linearity-2.12 {powers out of order fail} -body {
    failure {::solvind::linearity::intercept [lreverse [rows -21 -21]] rows}
} -result {rows: the input powers must rise, not '-30 -35 -40 -45 -50'}

# RUN OUTPUT
set powers {-50 -40 -30}

test lna-linearity-3.1 {tone lines of a whole run} -body {
    set levels [::solvind::linearity::tones [text_of [case lna_linearity_tones.txt]] $powers log]
    list [near [dict get [::solvind::linearity::intercept [dict get $levels rfout] log] iip3_dbm] -21 1e-9] \
        [near [dict get [::solvind::linearity::intercept [dict get $levels c] log] iip3_dbm] -21.5 1e-9]
} -result {ok ok}

test lna-linearity-3.2 {a missing tone line fails} -body {
    failure {::solvind::linearity::tones [text_of [case lna_linearity_tones_short.txt]] $powers log}
} -result {log: no tone line for c at -40 dBm}

test lna-linearity-3.3 {a garbled level fails} -body {
    failure {::solvind::linearity::tones [text_of [case lna_linearity_tones_garbled.txt]] $powers log}
} -result {log: a tone line with 'nan' for a number: 'tones rfout -40 -37.5 -37.5 nan -75.7'}

test lna-linearity-3.4 {a tone line short of a level fails} -body {
    failure {::solvind::linearity::tones [text_of [case lna_linearity_tones_field.txt]] $powers log}
} -result {log: a tone line without a node, a power and four levels: 'tones rfout -40 -37.5 -37.5 -75.5'}

test lna-linearity-3.5 {a run without tone lines fails} -body {
    failure {::solvind::linearity::tones "done = 1\n" $powers log}
} -result {log: no tone line for rfout at -50 dBm}

test lna-linearity-3.6 {probe lines of a run} -body {
    ::solvind::linearity::probes "probe ai -50 -43.7\nprobe ai -40 -32.9\nprobe ai -30 -23.5\n" ai $powers log
} -result {ai {{-50.0 -43.7} {-40.0 -32.9} {-30.0 -23.5}}}

test lna-linearity-3.7 {a missing probe line fails} -body {
    failure {::solvind::linearity::probes "probe ai -50 -43.7\nprobe ai -30 -23.5\n" ai $powers log}
} -result {log: no probe line for ai at -40 dBm}

test lna-linearity-3.8 {a garbled probe line fails} -body {
    failure {::solvind::linearity::probes "probe ai -50 -43.7\nprobe ai -40\n" ai $powers log}
} -result {log: a probe line without a node, a power and a level: 'probe ai -40'}

# BUDGET
# Made-up stages of -9.0, -21.8 and -12.6 dBm: 10^0.9 + 10^2.18 + 10^1.26 = 177.496 per mW, so -22.492 dBm.
test lna-linearity-4.1 {the budget sum against a hand sum} -body {
    near [::solvind::linearity::budget {ce -9.0 ai -21.8 follower -12.6}] -22.492 1e-3
} -result ok

test lna-linearity-4.2 {the budget sum with the stages in the other order} -body {
    near [::solvind::linearity::budget {follower -12.6 ai -21.8 ce -9.0}] -22.492 1e-3
} -result ok

test lna-linearity-4.3 {a stage without a number fails} -body {
    failure {::solvind::linearity::budget {ce -9.0 ai none}}
} -result {stage ai must be a figure in dBm, not 'none'}

test lna-linearity-4.4 {a budget without stages fails} -body {
    failure {::solvind::linearity::budget {}}
} -result {a budget needs stages as pairs of name and dBm, not ''}

# The architecture note's figures: the AI is 10^2.2 - 10^0.9 = 150.546 per mW (-21.777 dBm), and the follower
# 10^1.42 - 10^0.9 = 18.360 per mW (-12.639 dBm).
test lna-linearity-4.5 {stage shares from the configurations} -body {
    set stages [::solvind::linearity::shares {rfout -21.5 c -22.0} {rfout -14.2 c -9.0}]
    list [dict get $stages ce] [near [dict get $stages ai] -21.777 1e-3] [near [dict get $stages follower] -12.639 1e-3]
} -result {-9.0 ok ok}

test lna-linearity-4.6 {an AI that adds no product fails} -body {
    failure {::solvind::linearity::shares {rfout -21.5 c -8.0} {rfout -14.2 c -9.0}}
} -result {the AI adds no third-order product: the intercept with it, -8.0 dBm, is not below the one without it, -9.0 dBm}

test lna-linearity-4.7 {a configuration without its collector figure fails} -body {
    failure {::solvind::linearity::shares {rfout -21.5} {rfout -14.2 c -9.0}}
} -result {the as built configuration has no intercept at c}

# LINEAR AI
# 10 nH with 50 ohm in series and 50 fF across has 12.7024 nH and Q 2.63533 at 2.4 GHz, and Im Y crosses zero at
# sqrt(1 / (L C) - R^2 / L^2) / 2 pi = 7.07300 GHz.
test lna-linearity-5.1 {the equivalent recovers a known R, L and C} -body {
    set fit [::solvind::linearity::equivalent 12.702423668 2.6353252205 7.0730003834]
    list [near [dict get $fit r] 50 1e-4] [near [dict get $fit l] 10e-9 1e-14] [near [dict get $fit c] 50e-15 1e-19]
} -result {ok ok ok}

test lna-linearity-5.2 {a self-resonance under 2.4 GHz fails} -body {
    failure {::solvind::linearity::equivalent 11 5 2.3}
} -result {the AI resonates at 2.3 GHz, not above 2.4 GHz, so no inductor fits it there}

test lna-linearity-5.3 {the AI's figures at each corner} -body {
    list [::solvind::linearity::ai_figures [case lna_linearity_ai.csv] slow] \
        [dict get [::solvind::linearity::ai_figures [case lna_linearity_ai.csv] typ] q]
} -result {{l_nh 12.5 q 3.5 fsr_ghz 5.0} 4.9438573662}

test lna-linearity-5.4 {a corner the run did not reach fails} -body {
    failure {::solvind::linearity::ai_figures [case lna_linearity_ai.csv] fast}
} -match glob -result {*lna_linearity_ai.csv holds no AI figure at fast}

test lna-linearity-5.5 {a missing row fails} -body {
    failure {::solvind::linearity::ai_figures [case lna_linearity_ai_no_q.csv] typ}
} -match glob -result {*lna_linearity_ai_no_q.csv holds no ai_q at typ}

test lna-linearity-5.6 {a garbled value fails} -body {
    failure {::solvind::linearity::ai_figures [case lna_linearity_ai_garbled.csv] typ}
} -match glob -result {*lna_linearity_ai_garbled.csv:2: ai_inductance at typ is not a number: '10.99 nH'}

test lna-linearity-5.7 {a missing values file fails} -body {
    failure {::solvind::linearity::ai_figures [case no_such_values.csv] typ}
} -match glob -result {values file *no_such_values.csv does not exist}

test lna-linearity-5.8 {the AI cell is replaced and its instance kept} -body {
    set cell [::solvind::linearity::ai_cell {r 23.2555 l 9.02353e-9 c 7.34262e-14} 0.6274 0.5314]
    set text [::solvind::linearity::replace_ai [text_of [case lna_linearity_netlist.spice]] $cell netlist]
    list [regexp -line {^xm1 } $text] [regexp -line {^xai ai VDD VSS ibias lna_wlan24_ai$} $text] \
        [regexp -line {^lseries mid pdc 9.02353e-09$} $text] [regexp -line {^vpdc pdc VSS dc 0.6274$} $text] \
        [regexp -line {^vibias IBIAS VSS dc 0.5314$} $text] [regexp -all -line {^\.ends} $text]
} -result {0 1 1 1 1 2}

test lna-linearity-5.9 {a netlist defining the AI twice fails} -body {
    failure {::solvind::linearity::replace_ai [text_of [case lna_linearity_two_ai.spice]] "" netlist}
} -result {netlist defines lna_wlan24_ai 2 times, not once}

test lna-linearity-5.10 {a netlist without the AI's instance on ibias fails} -body {
    failure {::solvind::linearity::replace_ai [text_of [case lna_linearity_no_xai.spice]] "" netlist}
} -result {netlist has no instance xai of lna_wlan24_ai on ai, VDD, VSS and ibias}

test lna-linearity-5.11 {a DC that is not a number fails} -body {
    failure {::solvind::linearity::ai_cell {r 1 l 1e-9 c 1e-15} 0.6 high}
} -result {IBIAS's DC must be a number of volts, not 'high'}

cleanupTests
