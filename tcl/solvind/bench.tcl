namespace eval ::solvind::bench {
    variable defaults {-kit ihp-sg13g2 -corner {} -vdd 1.2 -temp 27 -seed 1 -params {} -require {} -include {}}

    # ngspice often exits 0 after an error, so its log is read for these as well.
    variable errors {
        {(^|\s)(Error|ERROR)\M}
        {aborted}
        {no simulations run}
        {is not available}
        {\mignored\M}
        {Unusual leading characters}
        {Missing \.endc}
    }
}

proc ::solvind::bench::readable {path what} {
    if {![file exists $path]} {
        ::solvind::fail "$what $path does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        ::solvind::fail "$what $path is not a readable file"
    }
}

proc ::solvind::bench::number {text} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        return 0
    }
    set value [expr {double($text)}]
    return [expr {abs($value) <= 1.7976931348623157e308}]
}

proc ::solvind::bench::options {arguments} {
    variable defaults
    set options [::solvind::options $defaults $arguments bench]

    if {![number [dict get $options -vdd]] || [dict get $options -vdd] <= 0} {
        ::solvind::fail "vdd must be a positive number, not '[dict get $options -vdd]'"
    }
    if {![number [dict get $options -temp]]} {
        ::solvind::fail "temp must be a number, not '[dict get $options -temp]'"
    }
    set seed [dict get $options -seed]
    if {![string is digit -strict $seed] || $seed < 1} {
        ::solvind::fail "seed must be a whole number of at least 1, not '$seed'"
    }
    if {[catch {dict size [dict get $options -params]}]} {
        ::solvind::fail "params must be pairs of name and value, not '[dict get $options -params]'"
    }
    dict for {name value} [dict get $options -params] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name] || ![number $value]} {
            ::solvind::fail "param $name must be a plain name with a number, not '$value'"
        }
    }
    foreach name [dict get $options -require] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            ::solvind::fail "required figure '$name' is not a plain name"
        }
    }
    foreach path [dict get $options -include] {
        readable $path "included file"
    }
    return $options
}

# The deck's title line, then the run's parameters, models and cell, then the rest of the deck.
proc ::solvind::bench::deck {deck netlist options} {
    readable $deck deck
    readable $netlist "cell netlist"
    set lines [split [string trimright [::solvind::read_file $deck] \n] \n]
    if {[llength $lines] < 2 || [string trim [lindex $lines 0]] eq ""} {
        ::solvind::fail "deck $deck has no title line and body"
    }

    set header [list [lindex $lines 0] ".param vdd=[dict get $options -vdd]"]
    dict for {name value} [dict get $options -params] {
        lappend header ".param $name=$value"
    }
    lappend header ".temp [dict get $options -temp]"
    if {[dict size [dict get $options -corner]] > 0} {
        lappend header {*}[::solvind::kit::model_lines [dict get $options -kit] [dict get $options -corner]]
    }
    lappend header ".include [file normalize $netlist]"
    foreach path [dict get $options -include] {
        lappend header ".include [file normalize $path]"
    }

    return "[join [concat $header [lrange $lines 1 end]] \n]\n"
}

proc ::solvind::bench::folder {parent deck netlist} {
    set stem [file rootname [file tail $deck]].[file rootname [file tail $netlist]]
    set count 1
    while {[file exists [file join $parent $stem.$count]]} {
        incr count
    }
    set path [file normalize [file join $parent $stem.$count]]
    file mkdir $path
    return $path
}

proc ::solvind::bench::figures {log where} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*(\S+)\s*=\s*(\S*)(.*)$} $line -> name value rest]} {
            continue
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            ::solvind::fail "$where: figure line with a bad name: '[string trim $line]'"
        }

        # measure adds words such as 'at= 1e9' or 'targ= 2e-9 trig= 1e-9' after the value
        if {![number $value] || ![regexp {^(\s+[A-Za-z]+=\s*\S+)*\s*$} $rest]} {
            ::solvind::fail "$where: figure $name is not a finite number: '[string trim $line]'"
        }
        if {[dict exists $figures $name]} {
            ::solvind::fail "$where: figure $name is printed twice"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

proc ::solvind::bench::simulate {ngspice folder} {
    set here [pwd]
    set threads [expr {[info exists ::env(OMP_NUM_THREADS)] ? $::env(OMP_NUM_THREADS) : ""}]
    set ::env(OMP_NUM_THREADS) 1
    cd $folder
    try {
        set status [catch {exec $ngspice -b run.sp < /dev/null >& run.log} message options]
    } finally {
        cd $here
        if {$threads eq ""} {
            unset ::env(OMP_NUM_THREADS)
        } else {
            set ::env(OMP_NUM_THREADS) $threads
        }
    }
    if {!$status} {
        return 0
    }
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            return [lindex $code 2]
        }
        CHILDKILLED {
            ::solvind::fail "$ngspice was killed by [lindex $code 2] in $folder"
        }
    }
    ::solvind::fail "cannot run $ngspice in $folder: $message"
}

# ngspice start-up lines: one thread, the seed and the kit's compiled models
proc ::solvind::bench::startup {kit seed} {
    return "[join [list "set num_threads=1" "set rndseed=$seed" {*}[::solvind::kit::osdi_lines $kit]] \n]\n"
}

# Runs DECK on the cell in NETLIST in a new folder under PARENT and returns its figures as a dict.
# The first error line of an ngspice log, or an empty string.
proc ::solvind::bench::log_error {log} {
    variable errors
    foreach line [split $log \n] {
        foreach pattern $errors {
            if {[regexp $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return ""
}

proc ::solvind::bench::run {deck netlist parent args} {
    set options [options $args]
    set ngspice [::solvind::program ngspice "the bench needs it"]
    set text [deck $deck $netlist $options]
    set kit [dict get $options -kit]
    set startup [startup $kit [dict get $options -seed]]

    # run folder
    set folder [folder $parent $deck $netlist]
    ::solvind::write_file [file join $folder .spiceinit] $startup
    ::solvind::write_file [file join $folder run.sp] $text

    # simulation and its log, whose first error says more than the exit status
    set status [simulate $ngspice $folder]
    set log [::solvind::read_file [file join $folder run.log]]
    set error [log_error $log]
    if {$error ne ""} {
        ::solvind::fail "ngspice on $deck: $error (see $folder/run.log)"
    }
    if {$status != 0} {
        ::solvind::fail "ngspice exited with status $status on $deck; see $folder/run.log"
    }

    # figures
    set figures [figures $log $folder/run.log]
    if {[dict size $figures] == 0} {
        ::solvind::fail "$deck printed no figure; see $folder/run.log"
    }
    foreach name [dict get $options -require] {
        if {![dict exists $figures $name]} {
            ::solvind::fail "$deck did not print $name; see $folder/run.log"
        }
    }
    return $figures
}

# Runs a complete deck TEXT in FOLDER and returns its figures, each of NAMES present and above zero.
# WHAT names the run in a failure.
proc ::solvind::bench::measure {kit text folder names what} {
    set ngspice [::solvind::program ngspice "$what is measured with it"]
    file mkdir $folder
    ::solvind::write_file [file join $folder .spiceinit] [startup $kit 1]
    ::solvind::write_file [file join $folder run.sp] $text
    set status [simulate $ngspice $folder]
    set log [::solvind::read_file [file join $folder run.log]]
    set error [log_error $log]
    if {$error ne "" || $status != 0} {
        ::solvind::fail "ngspice on $what: [expr {$error eq {} ? "exit status $status" : $error}] (see $folder/run.log)"
    }
    set figures [figures $log $folder/run.log]
    foreach name $names {
        if {![dict exists $figures $name] || [dict get $figures $name] <= 0} {
            ::solvind::fail "$what gave no positive $name (see $folder/run.log)"
        }
    }
    return $figures
}
