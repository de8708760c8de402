source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder schematic]
set kinds [::solvind::sizes::load [file join $cases sizes_every_kind.tcl]]
set gyrator [::solvind::sizes::load [file join $cases sizes_wk4n.tcl]]
set stage [::solvind::sizes::load [file join $cases sizes_instance_stage.tcl]]
set load [::solvind::sizes::load [file join $cases sizes_instance_load.tcl]]

# The schematic and netlist of SIZES in a folder of their own, named after the cell so that xschem names its subcircuit alike.
proc drawn {sizes folder} {
    set cell [dict get $sizes cell]
    set folder [file join $::work $folder]
    file mkdir $folder
    set sch [::solvind::schematic::write $sizes [file join $folder $cell.sch] $folder]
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
} -result 7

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
} -result {devices/iopin.sym 4 devices/lab_pin.sym 20 sg13g2_pr/cap_cmim.sym 1 sg13g2_pr/npn13G2.sym 1 sg13g2_pr/rhigh.sym 1 sg13g2_pr/rppd.sym 1 sg13g2_pr/rsil.sym 1 sg13g2_pr/sg13_lv_nmos.sym 1 sg13g2_pr/sg13_lv_pmos.sym 1}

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
} -result {{kit ihp-sg13g2 has no device type 'inductor'; it has: nmos, pmos, rhigh, rppd, rsil, mim, npn} {older
} cell.sch}

# Instances of other cells
test schematic-6.1 {a cell with an instance of another, drawn and netlisted by xschem, matches our netlist} -body {
    drawn $load stage
    compared {*}[drawn $stage stage]
} -result 2

test schematic-6.2 {xschem lists the nets of an instance in the order of the ports of its cell} -body {
    set netlist [text_of [file join $work build xschem_stage schematic.spice]]
    list [regexp -line -inline {^xload .*$} $netlist] [::solvind::schematic::symbol_pins [file join $work stage stage_load.sym]]
} -result {{{xload VSS mid IN stage_load}} {{VSS -80 -20} {OUT -80 0} {IN -80 20}}}

test schematic-6.3 {the instanced cell is expanded from its own schematic, and the first subcircuit is the one compared} -body {
    regexp -all -line -inline {^\.subckt .*$} [text_of [file join $work build xschem_stage schematic.spice]]
} -result {{.subckt stage IN OUT VDD VSS} {.subckt stage_load VSS OUT IN}}

test schematic-6.4 {without a schematic of the instanced cell, its empty subcircuit is passed over} -body {
    set folder [file join $work alone]
    file mkdir $folder
    set sch [::solvind::schematic::write $stage [file join $folder stage.sch] $folder]
    list [compared $sch [file join $work stage stage.spice]] [lsort [glob -tails -directory $folder *]]
} -result {2 {stage.sch stage_load.sym}}

test schematic-6.5 {the instance symbol is placed by file name, with one label on each pin} -body {
    set symbols {}
    foreach line [split [text_of [file join $work stage stage.sch]] \n] {
        if {[regexp {^C \{([^\}]*)\}} $line -> symbol]} {
            dict incr symbols $symbol
        }
    }
    lsort -stride 2 $symbols
} -result {devices/iopin.sym 4 devices/lab_pin.sym 7 sg13g2_pr/sg13_lv_pmos.sym 1 stage_load.sym 1}

test schematic-6.6 {a cell named like one of xschem's own devices is drawn with its own symbol} -body {
    set named $stage
    dict set named instances load cell nmos4
    set folder [file join $work nmos4]
    set sch [::solvind::schematic::write $named [file join $folder stage.sch] $folder]
    set spice [file join $folder stage.spice]
    ::solvind::write_file $spice [::solvind::netlist::subckt $named]
    compared $sch $spice
} -result 2

test schematic-6.7 {an instance's nets swapped in the netlist fail and name the instance} -body {
    set swapped [file join $work stage swapped.spice]
    ::solvind::write_file $swapped [string map {"xload VSS mid IN" "xload mid VSS IN"} [text_of [file join $work stage stage.spice]]]
    failure {compared [file join $work stage stage.sch] $swapped}
} -match glob -result {*stage.sch differs from *swapped.spice: instance xload: nets VSS mid IN in the schematic, mid VSS IN in the netlist}

test schematic-6.8 {an instance of another cell in the netlist fails and names the instance} -body {
    set other [file join $work stage other.spice]
    ::solvind::write_file $other [string map {"IN stage_load" "IN stage_bias"} [text_of [file join $work stage stage.spice]]]
    failure {compared [file join $work stage stage.sch] $other}
} -match glob -result {*: instance xload: cell stage_load in the schematic, stage_bias in the netlist}

test schematic-6.9 {an instance of another cell in the schematic fails and names the instance} -body {
    set other $stage
    dict set other instances load cell stage_bias
    set folder [file join $work other]
    set sch [::solvind::schematic::write $other [file join $folder stage.sch] $folder]
    failure {compared $sch [file join $work stage stage.spice]}
} -match glob -result {*: instance xload: cell stage_bias in the schematic, stage_load in the netlist}

test schematic-6.10 {an instance missing from the netlist fails} -body {
    set fewer [file join $work stage fewer.spice]
    ::solvind::write_file $fewer [regsub -line {^xload .*\n} [text_of [file join $work stage stage.spice]] {}]
    failure {compared [file join $work stage stage.sch] $fewer}
} -match glob -result {*: instance xload of stage_load is in the schematic but not in the netlist}

test schematic-6.11 {an instance missing from the schematic fails} -body {
    set more [file join $work stage more.spice]
    ::solvind::write_file $more [string map {".ends" "xmore VSS mid IN stage_load\n.ends"} [text_of [file join $work stage stage.spice]]]
    failure {compared [file join $work stage stage.sch] $more}
} -match glob -result {*: instance xmore of stage_load is in the netlist but not in the schematic}

test schematic-6.12 {an instance line with parameters fails} -body {
    set sized [file join $work stage sized.spice]
    ::solvind::write_file $sized [string map {"IN stage_load" "IN stage_load m=2"} [text_of [file join $work stage stage.spice]]]
    failure {compared [file join $work stage stage.sch] $sized}
} -match glob -result {*sized.spice: unparsed device line 'xload VSS mid IN stage_load m=2': stage_load is no model of kit ihp-sg13g2, and an instance of another cell takes no parameters}

test schematic-6.13 {a second subcircuit that no instance uses fails} -body {
    set extra [file join $work stage extra.spice]
    ::solvind::write_file $extra "[text_of [file join $work stage stage.spice]].subckt spare A\nxm1 A A A A sg13_lv_nmos w=1u l=0.13u ng=1\n.ends\n"
    failure {compared [file join $work stage stage.sch] $extra}
} -match glob -result {*extra.spice: a second .subckt spare, which no instance uses}

test schematic-6.14 {a schematic written without the symbols of its instanced cells fails} -body {
    set sch [::solvind::schematic::write $stage [file join $work bare stage.sch]]
    failure {compared $sch [file join $work stage stage.spice]}
} -match glob -result {xschem failed on *stage.sch: exit status *; it found no symbol: xload - stage_load IS MISSING !!!! (log: *xschem.log)}

test schematic-6.15 {a .subckt inside another fails} -body {
    set nested [file join $work stage nested.spice]
    ::solvind::write_file $nested [string map {"xload" ".subckt stage_load VSS OUT IN\nxload"} [text_of [file join $work stage stage.spice]]]
    failure {compared [file join $work stage stage.sch] $nested}
} -match glob -result {*nested.spice: a .subckt inside .subckt stage: .subckt stage_load VSS OUT IN}

test schematic-6.16 {a schematic in a folder with a colon in its path fails, as xschem's library path cannot hold it} -body {
    set folder [file join $work a:b]
    set sch [::solvind::schematic::write $stage [file join $folder stage.sch] $folder]
    failure {compared $sch [file join $work stage stage.spice]}
} -match glob -result {schematic *a:b/stage.sch is in a folder with a colon in its path, which xschem's library path cannot hold}

# Instance symbols
test schematic-7.1 {a symbol with no ports fails} -body {
    failure {::solvind::schematic::symbol_text stage_load {}}
} -result {symbol of cell stage_load: no ports; a subcircuit symbol needs one pin for each port}

test schematic-7.2 {a symbol with a port named twice fails} -body {
    failure {::solvind::schematic::symbol_text stage_load {VSS OUT VSS}}
} -result {symbol of cell stage_load: port VSS is named twice}

test schematic-7.3 {a symbol with a garbled port or cell name fails} -body {
    list [failure {::solvind::schematic::symbol_text stage_load {VSS {O UT}}}] [failure {::solvind::schematic::symbol_text stage/load {VSS}}]
} -result {{symbol of cell stage_load: port 'O UT' is not a plain identifier} {symbol of cell 'stage/load': the cell name is not a plain identifier}}

test schematic-7.4 {write_symbol writes the text of symbol_text, with one pin for each port} -body {
    set out [::solvind::schematic::write_symbol stage_load {VSS OUT IN} [file join $work symbols stage_load.sym]]
    list [expr {[text_of $out] eq [::solvind::schematic::symbol_text stage_load {VSS OUT IN}]}] [lsort [glob -tails -directory [file join $work symbols] *]]
} -result {1 stage_load.sym}

test schematic-7.5 {a symbol that cannot be made leaves no files} -body {
    set folder [file join $work unmade]
    file mkdir $folder
    set bad $stage
    dict set bad instances spare {cell stage_spare ports {} pins {}}
    list [failure {::solvind::schematic::write $bad [file join $folder stage.sch] $folder}] [glob -nocomplain -tails -directory $folder *]
} -result {{symbol of cell stage_spare: no ports; a subcircuit symbol needs one pin for each port} {}}

test schematic-7.6 {an instance of the cell itself, of a kit model or under a device's name fails} -body {
    set itself $stage
    dict set itself instances load cell stage
    set model $stage
    dict set model instances load cell SG13_LV_NMOS
    set clash $stage
    dict set clash devices xload {type pmos pins {OUT mid VDD VDD} w 2 l 0.13 ng 1}
    lmap sizes [list $itself $model $clash] {failure {::solvind::schematic::text $sizes}}
} -result {{schematic of stage: instance load is of the cell itself} {schematic of stage: instance load is of cell SG13_LV_NMOS, which is a model of kit ihp-sg13g2} {schematic of stage: instance load and device xload would both be named xload in xschem}}

test schematic-7.7 {two instances of one cell with other ports fail} -body {
    set twice $stage
    dict set twice instances again {cell stage_load ports {VSS IN OUT} pins {VSS mid IN}}
    failure {::solvind::schematic::text $twice}
} -result {schematic of stage: instance again gives cell stage_load the ports VSS IN OUT, another instance VSS OUT IN}

# Numbers
test schematic-5.1 {SPICE numbers come out plain, and words that are none come out empty} -body {
    lmap value {33u 0.13e-6 1.3E-7 2 1meg 1m 1mil .5n 1uF wide 1e} {::solvind::schematic::number $value}
} -result {3.3e-05 1.3e-07 1.3e-07 2 1e+06 0.001 2.54e-05 5e-10 {} {} {}}

cleanupTests
