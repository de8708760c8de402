source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder bench]
set cell [file join $cases y11_rlc.sp]

proc run_case {deck args} {
    ::solvind::bench::run [file join $::cases $deck] $::cell $::work {*}$args
}

proc run_value {value args} {
    set deck [variant figure.sp $::work figure.sp [list @VALUE@ $value]]
    ::solvind::bench::run $deck $::cell $::work {*}$args
}

# Figures
test bench-1.1 {a figure is read as a number} -body {
    run_value 1.5
} -result {value 1.5}

set values {
    1.2 -2.5e-03          {value -0.0025}
    1.3 0                 {value 0.0}
    1.4 1.7976931348623157e+308 {value 1.7976931348623157e+308}
    1.5 1.8e+308          {*: figure value is not a finite number: 'value = 1.8e+308'}
    1.6 nan               {*: figure value is not a finite number: 'value = nan'}
    1.7 -nan              {*: figure value is not a finite number: 'value = -nan'}
    1.8 inf               {*: figure value is not a finite number: 'value = inf'}
    1.9 -inf              {*: figure value is not a finite number: 'value = -inf'}
    1.10 1.2.3            {*: figure value is not a finite number: 'value = 1.2.3'}
    1.11 0x10             {*: figure value is not a finite number: 'value = 0x10'}
    1.12 {1.0e-03, 2.0e-03} {*: figure value is not a finite number: 'value = 1.0e-03, 2.0e-03'}
}
foreach {number value expected} $values {
    test bench-$number "the figure '$value'" -body {
        outcome {run_value $value}
    } -match glob -result $expected
}

test bench-1.13 {a figure printed twice fails} -body {
    failure {run_case figure_twice.sp}
} -match glob -result {*: figure value is printed twice}

test bench-1.14 {a deck that prints no figure fails} -body {
    failure {run_case no_figure.sp}
} -match glob -result {*no_figure.sp printed no figure; see *}

test bench-1.15 {a required figure that is printed} -body {
    run_value 2 -require value
} -result {value 2.0}

test bench-1.16 {a required figure that is missing fails} -body {
    failure {run_value 2 -require {value other}}
} -match glob -result {*figure.sp did not print other; see *}

# ngspice failures
test bench-2.1 {a missing deck fails} -body {
    failure {run_case not_there.sp}
} -match glob -result {deck *not_there.sp does not exist}

test bench-2.2 {a deck that is a folder fails} -body {
    failure {::solvind::bench::run $work $cell $work}
} -match glob -result {deck * is not a readable file}

test bench-2.3 {an empty deck fails} -body {
    failure {run_case empty.sp}
} -match glob -result {deck *empty.sp has no title line and body}

test bench-2.4 {a deck of a title line alone fails} -body {
    failure {run_case title_only.sp}
} -match glob -result {deck *title_only.sp has no title line and body}

test bench-2.5 {a garbled deck fails} -body {
    failure {run_case garbled.sp}
} -match glob -result {ngspice on *garbled.sp: *}

test bench-2.6 {an error in the control block fails} -body {
    failure {run_case missing_vector.sp}
} -match glob -result {ngspice on *missing_vector.sp: *nothing#branch*}

test bench-2.7 {a non-zero exit fails although the figure was printed} -body {
    failure {run_case exit_status.sp}
} -match glob -result {ngspice exited with status 3 on *exit_status.sp; see *}

test bench-2.8 {a missing cell netlist fails} -body {
    failure {::solvind::bench::run [file join $cases no_figure.sp] [file join $cases not_there.sp] $work}
} -match glob -result {cell netlist *not_there.sp does not exist}

test bench-2.9 {ngspice missing from PATH fails} -body {
    set saved $env(PATH)
    set env(PATH) [file join $work empty]
    file mkdir $env(PATH)
    set message [failure {run_value 1}]
    set env(PATH) $saved
    set message
} -result {ngspice is not on PATH; the bench needs it}

# Options
test bench-3.1 {supply, parameters and temperature reach the deck} -body {
    set figures [run_case parameters.sp -vdd 1.1 -params {vtune 0.6} -temp -40]
    set folder [lindex [lsort -dictionary [glob -directory $work parameters.y11_rlc.*]] end]
    set lines [split [text_of [file join $folder run.sp]] \n]
    list $figures [lrange $lines 0 3]
} -result [list {supply 1.1 tune 0.6} [list {supply and a parameter, read back} {.param vdd=1.1} {.param vtune=0.6} {.temp -40}]]

test bench-3.2 {a corner brings the kit's model lines before the cell} -body {
    run_case parameters.sp -params {vtune 0.6} -corner {mos ss res wcs cap wcs}
    set folder [lindex [lsort -dictionary [glob -directory $work parameters.y11_rlc.*]] end]
    set lines [split [text_of [file join $folder run.sp]] \n]
    lmap line [lrange $lines 3 7] {lindex [split $line] 0}
} -result {.temp .lib .lib .lib .include}

test bench-3.3 {the run folder starts ngspice single-threaded with the seed and the kit's models} -setup {
    set before [glob -nocomplain -directory $work figure.y11_rlc.*]
} -body {
    run_value 1 -seed 7
    set after [glob -directory $work figure.y11_rlc.*]
    set folder [lindex [lmap path $after {if {$path in $before} continue; set path}] 0]
    set lines [split [string trimright [text_of [file join $folder .spiceinit]] \n] \n]
    list [lrange $lines 0 1] [llength [lsearch -all -glob $lines osdi*]]
} -result {{{set num_threads=1} {set rndseed=7}} 4}

test bench-3.4 {each run has its own folder} -body {
    set before [llength [glob -directory $work figure.y11_rlc.*]]
    run_value 1
    run_value 1
    expr {[llength [glob -directory $work figure.y11_rlc.*]] - $before}
} -result 2

test bench-3.19 {an included file follows the cell netlist} -body {
    run_value 1 -include [list [file join $cases included.sp]]
    set folder [lindex [lsort -dictionary [glob -directory $work figure.y11_rlc.*]] end]
    set lines [lsearch -all -inline -glob [split [text_of [file join $folder run.sp]] \n] .include*]
    lmap line $lines {file tail [lindex $line 1]}
} -result {y11_rlc.sp included.sp}

test bench-3.20 {a missing included file fails before the run} -body {
    failure {run_value 1 -include [list [file join $work no_such_wells.spice]]}
} -match glob -result {included file */no_such_wells.spice does not exist}

set limits {
    3.5 {-vdd 0}          {vdd must be a positive number, not '0'}
    3.6 {-vdd 0.001}      {no failure}
    3.7 {-vdd high}       {vdd must be a positive number, not 'high'}
    3.8 {-seed 0}         {seed must be a whole number of at least 1, not '0'}
    3.9 {-seed 1}         {no failure}
    3.10 {-seed 1.5}      {seed must be a whole number of at least 1, not '1.5'}
    3.11 {-temp hot}      {temp must be a number, not 'hot'}
    3.12 {-params {vtune}} {params must be pairs of name and value, not 'vtune'}
    3.13 {-params {vtune low}} {param vtune must be a plain name with a number, not 'low'}
    3.14 {-require {l-2g4}} {required figure 'l-2g4' is not a plain name}
    3.15 {-speed 2}       {unknown bench option -speed; known: -kit, -corner, -vdd, -temp, -seed, -params, -require, -include}
    3.16 {-vdd}           {bench options come in pairs, not '-vdd'}
    3.17 {-corner {mos xx}} {kit ihp-sg13g2: mos corner 'xx' is not one of tt, ss, ff, sf, fs}
    3.18 {-kit nokit}     {unknown kit 'nokit'; known kits: ihp-sg13g2}
}
foreach {number options expected} $limits {
    test bench-$number "options $options" -body {
        failure {run_value 1 {*}$options}
    } -match glob -result $expected
}

# Measure runs
proc measure_deck {body} {
    return "measure case\nv1 a 0 1\nr1 a 0 1\n.control\nop\n$body\n.endc\n.end\n"
}

test bench-9.1 {a measure run returns its figures} -body {
    dict get [::solvind::bench::measure ihp-sg13g2 [measure_deck "let a = 2\nprint a"] [file join $work measure-1] a "the case"] a
} -result 2.0

test bench-9.2 {a figure at zero or below fails, in both orders of two figures} -body {
    list [failure {::solvind::bench::measure ihp-sg13g2 [measure_deck "let a = 2\nlet b = 0\nprint a b"] [file join $work measure-2] {a b} "the case"}] \
        [failure {::solvind::bench::measure ihp-sg13g2 [measure_deck "let a = -1\nlet b = 2\nprint a b"] [file join $work measure-3] {a b} "the case"}]
} -match glob -result {{the case gave no positive b *} {the case gave no positive a *}}

test bench-9.3 {a missing figure fails} -body {
    failure {::solvind::bench::measure ihp-sg13g2 [measure_deck "let a = 2\nprint a"] [file join $work measure-4] {a c} "the case"}
} -match glob -result {the case gave no positive c (see */measure-4/run.log)}

test bench-9.4 {an ngspice error fails with its line} -body {
    failure {::solvind::bench::measure ihp-sg13g2 [measure_deck "print nosuchvector"] [file join $work measure-5] a "the case"}
} -match glob -result {ngspice on the case: *}

# PROCESS POOL
proc pool_record {index status output seconds} {
    lappend ::pool_seen [list $index $status [string trim $output]]
}

test bench-10.1 {every command ends once, with its status and output, two at a time} -body {
    set ::pool_seen {}
    ::solvind::pool::run [list {sh -c {echo one}} {sh -c {echo two; exit 3}} {sh -c {sleep 0.2; echo three}} \
        {no_such_program_here}] 2 pool_record
    lsort -index 0 $::pool_seen
} -match glob -result {{0 0 one} {1 3 two} {2 0 three} {3 {cannot start: *} {}}}

test bench-10.2 {an error in the callback reaches the caller} -body {
    failure {::solvind::pool::run [list {sh -c {echo one}}] 1 {apply {{args} {::solvind::fail "callback failed"}}}}
} -result {callback failed}

test bench-10.3 {a killed process is named so} -body {
    set ::pool_seen {}
    ::solvind::pool::run [list {sh -c {kill -9 $$}}] 1 pool_record
    lindex $::pool_seen 0 1
} -result {killed by SIGKILL}

cleanupTests
