source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder layout]
set sizes [file join $cases sizes_wk4n.tcl]

# An older GDS and well report in the output folder must survive every failed run.
proc seeded_folder {name} {
    set folder [file join $::work $name]
    file mkdir $folder
    ::solvind::write_file [file join $folder gyrator_wk4n.gds] "older layout\n"
    ::solvind::write_file [file join $folder gyrator_wk4n.wells] "older wells\n"
    return $folder
}

proc untouched {folder} {
    set files [lsort [glob -nocomplain -tails -directory $folder *.gds* *.wells*]]
    list $files [text_of [file join $folder gyrator_wk4n.gds]] [text_of [file join $folder gyrator_wk4n.wells]]
}

test layout-1.1 {a garbled sizes file fails and leaves the older GDS} -body {
    set folder [seeded_folder garbled]
    list [failure {::solvind::layout::run [file join $cases sizes_garbled.tcl] $folder}] [untouched $folder]
} -match glob -result {{sizes file *sizes_garbled.tcl: *} {{gyrator_wk4n.gds gyrator_wk4n.wells} {older layout
} {older wells
}}}

test layout-1.2 {no magic on PATH fails before drawing} -body {
    set folder [seeded_folder no_magic]
    set path $::env(PATH)
    set ::env(PATH) [file join $work empty_path]
    file mkdir $::env(PATH)
    try {
        set message [failure {::solvind::layout::run $sizes $folder}]
    } finally {
        set ::env(PATH) $path
    }
    list $message [untouched $folder]
} -result {{magic is not on PATH; the layout needs Magic to draw it and KLayout to finish its GDS} {{gyrator_wk4n.gds gyrator_wk4n.wells} {older layout
} {older wells
}}}

test layout-1.3 {a polarity the floorplan does not draw fails inside Magic and leaves the older GDS} -body {
    set folder [seeded_folder polarity]
    set variant [file join $work pmos_input.sizes.tcl]
    ::solvind::write_file $variant [string map {"polarity nmos_input" "polarity pmos_input"} [text_of $sizes]]
    list [failure {::solvind::layout::run $variant $folder}] [untouched $folder]
} -match glob -result {{layout of *pmos_input.sizes.tcl: *} {{gyrator_wk4n.gds gyrator_wk4n.wells} {older layout
} {older wells
}}}

test layout-1.4 {an mr that is no diode fails inside Magic and leaves the older GDS} -body {
    set folder [seeded_folder mr_gate]
    set variant [file join $work mr_gate.sizes.tcl]
    ::solvind::write_file $variant [string map {"pins {vr vr VSS VSS}" "pins {vr vb3 VSS VSS}"} [text_of $sizes]]
    list [failure {::solvind::layout::run $variant $folder}] [untouched $folder]
} -match glob -result {{layout of *mr_gate.sizes.tcl: device mr has its gate on vb3; it is drawn as a diode on vr (log: *)} {{gyrator_wk4n.gds gyrator_wk4n.wells} {older layout
} {older wells
}}}

cleanupTests
