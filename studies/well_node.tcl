# Whether a top-level instance on the hierarchical node xdut.ai joins the AI's P inside the LNA,
# and how far the other nets of the LNA lie from M1's VGS.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind

set out [file join $root build studies well_node]
file delete -force $out
file mkdir $out

set netlist [file join $root build wlan24 lna_wlan24.spice]
set well [file join $root build wlan24 ai lna_wlan24_ai_well.spice]
set template [::solvind::read_file [file join $here well_node.sp]]
set figures {v_p vgs1 p_minus_vgs_uv v_added j1_ua idd_ma gain_db}
set typ {mos tt res typ cap typ hbt typ dio tt}

proc probe {name line node corner vdd temp tune} {
    set deck [file join $::out $name.sp]
    ::solvind::write_file $deck [string map [list @ADDED@ $line @NODE@ $node] $::template]
    set found [::solvind::bench::run $deck $::netlist $::out -corner $corner -vdd $vdd -temp $temp \
        -params [list vtune $tune] -include [list $::well] -require $::figures]
    set folder [lindex [glob -directory $::out $name.lna_wlan24.*] 0]
    list $found [file join $folder nodes.txt]
}

# JOINING THE NODE
# The same op and ac at typ with nothing added, the well on xdut.ai, 10 pF from xdut.ai to ground,
# and the well on the misspelt xdut.aj.
set variants {
    none      {{} xdut.ai}
    well      {{xwell xdut.ai vdd 0 xdut.ibias lna_wlan24_ai_well} xdut.ai}
    capacitor {{cbig xdut.ai 0 10p} xdut.ai}
    misspelt  {{xwell xdut.aj vdd 0 xdut.ibias lna_wlan24_ai_well} xdut.aj}
}
puts [format "%-10s %10s %10s %10s %10s %9s %9s" variant "P (V)" "VGS1 (V)" "P-VGS (uV)" "node (V)" "idd (mA)" "S21 (dB)"]
dict for {name variant} $variants {
    lassign [probe $name {*}$variant $typ 1.2 27 0.6] found
    puts [format "%-10s %10.6f %10.6f %10.3g %10.6f %9.4f %9.4f" $name \
        {*}[lmap figure {v_p vgs1 p_minus_vgs_uv v_added idd_ma gain_db} {dict get $found $figure}]]
}

# NETS NEAR VGS1
# The nearest net of the LNA to P at each corner and TUNE end, cc1 left out because RL ties it to P
# without DC current, with J1's current, which crosses P's wiring after extraction.
set corners {
    typ  {{mos tt res typ cap typ hbt typ dio tt} 1.2 27}
    slow {{mos ss res wcs cap wcs hbt wcs dio ss} 1.14 85}
    fast {{mos ff res bcs cap bcs hbt bcs dio ff} 1.26 -40}
}
puts ""
puts [format "%-6s %5s %10s %10s %-12s %12s %8s" corner TUNE "P (V)" "P-VGS (uV)" "nearest net" "apart (mV)" "J1 (uA)"]
dict for {corner setting} $corners {
    foreach tune {0.3 0.6 0.9} {
        lassign [probe ${corner}_$tune {} xdut.ai {*}$setting $tune] found nodes
        set p [dict get $found v_p]
        set nearest {}
        foreach line [split [::solvind::read_file $nodes] \n] {
            if {![regexp {^(xdut\.[^ ]+) = (\S+)$} $line -> net value]} {
                continue
            }
            if {$net in {xdut.ai xdut.cc1} || [string match *#* $net]} {
                continue
            }
            set apart [expr {abs($value - $p)}]
            if {$nearest eq "" || $apart < [lindex $nearest 1]} {
                set nearest [list $net $apart]
            }
        }
        puts [format "%-6s %5s %10.6f %10.3g %-12s %12.2f %8.2f" $corner $tune $p [dict get $found p_minus_vgs_uv] \
            [lindex $nearest 0] [expr {1e3 * [lindex $nearest 1]}] [dict get $found j1_ua]]
    }
}
