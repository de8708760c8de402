source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $root studies spice_options.tcl]

set work [work_folder study_options]

# Options of the [spice] section
test study_options-1.1 {only the options line of [spice] is replaced, and its comment goes with it} -body {
    set text [with_spice_options [text_of [file join $cases options_config.toml]] "method=gear gmin=1e-14" case]
    lsearch -all -inline -regexp [split $text \n] {options}
} -result {{options = "kept"} {options = "method=gear gmin=1e-14"}}

test study_options-1.2 {the replaced options are read back from the configuration} -body {
    set path [file join $work replaced.toml]
    ::solvind::write_file $path [with_spice_options [text_of [file join $cases options_config.toml]] "gmin=1e-13" case]
    spice_options $path
} -result gmin=1e-13

test study_options-1.3 {a [spice] section without options fails} -body {
    set text [string map {{options = "method=gear gmin=1e-15"} {}} [text_of [file join $cases options_config.toml]]]
    failure {with_spice_options $text gmin=1e-14 case}
} -result {case: 0 options lines in [spice], so the options cannot be replaced}

test study_options-1.4 {two options lines in [spice] fail} -body {
    set text [string map {{[spice]} "\[spice\]\noptions = \"reltol=1e-4\""} [text_of [file join $cases options_config.toml]]]
    failure {with_spice_options $text gmin=1e-14 case}
} -result {case: 2 options lines in [spice], so the options cannot be replaced}

test study_options-1.5 {options holding a quote fail} -body {
    failure {with_spice_options [text_of [file join $cases options_config.toml]] {gmin="1"} case}
} -result {spice options 'gmin="1"' hold a quote}

test study_options-1.6 {a configuration without spice options fails} -body {
    set path [file join $work bare.toml]
    ::solvind::write_file $path "\[\[corner\]\]\nname = \"hot\"\nprocess = \"ss\"\nvdd = 1.14\ntemp = 85\n"
    failure {spice_options $path}
} -match glob -result {*bare.toml has no options in its \[spice\] section}

# Figure changes
proc changes {before after} {
    lassign [figure_changes $before $after] changes alone
    set found {}
    dict for {figure change} [lsort -stride 2 $changes] {
        lappend found $figure [format %.3g [dict get $change relative]] [dict get $change where] \
            [format %.3g [dict get $change absolute]] [dict get $change absolute_where]
    }
    list $found $alone
}

# The same lines with the values in the other order of the points
proc swapped {case name} {
    set lines [split [string trimright [text_of [file join $::cases $case]] \n] \n]
    set path [file join $::work $name]
    ::solvind::write_file $path "[join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]\n"
    return $path
}

test study_options-2.1 {the largest relative and absolute change of each figure and where, and the points of one file alone} -body {
    changes [file join $cases figures_before.csv] [file join $cases figures_after.csv]
} -match glob -result {{op.idd_ma 0.001 {ff_bcs_hot_high 0.3} 0.008 {ff_bcs_hot_high 0.3} sp.s21_db 0.002 {ss_wcs_hot_low 0.9} 0.012 {ff_bcs_hot_high 0.9}} {{slow_sample_35 op idd_ma only in */figures_before.csv} {slow_sample_36 op idd_ma only in */figures_after.csv}}}

test study_options-2.2 {the same in the other order of the points} -body {
    lindex [changes [swapped figures_before.csv before.csv] [swapped figures_after.csv after.csv]] 0
} -result {op.idd_ma 0.001 {ff_bcs_hot_high 0.3} 0.008 {ff_bcs_hot_high 0.3} sp.s21_db 0.002 {ss_wcs_hot_low 0.9} 0.012 {ff_bcs_hot_high 0.9}}

test study_options-2.3 {the smaller change does not displace the larger, either way round} -body {
    list [lindex [changes [file join $cases figures_after.csv] [file join $cases figures_before.csv]] 0 2] \
        [lindex [changes [swapped figures_after.csv after.csv] [swapped figures_before.csv before.csv]] 0 2]
} -result {{ff_bcs_hot_high 0.3} {ff_bcs_hot_high 0.3}}

test study_options-2.4 {a point of the second file alone is listed} -body {
    lindex [changes [file join $cases figures_before.csv] [file join $cases figures_after.csv]] 1 end
} -match glob -result {slow_sample_36 op idd_ma only in */figures_after.csv}

test study_options-2.5 {a missing file fails} -body {
    failure {figure_changes [file join $work no_such.csv] [file join $cases figures_after.csv]}
} -match glob -result {cannot read */no_such.csv}

test study_options-2.6 {a value that is not a number fails with its line} -body {
    failure {figure_changes [file join $cases figures_before.csv] [file join $cases figures_garbled.csv]}
} -match glob -result {*figures_garbled.csv:3: 'ff_bcs_hot_high,op,0.3,idd_ma,8.0 mA' is not corner,bench,vtune,figure,value}

test study_options-2.7 {another header fails} -body {
    set path [file join $work header.csv]
    ::solvind::write_file $path "row,where,value,unit,netlist\ns21,typ,12,dB,schematic\n"
    failure {figure_changes $path [file join $cases figures_after.csv]}
} -match glob -result {*header.csv does not start with the header corner,bench,vtune,figure,value}

cleanupTests
