namespace eval ::solvind {
    namespace export fail
}

# Errors carry the code SOLVIND so that the command line can print them without a stack trace.
proc ::solvind::fail {message} {
    return -code error -errorcode {SOLVIND} $message
}

# Write a file under a temporary name and move it into place, so a failed step leaves no half file.
proc ::solvind::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.part[pid]
    set channel [open $temporary w]
    if {[catch {puts -nonewline $channel $text} message]} {
        close $channel
        file delete $temporary
        fail "cannot write $path: $message"
    }
    close $channel
    file rename -force $temporary $path
}

# Option pairs over their defaults, for the command named WHAT.
proc ::solvind::options {defaults arguments what} {
    if {[llength $arguments] % 2} {
        fail "$what options come in pairs, not '$arguments'"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            fail "unknown $what option $key; known: [join [dict keys $defaults] {, }]"
        }
        dict set options $key $value
    }
    return $options
}

# Moves everything in the folder STAGE into OUT, each over any older file or folder of its name.
proc ::solvind::place {stage out} {
    file mkdir $out
    foreach path [glob -nocomplain -directory $stage *] {
        set target [file join $out [file tail $path]]
        file delete -force $target
        file rename $path $target
    }
}

proc ::solvind::read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Looked up afresh on each call, because Tcl caches what auto_execok found.
proc ::solvind::program {name why} {
    if {[info exists ::env(PATH)]} {
        foreach folder [split $::env(PATH) :] {
            if {$folder eq ""} {
                continue
            }
            set path [file join $folder $name]
            if {[file isfile $path] && [file executable $path]} {
                return $path
            }
        }
    }
    fail "$name is not on PATH; $why"
}

# Why a child process run by exec failed, from the error options of its catch.
proc ::solvind::exit_reason {options message} {
    set code [dict get $options -errorcode]
    switch [lindex $code 0] {
        CHILDSTATUS {return "exit status [lindex $code 2]"}
        CHILDKILLED {return "killed by [lindex $code 2]"}
    }
    return [string trim $message]
}

# The cores that nproc reports, the default number of jobs
proc ::solvind::cores {} {
    set nproc [program nproc "the number of jobs defaults to the cores that it reports"]
    if {[catch {exec $nproc} count] || ![regexp {^[1-9][0-9]*$} [string trim $count]]} {
        fail "nproc gave no core count: [string trim $count]"
    }
    return [string trim $count]
}

# PROCESS POOL
# Runs each of COMMANDS (a list as exec takes it) as a process of its own, at most JOBS at a time,
# and calls DONE with the command's index, its status (0, another exit status or why it ended),
# its output and its seconds as each ends. DONE runs outside the event handler, so its errors
# reach the caller.
namespace eval ::solvind::pool {
    variable ended {}
    variable output
    variable wake 0
}

proc ::solvind::pool::run {commands jobs done} {
    variable ended
    variable output
    variable wake
    set ended {}
    array unset output
    set queue {}
    for {set index 0} {$index < [llength $commands]} {incr index} {
        lappend queue $index
    }
    set started [dict create]
    set running 0
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0 && $running < $jobs} {
            set queue [lassign $queue index]
            dict set started $index [clock milliseconds]
            set output($index) ""
            if {[catch {open |[concat [lindex $commands $index] {< /dev/null 2>@1}] r} pipe]} {
                lappend ended [list $index "cannot start: $pipe" 0]
                continue
            }
            incr running
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list [namespace current]::read_pipe $pipe $index]
        }
        if {[llength $ended] == 0} {
            set wake 0
            vwait [namespace current]::wake
        }
        set finished $ended
        set ended {}
        foreach item $finished {
            lassign $item index status was_running
            incr running -$was_running
            set seconds [expr {([clock milliseconds] - [dict get $started $index]) / 1000.0}]
            {*}$done $index $status $output($index) $seconds
        }
    }
}

proc ::solvind::pool::read_pipe {pipe index} {
    variable ended
    variable output
    variable wake
    append output($index) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status [lindex $code 2]}
            CHILDKILLED {set status "killed by [lindex $code 2]"}
            default {set status [string trim $message]}
        }
    }
    lappend ended [list $index $status 1]
    set wake 1
}

# A SPICE number such as 0.13u, 130n or 1meg, in SI.
proc ::solvind::spice_number {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(t|g|meg|k|mil|m|u|n|p|f|a)?$} $text -> number suffix]} {
        fail "$what '$text' is not a number"
    }
    set value [expr {double($number)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}
