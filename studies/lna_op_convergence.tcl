# The op bench over 40 mismatch samples at slow, typ and fast with the configuration's simulator
# options, or with -options in their place, and each run that fails retried with one more option.
# -benches adds others. Run from the project root after make wlan24.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind
source [file join $here spice_options.tcl]
cd $root

set arguments [::solvind::options {-options {} -out build/studies/lna_op_convergence -corners {slow typ fast} \
    -samples 40 -benches op} $argv lna_op_convergence.tcl]
set benches [dict get $arguments -benches]
set out [dict get $arguments -out]
set samples [dict get $arguments -samples]
set corners [dict get $arguments -corners]
set source signoff/lna_wlan24.toml
set signoff [::solvind::program signoff "the samples run through signoff sim"]
set ngspice [::solvind::program ngspice "the failed runs are retried by hand"]
file delete -force $out
file mkdir $out

# CONFIGURATION
# With -options, a copy of the configuration that differs in its [spice] options alone.
set config $source
if {[dict get $arguments -options] ne ""} {
    set config $out/lna_wlan24.toml
    ::solvind::write_file $config [with_spice_options [::solvind::read_file $source] [dict get $arguments -options] $source]
}
set options [spice_options $config]
puts "[join $benches {, }] over $samples samples at [join $corners {, }], spice options \"$options\""

# RUNS
# signoff numbers the samples from seed 1 when no --seed is given, as solvind bench calls it.
set calls {}
set commands {}
foreach bench $benches {
    foreach corner $corners {
        lappend calls [list $bench $corner]
        lappend commands [list $signoff sim $config $bench --corner $corner --schematic --samples $samples -j 1 \
            --out $out/$bench.$corner]
    }
}
proc collect {index status text seconds} {
    global calls out output
    lassign [lindex $calls $index] bench corner
    set output($bench,$corner) [list $status $text]
    ::solvind::write_file $out/$bench.$corner.log $text
}
::solvind::pool::run $commands 2 collect

# SAMPLES
# A run converged when its log has no error and prints at least one figure, each a number. signoff's
# own count of the failed runs must agree.
proc figures_of {log} {
    set figures [dict create]
    foreach {line figure value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set figures $figure $value
    }
    return $figures
}

proc converged {log} {
    set figures [figures_of $log]
    if {[::solvind::bench::log_error $log] ne "" || [dict size $figures] == 0} {
        return 0
    }
    foreach value [dict values $figures] {
        if {![::solvind::bench::number $value]} {
            return 0
        }
    }
    return 1
}

set csv [list corner,bench,vtune,figure,value]
set problems {}
set failed {}
foreach call $calls {
    lassign $call bench corner
    lassign $output($bench,$corner) status text
    set broken 0
    set spread [dict create]
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set folder $out/$bench.$corner/spec/$bench/${corner}_sample_$sample
        if {![file readable $folder/run.log]} {
            lappend problems "$bench $corner sample $sample: no run.log in $folder"
            continue
        }
        set log [::solvind::read_file $folder/run.log]
        if {![converged $log]} {
            incr broken
            lappend failed [list $bench $corner $sample $folder]
            set error [::solvind::bench::log_error $log]
            puts [format "%-5s %-5s sample %-3s fails: %s" $bench $corner $sample [expr {$error ne "" ? $error : "no figures"}]]
            continue
        }
        dict for {figure value} [figures_of $log] {
            lappend csv [join [list ${corner}_sample_$sample $bench "" $figure $value] ,]
            dict lappend spread $figure $value
        }
    }
    set counted [expr {[regexp "$bench \\S+ mismatch: (\\d+) of \\d+ runs failed" $text -> count] ? $count : 0}]
    if {$counted != $broken} {
        lappend problems "$bench $corner: signoff counts $counted failed runs, the logs $broken; see $out/$bench.$corner.log"
    }
    if {$status ni {0 1}} {
        lappend problems "$bench $corner: signoff sim exited with $status; see $out/$bench.$corner.log"
    }
    dict for {figure values} $spread {
        puts [format "%-5s %-5s %-14s %d samples from %.5g to %.5g" $bench $corner $figure [llength $values] \
            [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
}
::solvind::write_file $out/samples.csv "[join $csv \n]\n"

# RETRIES
# Each failing run's own deck, with one more .option line after the configuration's, run with the
# start-up file that signoff wrote for it.
foreach entry $failed {
    lassign $entry bench corner sample folder
    foreach option {{gmin=1e-14} {gmin=1e-13} {rshunt=1e12} {itl1=1000}} {
        set retry [file join $folder retry_[string map {= _} $option]]
        file mkdir $retry
        file copy -force [file join $folder cells.spice] $retry
        set deck [regsub -line {^(\.option seed=.*)$} [::solvind::read_file [file join $folder run.sp]] "\\1\n.option $option"]
        ::solvind::write_file [file join $retry run.sp] $deck
        set environment [list SPICE_USERINIT_DIR=[file normalize $out/$bench.$corner/spice] PDK=ihp-sg13g2 OMP_NUM_THREADS=1]
        catch {exec env {*}$environment sh -c "cd [file normalize $retry] && $ngspice -b run.sp" 2>@1} result
        ::solvind::write_file [file join $retry run.log] $result
        set shown fails
        if {[converged $result]} {
            set shown [join [lrange [lmap {figure value} [figures_of $result] {format "%s %.8g" $figure $value}] 0 1] ", "]
        }
        puts [format "%-5s %-5s sample %-3s with %-12s %s" $bench $corner $sample $option $shown]
    }
}

foreach problem $problems {
    puts "FAILED $problem"
}
puts "[llength $failed] of [expr {$samples * [llength $calls]}] runs failed; [llength $problems] problems"
exit [expr {[llength $failed] + [llength $problems] > 0}]
