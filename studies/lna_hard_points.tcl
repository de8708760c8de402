# Every run under the given folders whose operating point failed, rerun by hand with each candidate
# set of simulator options in place of the configuration's, to see which set converges at all of them.
# Run from the project root, after the studies that left the runs.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind
cd $root

set folders [expr {[llength $argv] ? $argv : {build/studies build/lna_crossings}}]
set out build/studies/lna_hard_points
set sets {
    "method=gear gmin=1e-15"
    "method=gear gmin=1e-15 rshunt=1e12"
    "method=gear gmin=1e-15 noopiter"
    "method=gear gmin=1e-15 pivtol=1e-20"
    "method=gear gmin=1e-15 pivrel=1e-5"
    "method=gear gmin=1e-15 pivtol=1e-20 pivrel=1e-5"
    "method=gear gmin=1e-15 rshunt=1e12 noopiter"
    "method=gear gmin=1e-15 rshunt=1e11"
}
set ngspice [::solvind::program ngspice "the failed runs are rerun by hand"]
file delete -force $out

# FAILED RUNS
# A run folder holds run.sp, cells.spice and run.log; signoff's start-up file lies in the spice folder
# of the call that made it.
proc runs_under {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path] && ![string match retry_* [file tail $path]]} {
            lappend found {*}[runs_under $path]
        }
    }
    if {[file isfile $folder/run.log] && [file isfile $folder/run.sp] && [file isfile $folder/cells.spice]} {
        if {[regexp {could not be simulated|timestep too small} [::solvind::read_file $folder/run.log]]} {
            lappend found $folder
        }
    }
    return $found
}

proc startup_of {folder} {
    set parent $folder
    while {$parent ne [file dirname $parent]} {
        if {[file isfile $parent/spice/.spiceinit]} {
            return [file normalize $parent/spice]
        }
        set parent [file dirname $parent]
    }
    ::solvind::fail "no spice/.spiceinit above $folder"
}

set failed {}
foreach folder $folders {
    lappend failed {*}[runs_under $folder]
}
if {[llength $failed] == 0} {
    ::solvind::fail "no failed run under [join $folders {, }]"
}

# RERUNS
set commands {}
set jobs {}
set index 0
foreach folder $failed {
    incr index
    set number 0
    foreach options $sets {
        incr number
        set retry [file normalize $out/run$index/set$number]
        file mkdir $retry
        file copy [file join $folder cells.spice] $retry
        set deck [::solvind::read_file [file join $folder run.sp]]
        if {![regsub -line {^\.option seed=(\d+) .*$} $deck ".option seed=\\1 $options" deck]} {
            ::solvind::fail "$folder/run.sp has no .option seed line"
        }
        ::solvind::write_file $retry/run.sp $deck
        lappend commands [list env SPICE_USERINIT_DIR=[startup_of $folder] PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
            sh -c "cd $retry && exec $ngspice -b run.sp"]
        lappend jobs [list $folder $options $retry]
    }
}
proc collect {index status text seconds} {
    global results jobs
    ::solvind::write_file [lindex $jobs $index 2]/run.log $text
    set results($index) [expr {[::solvind::bench::log_error $text] eq "" && [regexp -line {^\w+ = [-+0-9.]} $text] ? "converges" : "fails"}]
}
::solvind::pool::run $commands 2 collect

# TABLE
set index 0
foreach folder $failed {
    puts $folder
    foreach options $sets {
        puts [format "    %-46s %s" $options $results($index)]
        incr index
    }
}
foreach options $sets {
    set count 0
    for {set index [lsearch -exact $sets $options]} {$index < [llength $jobs]} {incr index [llength $sets]} {
        if {$results($index) eq "fails"} {
            incr count
        }
    }
    puts [format "%-46s fails at %d of %d runs" $options $count [llength $failed]]
}
