source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder bench_command]
set signature "\x89PNG\r\n\x1a\n"

# PROJECT ROOTS
# signoff reads every path of a configuration against the project's root, so each root here holds its
# configuration at signoff/bench_pad.toml, the cases at their own paths under tests/cases, and build/pad.
proc project {name {replacements {}}} {
    set root [file join $::work $name]
    file mkdir [file join $root signoff] [file join $root tests cases] [file join $root build pad]
    foreach case {bench_pad.toml bench_pad.limits.toml bench_pad.sp bench_op.sp} {
        set channel [open [file join $root tests cases $case] w]
        puts -nonewline $channel [string map $replacements [text_of [file join $::cases $case]]]
        close $channel
    }
    file copy [file join $root tests cases bench_pad.toml] [file join $root signoff bench_pad.toml]
    file copy [file join $::cases sizes_bench_pad.tcl] [file join $root build pad sizes.tcl]
    return $root
}

proc bench_in {root args} {
    set here [pwd]
    cd $root
    try {
        return [::solvind::datasheet::command {*}$args]
    } finally {
        cd $here
    }
}

# What a run left in build/pad besides sizes.tcl
proc left {root} {
    lsort [lmap path [glob -nocomplain -directory [file join $root build pad] *] {
        if {[file tail $path] eq "sizes.tcl"} continue
        file tail $path
    }]
}

proc png {path} {
    if {![file isfile $path]} {
        return "no file"
    }
    set channel [open $path rb]
    set head [read $channel 8]
    close $channel
    return [expr {$head eq $::signature ? "png" : "not a png"}]
}

# A table line with each number cell, or range of numbers, as N
proc numbers {line} {
    regsub -all {\| [-+0-9.e]+ to [-+0-9.e]+(?= \|)} $line {| N to N} line
    regsub -all {\| [-+0-9.e]+(?= \|)} $line {| N} line
    return $line
}

proc lines_of {path} {
    split [string trimright [text_of $path] \n] \n
}

set good [project good]
set bare [file join $work bare]
file mkdir [file join $bare build pad] [file join $bare build empty]
file copy [file join $cases sizes_bench_pad.tcl] [file join $bare build pad sizes.tcl]

# ARGUMENTS
set bad {
    1.1 {a missing folder}              {build/nothing}                          {design folder build/nothing does not exist}
    1.2 {a folder without sizes.tcl}    {build/empty}                            {build/empty holds no sizes.tcl}
    1.3 {a corner not in the configuration} {build/pad -corners {typ nocorner}}  {corner nocorner is not in the configuration, which has typ, slow, fast, low}
    1.4 {a bench not in the configuration}  {build/pad -benches {op nobench}}    {bench nobench is not in the configuration, which has op}
    1.5 {-mc 0}                         {build/pad -mc 0}                        {-mc must be a whole number of at least 2, because signoff sim takes no single sample, not '0'}
    1.6 {-mc -3}                        {build/pad -mc -3}                       {-mc must be a whole number of at least 2, because signoff sim takes no single sample, not '-3'}
    1.7 {-mc abc}                       {build/pad -mc abc}                      {-mc must be a whole number of at least 2, because signoff sim takes no single sample, not 'abc'}
    1.8 {-mc 1, one short of signoff's least} {build/pad -mc 1}                      {-mc must be a whole number of at least 2, because signoff sim takes no single sample, not '1'}
    1.9 {-jobs 0}                       {build/pad -jobs 0}                      {-jobs must be a whole number of at least 1, not '0'}
    1.10 {-jobs -3}                     {build/pad -jobs -3}                     {-jobs must be a whole number of at least 1, not '-3'}
    1.11 {-jobs abc}                    {build/pad -jobs abc}                    {-jobs must be a whole number of at least 1, not 'abc'}
    1.12 {an unknown option}            {build/pad -seed 3}                      {unknown bench option -seed; known: -corners, -mc, -benches, -jobs}
    1.13 {an option without its value}  {build/pad -corners typ -mc}             {bench options come in pairs, not '-corners typ -mc'}
    1.14 {an empty corner list}         {build/pad -corners {}}                  {-corners names no corner}
    1.15 {a corner given twice}         {build/pad -corners {typ slow typ}}      {corner typ is given twice}
}
foreach {number name arguments expected} $bad {
    set root [expr {$number in {1.1 1.2} ? $bare : $good}]
    test bench_command-$number "$name fails and writes nothing" -body {
        list [failure {bench_in $root {*}$arguments}] [left $root]
    } -result [list $expected {}]
}

test bench_command-1.16 {a bench list that is no list fails and writes nothing} -body {
    list [failure {bench_in $good build/pad -benches "op \{"}] [left $good]
} -result [list "-benches must be a Tcl list, not 'op \{'" {}]

test bench_command-1.17 {a cell without a configuration fails and writes nothing} -body {
    list [failure {bench_in $bare build/pad}] [left $bare]
} -match glob -result {{configuration signoff/bench_pad.toml of cell bench_pad does not exist in */bare} {}}

test bench_command-1.18 {gnuplot missing from PATH fails and writes nothing} -setup {
    set path $::env(PATH)
    set tools [file join $work tools]
    file mkdir $tools
    file link -symbolic [file join $tools signoff] [::solvind::program signoff "the test links it"]
    set ::env(PATH) $tools
} -body {
    list [failure {bench_in $good build/pad -corners typ}] [left $good]
} -cleanup {
    set ::env(PATH) $path
} -result {{gnuplot is not on PATH; the bench plots are drawn with it} {}}

# RESULTS TABLE
set config [::solvind::config::read [file join $cases bench_pad.toml] $root]
set rows [concat [::solvind::datasheet::rows $config] [list [dict create name s21 figure sp.s21_db bench sp min 10]]]

proc calls {args} {
    set calls {}
    foreach {corner file} $args {
        lappend calls [dict create corner $corner bench op place runs/$corner.op \
            values [::solvind::values::read [file join $::cases $file] true]]
    }
    return $calls
}

proc figures {summary row corner} {
    foreach entry $summary {
        if {[dict get $entry row] eq $row} {
            set result [dict get $entry corners $corner]
            return [lmap key {count least mean sigma greatest value folder} {
                expr {[dict exists $result $key] ? [list $key [dict get $result $key]] : [continue]}
            }]
        }
    }
    return "no row $row"
}

set summary [::solvind::datasheet::summary $rows [calls typ bench_values_typ.csv slow bench_values_slow.csv] 3]

test bench_command-2.1 {the rows of the benches run, and no row of another bench or of the layout} -body {
    lmap entry $summary {list [dict get $entry row] [dict get $entry kind] [dict get $entry limit]}
} -result {{supply_current nominal {max 10}} {scaled_current at {min 0.1, max 10}} {supply_voltage nominal measured} {supply_current_mismatch samples {max 10}}}

test bench_command-2.2 {samples 3, 1, 2 at typ: least 1, mean 2, sigma 1, greatest 3} -body {
    figures $summary supply_current_mismatch typ
} -result {{count 3} {least 1.0} {mean 2.0} {sigma 1.0} {greatest 3.0}}

test bench_command-2.3 {samples 2, 6, 4 at slow: least 2, mean 4, sigma 2, greatest 6} -body {
    figures $summary supply_current_mismatch slow
} -result {{count 3} {least 2.0} {mean 4.0} {sigma 2.0} {greatest 6.0}}

test bench_command-2.4 {at points with the greater value first, then with the lesser first} -body {
    list [figures $summary scaled_current typ] [figures $summary scaled_current slow]
} -result {{{count 2} {least 0.5} {greatest 2.5}} {{count 2} {least 0.5} {greatest 2.5}}}

test bench_command-2.5 {a row missing at a corner has no value and names its run folder} -body {
    list [figures $summary supply_current typ] [figures $summary supply_current slow]
} -result {{{count 1} {value 1.5}} {{count 0} {folder runs/slow.op/spec/op/slow}}}

test bench_command-2.6 {the table holds the facts and a line for each row} -body {
    set text [::solvind::datasheet::markdown bench_pad $summary {typ slow} \
        [dict create command {solvind bench build/pad -mc 3} corners {typ slow} benches op samples 3 netlist "schematic (the layout of bench_pad is empty)"]]
    lmap line [split $text \n] {
        expr {[string match {| supply*} $line] || [string match {| scaled*} $line] || [string match {| mismatch*} $line] || [string match Made* $line] ? $line : [continue]}
    }
} -result [list \
    {Made by `solvind bench build/pad -mc 3`.} \
    {| mismatch samples | 3 at each corner |} \
    {| supply_current | mA | max 10 | 1.5 | no value (runs/slow.op/spec/op/slow) |} \
    {| supply_voltage | V | measured | 1.2 | 1.14 |} \
    {| scaled_current | mA | min 0.1, max 10 | gain 1, 2 | 0.5 to 2.5 | 0.5 to 2.5 |} \
    {| supply_current_mismatch | mA | max 10 | typ | 3 | 1 | 2 | 1 | 3 |} \
    {| supply_current_mismatch | mA | max 10 | slow | 3 | 2 | 4 | 2 | 6 |}]

test bench_command-2.7 {without samples the mismatch rows are left out} -body {
    lmap entry [::solvind::datasheet::summary $rows [calls typ bench_values_typ.csv] 0] {dict get $entry row}
} -result {supply_current scaled_current supply_voltage}

test bench_command-2.8 {one sample has no sigma} -body {
    set result [::solvind::datasheet::spread l typ {{" sample 1" 4.0}}]
    list [dict get $result count] [dict get $result least] [::solvind::datasheet::shown [dict get $result sigma]]
} -result {1 4.0 -}

test bench_command-2.9 {a values file of another corner fails} -body {
    failure {::solvind::datasheet::summary $rows [calls slow bench_values_typ.csv] 0}
} -result {the values of op at slow hold supply_current at 'typ', which is not at slow}

test bench_command-2.10 {a nominal row at a place with a suffix fails} -body {
    failure {::solvind::datasheet::nominal supply_current typ {{" gain=1" 1.0}}}
} -result {supply_current has a value at 'typ gain=1', but the row has no at and no samples}

test bench_command-2.11 {an at point that sets another parameter fails} -body {
    failure {::solvind::datasheet::over scaled_current typ {{" vtune=0.3" 1.0}} {gain {1 2}}}
} -result {scaled_current has a value at 'typ vtune=0.3', which does not set gain}

test bench_command-2.15 {a values file of the header alone is no values, as signoff leaves it when every run failed} -body {
    ::solvind::write_file [file join $work header_only.csv] "row,where,value,unit,netlist\n"
    list [::solvind::values::read [file join $work header_only.csv] true] [failure {::solvind::values::read [file join $work header_only.csv]}]
} -match glob -result {{} {*header_only.csv holds no values}}

set garbled {
    2.12 {a value that is not a number} bench_values_text.csv   {*bench_values_text.csv:3: supply_voltage at typ is not a number: '1.2 V'}
    2.13 {a short line}                 bench_values_short.csv  {*bench_values_short.csv:3: not 5 plain fields: 'supply_voltage,typ,1.2,V'}
    2.14 {a missing header}             bench_values_header.csv {*bench_values_header.csv: the first line is not 'row,where,value,unit,netlist'}
}
foreach {number name file expected} $garbled {
    test bench_command-$number "a values file with $name fails" -body {
        failure {::solvind::datasheet::summary $rows [calls typ $file] 0}
    } -match glob -result $expected
}

# DATA FILES AND PLOTS
set columns {frequency s11db s21db s12db s22db}

test bench_command-3.1 {a good data file is read by its column names} -body {
    set data [::solvind::datasheet::data [file join $cases bench_sparams.txt] {s21db frequency}]
    list [dict keys $data] [llength [dict get $data frequency]] [lindex [dict get $data frequency] 0] [lindex [dict get $data s21db] 0]
} -result {{s21db frequency} 10 100000000.0 12.9999997}

set broken {
    3.2 {a missing column}  bench_sparams_column.txt {data file *bench_sparams_column.txt has no column s22db; its header is 'frequency s11db s21db s12db'}
    3.3 {a non-number}      bench_sparams_text.txt   {*bench_sparams_text.txt:4: s12db 'nan' is not a number}
    3.4 {a short line}      bench_sparams_short.txt  {*bench_sparams_short.txt:5: 4 fields where the header names 5 columns}
    3.5 {an empty file}     bench_empty.txt          {data file *bench_empty.txt is empty}
    3.6 {no file}           bench_none.txt           {data file *bench_none.txt does not exist}
}
foreach {number name file expected} $broken {
    test bench_command-$number "a data file with $name fails" -body {
        failure {::solvind::datasheet::data [file join $cases $file] $columns}
    } -match glob -result $expected
}

test bench_command-3.7 {a header without rows fails} -body {
    ::solvind::write_file [file join $work header_only.txt] " frequency s21db\n"
    failure {::solvind::datasheet::data [file join $work header_only.txt] {frequency s21db}}
} -match glob -result {data file *header_only.txt has a header and no rows}

set drawn {
    3.8 sp    bench_sparams.txt sparams.png
    3.9 noise bench_nf.txt      nf.png
    3.10 ai   bench_ai.txt      ai.png
}
foreach {number bench file name} $drawn {
    test bench_command-$number "the $bench plot from good files is a PNG" -body {
        set folder [file join $work plots]
        set path [::solvind::datasheet::draw $bench [dict create typ [file join $cases $file] slow [file join $cases $file]] $folder bench_pad]
        list [file tail $path] [png $path]
    } -result [list $name png]
}

test bench_command-3.11 {a plot with a garbled data file at one corner fails and leaves no PNG} -body {
    set folder [file join $work plots_garbled]
    list [failure {::solvind::datasheet::draw sp [dict create typ [file join $cases bench_sparams.txt] slow [file join $cases bench_sparams_text.txt]] $folder bench_pad}] \
        [file exists [file join $folder sparams.png]]
} -match glob -result {{*bench_sparams_text.txt:4: s12db 'nan' is not a number} 0}

test bench_command-3.12 {a frequency of 0 fails on the log axis} -body {
    ::solvind::write_file [file join $work zero.txt] " frequency nf_db\n 0 2.0\n 1e9 2.1\n"
    failure {::solvind::datasheet::draw noise [dict create typ [file join $work zero.txt]] $work bench_pad}
} -match glob -result {data file *zero.txt has a frequency of 0.0, which a log axis cannot show}

test bench_command-3.13 {every sample falls in a bin, in both orders of the corners} -body {
    set first [::solvind::datasheet::bins {typ {1 2 3 4} slow {10.5 10}}]
    set second [::solvind::datasheet::bins {slow {10 10.5} typ {4 3 2 1}}]
    lmap bins [list $first $second] {
        list [dict get $bins low] [dict get $bins width] \
            [tcl::mathop::+ {*}[dict get $bins counts typ]] [tcl::mathop::+ {*}[dict get $bins counts slow]] \
            [lindex [dict get $bins counts typ] end] [lindex [dict get $bins counts slow] end]
    }
} -result {{1 0.25 4 2 0 1} {1 0.25 4 2 0 1}}

test bench_command-3.14 {samples that all agree fill one bin} -body {
    set bins [::solvind::datasheet::bins {typ {2 2}}]
    list [dict get $bins counts] [format %.4g [dict get $bins width]]
} -result {{typ 2} 0.002}

test bench_command-3.15 {a histogram is a PNG} -body {
    png [::solvind::datasheet::histogram mc_supply.png "bench_pad supply current" "supply current (mA)" {typ {1 1.2 1.1} slow {0.8 0.9}} [file join $work plots]]
} -result png

test bench_command-3.16 {a histogram with no sample fails} -body {
    failure {::solvind::datasheet::histogram mc_supply.png title label {} $work}
} -result {no sample at any corner for mc_supply.png}

# RUNS THROUGH SIGNOFF
test bench_command-4.1 {two corners with two mismatch samples} -body {
    set said [bench_in $good build/pad -corners {typ slow} -mc 2 -jobs 2]
    set out [file join $good build pad bench]
    set values [lines_of [file join $out values.csv]]
    set table [lines_of [file join $out results.md]]
    list $said [left $good] [lindex $values 0] [llength $values] \
        [lsort -unique [lmap line [lrange $values 1 end] {join [lrange [split $line ,] 0 2] ,}]] \
        [llength [lsearch -all -regexp $table {^\| supply_current \| mA \| max 10 \| [0-9.]+ \| [0-9.]+ \|$}]] \
        [llength [lsearch -all -regexp $table {^\| scaled_current \| mA \| min 0.1, max 10 \| gain 1, 2 \| [0-9.]+ to [0-9.]+ \| [0-9.]+ to [0-9.]+ \|$}]] \
        [llength [lsearch -all -regexp $table {^\| supply_current_mismatch \| mA \| max 10 \| (typ|slow) \| 2 \| [0-9.]+ \| [0-9.]+ \| [0-9.e-]+ \| [0-9.]+ \|$}]] \
        [lsearch -inline $table {| netlist *}] [png [file join $out mc_supply.png]] \
        [file exists [file join $out sparams.png]] [file isfile [file join $out runs typ.op signoff.log]]
} -result [list {wrote build/pad/bench: values.csv, results.md, mc_supply.png} bench \
    corner,bench,row,where,value,unit,netlist 13 \
    {slow,op,scaled_current slow,op,supply_current slow,op,supply_current_mismatch slow,op,supply_voltage typ,op,scaled_current typ,op,supply_current typ,op,supply_current_mismatch typ,op,supply_voltage} \
    1 1 2 {| netlist | schematic (the layout of bench_pad is empty) |} png 0 1]

test bench_command-4.2 {a corner at which the deck quits gives rows of no value, and the older outputs go} -body {
    set said [bench_in $good build/pad -corners {typ low}]
    set out [file join $good build pad bench]
    set table [lines_of [file join $out results.md]]
    list $said [lmap line [lsearch -all -inline -regexp $table {^\| (supply|scaled)}] {numbers $line}] \
        [lsearch -inline $table {## Mismatch}] [file exists [file join $out mc_supply.png]] \
        [file isdirectory [file join $out runs low.op spec op low]]
} -result [list {wrote build/pad/bench: values.csv, results.md} [list \
    {| supply_current | mA | max 10 | N | no value (runs/low.op/spec/op/low) |} \
    {| supply_voltage | V | measured | N | no value (runs/low.op/spec/op/low) |} \
    {| scaled_current | mA | min 0.1, max 10 | gain 1, 2 | N to N | no value (runs/low.op/spec/op) |}] {} 0 1]

test bench_command-4.3 {calls that signoff cannot serve fail the command, name their logs and write no table} -body {
    set root [project broken {tests/cases/bench_op.sp tests/cases/bench_gone.sp}]
    set message [failure {bench_in $root build/pad -corners {typ slow} -jobs 2}]
    set log [file join $root build pad bench.stage runs typ.op signoff.log]
    list $message [left $root] [string match {*SIGNOFF ERROR*} [text_of $log]]
} -result [list "signoff could not serve 2 of 2 calls, so no table was written:
    op at typ (exit 2), log build/pad/bench.stage/runs/typ.op/signoff.log
    op at slow (exit 2), log build/pad/bench.stage/runs/slow.op/signoff.log" bench.stage 1]

test bench_command-4.4 {an sp bench whose deck writes no sparams.txt fails the command} -body {
    set root [project noplot {{name = "op"} {name = "sp"} {"op.} {"sp.}}]
    set message [failure {bench_in $root build/pad -corners typ -mc 2 -jobs 1}]
    list $message [left $root]
} -result [list "data file build/pad/bench.stage/runs/typ.sp/spec/sp/typ/sparams.txt does not exist" bench.stage]

test bench_command-4.5 {only a bench that a mismatch row reads is given the samples} -body {
    set root [project twobench [list "\[\[bench\]\]\nname = \"op\"" \
        "\[\[bench\]\]\nname = \"extra\"\ndeck = \"tests/cases/bench_op.sp\"\nas_printed = \[\"idd_ma\"\]\n\n\[\[bench\]\]\nname = \"op\"" \
        "# ROWS\n" "# ROWS\n\[\[spec\]\]\nname = \"extra_current\"\nfigure = \"extra.idd_ma\"\nmax = 10\nunit = \"mA\"\n\n"]]
    bench_in $root build/pad -corners typ -mc 2 -jobs 2
    set runs [file join $root build pad bench runs]
    list [llength [glob -nocomplain -directory [file join $runs typ.op spec op] typ_sample_*]] \
        [llength [glob -nocomplain -directory [file join $runs typ.extra spec extra] typ_sample_*]] \
        [file isdirectory [file join $runs typ.extra spec extra typ]]
} -result {2 0 1}

cleanupTests
