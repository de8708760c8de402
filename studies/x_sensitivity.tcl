set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind

set out [file join $root build studies x_sensitivity]
file delete -force $out
file mkdir $out
set netlist [::solvind::read_file [file join $root build gyrator_wk4n gyrator_wk4n.spice]]
set y11 [file join $root benches gyrator_y11.sp]
set wells [file join $root build gyrator_wk4n gyrator_wk4n_wells.spice]
set figures {l_2g4_nh q_2g4 l_1g_nh}

proc variant {name text} {
    set path [file join $::out $name.spice]
    ::solvind::write_file $path $text
    return $path
}

# J2's operating current at typ, read from the schematic
set probe [variant probe_j2 [string map [list "\nxmpj2 x " "\nvj2 x x_j2 0\nxmpj2 x_j2 "] $netlist]]
set deck [file join $out j2_current.sp]
::solvind::write_file $deck [join {
    {current of J2}
    {.param ibias = 25u}
    {vdd vdd 0 {vdd}}
    {iref vdd ibias {ibias}}
    {xdut p vdd 0 ibias gyrator_wk4n}
    {.control}
    {op}
    {let j2_ua = -1e6 * i(v.xdut.vj2)}
    {print j2_ua}
    {.endc}
    {.end}
} \n]\n
set corner {mos tt res typ cap typ dio tt}
set j2 [dict get [::solvind::bench::run $deck $probe $out -corner $corner -require j2_ua] j2_ua]

set cases [list \
    schematic $netlist \
    x_plus_10fF [string map [list "\n.ends" "\ncx_added x VSS 10f\n.ends"] $netlist] \
    j2_ideal [regsub {\nxmpj2 x [^\n]*} $netlist "\nij2 VDD x ${j2}u"] \
]
puts [format "%-12s %s" case [join $figures {  }]]
foreach {name text} $cases {
    set result [::solvind::bench::run $y11 [variant $name $text] $out -corner $corner -require $figures -include [list $wells]]
    set row {}
    foreach figure $figures {
        lappend row [format %.3f [dict get $result $figure]]
    }
    puts [format "%-12s %s" $name [join $row {  }]]
}
puts "J2 at typ: [format %.1f $j2] uA"
