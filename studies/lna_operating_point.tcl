# Node voltages and the AI's supply current of build/wlan24 at typ over TUNE, and where the least
# stability factor lies. Run from the project root after make wlan24.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind

set netlist [file join $root build wlan24 lna_wlan24.spice]
set work [file join $root build studies lna_operating_point]
file delete -force $work
file mkdir $work

# OPERATING POINT OVER TUNE
set deck [file join $work op.sp]
::solvind::write_file $deck [join {
    "lna_wlan24 operating point over TUNE"
    "vdd vdd 0 {vdd}"
    "vpd pd 0 0"
    "vtune tune 0 0.3"
    "xdut rfin rfout vdd 0 pd tune lna_wlan24"
    ".control"
    "foreach setting 0.3 0.6 0.9"
    "  alter vtune dc = $setting"
    "  op"
    "  echo TUNE $setting V: RFIN $&v(rfin) C $&v(xdut.c) fb $&v(xdut.fb) RFOUT $&v(rfout) ibias $&v(xdut.ibias) AI mA $&@n.xdut.xai.xmpj1.nsg13_lv_pmos[ids]"
    "end"
    "let ai_ma = 1"
    "print ai_ma"
    ".endc" ".end"} \n]\n
::solvind::bench::run $deck $netlist $work -corner {mos tt res typ cap typ hbt typ dio tt} -vdd 1.2 -temp 27
puts [exec grep -h {^TUNE} {*}[glob $work/op.*/run.log]]

# LEAST STABILITY FACTOR
set text [::solvind::read_file [file join $root build wlan24 benches sp.sp]]
set text [string map [list "print s21_db bw_ghz" "let k_mu = vecmax((mu eq mu_min) * index)\nlet mu_min_ghz = hz\[k_mu\] / 1e9\nprint mu_min_ghz\nprint s21_db bw_ghz"] $text]
::solvind::write_file [file join $work sp.sp] $text
set figures [::solvind::bench::run [file join $work sp.sp] $netlist $work -corner {mos tt res typ cap typ hbt typ dio tt} -vdd 1.2 -temp 27 \
    -include [list [file join $root build wlan24 ai lna_wlan24_ai_well.spice]] -require {mu_min mu_min_ghz}]
puts [format "mu_min %.4f at %.2f GHz" [dict get $figures mu_min] [dict get $figures mu_min_ghz]]
