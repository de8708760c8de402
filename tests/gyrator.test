source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder gyrator]
set lut [file join $root build lut]
set solvind [file join $root bin solvind]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Runs the sizer in a child tclsh and returns its exit status and output.
proc size {args} {
    set status [catch {exec [info nameofexecutable] $::solvind size gyrator {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc csv_rows {path} {
    set rows {}
    set lines [split [string trim [text_of $path]] \n]
    set names [split [lindex $lines 0] ,]
    foreach line [lrange $lines 1 end] {
        set row [dict create]
        foreach name $names value [split $line ,] {
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}

proc pending_rows {prefix} {
    set rows {}
    foreach line [split [text_of [file join $::root signoff pending]] \n] {
        if {[string match $prefix* $line]} {
            lappend rows [lindex $line 0]
        }
    }
    return $rows
}

# CLOSED FORMS
# Hand figures: C1 100 fF, C2 50 fF, gm1 10 mS, gm2 5 mS, gm3 2 mS, go1 1 mS, go3 0.2 mS.

test closed-basic-inductance {L = C1 / (gm1 gm2)} {
    near [::solvind::gyrator::basic::inductance 100e-15 10e-3 5e-3] 2e-9 1e-9
} 1

test closed-basic-series {Rs = go1 / (gm1 gm2)} {
    near [::solvind::gyrator::basic::series_resistance 1e-3 10e-3 5e-3] 20.0 1e-9
} 1

test closed-parallel {Rp = 1 / gm2, not 1 / gm1} {
    list [near [::solvind::gyrator::basic::parallel_resistance 5e-3] 200.0 1e-9] \
        [near [::solvind::gyrator::wengkuo::parallel_resistance 5e-3] 200.0 1e-9]
} {1 1}

test closed-capacitance {Cp = C2} {
    list [::solvind::gyrator::basic::parallel_capacitance 50e-15] [::solvind::gyrator::wengkuo::parallel_capacitance 50e-15]
} {50e-15 50e-15}

test closed-resonance {sqrt(gm1 gm2 / (C1 C2)) / 2 pi is 15.915 GHz} {
    near [::solvind::gyrator::basic::self_resonance 10e-3 5e-3 100e-15 50e-15] 15.9155e9 1e-4
} 1

test closed-wengkuo-series {Rs = go1 go3 / (gm1 gm2 gm3) is 2 ohm; go3 and gm3 swapped give 0.08 ohm} {
    list [near [::solvind::gyrator::wengkuo::series_resistance 1e-3 0.2e-3 10e-3 5e-3 2e-3] 2.0 1e-9] \
        [near [::solvind::gyrator::wengkuo::series_resistance 1e-3 2e-3 10e-3 5e-3 0.2e-3] 2.0 1e-9]
} {1 0}

test closed-wengkuo-q {thesis Q with go2, and w L / Rs with go3, at 2.4 GHz} {
    list [near [::solvind::gyrator::wengkuo::quality_thesis 2.4e9 50e-15 2e-3 0.7e-3 0.27e-3] 7.97865 1e-4] \
        [near [::solvind::gyrator::wengkuo::quality_series 2.4e9 50e-15 2e-3 0.7e-3 0.18e-3] 11.96797 1e-4]
} {1 1}

test closed-rlc {L 4 nH, Rs 5 ohm, Rp 200 ohm, Cp 100 fF at 2.4 GHz read as 4.4335 nH and Q 2.350} {
    lassign [::solvind::gyrator::apparent 2.4e9 [::solvind::gyrator::admittance 2.4e9 4e-9 5 200 100e-15]] l q
    list [near $l 4.43352e-9 1e-4] [near $q 2.35001 1e-4]
} {1 1}

test closed-rlc-no-imaginary {an admittance with no imaginary part fails} {
    failure {::solvind::gyrator::apparent 1e9 {1e-3 0}}
} {the admittance at 1e+09 Hz has no imaginary part}

# AGREEMENT AND TREND

test agree-limit {30 % is the limit on both sides} {
    list [::solvind::gyrator::agrees 1.299 1.0] [::solvind::gyrator::agrees 1.301 1.0] \
        [::solvind::gyrator::agrees 0.701 1.0] [::solvind::gyrator::agrees 0.699 1.0]
} {1 0 1 0}

test agree-zero {a simulated zero fails} {
    failure {::solvind::gyrator::agrees 1.0 0}
} {a simulated figure of zero cannot be compared}

test trend-falls {L falling as J1 rises passes} {
    ::solvind::gyrator::trend {300e-6 375e-6 450e-6 525e-6} {4.8 4.1 3.7 3.3}
} {}

test trend-rises-late {a rise at the last current is found} {
    ::solvind::gyrator::trend {300e-6 375e-6 450e-6 525e-6} {4.8 4.1 3.7 3.8}
} {L rises from 3.7 to 3.8 as J1 rises to 0.000525}

test trend-wrong-order {L given in the wrong order fails the trend} {
    ::solvind::gyrator::trend {300e-6 375e-6 450e-6 525e-6} {3.3 3.7 4.1 4.8}
} {L rises from 3.3 to 3.7 as J1 rises to 0.000375}

test trend-flat {equal L is not a fall} {
    ::solvind::gyrator::trend {300e-6 375e-6} {4.0 4.0}
} {L rises from 4 to 4 as J1 rises to 0.000375}

test trend-currents-order {currents not rising fail} {
    failure {::solvind::gyrator::trend {375e-6 300e-6 450e-6 525e-6} {4.8 4.1 3.7 3.3}}
} {J1 currents must be given rising, not 0.000375, 0.0003, 0.00045, 0.000525}

test trend-count {one L short fails} {
    failure {::solvind::gyrator::trend {300e-6 375e-6 450e-6} {4.8 4.1}}
} {the J1 trend needs two or more currents, each with one L}

test nearer-both-orders {the nearer of two figures by ratio, given in both orders} {
    list [::solvind::gyrator::nearer 5.8 8.7 go2 13.4 go3] [::solvind::gyrator::nearer 5.8 13.4 go3 8.7 go2] \
        [::solvind::gyrator::nearer 573 200 1/gm2 3648 1/go2] [::solvind::gyrator::nearer 573 3648 1/go2 200 1/gm2]
} {go2 go2 1/gm2 1/gm2}

test nearer-ratio {nearness is a ratio: 2 is nearer 1 than 5 is} {
    ::solvind::gyrator::nearer 2.0 1.0 one 5.0 five
} {one}

test nearer-negative {a figure at or under zero fails} {
    failure {::solvind::gyrator::nearer 1.0 -1.0 a 2.0 b}
} {figures compared as ratios must be above zero: 1.0, -1.0, 2.0}

# WINDOW CHOICE
# Candidates as the solver keeps them, with L in H at the slow and fast corners. The window for
# 3 nH at tol 0.3 is 2.1 nH to 3.9 nH, centred at 2.862 nH.

proc candidate {units w2 slow fast {q 5.0} {margin 0.1}} {
    set figures [dict create typ [dict create l [expr {sqrt($slow * $fast)}] q $q] \
        slow [dict create l $slow q $q] fast [dict create l $fast q $q]]
    dict create units $units w2 $w2 verdict ok figures $figures centre [expr {sqrt($slow * $fast)}] \
        headroom [dict create j2_margin $margin] headroom_at "ss, -40 C, 1.14 V"
}

set window [::solvind::gyrator::window 3e-9 0.3]

test window-edges {3 nH at 0.3 gives 2.1 nH, 2.862 nH and 3.9 nH} {
    lmap edge $window {format %.4g [expr {$edge * 1e9}]}
} {2.1 2.862 3.9}

test choose-both-orders {the candidate nearer the centre is taken, given first or second} {
    set near [candidate 50 60 3.5e-9 2.4e-9]
    set far [candidate 52 40 3.8e-9 2.6e-9]
    list [dict get [::solvind::gyrator::nearest [list $near $far] $window 3 1.0] w2] \
        [dict get [::solvind::gyrator::nearest [list $far $near] $window 3 1.0] w2]
} {60 60}

test choose-below-centre {nearness is a ratio on either side of the centre, in both orders} {
    set low [candidate 50 60 3.2e-9 2.3e-9]
    set high [candidate 40 70 3.9e-9 2.5e-9]
    list [dict get [::solvind::gyrator::nearest [list $low $high] $window 3 1.0] w2] \
        [dict get [::solvind::gyrator::nearest [list $high $low] $window 3 1.0] w2]
} {60 60}

test choose-tie {an equal centre goes to more units, in both orders} {
    set more [candidate 52 60 3.5e-9 2.4e-9]
    set fewer [candidate 48 60 3.5e-9 2.4e-9]
    list [dict get [::solvind::gyrator::nearest [list $more $fewer] $window 3 1.0] units] \
        [dict get [::solvind::gyrator::nearest [list $fewer $more] $window 3 1.0] units]
} {52 52}

test window-slow-outside {slow L just over the top is refused, and just under is taken} {
    set over [candidate 50 60 3.901e-9 2.4e-9]
    set under [candidate 50 60 3.899e-9 2.4e-9]
    list [::solvind::gyrator::shortfalls $over $window 3 1.0] [::solvind::gyrator::nearest [list $over] $window 3 1.0] \
        [::solvind::gyrator::shortfalls $under $window 3 1.0]
} {{{slow L 3.9 nH above the window's top of 3.9 nH}} {} {}}

test window-fast-outside {fast L just under the bottom is refused, and just over is taken} {
    set under [candidate 50 60 3.5e-9 2.099e-9]
    set over [candidate 50 60 3.5e-9 2.101e-9]
    list [::solvind::gyrator::shortfalls $under $window 3 1.0] [::solvind::gyrator::shortfalls $over $window 3 1.0]
} {{{fast L 2.1 nH under the window's bottom of 2.1 nH}} {}}

test window-outside-nearer {a candidate outside the window loses to a farther one inside it, in both orders} {
    set outside [candidate 50 60 3.91e-9 2.1e-9]
    set inside [candidate 45 50 3.8e-9 2.6e-9]
    list [dict get [::solvind::gyrator::nearest [list $outside $inside] $window 3 1.0] units] \
        [dict get [::solvind::gyrator::nearest [list $inside $outside] $window 3 1.0] units] \
        [dict get [::solvind::gyrator::nearest [list $inside $outside] $window 3 1.0 0] units]
} {45 45 50}

test window-corner-scale {each corner takes its own ratio of simulated to predicted L} {
    set design [candidate 50 60 3.6e-9 2.4e-9]
    list [::solvind::gyrator::shortfalls $design $window 3 {slow 1.1 fast 0.95}] \
        [::solvind::gyrator::shortfalls $design $window 3 {slow 1.0 fast 0.95}] \
        [::solvind::gyrator::shortfalls $design $window 3 {slow 1.0 fast 0.87}]
} {{{slow L 3.96 nH above the window's top of 3.9 nH}} {} {{fast L 2.09 nH under the window's bottom of 2.1 nH}}}

test window-q-headroom {Q just under Qmin and X just under 50 mV of headroom are refused, just over are taken} {
    list [::solvind::gyrator::shortfalls [candidate 50 60 3.5e-9 2.4e-9 2.99] $window 3 1.0] \
        [::solvind::gyrator::shortfalls [candidate 50 60 3.5e-9 2.4e-9 3.01] $window 3 1.0] \
        [::solvind::gyrator::shortfalls [candidate 50 60 3.5e-9 2.4e-9 5.0 0.0499] $window 3 1.0] \
        [::solvind::gyrator::shortfalls [candidate 50 60 3.5e-9 2.4e-9 5.0 0.0501] $window 3 1.0]
} {{{Q 2.99 at typ under Qmin 3} {Q 2.99 at slow under Qmin 3} {Q 2.99 at fast under Qmin 3}} {} {{X only 50 mV above J2's saturation voltage at ss, -40 C, 1.14 V, under 50 mV}} {}}

test window-garbled {a candidate with a garbled centre fails, and one with no figures is passed over} {
    set garbled [dict replace [candidate 50 60 3.5e-9 2.4e-9] centre 3.1n]
    set empty [dict create units 50 w2 60 verdict none figures {} trouble "no width of M2 biases the shifter"]
    list [failure {::solvind::gyrator::nearest [list $garbled] $window 3 1.0}] [::solvind::gyrator::nearest [list $empty] $window 3 1.0 0]
} {{a candidate's centre must be an inductance above zero, not '3.1n'} {}}

# FINGERS

test fingers-even {widths split into an even count of fingers no wider than the limit} {
    list [::solvind::gyrator::fingers 33 5.5] [::solvind::gyrator::fingers 16 4.0] [::solvind::gyrator::fingers 63.6 5.5] \
        [::solvind::gyrator::fingers 5.6 5.5]
} {{33.0 6} {16.0 4} {63.6 12} {5.6 2}}

# BAD INPUT
# Each must fail with a clear message and leave no output folder.

proc refused {name args} {
    set out [file join $::work bad_$name]
    lassign [size {*}$args -out $out -lut $::lut] status output
    list $status [file exists $out] [glob -nocomplain -directory $::work .bad_${name}*] $output
}

test bad-topology {an unknown topology} {
    refused topology -topology ladder -L 4n -f 2.4G -Qmin 3
} {1 0 {} {solvind: unknown topology 'ladder'; known: basic, wengkuo, wengkuo_replica}}

test bad-bias-high {a highest bias under the design bias, and a garbled one} {
    list [lindex [refused biaslow -topology wengkuo_replica -L 8n -f 2.4G -Qmin 3 -bias_high 0.9] 3] \
        [lindex [refused biastext -topology wengkuo_replica -L 8n -f 2.4G -Qmin 3 -bias_high 1.3x] 3]
} {{solvind: bias_high must be a number from 1 to 2, the highest bias current over IBIAS, not '0.9'} {solvind: bias_high must be a number from 1 to 2, the highest bias current over IBIAS, not '1.3x'}}

test bad-l-zero {zero L} {
    refused lzero -topology wengkuo -L 0 -f 2.4G -Qmin 3
} {1 0 {} {solvind: inductance -L must be above zero, not '0'}}

test bad-l-negative {negative L} {
    refused lneg -topology wengkuo -L -4n -f 2.4G -Qmin 3
} {1 0 {} {solvind: inductance -L must be above zero, not '-4n'}}

test bad-f-zero {zero f} {
    refused fzero -topology wengkuo -L 4n -f 0 -Qmin 3
} {1 0 {} {solvind: frequency -f must be above zero, not '0'}}

test bad-f-negative {negative f} {
    refused fneg -topology basic -L 4n -f -1G -Qmin 3
} {1 0 {} {solvind: frequency -f must be above zero, not '-1G'}}

test bad-f-garbled {f that is not a number} {
    refused fgarbled -topology basic -L 4n -f 2.4Gx -Qmin 3
} {1 0 {} {solvind: frequency '2.4Gx' is not a number}}

test bad-kit {the kit nokit} {
    refused kit -topology wengkuo -L 4n -f 2.4G -Qmin 3 -kit nokit
} {1 0 {} {solvind: unknown kit 'nokit'; known kits: ihp-sg13g2}}

test bad-lut {a folder with no tables} {
    set empty [file join $work empty_lut]
    file mkdir $empty
    lassign [size -topology wengkuo -L 4n -f 2.4G -Qmin 3 -out [file join $work bad_lut] -lut $empty] status output
    list $status [file exists [file join $work bad_lut]] [string match "solvind: no lookup table $empty/ihp-sg13g2/nmos/mos_*.tsv for the * point; build it with: solvind lut build*" $output]
} {1 0 1}

test bad-sweep {J1 currents that are not whole mirror units} {
    refused sweep -topology wengkuo -L 4n -f 2.4G -Qmin 3 -sweep J1 {300u 310u 450u 525u}
} {1 0 {} {solvind: J1 current 310u is not a whole number of 2.5e-05 A mirror units}}

test bad-sweep-order {J1 currents not rising} {
    refused order -topology wengkuo -L 4n -f 2.4G -Qmin 3 -sweep J1 {450u 300u 375u 525u}
} {1 0 {} {solvind: J1 currents must be given rising, not 0.00045, 0.0003, 0.000375, 0.000525}}

test bad-qmin-unreachable {a Qmin that Weng-Kuo cannot reach at 2.4 GHz says so} {
    lassign [refused qmin -topology wengkuo -L 4n -f 2.4G -Qmin 30] status exists stage output
    list $status $exists $stage [regexp {^solvind: no wengkuo design puts L at 2.4e\+09 Hz inside the window of 2.8 nH to 5.2 nH for 4e-09 H with Qmin 30 at a supply budget of 0.0015 A: the nearest, \d+ units with M2 at [0-9.]+ um, puts slow at [0-9.]+ nH and fast at [0-9.]+ nH, centred at [0-9.]+ nH against 3.82 nH, and is stopped by Q [0-9.]+ at typ under Qmin 30, Q [0-9.]+ at slow under Qmin 30, Q [0-9.]+ at fast under Qmin 30; Q at the worst corner reaches [0-9.]+ at best over the \d+ unit counts tried$} $output]
} {1 0 {} 1}

# X HEADROOM (DR2)
# The headroom point moved to 1.0 V takes 140 mV from X's margin, which no design of the budget survives.

test headroom-refused {a solution with X too close to J2's saturation voltage is refused} {
    set template [dict get $::solvind::gyrator::templates ihp-sg13g2]
    dict set template points headroom vdd 1.0
    set points [dict create]
    dict for {name point} [dict get $template points] {
        dict set point label $name
        dict set point kit ihp-sg13g2
        dict set point lut $lut
        dict set points $name [dict merge $point [::solvind::gyrator::passives ihp-sg13g2 $template $point [file join $work headroom_$name]]]
    }
    set message [failure {::solvind::gyrator::solve wengkuo 4e-9 2.4e9 3 [dict create template $template points $points tol 0.3 scale 1.0 idd 1.5e-3 margin 0.02]}]
    regexp {^no wengkuo design puts L .*: the nearest, 5\d units with M2 at [0-9.]+ um, puts slow at [0-9.]+ nH and fast at [0-9.]+ nH, .* and is stopped by X only -\d+ mV above J2's saturation voltage at ss, -40 C, 1.0 V, under 50 mV;} $message
} 1

# END TO END
# Each run writes its views and prediction.csv; a prediction outside 30 % must stand in signoff/pending.

set misses {}

proc end_to_end {name args} {
    set out [file join $::work $name]
    lassign [size {*}$args -out $out -lut $::lut] status output
    if {$status} {
        return "sizer failed: $output"
    }
    foreach line [split $output \n] {
        if {[regexp {^MISS (\S+)} $line -> row]} {
            lappend ::misses $row
        }
    }
    return $out
}

test e2e-basic-6n {basic at 6 nH: every view, and L and Q at 1 GHz and 2.4 GHz} {
    set out [end_to_end basic6n -topology basic -L 6n -f 2.4G -Qmin 1]
    set rows [csv_rows [file join $out prediction.csv]]
    list [lsort [glob -tails -directory $out *]] [llength $rows] [lsort -unique [lmap row $rows {dict get $row topology}]]
} {{basic6n.sch basic6n.spice basic6n_well.spice basic6n_y11.sp prediction.csv prediction.txt runs sizes.tcl} 4 basic}

test e2e-basic-8n {basic at 8 nH sizes a cell with fewer units than at 6 nH} {
    set out [end_to_end basic8n -topology basic -L 8n -f 2.4G -Qmin 1]
    set six [::solvind::sizes::load [file join $work basic6n sizes.tcl]]
    set eight [::solvind::sizes::load [file join $out sizes.tcl]]
    expr {[dict get $eight devices mpj1 ng] + [dict get $eight devices mpj2 ng] < [dict get $six devices mpj1 ng] + [dict get $six devices mpj2 ng]}
} 1

test e2e-wengkuo-4n {Weng-Kuo at 4 nH with the J1 sweep} {
    set out [end_to_end wk4n -topology wengkuo -L 4n -f 2.4G -Qmin 3 -name gyrator_wk4n -sweep J1 {300u 375u 450u 525u}]
    set rows [csv_rows [file join $out sweep.csv]]
    list [llength [csv_rows [file join $out prediction.csv]]] [lmap row $rows {dict get $row units}]
} {4 {12 15 18 21}}

test e2e-wengkuo-cell {the 4 nH sizes are those of the fixed test input the other suites use} {
    set generated [::solvind::sizes::load [file join $work wk4n sizes.tcl]]
    set fixed [::solvind::sizes::load [file join $cases sizes_wk4n.tcl]]
    expr {$generated eq $fixed}
} 1

# TEMPLATE REACH
# 3 nH at 2.4 GHz at the default budget stands in signoff/pending while the sizer refuses it. The
# test fails when the sizer sizes it and the row is still listed, and when the row goes and the
# sizer refuses it or puts a simulated corner outside 2.1 nH to 3.9 nH.

test e2e-wengkuo-3n {3 nH at 2.4 GHz at the default budget is sized with slow and fast L inside the window, or listed} {
    set out [file join $work wk3n]
    lassign [size -topology wengkuo -L 3n -f 2.4G -Qmin 3 -out $out -lut $lut] status output
    set listed [expr {"solvind:sizer:wengkuo_3n_2g4" in [pending_rows solvind:sizer:]}]
    if {$status} {
        set outcome [expr {[string match "solvind: no wengkuo design puts L at 2.4e+09 Hz inside the window of 2.1 nH to 3.9 nH *" $output] ? "refused" : $output}]
    } elseif {[regexp {Window 2.1 nH to 3.9 nH at 2.4e\+09 Hz: slow ([0-9.]+) nH, fast ([0-9.]+) nH simulated} $output -> slow fast]} {
        set outcome [expr {$slow <= 3.9 && $fast >= 2.1 ? "inside" : "outside"}]
    } else {
        set outcome "no window line"
    }
    list $outcome [expr {$listed ? "listed" : "not listed"}]
} [expr {"solvind:sizer:wengkuo_3n_2g4" in [pending_rows solvind:sizer:] ? {refused listed} : {inside {not listed}}}]

test e2e-past-reach {3.6 nH, just under what the default budget reaches, is refused with the window and the nearest corners, and writes nothing} {
    lassign [refused reach -topology wengkuo -L 3.6n -f 2.4G -Qmin 3] status exists stage output
    list $status $exists $stage [regexp {^solvind: no wengkuo design puts L at 2.4e\+09 Hz inside the window of 2.52 nH to 4.68 nH for 3.6e-09 H with Qmin 3 at a supply budget of 0.0015 A: the nearest, \d+ units with M2 at [0-9.]+ um, the narrowest that holds g at the shifter's floor at fs, 85 C, 1.26 V, puts slow at ([0-9.]+) nH and fast at [0-9.]+ nH, .* and is stopped by slow L [0-9.]+ nH above the window's top of 4.68 nH;} $output]
} {1 0 {} 1}

test e2e-schematic {xschem netlists the written schematic to the written netlist} {
    ::solvind::schematic::compare [file join $work wk4n gyrator_wk4n.sch] [file join $work wk4n gyrator_wk4n.spice] ihp-sg13g2 [file join $work xschem]
} 20

test e2e-pending {every prediction miss stands in signoff/pending, and every listed prediction row is a miss} {
    list [lsort -unique $misses] [lsort [pending_rows solvind:prediction:]]
} [list [lsort [pending_rows solvind:prediction:]] [lsort -unique $misses]]


# REPLICA-BIASED TOPOLOGY
# The LNA's active inductor: wengkuo's signal path with the cascode gate from a replica stack, X
# placed for J2 at sf, bcs, 85 C, 1.14 V with the bias 1.3 times high.

test replica-template {the topology's own choices lie over the kit's, its j2 point is added, and wengkuo keeps the kit's} {
    set kit [dict get $::solvind::gyrator::templates ihp-sg13g2]
    set replica [::solvind::gyrator::template_for $kit wengkuo_replica]
    set plain [::solvind::gyrator::template_for $kit wengkuo]
    list [dict get $replica pmos_unit] [dict get $plain pmos_unit] [lsort [dict keys [dict get $replica points]]] \
        [lsort [dict keys [dict get $plain points]]] [dict exists $plain variants] [dict exists $replica variants]
} {{w 2.8 l 0.3} {w 1.4 l 0.3} {fast feed headroom j2 slow typ} {fast feed headroom slow typ} 0 0}

test e2e-replica-8n {8 nH, just inside reach at a 1 mA budget, is sized with slow and fast L in the window and J2 held at the j2 point} {
    set out [end_to_end replica8n -topology wengkuo_replica -L 8n -f 2.4G -Qmin 3 -idd 1.0e-3 -bias_high 1.3]
    set report [text_of [file join $out prediction.txt]]
    set sizes [::solvind::sizes::load [file join $out sizes.tcl]]
    set window [regexp {Window 5.6 nH to 10.4 nH at 2.4e\+09 Hz: slow [0-9.]+ nH, fast [0-9.]+ nH simulated, both inside} $report]
    regexp {J2 keeps -?\d+ mV in the tables' 2 ID / gm and (-?\d+) mV against the model's saturation voltage} $report -> j2
    set devices [dict keys [dict get $sizes devices]]
    list $window [expr {$j2 >= 50}] [lmap name {m1d m1r m3r mpjd mp4 mpj4 mb3 mr mt} {expr {$name in $devices}}] \
        [dict get $sizes topology] [file exists [file join $out replica8n_j2.sp]]
} {1 1 {1 1 1 1 1 1 0 0 0} wengkuo_replica 1}

test e2e-replica-past-reach {7 nH, just past reach at a 1 mA budget, is refused with the window and the nearest design, and writes nothing} {
    lassign [refused replica7n -topology wengkuo_replica -L 7n -f 2.4G -Qmin 3 -idd 1.0e-3 -bias_high 1.3] status exists stage output
    list $status $exists $stage [regexp {^solvind: no wengkuo_replica design puts L at 2.4e\+09 Hz inside the window of 4.9 nH to 9.1 nH for 7e-09 H with Qmin 3 at a supply budget of 0.001 A: the nearest, \d+ units with M2 at [0-9.]+ um, .* puts slow at [0-9.]+ nH and fast at [0-9.]+ nH, .* and is stopped by slow L [0-9.]+ nH above the window's top of 9.1 nH; .*, with md at 12.0 um, the widest of 2.0, 4.0, 6.0, 8.0, 12.0 um$} $output]
} {1 0 {} 1}

test replica-bias {the replica's M1r sits in triode below M1d's gate, and vb3 is one diode above nr} {
    set point [dict create mos tt temp 27 kit ihp-sg13g2 lut $lut label typ]
    set design [::solvind::gyrator::design wengkuo_replica [::solvind::gyrator::template_for [dict get $::solvind::gyrator::templates ihp-sg13g2] wengkuo_replica] 22 27]
    set bias [::solvind::gyrator::replica_bias $point $design 25e-6]
    list [expr {[dict get $bias nr] > 0.05 && [dict get $bias nr] < [dict get $bias pd] - 0.2}] \
        [expr {abs([dict get $bias vb3] - [dict get $bias nr] - [dict get $bias vgs3r]) < 1e-9}] \
        [expr {[dict get $design w1r] > [dict get $design w1d]}]
} {1 1 1}

cleanupTests
