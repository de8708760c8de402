source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder lna]
set solvind [file join $root bin solvind]
set lut [file join $root build lut]
set template [dict get $::solvind::lna::templates ihp-sg13g2]

# The command line on a bad spec: its message, and whether OUT was left as it was.
proc refused {spec out} {
    set status [catch {exec tclsh $::solvind size lna -spec $spec -out $out -lut $::lut 2>@1} message]
    return [list $status [lindex [split [string trim $message] \n] 0]]
}

proc spec_case {name replacements} {
    variant spec_base.spec $::work $name.spec $replacements
}

# EQUATIONS AGAINST HAND FIGURES
# gm 30 mS and gmb 5 mS into 50 ohm: 1.5 / (1 + 1.75) = 0.5455. With 1 pF at 2.4 GHz, ZO = 50 / (1 + j 0.754)
# = 31.88 - j 24.04 ohm, and A = (0.9564 - j 0.7212) / (2.1158 - j 0.8414), 0.5260 in magnitude.
test lna-1.1 {follower gain into a resistor} -body {
    format %.4f [lindex [::solvind::lna::follower_gain 0.03 0.005 50 0 2.4e9] 0]
} -result 0.5455

test lna-1.2 {follower gain into the port with its load capacitance} -body {
    format %.4f [lindex [::solvind::lna::follower_gain 0.03 0.005 50 1e-12 2.4e9] 0]
} -result 0.5260

# Rin = (Rf + ZL) / (1 + gm ZL) = 50 with Rf 600 ohm and gm 100 mS needs ZL = 550 / 4.
test lna-1.3 {matched load} -body {
    ::solvind::lna::matched_load 600 0.1 50
} -result 137.5

test lna-1.4 {no load matches when gm Z0 is at most one} -body {
    list [::solvind::lna::matched_load 600 0.02 50] [::solvind::lna::matched_load 600 0.019 50]
} -result {Inf Inf}

# |RL + j w m RL^2 C| must come back as the effective load, and L over RL^2 C as m.
test lna-1.5 {peaking resistor meets the effective load} -body {
    set rl [::solvind::lna::peaking_resistor 220 1.414 0.3e-12 2.4e9]
    set l [expr {1.414 * $rl * $rl * 0.3e-12}]
    list [format %.3f [expr {hypot($rl, 2 * acos(-1) * 2.4e9 * $l)}]] [expr {$rl < 220}]
} -result {220.000 1}

# DESIGN FROM THE TABLES
set spec [::solvind::spec::load [file join $root specs wlan24.spec]]
set passives [dict create]
foreach name {typ slow} {
    dict set passives $name [::solvind::lna::passives ihp-sg13g2 [::solvind::lna::point $template $name ihp-sg13g2 $lut] [file join $work passives_$name]]
}
set design [::solvind::lna::design $spec $template ihp-sg13g2 $lut $passives]

test lna-2.1 {Q1 is the fewest devices of ten emitters whose slow gm leaves RL its share (DR1, DR17)} -body {
    set q1 [dict get $design q1]
    set rdc [dict get $design passives rdc]
    set ceiling [expr {[dict get $template q1 share] / (1.0 / $rdc + [dict get $design mb go])}]
    set tried [dict get $q1 tried]
    set earlier [lmap entry [lrange $tried 0 end-1] {expr {[lindex $entry 3] > [lindex $entry 4]}}]
    list [dict get $q1 nx] [dict get $q1 devices] [expr {[lindex $tried end 3] <= $ceiling}] \
        [expr {abs([lindex $tried end 4] - $ceiling) < 1e-9}] [expr {[llength $earlier] == 0 || [tcl::mathop::* {*}$earlier]}]
} -result {10 2 1 1 1}

test lna-2.2 {the collector capacitance counts Q1, Mb and the follower's gate, and adds up (DR4)} -body {
    set collector [dict get $design collector]
    list [lsort [dict keys [dict get $collector breakdown]]] \
        [expr {abs([tcl::mathop::+ {*}[dict values [dict get $collector breakdown]]] - [dict get $collector c]) < 1e-18}]
} -result {{follower mb_cdb mb_cgd q1_cbc q1_ccs} 1}

test lna-2.3 {the peaking's L is m RL^2 C} -body {
    set rl [dict get $design passives rl]
    format %.4f [expr {[dict get $design ai l] / ($rl * $rl * [dict get $design collector c])}]
} -result 1.4140

# A second simulation of the follower's gain and of the collector capacitance, with the sizer's own
# devices at their bias. A copy of Mf on Cf has its source moved by the follower's gain, as in the
# block. The sizer's figures must lie within 10 % and 25 % of these.
set follower [dict get $design follower]
set mb [dict get $design mb]
set vdd [dict get $template points typ vdd]
set vc [dict get $design collector vc]
set vbe [dict get $design q1 vbe]
set deck [file join $work check.sp]
set lines [list "sizer check" ".param vdd=$vdd"]
lappend lines \
    "vdd vdd 0 $vdd" \
    "vg g 0 dc [expr {[dict get $follower vout] + [dict get $follower vgs]}] ac 1" \
    "xmf vdd g out 0 sg13_lv_nmos w=[dict get $follower wf]u l=[dict get $follower lf]u ng=[dict get $follower ngf]" \
    "iout out 0 [dict get $follower current]" \
    "cblock out port 1m" "rport port 0 [dict get $spec z0]" "cload out 0 [dict get $spec cload]" \
    "vc c 0 dc $vc ac 1" "vb b 0 dc $vbe" "vpb pb 0 dc [expr {$vdd - [dict get $mb vsg]}]" \
    "vbias fb 0 dc [expr {[dict get $follower vout] + [dict get $follower vgs]}]"
for {set index 0} {$index < [dict get $design q1 devices]} {incr index} {
    lappend lines "xq$index c b 0 0 npn13G2 Nx=[dict get $design q1 nx]"
}
lappend lines \
    "xmb c pb vdd vdd sg13_lv_pmos w=[dict get $mb w]u l=[dict get $mb l]u ng=[dict get $mb ng]" \
    "xcf c fg cap_cmim w=[dict get $template cf w]u l=[dict get $template cf l]u" \
    "xcopy vdd fg s2 0 sg13_lv_nmos w=[dict get $follower wf]u l=[dict get $follower lf]u ng=[dict get $follower ngf]" \
    "rgate fg fb 1meg" \
    "bcopy s2 0 v = [dict get $follower vout] + [dict get $follower gain] * (v(c) - $vc)" \
    ".control" "op" "ac lin 1 [dict get $spec frequency] [dict get $spec frequency]" \
    "let gain = mag(v(port))" "let c_ff = 1e15 * imag(-vc#branch) / (2 * pi * [dict get $spec frequency])" \
    "print gain c_ff" ".endc" ".end"
::solvind::write_file $deck "[join $lines \n]\n"

test lna-3.1 {the follower's gain and the collector capacitance against a simulation of the sized devices} -body {
    set figures [::solvind::bench::run $deck [file join $cases empty.sp] $work \
        -corner {mos tt res typ cap typ hbt typ} -vdd $vdd -temp 27 -require {gain c_ff}]
    set gain [dict get $figures gain]
    set c [expr {1e-15 * [dict get $figures c_ff]}]
    list [expr {abs([dict get $follower gain] / $gain - 1) < 0.1}] [expr {abs([dict get $design collector c] / $c - 1) < 0.25}] \
        [format %.3f $gain] [format %.0f [expr {1e15 * $c}]]
} -match glob -result {1 1 *}

# BAD SPECS WRITE NOTHING
set cases_bad {
    4.1 {a missing key}           {{cload 1p} {}}                  {solvind: *: missing key cload}
    4.2 {a garbled number}        {{z0 50} {z0 5o}}                {solvind: *z0*5o*}
    4.3 {an unknown kit}          {{kit ihp-sg13g2} {kit nokit}}   {solvind: *: kit: unknown kit 'nokit'*}
    4.4 {a band edge above the sweep} {{band {0.5G 3G}} {band {0.5G 30G}}} {solvind: *band*sweep*}
}
foreach {number title replacements expected} $cases_bad {
    test lna-$number "$title fails and leaves the output folder as it was" -body {
        set out [file join $work out-$number]
        file mkdir $out
        ::solvind::write_file [file join $out sizes.tcl] "older\n"
        lassign [refused [spec_case bad-$number $replacements] $out] status message
        list $status $message [glob -nocomplain -tails -directory $out *] [text_of [file join $out sizes.tcl]] \
            [glob -nocomplain -tails -directory $work .out-$number.stage*]
    } -match glob -result [list 1 $expected sizes.tcl "older\n" {}]
}

test lna-4.5 {a missing spec file fails and writes no folder} -body {
    set out [file join $work out-4.5]
    lassign [refused [file join $work no_such.spec] $out] status message
    list $status $message [file exists $out]
} -match glob -result {1 {solvind: *no_such.spec*} 0}

test lna-4.6 {a missing table fails and names the command that builds it} -body {
    set out [file join $work out-4.6]
    set status [catch {exec tclsh $solvind size lna -spec [file join $root specs wlan24.spec] -out $out -lut [file join $work no_lut] 2>@1} message]
    list $status [file exists $out] [string match "*solvind lut build*" $message]
} -result {1 0 1}

test lna-4.7 {an unknown option fails} -body {
    set status [catch {exec tclsh $solvind size lna -spec x -out y -speed fast 2>@1} message]
    list $status $message
} -match glob -result {1 {solvind: unknown size lna option -speed*}}

# VIEWS FROM SIZES ALONE
proc views_case {name sub} {
    set folder [file join $::work $name]
    file mkdir [file join $folder ai]
    ::solvind::write_file [file join $folder sizes.tcl] "dict create cell top kit ihp-sg13g2 ports {IN VSS} supplies VSS substrate VSS devices {m1 {type nmos pins {mid IN VSS VSS} w 1 l 0.13 ng 1}} instances {ai {cell sub ports {P Q} pins {IN mid}}}\n"
    if {$sub ne ""} {
        ::solvind::write_file [file join $folder ai sizes.tcl] "dict create cell sub kit ihp-sg13g2 ports {$sub} supplies Q substrate Q devices {m1 {type nmos pins {P P Q Q} w 1 l 0.13 ng 1}}\n"
    }
    return $folder
}

test lna-5.1 {the netlist holds the top cell first and the instanced cell after it} -body {
    set netlist [::solvind::lna::views [views_case views-1 {P Q}]]
    lmap line [split [text_of $netlist] \n] {expr {[string match .subckt* $line] ? $line : [continue]}}
} -result {{.subckt top IN VSS} {.subckt sub P Q}}

test lna-5.2 {an instance whose cell has no sizes fails} -body {
    failure {::solvind::lna::views [views_case views-2 {}]}
} -match glob -result {*: instance ai is of cell sub, which no sizes.tcl in a subfolder holds}

test lna-5.3 {an instance whose ports differ from its cell's fails} -body {
    failure {::solvind::lna::views [views_case views-3 {Q P}]}
} -match glob -result {*: instance ai gives sub the ports P Q, its sizes have Q P}

# ACTIVE INDUCTOR'S BIAS AND L WINDOW
# TUNE from 0.6 V to 0.9 V raises the AI's bias by at most 0.3 V over rt, 7.5 uA on 25 uA, so with the
# reference 10 % high the bound lies between 1.1 and 1.43 times; TUNE at its nominal gives 1.1.

test lna-6.1 {the AI's highest bias from the TUNE branch at typ, and 1.1 times with TUNE held at its nominal} -body {
    set point [::solvind::lna::point $template typ ihp-sg13g2 $lut]
    set high [::solvind::lna::bias_high $point $template {0.3 0.6 0.9}]
    set flat [::solvind::lna::bias_high $point $template {0.3 0.6 0.6}]
    list [expr {$high > 1.1 && $high < 1.43}] [format %.6f $flat]
} -result {1 1.100000}

test lna-6.2 {the TUNE branch's current rises with TUNE and stays under TUNE over rt} -body {
    set point [::solvind::lna::point $template typ ihp-sg13g2 $lut]
    set rt [dict get $template tune rt]
    set currents [lmap voltage {0.6 0.9} {::solvind::lna::tune_current $point $template $voltage}]
    list [expr {[lindex $currents 1] > [lindex $currents 0]}] [expr {[lindex $currents 1] < 0.9 / $rt}] \
        [expr {[lindex $currents 1] - [lindex $currents 0] < 0.3 / $rt}]
} -result {1 1 1}

test lna-6.4 {the AI's fast L just above the window's low end passes, just under it fails, and a garbled one fails} -body {
    list [::solvind::lna::l_window_low 2.66e-9 2.65e-9] [failure {::solvind::lna::l_window_low 2.64e-9 2.65e-9}] \
        [failure {::solvind::lna::l_window_low 2.6n 2.65e-9}]
} -result {2.66e-9 {the active inductor's fast L of 2.64 nH is under the 2.65 nH at which the LNA loses its bandwidth at slow} {the active inductor's fast L must be an inductance above zero, not '2.6n'}}

test lna-6.3 {the template's l_min is the ai_l_window row's min of signoff/lna_wlan24.toml} -body {
    set text [text_of [file join $root signoff lna_wlan24.toml]]
    regexp {name = "ai_l_window"\nfigure = "ai.l_f_nh"\ncell = "lna_wlan24_ai"\nmin = ([0-9.]+)\n} $text -> row
    expr {abs($row * 1e-9 - [dict get $template ai l_min]) < 1e-15}
} -result 1

cleanupTests
