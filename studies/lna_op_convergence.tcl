# The op bench over 40 mismatch samples at slow, and each run that fails retried with other
# simulator options. Run from the project root after make wlan24.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require solvind
cd $root

set out [file join build studies lna_op_convergence]
file delete -force $out
catch {exec signoff sim signoff/lna_wlan24.toml op --corner slow --schematic --samples 40 --out $out 2>@1} log
puts [join [lsearch -all -inline -regexp [split $log \n] {mismatch}] \n]

# RETRIES
# Each failing run's own deck, with one more .option line after the configuration's.
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
foreach folder [lsort [glob -nocomplain -type d [file join $out spec op slow_sample_*]]] {
    set text [::solvind::read_file [file join $folder run.log]]
    if {![regexp {could not be simulated} $text]} {
        continue
    }
    foreach option {{gmin=1e-14} {gmin=1e-13} {rshunt=1e12} {itl1=1000}} {
        set retry [file join $folder retry_[string map {= _} $option]]
        file mkdir $retry
        file copy -force [file join $folder cells.spice] $spiceinit $retry
        set deck [regsub -line {^(\.option seed=.*)$} [::solvind::read_file [file join $folder run.sp]] "\\1\n.option $option"]
        ::solvind::write_file [file join $retry run.sp] $deck
        set result [exec sh -c "cd $retry && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp 2>&1; true"]
        set converged [regexp -line {^idd_ma = (\S+)} $result -> idd]
        puts [format "%-16s %-14s %s" [file tail $folder] $option [expr {$converged ? "idd_ma $idd" : "fails"}]]
    }
}
