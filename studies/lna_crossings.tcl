set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind

# signoff reads every path of the configuration against the project root
cd $root
set source signoff/lna_wlan24.toml
set limits signoff/lna_wlan24.limits.toml
set out build/lna_crossings
set config $out/lna_wlan24_crossings.toml
set runs $out/runs
set benches {op sp noise wake}
set parallel 6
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
puts "[llength $corners] crossings in $config"

# BOUND ROWS
# Mismatch and stretch rows are left out. A row on a figure of the cell, not of a bench, has no
# crossing to run on the schematic and is listed as such.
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
    if {$bench ni $benches} {
        lappend unrun "$name ([dict get $row figure])"
        continue
    }
    foreach key {corners statistic} {
        if {[dict exists $row $key]} {
            ::solvind::fail "row $name has $key, which this study does not read"
        }
    }
    set points {{}}
    if {[dict exists $row at]} {
        if {[dict size [dict get $row at]] != 1} {
            ::solvind::fail "row $name: only an at of one parameter is read here"
        }
        set points {}
        dict for {parameter values} [dict get $row at] {
            foreach value $values {
                lappend points [list $parameter $value]
            }
        }
    }
    dict set row bench $bench
    dict set row name $figure
    dict set row row $name
    dict set row points $points
    if {![dict exists $row unit]} {
        dict set row unit ""
    }
    lappend rows $row
}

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
# runs of one bench can go side by side. Each signoff sim is held to one core.
proc start {corner bench} {
    global signoff config runs
    set command [list $signoff sim $config $bench --corner $corner --schematic --samples 0 -j 1 --out $runs/$corner.$bench]
    set channel [open |[concat $command {2>@1}] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $corner $bench]
    incr ::running
}

proc collect {channel corner bench} {
    global output status runs
    append output($corner,$bench) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status($corner,$bench) 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status($corner,$bench) [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    ::solvind::write_file $runs/$corner.$bench.log $output($corner,$bench)
    incr ::running -1
    launch
}

proc launch {} {
    global queue parallel
    while {$::running < $parallel && [llength $queue] > 0} {
        set queue [lassign $queue corner bench]
        start $corner $bench
    }
    if {$::running == 0} {
        set ::finished 1
    }
}

set queue {}
foreach bench $benches {
    foreach corner $corners {
        lappend queue [dict get $corner name] $bench
    }
}
set total [expr {[llength $queue] / 2}]
set running 0
set started [clock milliseconds]
launch
vwait finished
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

set failures {}
dict for {path text} $inputs {
    if {![file readable $path] || [::solvind::read_file $path] ne $text} {
        lappend failures "$path changed during the run"
    }
}

# FIGURES
# Lines such as "op NAME vtune=0.3: idd_ma=9.03, idd_pd_ua=1.87". The run without an at point has
# an empty point, and its vtune is the deck's default.
set csv [list corner,bench,vtune,figure,value]
set values [dict create]
set verdicts [dict create]
foreach corner $corners {
    set name [dict get $corner name]
    foreach bench $benches {
        set log $output($name,$bench)
        set found 0
        foreach line [split $log \n] {
            if {[regexp {^row (\w+), (\w+)} $line -> row word]} {
                dict set verdicts $name $row $word
                if {$word ni {met missed measured}} {
                    lappend failures "$name $bench: $line"
                }
                continue
            }
            if {![regexp "^$bench ${name}(?: (\\w+)=(\\S+))?: (.*)\$" $line -> parameter point pairs]} {
                continue
            }
            set where [expr {$parameter eq "" ? "" : [list $parameter $point]}]
            foreach pair [split $pairs ,] {
                if {![regexp {^\s*(\w+)=(\S+)$} $pair -> figure value] || ![::solvind::bench::number $value]} {
                    lappend failures "$name $bench: $line"
                    break
                }
                dict set values $name $bench $where $figure $value
                lappend csv [join [list $name $bench [expr {$parameter eq "vtune" ? $point : ""}] $figure $value] ,]
                incr found
            }
        }
        if {$found == 0} {
            lappend failures "$name $bench: no figures, exit status $status($name,$bench); see $runs/$name.$bench.log"
        } elseif {$status($name,$bench) ni {0 1}} {
            lappend failures "$name $bench: exit status $status($name,$bench); see $runs/$name.$bench.log"
        }
    }
}
::solvind::write_file $out/crossings.csv "[join $csv \n]\n"

# JUDGEMENT
# Each value is taken as printed by signoff sim, to five significant digits. A row is checked against
# signoff's own verdict at the same crossing, and a disagreement is a failure.
proc margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc place {corner point} {
    if {$point eq ""} {
        return $corner
    }
    return "$corner [join $point =]"
}

set misses {}
set table {}
foreach row $rows {
    set worst ""
    set unjudged 0
    foreach corner $corners {
        set name [dict get $corner name]
        set missed 0
        foreach point [dict get $row points] {
            set key [list $name [dict get $row bench] $point [dict get $row name]]
            if {![dict exists $values {*}$key]} {
                lappend failures "$name: [dict get $row row] has no [dict get $row bench].[dict get $row name] at '[place $name $point]'"
                incr unjudged
                continue
            }
            set value [dict get $values {*}$key]
            set margin [margin $row $value]
            if {$margin < 0} {
                lappend misses [list [dict get $row row] [place $name $point] $value [dict get $row unit]]
                set missed 1
            }
            if {$worst eq "" || $margin < [lindex $worst 2]} {
                set worst [list [place $name $point] $value $margin]
            }
        }
        if {[dict exists $verdicts $name [dict get $row row]]} {
            set word [dict get $verdicts $name [dict get $row row]]
            if {$word eq "missed" && !$missed || $word eq "met" && $missed} {
                lappend failures "$name: [dict get $row row] $word by signoff, [expr {$missed ? "missed" : "met"}] here"
            }
        } else {
            lappend failures "$name: signoff printed no verdict for [dict get $row row]"
        }
    }
    lappend table [list $row $worst $unjudged]
}

# REPORT
# The worst value is over the points that gave one, and the last column counts the points that did not.
set format "%-18s %-14s %-12s %-28s %-12s %-5s %s"
puts ""
puts [format $format row limit worst crossing margin unit "no value"]
foreach entry $table {
    lassign $entry row worst unjudged
    set bounds {}
    foreach side {min max} {
        if {[dict exists $row $side]} {
            lappend bounds "$side [dict get $row $side]"
        }
    }
    if {$worst eq ""} {
        puts [format $format [dict get $row row] [join $bounds ", "] - - - [dict get $row unit] $unjudged]
        continue
    }
    lassign $worst where value margin
    puts [format $format [dict get $row row] [join $bounds ", "] $value $where [format %.5g $margin] [dict get $row unit] $unjudged]
}
foreach entry $unrun {
    puts "not run here: $entry, a figure of the layout and not of a bench"
}

puts ""
puts "[llength $misses] misses"
foreach miss $misses {
    lassign $miss row where value unit
    puts [string trimright "MISS $row at $where: $value $unit"]
}

puts ""
foreach failure $failures {
    puts "FAILED $failure"
}
puts [format "%d runs of %d crossings and %d benches, %d at a time, in %.0f s; %d problems" \
    $total [llength $corners] [llength $benches] $parallel $seconds [llength $failures]]
exit [expr {[llength $failures] > 0}]
