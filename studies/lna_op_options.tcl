# Candidate [spice] options for lna_wlan24, each run through the op bench at the crossings and TUNE
# settings of studies/lna_crossings.tcl and over the samples of studies/lna_op_convergence.tcl. The
# figures of each set are set against those of the first. Run from the project root after make wlan24.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind
source [file join $here spice_options.tcl]
cd $root

set out build/studies/lna_op_options
set sets {
    "method=gear gmin=1e-15"
    "method=gear gmin=1e-14"
    "method=gear gmin=1e-13"
    "method=gear gmin=1e-12"
    "method=gear gmin=1e-15 rshunt=1e12"
    "method=gear gmin=1e-15 noopiter"
}
file delete -force $out
file mkdir $out

# RUNS
# Each study keeps to two ngspice processes, so the sets go one after another.
set results {}
set number 0
foreach options $sets {
    incr number
    set folder $out/set$number
    set outcome {}
    foreach {study csv} {lna_crossings crossings.csv lna_op_convergence samples.csv} {
        set arguments [list -options $options -out $folder/$study]
        if {$study eq "lna_crossings"} {
            lappend arguments -benches op
        }
        set status [catch {exec [info nameofexecutable] [file join $here $study.tcl] {*}$arguments 2>@1} log]
        ::solvind::write_file $folder/$study.txt $log
        set count [regexp -all -line {^(FAILED |.* sample \d+ +fails: )} $log]
        lappend outcome $study [dict create status $status failures $count csv $folder/$study/$csv]
    }
    lappend results $options $outcome
}

# CHANGES AGAINST THE FIRST SET
set first [lindex $results 1]
set format "%-36s %-20s %-9s %-12s %s"
puts [format $format options study failures figure "largest change, relative and in the figure's unit"]
dict for {options outcome} $results {
    dict for {study entry} $outcome {
        set failures [expr {[dict get $entry status] == 0 ? 0 : max(1, [dict get $entry failures])}]
        if {$options eq [lindex $sets 0]} {
            puts [format $format $options $study $failures - -]
            continue
        }
        lassign [figure_changes [dict get $first $study csv] [dict get $entry csv]] changes alone
        if {[dict size $changes] == 0} {
            puts [format $format $options $study $failures - "no figure in common"]
        }
        dict for {figure change} $changes {
            puts [format $format $options $study $failures $figure [change_text $change]]
        }
        foreach point $alone {
            puts [format $format $options $study $failures - $point]
        }
    }
}
