set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind
source [file join $here spice_options.tcl]

# signoff reads every path of the configuration against the project root
cd $root
set arguments [::solvind::options {-benches {op sp noise wake} -options {} -out build/lna_crossings} $argv lna_crossings.tcl]
set benches [dict get $arguments -benches]
foreach bench $benches {
    if {$bench ni {op sp noise wake}} {
        ::solvind::fail "-benches: $bench is not one of op, sp, noise and wake"
    }
}
set out [dict get $arguments -out]
set source signoff/lna_wlan24.toml
set spec [::solvind::spec::load specs/wlan24.spec]
set limits [dict get $spec limits]
set tunes [dict get $spec tune]
set config $out/lna_wlan24_crossings.toml
set runs $out/runs
set parallel 2
set signoff [::solvind::program signoff "the crossings run through signoff sim"]

file delete -force $runs $config $out/crossings.csv
file mkdir $runs

# CROSSINGS
# The HBT corner is also run against the other passive corner. Those crossings carry it in their
# name (ff_bcs_hbtwcs_hot_high), and the others have res, cap and hbt together (ff_bcs_hot_high).
set corners {}
foreach process {ss ff sf fs} {
    foreach passive {bcs wcs} {
        foreach hbt {bcs wcs} {
            foreach {temp heat} {-40 cold 85 hot} {
                foreach {vdd supply} {1.14 low 1.26 high} {
                    set name [join [list $process $passive {*}[expr {$hbt eq $passive ? "" : "hbt$hbt"}] $heat $supply] _]
                    lappend corners [dict create name $name process $process passive $passive hbt $hbt vdd $vdd temp $temp]
                }
            }
        }
    }
}
foreach {temp heat} {-40 cold 85 hot} {
    foreach {vdd supply} {1.14 low 1.26 high} {
        lappend corners [dict create name tt_typ_${heat}_$supply process tt passive typ hbt typ vdd $vdd temp $temp]
    }
}

# CELL, BENCHES AND SPICE OPTIONS
# The sections are copied as text, so the scratch file follows the configuration's own comments and
# keys. Comments just above a header travel with that header. Corners are replaced by the crossings,
# faults are not simulated by signoff sim, and the configuration's own rows (the TUNE ends) are left
# out, so the crossings hold the limits file's rows alone; any other section stops the run so that it
# is looked at.
set kept {}
set block {}
set pending {}
set section ""
set number 0
foreach line [split [::solvind::read_file $source] \n] {
    incr number
    set body [string trim $line]
    if {[regexp {^\[\[?([A-Za-z_]+)\]\]?$} $body -> name]} {
        if {$section ni {"" corner fault spec}} {
            lappend kept [string trim [join $block \n] \n]
        }
        if {$name ni {cell bench spice vars corner fault spec}} {
            ::solvind::fail "$source:$number: section \[$name\] is not copied into the crossings configuration"
        }
        set section $name
        set block [concat $pending [list $line]]
        set pending {}
    } elseif {$body eq "" || [string index $body 0] eq "#"} {
        lappend pending $line
    } elseif {$section eq ""} {
        if {![regexp {^include\s*=\s*"([^"]*)"} $body -> included] || $included ne $limits} {
            ::solvind::fail "$source:$number: only the include of $limits may come before the first section"
        }
    } else {
        lappend block {*}$pending $line
        set pending {}
    }
}
if {$section ni {"" corner fault spec}} {
    lappend kept [string trim [join $block \n] \n]
}

set text "include = \"$limits\"\n\n[join $kept \n\n]\n\n# CROSSINGS\n"
if {[dict get $arguments -options] ne ""} {
    set text [with_spice_options $text [dict get $arguments -options] $source]
}
foreach corner $corners {
    append text "\[\[corner\]\]\nname = \"[dict get $corner name]\"\nprocess = \"[dict get $corner process]\"\n"
    if {[dict get $corner passive] ne "typ"} {
        append text "res = \"[dict get $corner passive]\"\ncap = \"[dict get $corner passive]\"\nhbt = \"[dict get $corner hbt]\"\n"
    }
    append text "vdd = [dict get $corner vdd]\ntemp = [dict get $corner temp]\n\n"
}
::solvind::write_file $config $text
if {[catch {exec $signoff validate $config 2>@1} message options]} {
    ::solvind::fail "signoff validate refused $config: $message"
}
set options [spice_options $config]
puts "[llength $corners] crossings in $config at TUNE [join $tunes {, }] V, spice options \"$options\""

# BOUND ROWS
# Mismatch and stretch rows are left out. A row on a figure of the cell, not of a bench, has no
# crossing to run on the schematic and is listed as such. Every row is judged at each TUNE setting,
# because signoff's --at takes the place of a row's own at.
set rows {}
set unrun {}
foreach row [dict get [::solvind::config::read $limits $root] spec] {
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        continue
    }
    if {[dict exists $row samples] || !([dict exists $row min] || [dict exists $row max])} {
        continue
    }
    set name [dict get $row name]
    if {![regexp {^([^.]+)\.(\w+)$} [dict get $row figure] -> bench figure]} {
        ::solvind::fail "row $name: figure [dict get $row figure] is not BENCH.NAME"
    }
    if {$bench ni {op sp noise wake}} {
        lappend unrun "$name ([dict get $row figure]), a figure of the layout and not of a bench"
        continue
    }
    if {$bench ni $benches} {
        lappend unrun "$name ([dict get $row figure]), its bench left out by -benches"
        continue
    }
    foreach key {corners statistic} {
        if {[dict exists $row $key]} {
            ::solvind::fail "row $name has $key, which this study does not read"
        }
    }
    if {[dict exists $row at]} {
        dict for {parameter values} [dict get $row at] {
            if {$parameter ne "vtune"} {
                ::solvind::fail "row $name: at $parameter is not read here, only vtune"
            }
            foreach value $values {
                if {[lsearch -exact -real $tunes $value] < 0} {
                    ::solvind::fail "row $name: at vtune $value is not one of the TUNE settings [join $tunes {, }] V"
                }
            }
        }
    }
    set limit [dict create row $name figure $figure bench $bench unit ""]
    foreach key {min max unit} {
        if {[dict exists $row $key]} {
            dict set limit $key [dict get $row $key]
        }
    }
    lappend rows $limit
}
set s21 [lsearch -inline -index 0 -exact [lmap row $rows {list [dict get $row row] $row}] s21]
if {$s21 eq "" && "sp" in $benches} {
    ::solvind::fail "$limits has no bound row s21 on the sp bench"
}
set s21 [lindex $s21 1]

# INPUTS
# The netlist and decks are read before and after the runs, because a rebuild of the block during
# the run would mix two designs in one table.
set inputs [dict create]
set configuration [::solvind::config::read $config $root]
foreach path [concat [lmap cell [dict get $configuration cell] {dict get $cell schematic}] \
        [lmap bench [dict get $configuration bench] {dict get $bench deck}]] {
    dict set inputs $path [::solvind::read_file $path]
}

# RUNS
# Two runs into one folder are refused by signoff, so each corner and bench gets its own --out, and
# runs of one bench can go side by side. Each signoff sim is held to one core and runs the TUNE
# settings one after another.
set calls {}
set commands {}
set sweep vtune=[join $tunes ,]
foreach bench $benches {
    foreach corner $corners {
        set name [dict get $corner name]
        lappend calls [list $name $bench]
        lappend commands [list $signoff sim $config $bench --corner $name --schematic --samples 0 \
            --at $sweep -j 1 --out $runs/$name.$bench]
    }
}

proc collect {index status text seconds} {
    global calls output runs
    lassign [lindex $calls $index] name bench
    set output($name,$bench) [list $status $text]
    ::solvind::write_file $runs/$name.$bench.log $text
}

set started [clock milliseconds]
::solvind::pool::run $commands $parallel collect
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

set failures {}
dict for {path text} $inputs {
    if {![file readable $path] || [::solvind::read_file $path] ne $text} {
        lappend failures "$path changed during the run"
    }
}

# FIGURES
# The figures of all benches at one crossing and TUNE setting go into one set, so a figure name
# printed by two benches is a failure.
set csv [list corner,bench,vtune,figure,value]
set results [dict create]
set verdicts [dict create]
set origin [dict create]
foreach corner $corners {
    set name [dict get $corner name]
    foreach tune $tunes {
        dict set results [list $name $tune] {}
    }
    foreach bench $benches {
        lassign $output($name,$bench) status log
        set read [::solvind::crossings::sim_output $log $bench $name vtune $tunes]
        lappend failures {*}[dict get $read problems]
        dict for {row word} [dict get $read verdicts] {
            dict set verdicts $name $row $word
        }
        dict for {tune figures} [dict get $read figures] {
            dict for {figure value} $figures {
                if {[dict exists $origin $name $tune $figure]} {
                    lappend failures "$name: $figure is printed by both [dict get $origin $name $tune $figure] and $bench"
                }
                dict set origin $name $tune $figure $bench
                dict set results [list $name $tune] $figure $value
                lappend csv [join [list $name $bench $tune $figure $value] ,]
            }
        }
        if {$status ni {0 1}} {
            lappend failures "$name $bench: exit status $status; see $runs/$name.$bench.log"
        }
    }
}
::solvind::write_file $out/crossings.csv "[join $csv \n]\n"

# JUDGEMENT
# Each value is taken as printed by signoff sim, to five significant digits. A place that gave no
# value for a row is a miss of that row. A row is checked against signoff's own verdict at the same
# crossing, and a disagreement is a failure.
set verdict [::solvind::crossings::judge_settings $rows $results $tunes]
foreach miss [dict get $verdict misses] {
    lassign $miss place figure value bounds
    if {$value eq "missing"} {
        lappend failures "[lindex $place 0] at TUNE [lindex $place 1] V: no $figure"
    }
}
foreach corner $corners {
    set name [dict get $corner name]
    foreach row $rows {
        set missed 0
        foreach miss [dict get $verdict misses] {
            if {[lindex $miss 0 0] eq $name && [lindex $miss 1] eq [dict get $row figure]} {
                set missed 1
            }
        }
        if {![dict exists $verdicts $name [dict get $row row]]} {
            lappend failures "$name: signoff printed no verdict for [dict get $row row]"
            continue
        }
        set word [dict get $verdicts $name [dict get $row row]]
        if {$word eq "missed" && !$missed || $word eq "met" && $missed} {
            lappend failures "$name: [dict get $row row] $word by signoff, [expr {$missed ? "missed" : "met"}] here"
        }
    }
}

# REPORT
# The worst value is over the points that gave one, and the last column counts the points that did not.
proc bounds_text {row} {
    set bounds {}
    foreach side {min max} {
        if {[dict exists $row $side]} {
            lappend bounds "$side [dict get $row $side]"
        }
    }
    return [join $bounds ", "]
}

proc shown {least} {
    if {[dict get $least margin] eq "none"} {
        return [list - - - - [dict get $least unit] [dict get $least unvalued]]
    }
    return [list [format %.5g [dict get $least value]] {*}[dict get $least crossing] \
        [format %.4g [dict get $least margin]] [dict get $least unit] [dict get $least unvalued]]
}

proc table {title entries} {
    set format "%-18s %-12s %-10s %-26s %-5s %-10s %-5s %s"
    puts ""
    puts $title
    puts [format $format row limit worst crossing TUNE margin unit "no value"]
    foreach least $entries {
        puts [format $format [dict get $least row] [bounds_text $least] {*}[shown $least]]
    }
}

table "Worst of each row over the crossings and TUNE settings" [dict get $verdict measured]
foreach entry $unrun {
    puts "not run here: $entry"
}
foreach tune $tunes {
    table "Worst of each row at TUNE $tune V" [dict get $verdict settings $tune]
}

if {$s21 ne ""} {
    set least [lindex [lsearch -inline -index 0 -exact [lmap least [dict get $verdict measured] {list [dict get $least row] $least}] s21] 1]
    lassign [shown $least] value crossing tune margin unit unvalued
    puts ""
    puts "least margin of s21: $margin $unit at $crossing, TUNE $tune V ($value $unit, [bounds_text $s21]); $unvalued points without a value"
}

set misses [lsearch -all -inline -not -index 2 -exact [dict get $verdict misses] missing]
puts ""
puts "[llength $misses] misses"
foreach miss $misses {
    lassign $miss place figure value bounds
    set row [lsearch -inline -index 0 -exact [lmap row $rows {list [dict get $row figure] $row}] $figure]
    set row [lindex $row 1]
    puts [string trimright "MISS [dict get $row row] at [lindex $place 0], TUNE [lindex $place 1] V: $value [dict get $row unit] ($bounds)"]
}

puts ""
foreach failure $failures {
    puts "FAILED $failure"
}
puts [format "%d calls of %d crossings and %d benches at %d TUNE settings, %d at a time, in %.0f s; %d problems" \
    [llength $commands] [llength $corners] [llength $benches] [llength $tunes] $parallel $seconds [llength $failures]]
exit [expr {[llength $failures] > 0}]
