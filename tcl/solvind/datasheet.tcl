namespace eval ::solvind::datasheet {
    variable defaults {-corners {} -mc 0 -benches {} -jobs {}}
    variable header {corner bench row where value unit netlist}
    variable channel stdout  ;# progress lines

    # Each bench with a plot, its data file in the nominal run folder and the columns drawn
    variable plots {
        sp {file sparams.txt png sparams.png columns {frequency s11db s21db s12db s22db}}
        noise {file nf.txt png nf.png columns {frequency nf_db}}
        ai {file ai.txt png ai.png columns {frequency l_nh q}}
    }
    variable histograms {
        mc_s21.png {row s21_mismatch label S21}
        mc_supply.png {row supply_current_mismatch label {supply current}}
    }
    variable signature "\x89PNG\r\n\x1a\n"
}

# ARGUMENTS

proc ::solvind::datasheet::given {arguments key} {
    foreach {name value} $arguments {
        if {$name eq $key} {
            return 1
        }
    }
    return 0
}

proc ::solvind::datasheet::whole {value option least {why ""}} {
    if {![regexp {^[1-9][0-9]*$} $value] || $value < $least} {
        ::solvind::fail "$option must be a whole number of at least $least$why, not '$value'"
    }
}

# The names of the configuration's entries of KEY, in their order
proc ::solvind::datasheet::names {config key} {
    if {![dict exists $config $key] || [llength [dict get $config $key]] == 0} {
        ::solvind::fail "the configuration has no \[\[$key\]\]"
    }
    set names {}
    foreach entry [dict get $config $key] {
        if {![dict exists $entry name]} {
            ::solvind::fail "a \[\[$key\]\] of the configuration has no name"
        }
        lappend names [dict get $entry name]
    }
    return $names
}

proc ::solvind::datasheet::chosen {value known what option} {
    if {[catch {llength $value} count]} {
        ::solvind::fail "$option must be a Tcl list, not '$value'"
    }
    if {$count == 0} {
        ::solvind::fail "$option names no $what"
    }
    set chosen {}
    foreach name $value {
        if {$name ni $known} {
            ::solvind::fail "$what $name is not in the configuration, which has [join $known {, }]"
        }
        if {$name in $chosen} {
            ::solvind::fail "$what $name is given twice"
        }
        lappend chosen $name
    }
    return $chosen
}

# Schematic or extraction for CELL, with the reason shown in the table
proc ::solvind::datasheet::netlist {config cell root} {
    if {[dict exists $config cell]} {
        foreach entry [dict get $config cell] {
            if {![dict exists $entry name] || [dict get $entry name] ne $cell} {
                continue
            }
            if {![dict exists $entry layout]} {
                ::solvind::fail "the \[\[cell\]\] $cell gives no layout; write layout = \"\" while it has none"
            }
            set layout [dict get $entry layout]
            if {$layout eq ""} {
                return [list schematic "the layout of $cell is empty"]
            }
            if {![file exists [file join $root $layout]]} {
                return [list schematic "the layout $layout does not exist yet"]
            }
            return [list extracted "extracted from $layout"]
        }
    }
    ::solvind::fail "the configuration has no \[\[cell\]\] named $cell"
}

# The configuration's rows, each with its bench and figure
proc ::solvind::datasheet::rows {config} {
    if {![dict exists $config spec]} {
        ::solvind::fail "the configuration has no \[\[spec\]\] rows"
    }
    set rows {}
    foreach row [dict get $config spec] {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            ::solvind::fail "a \[\[spec\]\] row without a name or figure: $row"
        }
        if {![regexp {^([^.]+)\.([A-Za-z_][A-Za-z0-9_]*)$} [dict get $row figure] -> bench figure]} {
            ::solvind::fail "spec row [dict get $row name]: figure '[dict get $row figure]' is not BENCH.NAME"
        }
        dict set row bench $bench
        lappend rows $row
    }
    return $rows
}

proc ::solvind::datasheet::tools {} {
    set gnuplot [::solvind::program gnuplot "the bench plots are drawn with it"]
    set signoff [::solvind::program signoff "the benches run through signoff sim"]

    # gnuplot only warns about an unknown terminal and still exits 0, so any output is a refusal.
    if {[catch {exec $gnuplot -e "set terminal pngcairo" < /dev/null 2>@1} message] || [string trim $message] ne ""} {
        ::solvind::fail "gnuplot cannot draw with pngcairo: [string trim $message]"
    }
    return [list $gnuplot $signoff]
}

# COMMAND

proc ::solvind::datasheet::command {dir args} {
    variable defaults
    variable header
    variable plots
    variable histograms
    set options [::solvind::options $defaults $args bench]
    set samples 0
    if {[given $args -mc]} {
        set samples [dict get $options -mc]
        whole $samples -mc 2 ", because signoff sim takes no single sample"
    }
    if {[given $args -jobs]} {
        whole [dict get $options -jobs] -jobs 1
    }
    set root [pwd]

    # design folder and configuration
    if {![file isdirectory $dir]} {
        ::solvind::fail "design folder $dir does not exist"
    }
    set sizesfile [file join $dir sizes.tcl]
    if {![file isfile $sizesfile]} {
        ::solvind::fail "$dir holds no sizes.tcl"
    }
    set cell [dict get [::solvind::sizes::load $sizesfile] cell]
    set configfile [file join signoff $cell.toml]
    if {![file isfile [file join $root $configfile]]} {
        ::solvind::fail "configuration $configfile of cell $cell does not exist in $root"
    }
    set config [::solvind::config::read [file join $root $configfile] $root]
    set corners [names $config corner]
    set benches [names $config bench]
    if {[given $args -corners]} {
        set corners [chosen [dict get $options -corners] $corners corner -corners]
    }
    if {[given $args -benches]} {
        set benches [chosen [dict get $options -benches] $benches bench -benches]
    }
    set rows [rows $config]
    lassign [netlist $config $cell $root] netlist reason
    lassign [tools] gnuplot signoff
    set jobs [expr {[given $args -jobs] ? [dict get $options -jobs] : [::solvind::cores]}]

    # calls
    set out [file join $dir bench]
    set stage [file join $dir bench.stage]
    file delete -force $stage
    file mkdir [file join $stage runs]
    # signoff sim runs every row of a bench over the samples it is given, so only the benches that a
    # mismatch row reads get them; the others would repeat their nominal run that many times.
    set mismatched {}
    foreach row $rows {
        if {[dict exists $row samples]} {
            lappend mismatched [dict get $row bench]
        }
    }

    set calls {}
    foreach bench $benches {
        set count [expr {$bench in $mismatched ? $samples : 0}]
        foreach corner $corners {
            set name $corner.$bench
            set folder [file join $stage runs $name]
            set call [list $signoff sim $configfile $bench --corner $corner --samples $count -j 1 --out $folder]
            if {$netlist eq "schematic"} {
                lappend call --schematic
            }
            lappend calls [dict create corner $corner bench $bench name $name folder $folder \
                place [file join runs $name] command $call]
        }
    }
    set calls [run $calls $jobs]

    # served calls
    # signoff sim exits 1 when a row is missed or not measured, a run that failed inside its deck included,
    # and 2 when it cannot serve the call. Only the second stops the table, because the first is signoff's verdict.
    set failed {}
    foreach call $calls {
        set log [file join [dict get $call folder] signoff.log]
        set status [dict get $call status]
        if {$status ni {0 1}} {
            lappend failed "[dict get $call bench] at [dict get $call corner] ([exit_text $status]), log $log"
        } elseif {![file isfile [file join [dict get $call folder] spec values.csv]]} {
            lappend failed "[dict get $call bench] at [dict get $call corner] (exit $status, but no spec/values.csv), log $log"
        }
    }
    if {[llength $failed] > 0} {
        ::solvind::fail "signoff could not serve [llength $failed] of [llength $calls] calls, so no table was written:\n    [join $failed "\n    "]"
    }

    # values
    set lines [list [join $header ,]]
    set read {}
    foreach call $calls {
        set path [file join [dict get $call folder] spec values.csv]
        set values [::solvind::values::read $path true]
        if {$netlist eq "schematic"} {
            foreach entry $values {
                if {[dict get $entry netlist] ne "schematic"} {
                    ::solvind::fail "$path: [dict get $entry row] at [dict get $entry where] is from the [dict get $entry netlist] netlist, not the schematic"
                }
            }
        }
        dict set call values $values
        lappend read $call
        foreach line [lrange [split [string trimright [::solvind::read_file $path] \n] \n] 1 end] {
            lappend lines "[dict get $call corner],[dict get $call bench],$line"
        }
    }
    set summary [summary $rows $read $samples]
    set facts [dict create \
        command [concat solvind bench [list $dir] $args] \
        corners $corners benches $benches samples $samples netlist "$netlist ($reason)"]
    set text [markdown $cell $summary $corners $facts]

    # plots
    set made {}
    foreach bench $benches {
        if {![dict exists $plots $bench]} {
            continue
        }
        set files [dict create]
        foreach corner $corners {
            dict set files $corner [file join $stage runs $corner.$bench spec $bench $corner [dict get $plots $bench file]]
        }
        lappend made [file tail [draw $bench $files $stage $cell]]
    }
    if {$samples > 0} {
        dict for {png histogram} $histograms {
            foreach entry $summary {
                if {[dict get $entry row] eq [dict get $histogram row] && [dict get $entry kind] eq "samples"} {
                    set groups [dict create]
                    dict for {corner found} [dict get $entry corners] {
                        if {[dict get $found count] > 0} {
                            dict set groups $corner [dict get $found numbers]
                        }
                    }
                    histogram $png "$cell [dict get $histogram label] over $samples mismatch samples" \
                        [quantity [dict get $histogram label] [dict get $entry unit]] $groups $stage
                    lappend made $png
                }
            }
        }
    }

    # placing
    ::solvind::write_file [file join $stage values.csv] "[join $lines \n]\n"
    ::solvind::write_file [file join $stage results.md] $text
    file delete -force $out
    ::solvind::place $stage $out
    file delete -force $stage
    return "wrote $out: [join [concat values.csv results.md $made] {, }]"
}

proc ::solvind::datasheet::exit_text {status} {
    if {[string is integer -strict $status]} {
        return "exit $status"
    }
    return $status
}

# RUNS
# Each call's output is written to its folder when it ends, because signoff empties the --out folder
# as it starts.

proc ::solvind::datasheet::run {calls jobs} {
    variable finished
    variable ended
    set finished $calls
    set ended 0
    ::solvind::pool::run [lmap call $calls {dict get $call command}] $jobs [namespace current]::finish
    return $finished
}

proc ::solvind::datasheet::finish {index status output seconds} {
    variable finished
    variable ended
    variable channel
    set call [lindex $finished $index]
    ::solvind::write_file [file join [dict get $call folder] signoff.log] $output
    dict set call status $status
    dict set call seconds [expr {round($seconds)}]
    lset finished $index $call
    incr ended
    puts $channel "bench $ended/[llength $finished]: [dict get $call bench] at [dict get $call corner], [expr {round($seconds)}] s, [exit_text $status]"
    flush $channel
}

# RESULTS
# CALLS are dicts of corner, bench, place (the run folder as the table names it) and values (as read by
# ::solvind::values::read). Each row of a bench that was run gives a dict of row, unit, limit, kind
# (nominal, at or samples), at and corners, and each corner a dict of count and its figures.

proc ::solvind::datasheet::summary {rows calls samples} {
    set benches {}
    set corners {}
    set found [dict create]
    foreach call $calls {
        set corner [dict get $call corner]
        set bench [dict get $call bench]
        if {$corner ni $corners} {
            lappend corners $corner
        }
        if {$bench ni $benches} {
            lappend benches $bench
        }
        dict set found $corner $bench [dict create place [dict get $call place] values {}]
        foreach entry [dict get $call values] {
            set where [dict get $entry where]
            if {$where ne $corner && [string first "$corner " $where] != 0} {
                ::solvind::fail "the values of $bench at $corner hold [dict get $entry row] at '$where', which is not at $corner"
            }
            dict set found $corner $bench values [concat [dict get $found $corner $bench values] [list $entry]]
        }
    }

    set summary {}
    foreach row $rows {
        set bench [dict get $row bench]
        if {$bench ni $benches} {
            continue
        }
        set kind nominal
        if {[dict exists $row samples]} {
            if {$samples == 0} {
                continue
            }
            set kind samples
        } elseif {[dict exists $row at]} {
            set kind at
        }
        set name [dict get $row name]
        set entry [dict create row $name unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}] \
            limit [limit $row] kind $kind at [expr {$kind eq "at" ? [at_text [dict get $row at]] : ""}] corners {}]
        foreach corner $corners {
            if {![dict exists $found $corner $bench]} {
                ::solvind::fail "$bench was not run at $corner"
            }
            set place [dict get $found $corner $bench place]
            set points {}
            foreach value [dict get $found $corner $bench values] {
                if {[dict get $value row] eq $name} {
                    lappend points [list [string range [dict get $value where] [string length $corner] end] [dict get $value value]]
                }
            }
            switch -- $kind {
                nominal {set result [nominal $name $corner $points]}
                at {set result [over $name $corner $points [dict get $row at]]}
                samples {set result [spread $name $corner $points]}
            }
            # signoff drops every value of a row at a corner once one of its runs fails, so an at or
            # mismatch row names the bench's folder, which holds all of its runs.
            if {[dict get $result count] == 0} {
                dict set result folder [expr {$kind eq "nominal" ? [file join $place spec $bench $corner] : [file join $place spec $bench]}]
            }
            dict set entry corners $corner $result
        }
        lappend summary $entry
    }
    return $summary
}

proc ::solvind::datasheet::limit {row} {
    set words {}
    foreach side {min max} {
        if {[dict exists $row $side]} {
            lappend words "$side [dict get $row $side]"
        }
    }
    if {[llength $words] == 0} {
        return measured
    }
    return [join $words {, }]
}

proc ::solvind::datasheet::at_text {at} {
    set words {}
    dict for {name values} $at {
        lappend words "$name [join $values {, }]"
    }
    return [join $words " and "]
}

# POINTS are pairs of the place after the corner's name and the value.
proc ::solvind::datasheet::nominal {name corner points} {
    if {[llength $points] > 1} {
        ::solvind::fail "$name stands [llength $points] times at $corner"
    }
    if {[llength $points] == 0} {
        return [dict create count 0]
    }
    lassign [lindex $points 0] suffix value
    if {$suffix ne ""} {
        ::solvind::fail "$name has a value at '$corner$suffix', but the row has no at and no samples"
    }
    return [dict create count 1 value $value]
}

proc ::solvind::datasheet::over {name corner points at} {
    set expected 1
    foreach values [dict values $at] {
        set expected [expr {$expected * [llength $values]}]
    }
    set keys [lsort [dict keys $at]]
    set seen {}
    set numbers {}
    foreach point $points {
        lassign $point suffix value
        set names {}
        foreach word [string trim $suffix] {
            if {![regexp {^([^=]+)=(.+)$} $word -> parameter -]} {
                ::solvind::fail "$name has a value at '$corner$suffix', which is no at point"
            }
            lappend names $parameter
        }
        if {[lsort $names] ne $keys} {
            ::solvind::fail "$name has a value at '$corner$suffix', which does not set [join $keys {, }]"
        }
        if {$suffix in $seen} {
            ::solvind::fail "$name stands twice at '$corner$suffix'"
        }
        lappend seen $suffix
        lappend numbers $value
    }
    if {[llength $numbers] == 0} {
        return [dict create count 0 expected $expected]
    }
    dict create count [llength $numbers] expected $expected \
        least [tcl::mathfunc::min {*}$numbers] greatest [tcl::mathfunc::max {*}$numbers]
}

proc ::solvind::datasheet::spread {name corner points} {
    set found {}
    foreach point $points {
        lassign $point suffix value
        if {![regexp {^ sample ([1-9][0-9]*)$} $suffix -> number]} {
            ::solvind::fail "$name has a value at '$corner$suffix', which is no sample"
        }
        if {$number in [lmap pair $found {lindex $pair 0}]} {
            ::solvind::fail "$name has sample $number twice at $corner"
        }
        lappend found [list $number $value]
    }
    set numbers [lmap pair [lsort -integer -index 0 $found] {lindex $pair 1}]
    set count [llength $numbers]
    if {$count == 0} {
        return [dict create count 0]
    }
    set mean [expr {[tcl::mathop::+ {*}$numbers] / double($count)}]
    set result [dict create count $count numbers $numbers least [tcl::mathfunc::min {*}$numbers] \
        greatest [tcl::mathfunc::max {*}$numbers] mean $mean sigma ""]
    if {$count > 1} {
        set squares 0.0
        foreach number $numbers {
            set squares [expr {$squares + ($number - $mean) ** 2}]
        }
        dict set result sigma [expr {sqrt($squares / ($count - 1))}]
    }
    return $result
}

# TABLE

proc ::solvind::datasheet::shown {value} {
    if {$value eq ""} {
        return "-"
    }
    return [format %.5g $value]
}

proc ::solvind::datasheet::missing {result} {
    return "no value ([dict get $result folder])"
}

proc ::solvind::datasheet::table_line {cells} {
    return "| [join $cells { | }] |"
}

proc ::solvind::datasheet::table_head {cells} {
    return [list [table_line $cells] [table_line [lrepeat [llength $cells] ---]]]
}

proc ::solvind::datasheet::markdown {cell summary corners facts} {
    set samples [dict get $facts samples]
    set lines [list "# $cell bench results" "" "Made by `[dict get $facts command]`." ""]
    lappend lines {*}[table_head {item value}]
    lappend lines [table_line [list corners [join [dict get $facts corners] {, }]]]
    lappend lines [table_line [list benches [join [dict get $facts benches] {, }]]]
    lappend lines [table_line [list "mismatch samples" [expr {$samples > 0 ? "$samples at each corner" : "none, so the mismatch rows are left out"}]]]
    lappend lines [table_line [list netlist [dict get $facts netlist]]]
    lappend lines "" "The limits are shown as the configuration writes them. signoff judges every row, so no verdict is given here."

    # nominal
    set body {}
    foreach entry $summary {
        if {[dict get $entry kind] ne "nominal"} {
            continue
        }
        set cells [list [dict get $entry row] [dict get $entry unit] [dict get $entry limit]]
        dict for {corner result} [dict get $entry corners] {
            lappend cells [expr {[dict get $result count] ? [shown [dict get $result value]] : [missing $result]}]
        }
        lappend body [table_line $cells]
    }
    if {[llength $body] > 0} {
        lappend lines "" "## Nominal" "" {*}[table_head [concat row unit limit $corners]] {*}$body
    }

    # at points
    set body {}
    foreach entry $summary {
        if {[dict get $entry kind] ne "at"} {
            continue
        }
        set cells [list [dict get $entry row] [dict get $entry unit] [dict get $entry limit] [dict get $entry at]]
        dict for {corner result} [dict get $entry corners] {
            if {[dict get $result count] == 0} {
                lappend cells [missing $result]
                continue
            }
            set text "[shown [dict get $result least]] to [shown [dict get $result greatest]]"
            if {[dict get $result count] != [dict get $result expected]} {
                append text " ([dict get $result count] of [dict get $result expected] points)"
            }
            lappend cells $text
        }
        lappend body [table_line $cells]
    }
    if {[llength $body] > 0} {
        lappend lines "" "## Least and greatest over the at points" "" {*}[table_head [concat row unit limit at $corners]] {*}$body
    }

    # samples
    set body {}
    foreach entry $summary {
        if {[dict get $entry kind] ne "samples"} {
            continue
        }
        dict for {corner result} [dict get $entry corners] {
            set cells [list [dict get $entry row] [dict get $entry unit] [dict get $entry limit] $corner]
            if {[dict get $result count] == 0} {
                lappend cells 0 [missing $result] - - -
            } else {
                lappend cells [dict get $result count]
                foreach key {least mean sigma greatest} {
                    lappend cells [shown [dict get $result $key]]
                }
            }
            lappend body [table_line $cells]
        }
    }
    if {[llength $body] > 0} {
        lappend lines "" "## Mismatch" "" {*}[table_head {row unit limit corner samples least mean sigma greatest}] {*}$body
    }
    if {[llength $summary] == 0} {
        lappend lines "" "No row of the configuration is on the benches run."
    }
    return "[join $lines \n]\n"
}

# DATA FILES
# ngspice's wrdata with wr_singlescale and wr_vecnames: a header line of column names, then rows of numbers.

proc ::solvind::datasheet::data {path columns} {
    if {![file isfile $path]} {
        ::solvind::fail "data file $path does not exist"
    }
    set rows {}
    set number 0
    foreach line [split [::solvind::read_file $path] \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend rows [list $number [regexp -all -inline {\S+} $line]]
        }
    }
    if {[llength $rows] == 0} {
        ::solvind::fail "data file $path is empty"
    }
    set names [lindex $rows 0 1]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        ::solvind::fail "data file $path names a column twice: '$names'"
    }
    foreach column $columns {
        if {$column ni $names} {
            ::solvind::fail "data file $path has no column $column; its header is '$names'"
        }
    }
    if {[llength $rows] < 2} {
        ::solvind::fail "data file $path has a header and no rows"
    }

    set data [dict create]
    foreach column $columns {
        dict set data $column {}
    }
    foreach row [lrange $rows 1 end] {
        lassign $row number fields
        if {[llength $fields] != [llength $names]} {
            ::solvind::fail "$path:$number: [llength $fields] fields where the header names [llength $names] columns"
        }
        foreach field $fields name $names {
            if {![::solvind::bench::number $field]} {
                ::solvind::fail "$path:$number: $name '$field' is not a number"
            }
            if {$name in $columns} {
                dict lappend data $name [expr {double($field)}]
            }
        }
    }
    return $data
}

# PLOTS

proc ::solvind::datasheet::quoted {text} {
    return "'[string map {' ''} $text]'"
}

proc ::solvind::datasheet::quantity {label unit} {
    return [expr {$unit eq "" ? $label : "$label ($unit)"}]
}

# CURVES are dicts of title, points (pairs of x and y), style, color, dash and axis (x1y1 or x1y2).
proc ::solvind::datasheet::script {png settings curves} {
    set lines [list "set terminal pngcairo size 1100,700 noenhanced" "set output [quoted $png]" {*}$settings]
    set plots {}
    set index 0
    foreach curve $curves {
        incr index
        lappend lines "\$curve$index << EOD"
        foreach point [dict get $curve points] {
            lappend lines [format "%.10g %.10g" {*}$point]
        }
        lappend lines EOD
        lappend plots "\$curve$index using 1:2 axes [dict get $curve axis] [dict get $curve style] linecolor [dict get $curve color] dashtype [dict get $curve dash] linewidth 2 title [quoted [dict get $curve title]]"
    }
    lappend lines "plot [join $plots ", \\\n     "]"
    return "[join $lines \n]\n"
}

# Runs the script in FOLDER, so the PNG is named without a path, and checks what it wrote.
proc ::solvind::datasheet::gnuplot {folder png text} {
    variable signature
    set program [::solvind::program gnuplot "the bench plots are drawn with it"]
    set scriptfile [file join gnuplot [file rootname $png].gp]
    ::solvind::write_file [file join $folder $scriptfile] $text
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec $program $scriptfile < /dev/null 2>@1} message options]
    } finally {
        cd $here
    }
    set path [file join $folder $png]
    if {$status} {
        file delete $path
        ::solvind::fail "gnuplot could not draw $png ([::solvind::exit_reason $options $message]); see [file join $folder $scriptfile]"
    }
    if {![file isfile $path]} {
        ::solvind::fail "gnuplot wrote no $png; see [file join $folder $scriptfile]"
    }
    set channel [open $path rb]
    set head [read $channel 8]
    close $channel
    if {$head ne $signature} {
        file delete $path
        ::solvind::fail "gnuplot wrote $png, but it is not a PNG; see [file join $folder $scriptfile]"
    }
    return $path
}

# FILES is a dict of corner and data file, in the order of the curves.
proc ::solvind::datasheet::draw {bench files folder cell} {
    variable plots
    if {![dict exists $plots $bench]} {
        ::solvind::fail "bench $bench has no plot"
    }
    set plot [dict get $plots $bench]
    set corners [dict keys $files]
    set data [dict create]
    dict for {corner path} $files {
        set found [data $path [dict get $plot columns]]
        foreach frequency [dict get $found frequency] {
            if {$frequency <= 0} {
                ::solvind::fail "data file $path has a frequency of $frequency, which a log axis cannot show"
            }
        }
        dict set data $corner $found
    }

    set settings [list "set logscale x" "set autoscale xfix" "set xlabel 'frequency (GHz)'" "set grid" "set key outside right top"]
    set curves {}
    switch -- $bench {
        sp {
            lappend settings "set title [quoted "$cell S-parameters"]" "set ylabel 'dB'"
            foreach term {S11 S21 S12 S22} color {1 2 3 4} {
                set dash 0
                foreach corner $corners {
                    set dash [expr {$dash % 8 + 1}]
                    lappend curves [curve "$term $corner" [dict get $data $corner] [string tolower $term]db $color $dash x1y1]
                }
            }
        }
        noise {
            lappend settings "set title [quoted "$cell noise figure"]" "set ylabel 'NF (dB)'"
            set color 0
            foreach corner $corners {
                lappend curves [curve $corner [dict get $data $corner] nf_db [incr color] 1 x1y1]
            }
        }
        ai {
            lappend settings "set title [quoted "$cell active inductor"]" "set ylabel 'L (nH)'" \
                "set y2label 'Q'" "set ytics nomirror" "set y2tics"

            # L swings through hundreds of nH at the self-resonance, so its axis stops at eight
            # times the median of the inductive points.
            set inductive [lsort -real [lmap value [concat {*}[lmap corner $corners {dict get $data $corner l_nh}]] {
                if {$value <= 0} continue
                set value
            }]]
            if {[llength $inductive] > 0} {
                lappend settings "set yrange \[0:[expr {8 * [lindex $inductive [expr {[llength $inductive] / 2}]]}]\]"
            }
            set color 0
            foreach corner $corners {
                incr color
                lappend curves [curve "L $corner" [dict get $data $corner] l_nh $color 1 x1y1]
                lappend curves [curve "Q $corner" [dict get $data $corner] q $color 2 x1y2]
            }
        }
    }
    return [gnuplot $folder [dict get $plot png] [script [dict get $plot png] $settings $curves]]
}

proc ::solvind::datasheet::curve {title data column color dash axis} {
    set points [lmap frequency [dict get $data frequency] value [dict get $data $column] {
        list [expr {$frequency / 1e9}] $value
    }]
    dict create title $title points $points color $color dash $dash axis $axis style "with lines"
}

# Equal bins over every corner's samples: the lower edge, the width and each corner's counts.
# The width follows the narrowest corner's own spread, because the corners can lie further apart
# than any one of them spreads, and bins over the whole range would then hold each corner in one.
proc ::solvind::datasheet::bins {groups {most 400}} {
    set numbers [concat {*}[dict values $groups]]
    if {[llength $numbers] == 0} {
        ::solvind::fail "no sample to bin"
    }
    set low [tcl::mathfunc::min {*}$numbers]
    set high [tcl::mathfunc::max {*}$numbers]
    set width ""
    foreach group [dict values $groups] {
        set spread [expr {[llength $group] ? [tcl::mathfunc::max {*}$group] - [tcl::mathfunc::min {*}$group] : 0}]
        if {$spread > 0} {
            set own [expr {$spread / ceil(sqrt([llength $group]))}]
            if {$width eq "" || $own < $width} {
                set width $own
            }
        }
    }
    if {$high == $low} {
        set width [expr {$low == 0 ? 1e-3 : abs($low) * 1e-3}]
        set low [expr {$low - $width / 2}]
        set count 1
    } else {
        if {$width eq ""} {
            set width [expr {($high - $low) / double($most)}]
        }
        set count [expr {min($most, int(ceil(($high - $low) / $width)))}]
        set width [expr {max($width, ($high - $low) / double($count))}]
    }
    set counts [dict create]
    dict for {corner group} $groups {
        set bins [lrepeat $count 0]
        foreach number $group {
            set index [expr {min($count - 1, int(floor(($number - $low) / $width)))}]
            lset bins $index [expr {[lindex $bins $index] + 1}]
        }
        dict set counts $corner $bins
    }
    dict create low $low width $width counts $counts
}

# GROUPS is a dict of corner and its samples, one histogram each, overlaid.
proc ::solvind::datasheet::histogram {png title label groups folder} {
    if {[dict size $groups] == 0} {
        ::solvind::fail "no sample at any corner for $png"
    }
    set bins [bins $groups]
    set low [dict get $bins low]
    set width [dict get $bins width]
    set settings [list "set title [quoted $title]" "set xlabel [quoted $label]" "set ylabel 'samples'" \
        "set style fill transparent solid 0.35 border" "set boxwidth [format %.10g $width] absolute" \
        "set yrange \[0:*\]" "set grid" "set key outside right top"]
    set curves {}
    set color 0
    dict for {corner counts} [dict get $bins counts] {
        set points {}
        set index 0
        foreach number $counts {
            if {$number > 0} {
                lappend points [list [expr {$low + ($index + 0.5) * $width}] $number]
            }
            incr index
        }
        lappend curves [dict create title $corner points $points color [incr color] dash 1 axis x1y1 style "with boxes"]
    }
    return [gnuplot $folder $png [script $png $settings $curves]]
}
