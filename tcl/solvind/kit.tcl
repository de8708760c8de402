namespace eval ::solvind::kit {
    variable kits [dict create]
}

# IHP SG13G2. The lut part names the device internals that the lookup-table decks read through @-vectors, %s standing for the instance name.
# The npn emitter range is the kit's device generator's, and its current per emitter is the limit of the model card's valid range.
dict set ::solvind::kit::kits ihp-sg13g2 {
    pdk ihp-sg13g2
    models libs.tech/ngspice/models
    osdi {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi}
    osdi_folder libs.tech/ngspice/osdi
    magicrc libs.tech/magic/ihp-sg13g2.magicrc
    sections {
        mos {file cornerMOSlv.lib choices {tt ss ff sf fs} format mos_%s}
        res {file cornerRES.lib choices {typ bcs wcs} format res_%s}
        cap {file cornerCAP.lib choices {typ bcs wcs} format cap_%s}
        hbt {file cornerHBT.lib choices {typ bcs wcs} format hbt_%s}
        dio {file cornerDIO.lib choices {tt ss ff} format dio_%s}
    }
    devices {
        nmos  {model sg13_lv_nmos pins {d g s b} class mos}
        pmos  {model sg13_lv_pmos pins {d g s b} class mos}
        rhigh {model rhigh pins {1 2 bn} class res}
        rppd  {model rppd pins {1 2 bn} class res}
        rsil  {model rsil pins {1 2 bn} class res}
        mim   {model cap_cmim pins {PLUS MINUS} class cap}
        npn   {model npn13G2 pins {c b e bn} class hbt emitters {1 10} ic_per_emitter 3e-3}
    }

    lut {
        mos {
            section mos
            devices {nmos pmos}
            inner {nmos n.%s.nsg13_lv_nmos pmos n.%s.nsg13_lv_pmos}
            width 5 fingers 2
            lengths {0.13 0.3 0.5 1.0}
            vgs {0 1.3 0.025} vds {0 1.3 0.05} vsb {0 0.6 0.1}
        }
        hbt {
            section hbt
            devices {npn}
            inner q.%s.qnpn13g2
            model %s:npn13g2_nx_vbic
            thermal %s.t
            emitters {1 2 3 4 5 6 7 8 9 10}
            vbe {0.6 0.92 0.005} vbe_per_kelvin -0.0015 vce {0.4 1.3 0.1}
            small_signal_hz 1e9 sweep_from_hz 1e6
        }
    }
}

# xschem symbols of ihp-sg13g2, found as library/model.sym beside the rcfile. Their pins are listed in the order of each device's pins; @body stands for the attribute that the resistor symbols take their substrate net from, as they have no pin for it.
dict set ::solvind::kit::kits ihp-sg13g2 xschem {
    rcfile libs.tech/xschem/xschemrc
    library sg13g2_pr
    pins {
        nmos {D G S B}
        pmos {D G S B}
        rhigh {P M @body}
        rppd {P M @body}
        rsil {P M @body}
        mim {c0 c1}
        npn {C B E S}
    }
}

proc ::solvind::kit::names {} {
    variable kits
    return [lsort [dict keys $kits]]
}

proc ::solvind::kit::get {name} {
    variable kits
    if {![dict exists $kits $name]} {
        ::solvind::fail "unknown kit '$name'; known kits: [join [names] {, }]"
    }
    return [dict get $kits $name]
}

proc ::solvind::kit::root {name} {
    set kit [get $name]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ::solvind::fail "PDK_ROOT is not set; kit $name is looked for under it"
    }
    set path [file join $::env(PDK_ROOT) [dict get $kit pdk]]
    if {![file isdirectory $path]} {
        ::solvind::fail "kit $name is not installed: no folder $path"
    }
    return $path
}

proc ::solvind::kit::device {name type} {
    set devices [dict get [get $name] devices]
    if {![dict exists $devices $type]} {
        ::solvind::fail "kit $name has no device type '$type'; it has: [join [dict keys $devices] {, }]"
    }
    return [dict get $devices $type]
}

# Model library lines for one corner, for example {mos tt res wcs cap wcs}.
proc ::solvind::kit::model_lines {name corner} {
    set kit [get $name]
    set folder [file join [root $name] [dict get $kit models]]
    set lines {}
    dict for {part choice} $corner {
        if {![dict exists $kit sections $part]} {
            ::solvind::fail "kit $name has no corner part '$part'"
        }
        set section [dict get $kit sections $part]
        if {$choice ni [dict get $section choices]} {
            ::solvind::fail "kit $name: $part corner '$choice' is not one of [join [dict get $section choices] {, }]"
        }
        lappend lines ".lib [file join $folder [dict get $section file]] [format [dict get $section format] $choice]"
    }
    return $lines
}

# ngspice start-up lines that load the kit's compiled device models.
proc ::solvind::kit::osdi_lines {name} {
    set kit [get $name]
    set folder [file join [root $name] [dict get $kit osdi_folder]]
    set lines {}
    foreach file [dict get $kit osdi] {
        set path [file join $folder $file]
        if {![file isfile $path]} {
            ::solvind::fail "kit $name: no compiled model $path"
        }
        lappend lines "osdi '$path'"
    }
    return $lines
}

# A library section such as mos_tt, as its corner part and choice.
proc ::solvind::kit::section {name section} {
    set kit [get $name]
    set known {}
    dict for {part entry} [dict get $kit sections] {
        foreach choice [dict get $entry choices] {
            set label [format [dict get $entry format] $choice]
            if {$label eq $section} {
                return [list $part $choice]
            }
            lappend known $label
        }
    }
    ::solvind::fail "kit $name has no corner section '$section'; known: [join $known {, }]"
}

# A fingerprint of the model libraries and compiled models, for the header of every table built from them.
proc ::solvind::kit::models_md5 {name} {
    set kit [get $name]
    set root [root $name]
    set files [lsort [concat \
        [glob -nocomplain -type f -directory [file join $root [dict get $kit models]] *] \
        [glob -nocomplain -type f -directory [file join $root [dict get $kit osdi_folder]] *]]]
    if {[llength $files] == 0} {
        ::solvind::fail "kit $name: no model files under $root"
    }
    set md5sum [::solvind::program md5sum "the kit fingerprint needs it"]
    set sums {}
    foreach line [split [exec $md5sum {*}$files] \n] {
        lappend sums [lindex $line 0]
    }
    return [lindex [exec $md5sum << [join $sums \n]] 0]
}
