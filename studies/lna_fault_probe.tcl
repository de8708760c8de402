set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind

set scratch [file join $root build faults]
set probe [file join $scratch probe]
set kit ihp-sg13g2
set points {
    typ  {corner {mos tt res typ cap typ dio tt} vdd 1.2 temp 27}
    slow {corner {mos ss res wcs cap wcs dio ss} vdd 1.14 temp 85}
    fast {corner {mos ff res bcs cap bcs dio ff} vdd 1.26 temp -40}
}

# The copies of the tree are those left by lna_faults.tcl, already patched and with their netlists rebuilt.
foreach fault {clean rf_doubled gm1_half} {
    if {![file isfile [file join $scratch $fault build wlan24 lna_wlan24.spice]]} {
        ::solvind::fail "no copy of the tree for $fault in $scratch; run studies/lna_faults.tcl first"
    }
}
file delete -force $probe
file mkdir $probe

# Inserts LINES after the first line of TEXT that starts with ANCHOR.
proc after_line {text anchor lines} {
    set index [lsearch -glob [split $text \n] "$anchor*"]
    if {$index < 0} {
        ::solvind::fail "the deck has no line starting with '$anchor'"
    }
    return [join [linsert [split $text \n] [expr {$index + 1}] {*}$lines] \n]
}

proc run_deck {folder text require} {
    ::solvind::write_file [file join $folder .spiceinit] [::solvind::bench::startup $::kit 1]
    ::solvind::write_file [file join $folder run.sp] $text
    set status [::solvind::bench::simulate [::solvind::program ngspice "the probe needs it"] $folder]
    set log [::solvind::read_file [file join $folder run.log]]
    set error [::solvind::bench::log_error $log]
    if {$error ne "" || $status != 0} {
        ::solvind::fail "ngspice in $folder: [expr {$error eq {} ? "exit status $status" : $error}]"
    }
    set figures [::solvind::bench::figures $log $folder/run.log]
    foreach name $require {
        if {![dict exists $figures $name]} {
            ::solvind::fail "ngspice in $folder printed no $name"
        }
    }
    return $figures
}

# RF AT EACH CORNER
puts [format "%-6s %14s %14s %7s" corner "Rf 2.24 um" "Rf 4.48 um" ratio]
dict for {corner point} $points {
    set lines [list "rppd at $corner" {*}[::solvind::kit::model_lines $kit [dict create res [dict get $point corner res]]]]
    lappend lines ".temp [dict get $point temp]" "va a 0 dc 0.1" "xra a 0 0 rppd w=1u l=2.24u b=0" \
        "vb b 0 dc 0.1" "xrb b 0 0 rppd w=1u l=4.48u b=0" ".control" "op" \
        "let r_short = -0.1 / va#branch" "let r_long = -0.1 / vb#branch" "print r_short r_long" ".endc" ".end"
    set values [run_deck [file join $probe rf_$corner] "[join $lines \n]\n" {r_short r_long}]
    puts [format "%-6s %12.1f O %12.1f O %7.3f" $corner [dict get $values r_short] [dict get $values r_long] \
        [expr {[dict get $values r_long] / [dict get $values r_short]}]]
}
puts ""

# AI ALONE
# The AI's own y11 bench at IBIAS 25 uA, as the sizer runs it, with M1's operating point added.
set operating {
    "let gm1_ms = 1000 * @n.xdut.xm1.nsg13_lv_nmos\[gm\]"
    "let id1_ua = 1e6 * @n.xdut.xm1.nsg13_lv_nmos\[ids\]"
    "let gm_id1 = @n.xdut.xm1.nsg13_lv_nmos\[gm\] / @n.xdut.xm1.nsg13_lv_nmos\[ids\]"
    "let vov1_mv = 1000 * (@n.xdut.xm1.nsg13_lv_nmos\[vgs\] - @n.xdut.xm1.nsg13_lv_nmos\[vth\])"
    "let gm2_ms = 1000 * @n.xdut.xm2.nsg13_lv_pmos\[gm\]"
    "print gm1_ms id1_ua gm_id1 vov1_mv gm2_ms"
}
set columns {gm1_ms id1_ua gm_id1 vov1_mv gm2_ms l_2g4_nh q_2g4 fsr_ghz}
puts [format "%-9s %-6s %8s %8s %7s %8s %8s %9s %6s %8s" fault corner gm1_ms id1_ua gm/id vov1_mv gm2_ms l_2g4_nh q_2g4 fsr_ghz]
foreach fault {clean gm1_half} {
    set folder [file join $scratch $fault build wlan24 ai]
    set deck [file join $probe ai_y11_$fault.sp]
    ::solvind::write_file $deck [after_line [::solvind::read_file [file join $folder lna_wlan24_ai_y11.sp]] "print idd_ma" $operating]
    dict for {corner point} $points {
        set values [::solvind::bench::run $deck [file join $folder lna_wlan24_ai.spice] $probe -kit $kit \
            -corner [dict get $point corner] -vdd [dict get $point vdd] -temp [dict get $point temp] \
            -include [list [file join $folder lna_wlan24_ai_well.spice]] -require $columns]
        set row [list $fault $corner]
        foreach name $columns {
            lappend row [format %.4g [dict get $values $name]]
        }
        puts [format "%-9s %-6s %8s %8s %7s %8s %8s %9s %6s %8s" {*}$row]
    }
}
puts ""

# LNA SP BENCH
# signoff's own deck at each corner, with the band edges, the peak and the input impedance added.
set extra {
    "let peak_db = vecmax(s21db)"
    "let peak_ghz = hz\[vecmax((s21db ge peak_db) * index)\] / 1e9"
    "let low_ghz = low_edge / 1e9"
    "let high_ghz = high_edge / 1e9"
    "let zin = 50 * (1 + s_1_1) / (1 - s_1_1)"
    "let rin_2g4 = real(zin\[k_spec\])"
    "let xin_2g4 = imag(zin\[k_spec\])"
    "let s11band = s11db * inside - 1000 * (1 - inside)"
    "let k_worst = vecmax((s11band ge vecmax(s11band)) * index)"
    "let worst_ghz = hz\[k_worst\] / 1e9"
    "let rin_worst = real(zin\[k_worst\])"
    "let xin_worst = imag(zin\[k_worst\])"
    "print peak_db peak_ghz low_ghz high_ghz rin_2g4 xin_2g4 worst_ghz rin_worst xin_worst"
}
set columns {s21_db peak_db peak_ghz low_ghz high_ghz bw_ghz s11_max_db worst_ghz rin_worst xin_worst rin_2g4 xin_2g4}
puts [format "%-11s %-6s[string repeat { %10s} [llength $columns]]" fault corner {*}$columns]
foreach fault {clean rf_doubled gm1_half} {
    set copy [file join $scratch $fault]
    foreach corner [dict keys $points] {
        set back [pwd]
        cd $copy
        catch {exec signoff sim signoff/lna_wlan24.toml sp --corner $corner --schematic 2>@1} output
        cd $back
        set source [file join $copy build signoff lna_wlan24.sim.sp spec sp $corner]
        if {![file isfile [file join $source run.sp]]} {
            ::solvind::fail "signoff sim left no deck for $fault at $corner:\n$output"
        }
        set folder [file join $probe sp_${fault}_$corner]
        file mkdir $folder
        file copy [file join $source cells.spice] $folder
        set text [after_line [::solvind::read_file [file join $source run.sp]] "print s21_db bw_ghz" $extra]
        set values [run_deck $folder $text $columns]
        set row [list $fault $corner]
        foreach name $columns {
            lappend row [format %.4g [dict get $values $name]]
        }
        puts [format "%-11s %-6s[string repeat { %10s} [llength $columns]]" {*}$row]
    }
}
