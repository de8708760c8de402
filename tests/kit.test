source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder kit]
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

# Whether FILE defines the library section SECTION.
proc has_section {file section} {
    foreach line [split [text_of $file] \n] {
        if {[string equal -nocase [string trim $line] ".lib $section"]} {
            return 1
        }
    }
    return 0
}

# Known kit
test kit-1.1 {ihp-sg13g2 is the kit known} -body {
    ::solvind::kit::names
} -result {ihp-sg13g2}

test kit-1.2 {ihp-sg13g2 loads with its device names} -body {
    set kit [::solvind::kit::get ihp-sg13g2]
    set found {}
    dict for {type device} [dict get $kit devices] {
        lappend found $type [dict get $device model]
    }
    set found
} -result {nmos sg13_lv_nmos pmos sg13_lv_pmos rhigh rhigh rppd rppd rsil rsil mim cap_cmim npn npn13G2}

test kit-1.3 {model lines for the typical corner} -body {
    ::solvind::kit::model_lines ihp-sg13g2 {mos tt res typ cap typ hbt typ}
} -result [list \
    ".lib [file join $models cornerMOSlv.lib] mos_tt" \
    ".lib [file join $models cornerRES.lib] res_typ" \
    ".lib [file join $models cornerCAP.lib] cap_typ" \
    ".lib [file join $models cornerHBT.lib] hbt_typ"]

test kit-1.4 {every corner choice names a section that its library defines} -body {
    set missing {}
    dict for {part section} [dict get [::solvind::kit::get ihp-sg13g2] sections] {
        foreach choice [dict get $section choices] {
            set line [lindex [::solvind::kit::model_lines ihp-sg13g2 [list $part $choice]] 0]
            lassign $line keyword file name
            if {![has_section $file $name]} {
                lappend missing $name
            }
        }
    }
    set missing
} -result {}

test kit-1.5 {the slow corner of the specification} -body {
    lmap line [::solvind::kit::model_lines ihp-sg13g2 {mos ss res wcs cap wcs}] {lindex $line 2}
} -result {mos_ss res_wcs cap_wcs}

test kit-1.6 {osdi lines name the kit's compiled models, which exist} -body {
    lmap line [::solvind::kit::osdi_lines ihp-sg13g2] {
        regexp {^osdi '(.*)'$} $line -> path
        list [file tail $path] [file isfile $path]
    }
} -result {{psp103.osdi 1} {psp103_nqs.osdi 1} {r3_cmc.osdi 1} {mosvar.osdi 1}}

# Unknown kit
test kit-2.1 {nokit fails and names the known kits} -body {
    failure {::solvind::kit::get nokit}
} -result {unknown kit 'nokit'; known kits: ihp-sg13g2}

test kit-2.2 {model lines of nokit fail the same way} -body {
    failure {::solvind::kit::model_lines nokit {mos tt}}
} -result {unknown kit 'nokit'; known kits: ihp-sg13g2}

test kit-2.3 {the command line lists the kits} -body {
    exec [info nameofexecutable] [file join $root bin solvind] kits
} -result {ihp-sg13g2}

# Bad corners and devices
test kit-3.1 {a corner choice the kit lacks fails and names the choices} -body {
    failure {::solvind::kit::model_lines ihp-sg13g2 {mos xx}}
} -result {kit ihp-sg13g2: mos corner 'xx' is not one of tt, ss, ff, sf, fs}

test kit-3.2 {a corner part the kit lacks fails} -body {
    failure {::solvind::kit::model_lines ihp-sg13g2 {diode typ}}
} -result {kit ihp-sg13g2 has no corner part 'diode'}

test kit-3.3 {an unknown device type fails} -body {
    failure {::solvind::kit::device ihp-sg13g2 varactor}
} -result {kit ihp-sg13g2 has no device type 'varactor'; it has: nmos, pmos, rhigh, rppd, rsil, mim, npn}

# Kit folder
test kit-4.1 {PDK_ROOT unset fails} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set message [failure {::solvind::kit::root ihp-sg13g2}]
    set env(PDK_ROOT) $saved
    set message
} -result {PDK_ROOT is not set; kit ihp-sg13g2 is looked for under it}

test kit-4.2 {a PDK_ROOT without the kit fails} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $work
    set message [failure {::solvind::kit::model_lines ihp-sg13g2 {mos tt}}]
    set env(PDK_ROOT) $saved
    set message
} -result "kit ihp-sg13g2 is not installed: no folder [file join $work ihp-sg13g2]"

test kit-4.3 {a kit folder without the compiled models fails} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $work bare]
    file mkdir [file join $env(PDK_ROOT) ihp-sg13g2]
    set message [failure {::solvind::kit::osdi_lines ihp-sg13g2}]
    set env(PDK_ROOT) $saved
    set message
} -result "kit ihp-sg13g2: no compiled model [file join $work bare ihp-sg13g2 libs.tech ngspice osdi psp103.osdi]"

cleanupTests
