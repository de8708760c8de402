set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind

# signoff reads every path of a configuration against the project root
cd $root
set source signoff/lna_wlan24.toml
set limitsfile signoff/lna_wlan24.limits.toml
set specfile specs/wlan24.spec
set work build/studies/lna_l_window
set jobs 2
set low_nh 1.0
set high_nh 2000.0
set step 1.05     ;# greatest ratio between neighbouring L
set agree_v 1e-3  ;# LNA nodes with the ideal element against the AI
set agree 0.005   ;# ai bench on the ideal element against the AI, relative
set signoff [::solvind::program signoff "the study runs its benches through signoff sim"]

file delete -force $work
file mkdir $work
set failures {}

# INPUTS
set config [::solvind::config::read $source $root]
if {![dict exists $config include] || [dict get $config include] ne $limitsfile} {
    ::solvind::fail "$source does not include $limitsfile"
}
set limits [::solvind::config::read $limitsfile $root]
set corners [lmap corner [dict get $limits corner] {dict get $corner name}]
set frequency [dict get [::solvind::spec::load $specfile] frequency]

proc entry {config kind name} {
    foreach item [dict get $config $kind] {
        if {[dict get $item name] eq $name} {
            return $item
        }
    }
    ::solvind::fail "no \[\[$kind\]\] named $name"
}
set cell [entry $config cell lna_wlan24]
set netlist [dict get $cell schematic]
set spdeck [dict get [entry $config bench sp] deck]
set aideck [dict get [entry $config bench ai] deck]
foreach key [dict keys [dict get $config spice]] {
    if {$key ni {options include}} {
        ::solvind::fail "\[spice\] $key of $source is not carried into the study's configurations"
    }
}
set options [dict get $config spice options]
set includes [expr {[dict exists $config spice include] ? [dict get $config spice include] : {}}]

# ROWS
# The limits file's rows on the three figures, each at every corner with no samples.
set rows {}
foreach figure {s21_db bw_ghz s11_max_db} {
    set found {}
    foreach row [dict get $limits spec] {
        if {[dict get $row figure] ne "sp.$figure" || [dict exists $row samples]} {
            continue
        }
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
            continue
        }
        foreach key {at corners statistic} {
            if {[dict exists $row $key]} {
                ::solvind::fail "row [dict get $row name] has $key, which this study does not read"
            }
        }
        set limit [dict create row [dict get $row name] figure $figure bench sp unit [dict get $row unit]]
        foreach side {min max} {
            if {[dict exists $row $side]} {
                dict set limit $side [dict get $row $side]
            }
        }
        lappend found $limit
    }
    if {[llength $found] != 1} {
        ::solvind::fail "$limitsfile has [llength $found] bound rows on sp.$figure, not one"
    }
    lappend rows {*}$found
}
set row_of [dict create]
foreach limit $rows {
    dict set row_of [dict get $limit figure] [dict get $limit row]
}

# The configuration's rows that carry the ai bench's figures into values.csv
set ai_rows [dict create]
foreach row [dict get $config spec] {
    if {[regexp {^ai\.(l_f_nh|q_f|fsr_ghz)$} [dict get $row figure] -> figure]} {
        dict lappend ai_rows $figure [dict get $row name]
    }
}
foreach figure {l_f_nh q_f fsr_ghz} {
    if {![dict exists $ai_rows $figure]} {
        ::solvind::fail "$source has no row on ai.$figure, so values.csv would not hold it"
    }
}

# SWEEP
set count [expr {int(ceil(log($high_nh / $low_nh) / log($step)))}]
set sweep {}
for {set k 0} {$k <= $count} {incr k} {
    lappend sweep [format %.6g [expr {$low_nh * pow($high_nh / $low_nh, double($k) / $count)}]]
}

# DECKS
# The sp bench as built, with L handed to the block as a subcircuit parameter so that signoff can step it.
set text [::solvind::read_file $spdeck]
set instance "xdut rfin rfout vdd 0 pd tune lna_wlan24"
if {[llength [regexp -all -inline -line "^$instance\$" $text]] != 1 || ![regexp -line {^\.param vtune = \S+$} $text tune]} {
    ::solvind::fail "$spdeck does not hold one '$instance' line and a .param vtune line"
}
set text [regsub -line "^$instance\$" $text "$instance lwin={lwin}"]
set text [regsub -line {^(\.param vtune = \S+)$} $text "\\1\n.param lwin = 10"]
::solvind::write_file $work/sp.sp $text

proc probe_deck {tune instance} {
    return [join [list \
        "lna_wlan24 operating point for the L window study" \
        $tune \
        "vdd vdd 0 {vdd}" \
        "vpd pd 0 dc 0" \
        "vtune tune 0 {vtune}" \
        $instance \
        ".control" \
        "op" \
        "let idd_ma = -1000 * vdd#branch" \
        "let p_v = v(xdut.ai)" \
        "let cc1_v = v(xdut.cc1)" \
        "let c_v = v(xdut.c)" \
        "let fg_v = v(xdut.fg)" \
        "let rfin_v = v(rfin)" \
        "let rfout_v = v(rfout)" \
        "print idd_ma p_v cc1_v c_v fg_v rfin_v rfout_v" \
        ".endc" \
        ".end"] \n]\n
}
::solvind::write_file $work/probe.sp [probe_deck $tune $instance]
::solvind::write_file $work/probe_window.sp [probe_deck "$tune\n.param lwin = 10" "$instance lwin={lwin}"]

# The ideal element stands for the AI and its well together, so the well has no subcircuit of its own here.
set stand_in $work/well_none.spice
::solvind::write_file $stand_in ".subckt lna_wlan24_ai_well P VDD VSS IBIAS\n.ends lna_wlan24_ai_well\n"
set window_includes {}
foreach path $includes {
    if {[regexp -nocase -line {^\.subckt\s+lna_wlan24_ai_well\M} [::solvind::read_file $path]]} {
        lappend window_includes $stand_in
    } else {
        lappend window_includes $path
    }
}

proc quoted {items} {
    return "\[[join [lmap item $items {format {"%s"} $item}] {, }]\]"
}

proc configuration {path cells benches includes} {
    global limitsfile options
    set text "include = \"$limitsfile\"\n"
    foreach {name schematic ports} $cells {
        append text "\n\[\[cell\]\]\nname = \"$name\"\nlayout = \"\"\nschematic = \"$schematic\"\nports = \"$ports\"\n"
    }
    foreach {name deck} $benches {
        append text "\n\[\[bench\]\]\nname = \"$name\"\ndeck = \"$deck\"\n"
    }
    append text "\n\[spice\]\noptions = \"$options\"\ninclude = [quoted $includes]\n"
    ::solvind::write_file $path $text
    if {[catch {exec $::signoff validate $path 2>@1} message]} {
        ::solvind::fail "signoff validate refused $path: $message"
    }
}
configuration $work/reference.toml [list lna_wlan24 $netlist [dict get $cell ports]] [list probe $work/probe.sp] $includes

# RUNS
# Each signoff sim runs its points one after another, and the pool keeps two of them going.
proc sim {configfile bench corner out args} {
    return [list $::signoff sim $configfile $bench --corner $corner --schematic --samples 0 -j 1 --out $out {*}$args]
}

proc finished {index status output seconds} {
    global runs outputs statuses
    set outputs($index) $output
    set statuses($index) $status
    ::solvind::write_file [dict get [lindex $runs $index] out].log $output
}

proc run_all {} {
    global runs jobs
    ::solvind::pool::run [lmap run $runs {dict get $run command}] $jobs finished
}

# Lines such as "sp typ lwin=3.0: s21_db=11.355, bw_ghz=3.1658", as {point figures}
proc printed {output bench corner} {
    set found {}
    foreach line [split $output \n] {
        if {![regexp "^$bench ${corner}(?: lwin=(\\S+))?: (.*)\$" $line -> point pairs]} {
            continue
        }
        set figures [dict create]
        foreach pair [split $pairs ,] {
            if {![regexp {^\s*(\w+)=(\S+)$} $pair -> name value] || ![::solvind::bench::number $value]} {
                ::solvind::fail "$bench at $corner: a figure that is not a number in '$line'"
            }
            dict set figures $name [expr {double($value)}]
        }
        lappend found $point $figures
    }
    return $found
}

proc checked {index allowed} {
    global runs outputs statuses
    set run [lindex $runs $index]
    if {$statuses($index) ni $allowed} {
        ::solvind::fail "[dict get $run what] ended with $statuses($index); see [dict get $run out].log"
    }
    return $outputs($index)
}

# AI AND OPERATING POINT AS BUILT
set runs {}
foreach corner $corners {
    lappend runs [dict create what "ai at $corner" out $work/ai_$corner \
        command [sim $source ai $corner $work/ai_$corner]]
    lappend runs [dict create what "op probe at $corner" out $work/reference_$corner \
        command [sim $work/reference.toml probe $corner $work/reference_$corner]]
}
run_all

set ai [dict create]
set reference [dict create]
set index 0
foreach corner $corners {
    checked $index 0
    set values [::solvind::values::read $work/ai_$corner/spec/values.csv]
    foreach figure {l_f_nh q_f fsr_ghz} {
        set found {}
        foreach entry $values {
            if {[dict get $entry row] in [dict get $ai_rows $figure] && [dict get $entry where] eq $corner} {
                lappend found [dict get $entry value]
            }
        }
        if {[llength $found] == 0 || [llength [lsort -unique -real $found]] != 1} {
            ::solvind::fail "values.csv of ai at $corner holds ai.$figure as '$found', not one value"
        }
        dict set ai $corner $figure [lindex $found 0]
    }
    incr index

    set found [printed [checked $index 0] probe $corner]
    if {[llength $found] != 2 || [lindex $found 0] ne ""} {
        ::solvind::fail "the op probe at $corner printed [expr {[llength $found] / 2}] lines of figures, not one"
    }
    dict set reference $corner [lindex $found 1]
    incr index
}

# IDEAL ELEMENT
# Series R and L with C across both, so that the ai bench reads, at the spec frequency, the swept L
# as l_f_nh with the AI's q_f, and the AI's fsr_ghz at resonance. With a = (fsr / f)^2 and r = R / wL,
# Q = (a - 1) / (r (r^2 + a)), which fixes r alone. The element's own L is then g times the swept one,
# g = 1 / (1 + r^2) - 1 / (r^2 + a), and C = 1 / (L ((r w)^2 + ws^2)).
proc element {q fsr_hz f} {
    if {$q <= 0 || $fsr_hz <= $f} {
        ::solvind::fail "an ideal lossy inductor needs Q above 0 and self-resonance above $f Hz, not Q $q at $fsr_hz Hz"
    }
    set a [expr {pow($fsr_hz / $f, 2)}]
    set low 0.0
    set high [expr {($a - 1) / ($q * $a)}]
    for {set k 0} {$k < 200} {incr k} {
        set r [expr {($low + $high) / 2}]
        if {$q * $r * ($r * $r + $a) > $a - 1} {
            set high $r
        } else {
            set low $r
        }
    }
    set w [expr {2 * acos(-1) * $f}]
    set ws [expr {2 * acos(-1) * $fsr_hz}]
    set g [expr {1 / (1 + $r * $r) - 1 / ($r * $r + $a)}]
    return [dict create r $r g $g ohm_per_nh [expr {$r * $w * $g * 1e-9}] henry_per_nh [expr {$g * 1e-9}] \
        farad_nh [expr {1 / ($g * 1e-9 * (pow($r * $w, 2) + $ws * $ws))}]]
}

# R and L from PORT to END, C from PORT to VSS, for LWIN nH (a number or a parameter)
proc element_lines {element port end lwin} {
    return [list \
        "rideal $port ideal_mid {[format %.9g [dict get $element ohm_per_nh]] * $lwin}" \
        "lideal ideal_mid $end {[format %.9g [dict get $element henry_per_nh]] * $lwin}" \
        "cideal $port VSS {[format %.9g [dict get $element farad_nh]] / $lwin}"]
}

# WINDOW NETLISTS
# The LNA's own subcircuit with xai replaced. P is held at the AI's DC through the inductor, so
# Cc and RL keep their bias. IBIAS is left to the mirrors that feed it.
set cells [::solvind::read_file $netlist]
if {![regexp -nocase {(?w)^\.subckt lna_wlan24 ([^\n]*)\n(.*?)^\.ends lna_wlan24$} $cells block pins body]} {
    ::solvind::fail "$netlist has no subcircuit lna_wlan24"
}
set ai_lines [regexp -all -inline -line {^xai\s.*$} $body]
if {[llength $ai_lines] != 1 || [lrange [lindex $ai_lines 0] 1 end] ne "ai VDD VSS ibias lna_wlan24_ai"} {
    ::solvind::fail "$netlist: lna_wlan24 does not hold exactly one 'xai ai VDD VSS ibias lna_wlan24_ai'"
}

set elements [dict create]
foreach corner $corners {
    set element [element [dict get $ai $corner q_f] [expr {[dict get $ai $corner fsr_ghz] * 1e9}] $frequency]
    dict set elements $corner $element
    set vp [dict get $reference $corner p_v]
    file mkdir $work/$corner

    set lines [list "* lna_wlan24 with xai replaced by an ideal lossy inductor of lwin nH, for studies/lna_l_window.tcl" \
        ".subckt lna_wlan24 $pins lwin=10"]
    foreach line [split [string trimright $body \n] \n] {
        if {[regexp {^xai\s} $line]} {
            lappend lines "* ideal lossy inductor in place of xai, with the AI's Q and self-resonance at $corner" \
                {*}[element_lines $element ai ideal_dc lwin] "videal ideal_dc VSS dc [format %.6g $vp]"
        } else {
            lappend lines $line
        }
    }
    lappend lines ".ends lna_wlan24"
    ::solvind::write_file $work/$corner/lna_wlan24.spice "[join $lines \n]\n"

    # the element alone at the AI's L, for the ai bench
    set lines [list "* ideal lossy inductor at the AI's L at $corner" ".subckt lna_wlan24_ai P VDD VSS IBIAS" \
        {*}[element_lines $element P VSS [format %.9g [dict get $ai $corner l_f_nh]]] "rbias IBIAS VSS 1k" ".ends lna_wlan24_ai"]
    ::solvind::write_file $work/$corner/ai_element.spice "[join $lines \n]\n"

    configuration $work/$corner/config.toml \
        [list lna_wlan24 $work/$corner/lna_wlan24.spice [dict get $cell ports] \
            lna_wlan24_ai $work/$corner/ai_element.spice P\ VDD\ VSS\ IBIAS] \
        [list sp $work/sp.sp probe $work/probe_window.sp ai $aideck] $window_includes
}

# WINDOW RUNS
set runs {}
foreach corner $corners {
    set lai [format %.9g [dict get $ai $corner l_f_nh]]
    lappend runs [dict create what "op probe with the ideal element at $corner" out $work/$corner/probe \
        command [sim $work/$corner/config.toml probe $corner $work/$corner/probe --at lwin=$lai]]
    lappend runs [dict create what "ai bench on the ideal element at $corner" out $work/$corner/ai \
        command [sim $work/$corner/config.toml ai $corner $work/$corner/ai]]
    lappend runs [dict create what "sp sweep at $corner" out $work/$corner/sp \
        command [sim $work/$corner/config.toml sp $corner $work/$corner/sp --at lwin=[join $sweep ,]]]
}
set started [clock milliseconds]
run_all
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# Each swept L as printed by signoff, matched to the sweep
proc swept {point} {
    global sweep
    if {![::solvind::bench::number $point]} {
        ::solvind::fail "'$point' is not a swept L"
    }
    foreach value $sweep {
        if {abs($point - $value) <= 1e-9 * $value} {
            return $value
        }
    }
    ::solvind::fail "L $point was not swept"
}

set results [dict create]
set index 0
foreach corner $corners {
    # operating point against the AI's
    set found [printed [checked $index 0] probe $corner]
    if {[llength $found] != 2} {
        ::solvind::fail "the op probe with the ideal element at $corner printed [expr {[llength $found] / 2}] lines, not one"
    }
    set window [lindex $found 1]
    set built [dict get $reference $corner]
    foreach node {p_v cc1_v c_v fg_v rfin_v rfout_v} {
        set difference [expr {[dict get $window $node] - [dict get $built $node]}]
        if {abs($difference) > $agree_v} {
            lappend failures "$corner: $node moves by [format %.4g $difference] V with the ideal element"
        }
    }
    dict set reference $corner window $window
    incr index

    # ai bench on the element
    set found [printed [checked $index 0] ai $corner]
    if {[llength $found] != 2} {
        ::solvind::fail "the ai bench on the ideal element at $corner printed [expr {[llength $found] / 2}] lines, not one"
    }
    foreach figure {l_f_nh q_f fsr_ghz} {
        set value [dict get [lindex $found 1] $figure]
        set target [dict get $ai $corner $figure]
        if {abs($value - $target) > $agree * abs($target)} {
            lappend failures "$corner: the ideal element reads $figure $value against the AI's $target"
        }
        dict set elements $corner read $figure $value
    }
    incr index

    # sweep
    set output [checked $index {0 1}]
    set figures [dict create]
    foreach {point values} [printed $output sp $corner] {
        set value [swept $point]
        if {[dict exists $figures $value]} {
            ::solvind::fail "sp at $corner printed L $value twice"
        }
        dict set figures $value $values
    }
    foreach value $sweep {
        if {![dict exists $figures $value]} {
            ::solvind::fail "sp at $corner printed no figures at L $value nH; see $work/$corner/sp.log"
        }
    }
    dict set results $corner $figures
    incr index
}

# JUDGEMENT
# A point fails on any of the rows, and a missing figure is a miss.
set verdicts [dict create]
set failed [dict create]
foreach corner $corners {
    set misses [dict get [::solvind::crossings::judge $rows [dict get $results $corner]] misses]
    foreach value $sweep {
        dict set failed $corner $value {}
    }
    foreach miss $misses {
        lassign $miss value figure
        set row [dict get $row_of $figure]
        if {$row ni [dict get $failed $corner $value]} {
            dict set failed $corner $value [concat [dict get $failed $corner $value] [list $row]]
        }
    }
    dict set verdicts $corner [lmap value $sweep {list $value [expr {[dict get $failed $corner $value] eq "" ? "pass" : "fail"}]}]
}
set overall {}
foreach value $sweep {
    set word pass
    foreach corner $corners {
        if {[dict get $failed $corner $value] ne ""} {
            set word fail
        }
    }
    lappend overall [list $value $word]
}

# L at which ROW's margin crosses zero between the passing INSIDE and the failing OUTSIDE, linear in log L
proc crossing {corner row inside outside} {
    global rows results
    foreach limit $rows {
        if {[dict get $limit row] eq $row} {
            break
        }
    }
    set margins {}
    foreach value [list $inside $outside] {
        set figure [dict get $results $corner $value [dict get $limit figure]]
        lappend margins [expr {[dict exists $limit min] ? $figure - [dict get $limit min] : [dict get $limit max] - $figure}]
    }
    lassign $margins in out
    set t [expr {$in / ($in - $out)}]
    return [expr {exp(log($inside) + $t * (log($outside) - log($inside)))}]
}

proc shown {row corner value} {
    global rows results
    foreach limit $rows {
        if {[dict get $limit row] eq $row} {
            return "$row [format %.4g [dict get $results $corner $value [dict get $limit figure]]] [dict get $limit unit]"
        }
    }
}

# One edge as words: the passing L, the failing L outside it and the rows that fail there
proc edge {corner inside outside} {
    global failed
    if {$outside eq ""} {
        return [list "$inside nH, the sweep end" {}]
    }
    set words {}
    set estimate {}
    foreach row [dict get $failed $corner $outside] {
        lappend words "[shown $row $corner $outside] at $outside nH"
        lappend estimate [format %.3g [crossing $corner $row $inside $outside]]
    }
    return [list "$inside nH (fails at $outside nH: [join $words {, }]; limit crossed near [join $estimate {, }] nH)" \
        [dict get $failed $corner $outside]]
}

# REPORT
set windows [dict create]
puts "ideal lossy inductor in place of xai, L as the ai bench reads it at [format %g [expr {$frequency / 1e9}]] GHz"
puts [format "%-6s %9s %7s %9s %9s %9s %9s %9s %9s" corner "AI L nH" "AI Q" "fsr GHz" "g" "R/wL" "read L" "read Q" "read fsr"]
foreach corner $corners {
    set element [dict get $elements $corner]
    puts [format "%-6s %9.4f %7.4f %9.4f %9.5f %9.5f %9.4f %9.4f %9.4f" $corner \
        [dict get $ai $corner l_f_nh] [dict get $ai $corner q_f] [dict get $ai $corner fsr_ghz] \
        [dict get $element g] [dict get $element r] \
        {*}[lmap figure {l_f_nh q_f fsr_ghz} {dict get $element read $figure}]]
}
puts ""
puts "operating point, as built and with the ideal element at the AI's L (V, mA)"
foreach corner $corners {
    foreach {label figures} [list built [dict remove [dict get $reference $corner] window] ideal [dict get $reference $corner window]] {
        puts [format "%-6s %-6s %s" $corner $label [join [lmap {name value} $figures {format "%s %.5g" $name $value}] {, }]]
    }
}
puts ""
puts "[llength $sweep] values of L from $low_nh nH to $high_nh nH, each [format %.4f [expr {pow($high_nh / $low_nh, 1.0 / $count)}]] times the last"
foreach corner [concat $corners overall] {
    set points [expr {$corner eq "overall" ? $overall : [dict get $verdicts $corner]}]
    if {[catch {::solvind::lna::l_window $points} window]} {
        ::solvind::fail "$corner: $window"
    }
    dict set windows $corner $window
    if {$corner eq "overall"} {
        continue
    }
    puts "$corner: window [dict get $window low] nH to [dict get $window high] nH"
    puts "  low edge  [lindex [edge $corner [dict get $window low] [dict get $window below]] 0]"
    puts "  high edge [lindex [edge $corner [dict get $window high] [dict get $window above]] 0]"
}

# The overall edges are the tightest corner edges, and the rows that fail there set them.
set window [dict get $windows overall]
puts "overall: window [dict get $window low] nH to [dict get $window high] nH"
foreach {side outer} {low below high above} {
    set setters {}
    foreach corner $corners {
        if {[dict get $windows $corner $side] == [dict get $window $side]} {
            lassign [edge $corner [dict get $window $side] [dict get $window $outer]] words rows_there
            lappend setters "$corner, [join $rows_there {, }]"
        }
    }
    puts "  $side edge set at [join $setters {; }]"
}
puts ""
puts "the AI's L against the overall window"
foreach corner $corners {
    set lai [dict get $ai $corner l_f_nh]
    puts [format "  %-6s %.4g nH, %.3g times the low edge" $corner $lai [expr {$lai / [dict get $window low]}]]
}
if {[dict get $window below] eq ""} {
    lappend failures "the window reaches the sweep's low end, so the sweep shows no low edge"
}
puts ""
puts "row ai.l_f_nh min: [dict get $window low] nH"

# TABLE
set csv [list [join [list corner l_nh {*}[lmap limit $rows {dict get $limit figure}] verdict failed_rows] ,]]
foreach corner $corners {
    foreach value $sweep {
        set line [list $corner $value]
        foreach limit $rows {
            lappend line [dict get $results $corner $value [dict get $limit figure]]
        }
        set rows_failed [dict get $failed $corner $value]
        lappend line [expr {$rows_failed eq "" ? "pass" : "fail"}] [join $rows_failed " "]
        lappend csv [join $line ,]
    }
}
::solvind::write_file $work/window.csv "[join $csv \n]\n"

foreach failure $failures {
    puts "FAILED $failure"
}
puts [format "%d sweeps of %d points in %.0f s, %d at a time; %d problems" \
    [llength $corners] [llength $sweep] $seconds $jobs [llength $failures]]
exit [expr {[llength $failures] > 0}]
