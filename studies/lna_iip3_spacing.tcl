# IIP3 of build/wlan24 at typ against the tone spacing, and the difference tone at the collector side
# of the block. Run from the project root after make wlan24.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind

set netlist [file join $root build wlan24 lna_wlan24.spice]
set work [file join $root build studies lna_iip3_spacing]
file delete -force $work
file mkdir $work
set typ {mos tt res typ cap typ hbt typ dio tt}

# The configuration's own simulator options, as signoff gives them
set sizes [::solvind::sizes::load [file join $root build wlan24 sizes.tcl]]
set well [::solvind::lna::well_values $sizes lna_wlan24_ai]
set diode [file join $root build wlan24 ai lna_wlan24_ai_well.spice]
set options [file join $work options.spice]
::solvind::write_file $options ".option method=gear gmin=1e-15\n"

# INTERCEPT AGAINST SPACING
# The bench's window is one period of the spacing, so the wider spacings are also the shorter runs.
set rows {}
foreach spacing {10e6 50e6 100e6} {
    set deck [file join $work iip3_[expr {int($spacing / 1e6)}]mhz.sp]
    ::solvind::decks::fill [file join $root benches lna_iip3.sp] \
        [dict merge $well [dict create CELL lna_wlan24 F1 2.4e9 F2 [expr {2.4e9 + $spacing}] Z0 50 CLOAD 1e-12 TUNE 0.6]] $deck
    set figures [::solvind::bench::run $deck $netlist $work -corner $typ -vdd 1.2 -temp 27 -include [list $options $diode] \
        -require {iip3_dbm p1db_dbm}]
    lappend rows [format "%5.0f MHz  P1dB %6.2f dBm  IIP3 lower %6.2f upper %6.2f dBm  slopes %.2f %.2f" [expr {$spacing / 1e6}] \
        [dict get $figures p1db_dbm] [dict get $figures iip3_low_dbm] [dict get $figures iip3_high_dbm] \
        [dict get $figures im3_slope_low] [dict get $figures im3_slope_high]]
}
puts [join $rows \n]

# DIFFERENCE TONE INSIDE THE BLOCK
# Two tones of -42 dBm 10 MHz apart, and the 10 MHz and 2.40 GHz lines at the collector (c), the
# active inductor's port (ai), the follower's gate (fg) and the load.
set deck [file join $work nodes.sp]
::solvind::write_file $deck [join {
    "lna_wlan24 lines at inner nodes"
    ".param amp = 0"
    "vdd vdd 0 {vdd}"
    "vpd pd 0 dc 0"
    "vtune tune 0 0.6"
    "vtone1 drive mid dc 0 sin(0 {amp} 2.4g)"
    "vtone2 mid 0 dc 0 sin(0 {amp} 2.41g)"
    "rsource drive port1 50"
    "cblock1 port1 rfin 1m"
    "cblock2 rfout port2 1m"
    "rload port2 0 50"
    "cload rfout 0 1p"
    "xdut rfin rfout vdd 0 pd tune lna_wlan24"
    ".control"
    "let e = sqrt(8 * 50 * 1e-3 * 10^(-42 / 10))"
    "alterparam amp = $&e"
    "reset"
    "tran 6.25p 120n 20n 6.25p"
    "linearize v(port2) v(xdut.c) v(xdut.ai) v(xdut.fg)"
    "let t = time - time\[0\]"
    "let keep = t lt (t\[length(t) - 1\] - 1p)"
    "foreach node port2 xdut.c xdut.ai xdut.fg"
    "  let v = keep * v($node)"
    "  foreach f 1e7 2.4e9"
    "    let re = 2 * mean(v * cos(2 * pi * $f * t)) / mean(keep)"
    "    let im = 2 * mean(v * sin(2 * pi * $f * t)) / mean(keep)"
    "    let line = db(sqrt(re^2 + im^2))"
    "    echo line $node $f $&line"
    "  end"
    "end"
    "let done = 1"
    "print done"
    ".endc" ".end"} \n]\n
::solvind::bench::run $deck $netlist $work -corner $typ -vdd 1.2 -temp 27 -include [list $options] -require done
foreach line [split [exec grep -h {^line} {*}[glob $work/nodes.*/run.log]] \n] {
    lassign $line - node hz level
    puts [format "%-8s %8.3g Hz  %7.1f dBV" $node $hz $level]
}
