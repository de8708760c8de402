set tests [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

# Each suite runs in its own tclsh, so that one that crashes is counted and the rest still run.
foreach suite [lsort [glob -directory $tests *.test]] {
    set name [file tail $suite]
    set channel [open |[list [info nameofexecutable] $suite {*}$argv 2>@1] r]
    set summary ""
    while {[gets $channel line] >= 0} {
        puts $line
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            set summary [list $pass $skip $fail]
        }
    }
    set status [catch {close $channel} message]

    if {$summary eq ""} {
        puts "$name: ended without a summary, counted as one failure"
        incr failed
        continue
    }
    lassign $summary pass skip fail
    incr passed $pass
    incr skipped $skip
    incr failed $fail
    if {$status && $fail == 0} {
        puts "$name: exited with an error after its summary, counted as one failure: $message"
        incr failed
    }
}

puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
