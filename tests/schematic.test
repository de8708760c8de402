source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder schematic]
set kinds [::solvind::sizes::load [file join $cases sizes_every_kind.tcl]]
set gyrator [::solvind::sizes::load [file join $cases sizes_wk4n.tcl]]

# The schematic and netlist of SIZES in a folder of their own, named after the cell so that xschem names its subcircuit alike.
proc drawn {sizes folder} {
    set cell [dict get $sizes cell]
    set folder [file join $::work $folder]
    file mkdir $folder
    set sch [::solvind::schematic::write $sizes [file join $folder $cell.sch]]
    set spice [file join $folder $cell.spice]
    ::solvind::write_file $spice [::solvind::netlist::subckt $sizes]
    return [list $sch $spice]
}

proc compared {sch spice} {
    ::solvind::schematic::compare $sch $spice ihp-sg13g2 [file join $::work build]
}

proc with_path {folder script} {
    set saved $::env(PATH)
    set ::env(PATH) $folder
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
    }
}

# A stand-in xschem with the shell script BODY, in a folder of its own.
proc fake_xschem {name body} {
    set folder [file join $::work $name]
    file mkdir $folder
    ::solvind::write_file [file join $folder xschem] "#!/bin/sh\n$body\n"
    file attributes [file join $folder xschem] -permissions 0755
    return $folder
}

# Same circuit
test schematic-1.1 {every kind drawn and netlisted by xschem matches our netlist} -body {
    compared {*}[drawn $kinds kinds]
} -result 6

test schematic-1.2 {gyrator_wk4n drawn and netlisted by xschem matches our netlist} -body {
    compared {*}[drawn $gyrator gyrator]
} -result 20

test schematic-1.3 {xschem writes the ports in the order of the sizes} -body {
    set netlist [text_of [file join $work build xschem_gyrator_wk4n schematic.spice]]
    regexp -line -inline {^\.subckt .*$} $netlist
} -result {{.subckt gyrator_wk4n P VDD VSS IBIAS}}

test schematic-1.4 {only kit symbols, labels and ports are placed, one label on each pin} -body {
    set symbols {}
    foreach line [split [text_of [file join $work kinds kinds.sch]] \n] {
        if {[regexp {^C \{([^\}]*)\}} $line -> symbol]} {
            dict incr symbols $symbol
        }
    }
    lsort -stride 2 $symbols
} -result {devices/iopin.sym 4 devices/lab_pin.sym 18 sg13g2_pr/cap_cmim.sym 1 sg13g2_pr/npn13G2.sym 1 sg13g2_pr/rhigh.sym 1 sg13g2_pr/rppd.sym 1 sg13g2_pr/sg13_lv_nmos.sym 1 sg13g2_pr/sg13_lv_pmos.sym 1}

test schematic-1.5 {no temporary file is left beside the schematic} -body {
    lsort [glob -tails -directory [file join $work kinds] *]
} -result {kinds.sch kinds.spice}

# Differences
test schematic-2.1 {a changed width in the netlist fails and names the device} -body {
    lassign [drawn $gyrator gyrator] sch spice
    set wider [file join $work gyrator wider.spice]
    ::solvind::write_file $wider [string map {"xm1 n P VSS VSS sg13_lv_nmos w=33u" "xm1 n P VSS VSS sg13_lv_nmos w=34u"} [text_of $spice]]
    failure {compared $sch $wider}
} -match glob -result {*gyrator_wk4n.sch differs from *wider.spice: device xm1: w 3.3e-05 in the schematic, 3.4e-05 in the netlist}

test schematic-2.2 {two nets swapped on a device in the schematic fails} -body {
    lassign [drawn $gyrator gyrator] sch spice
    set swapped $gyrator
    dict set swapped devices m3 pins {vb3 x n VSS}
    set sch [::solvind::schematic::write $swapped [file join $work swapped gyrator_wk4n.sch]]
    failure {compared $sch $spice}
} -match glob -result {*: device xm3: nets vb3 x n VSS in the schematic, x vb3 n VSS in the netlist}

test schematic-2.3 {another resistor substrate net, which goes in as an attribute, fails} -body {
    lassign [drawn $kinds kinds] sch spice
    set moved $kinds
    dict set moved devices rh pins {VDD bias VDD}
    set sch [::solvind::schematic::write $moved [file join $work body kinds.sch]]
    failure {compared $sch $spice}
} -match glob -result {*: device xrh: nets VDD bias VDD in the schematic, VDD bias VSS in the netlist}

test schematic-2.4 {ports in another order fail} -body {
    lassign [drawn $kinds kinds] sch spice
    set reordered $kinds
    dict set reordered ports {IN OUT VDD VSS}
    set sch [::solvind::schematic::write $reordered [file join $work ports kinds.sch]]
    failure {compared $sch $spice}
} -match glob -result {*: ports IN OUT VDD VSS in the schematic, OUT IN VDD VSS in the netlist}

test schematic-2.5 {a device missing from the netlist fails} -body {
    lassign [drawn $kinds kinds] sch spice
    set fewer [file join $work kinds fewer.spice]
    ::solvind::write_file $fewer [regsub -line {^xq1 .*\n} [text_of $spice] {}]
    failure {compared $sch $fewer}
} -match glob -result {*: device xq1 is in the schematic but not in the netlist}

# Failed netlisting
test schematic-3.1 {a garbled schematic fails} -body {
    set folder [file join $work garbled]
    file mkdir $folder
    set sch [file join $folder kinds.sch]
    ::solvind::write_file $sch "C \{sg13g2_pr/sg13_lv_nmos.sym 0 0 0 0 \{name=mn\nK \{\n"
    failure {compared $sch [file join $work kinds kinds.spice]}
} -match glob -result {xschem netlist of *kinds.sch: .subckt kinds holds no devices}

test schematic-3.2 {a symbol that the kit lacks fails} -body {
    set folder [file join $work missing]
    file mkdir $folder
    set sch [file join $folder kinds.sch]
    ::solvind::write_file $sch [string map {sg13_lv_pmos.sym no_such_device.sym} [text_of [file join $work kinds kinds.sch]]]
    failure {compared $sch [file join $work kinds kinds.spice]}
} -match glob -result {xschem netlist of *kinds.sch: xschem found no symbol: mp - no_such_device IS MISSING !!!!}

test schematic-3.3 {no xschem on PATH fails} -body {
    set empty [file join $work empty]
    file mkdir $empty
    with_path $empty {
        failure {compared {*}[drawn $kinds kinds]}
    }
} -result {xschem is not on PATH; the schematic is netlisted with it}

test schematic-3.4 {an xschem that exits with an error fails} -body {
    with_path [fake_xschem failing "exit 3"]:$env(PATH) {
        failure {compared {*}[drawn $kinds kinds]}
    }
} -match glob -result {xschem failed on *kinds.sch: exit status 3 (log: *xschem.log)}

test schematic-3.5 {an xschem that writes nothing fails} -body {
    with_path [fake_xschem silent "exit 0"]:$env(PATH) {
        failure {compared {*}[drawn $kinds kinds]}
    }
} -match glob -result {xschem wrote no netlist for *kinds.sch (log: *xschem.log)}

test schematic-3.6 {an unparsed device line fails} -body {
    lassign [drawn $kinds kinds] sch spice
    set spaced [file join $work kinds spaced.spice]
    ::solvind::write_file $spaced [string map {"w=1u l=0.13u" "w = 1u l=0.13u"} [text_of $spice]]
    failure {compared $sch $spaced}
} -match glob -result {*spaced.spice: unparsed device line 'xmn OUT IN VSS VSS sg13_lv_nmos w = 1u l=0.13u ng=2'}

test schematic-3.7 {an unknown kit fails} -body {
    failure {::solvind::schematic::compare {*}[drawn $kinds kinds] nokit [file join $work build]}
} -result {unknown kit 'nokit'; known kits: ihp-sg13g2}

# Bad sizes
test schematic-4.1 {an unknown device type fails and leaves the older schematic alone} -body {
    set folder [file join $work bad]
    file mkdir $folder
    set out [file join $folder cell.sch]
    ::solvind::write_file $out "older\n"
    set bad $kinds
    dict set bad devices mn type inductor
    list [failure {::solvind::schematic::write $bad $out}] [text_of $out] [glob -tails -directory $folder *]
} -result {{kit ihp-sg13g2 has no device type 'inductor'; it has: nmos, pmos, rhigh, rppd, mim, npn} {older
} cell.sch}

# Numbers
test schematic-5.1 {SPICE numbers come out plain, and words that are none come out empty} -body {
    lmap value {33u 0.13e-6 1.3E-7 2 1meg 1m 1mil .5n 1uF wide 1e} {::solvind::schematic::number $value}
} -result {3.3e-05 1.3e-07 1.3e-07 2 1e+06 0.001 2.54e-05 5e-10 {} {} {}}

cleanupTests
