namespace eval ::solvind::linearity {
    variable defaults {-tones {2.4e9 2.41e9} -powers {-50 -47.5 -45 -42.5 -40 -37.5 -35 -32.5 -30} -load port -tune 0.6 -z0 50 -cload 1e-12 \
        -corner {} -vdd 1.2 -temp 27 -include {} -params {} -op {} -probes {} -well {}}
    variable nodes {rfout c}
    variable slopes {2.5 3.5}
    variable cell lna_wlan24_ai
    variable rows {l_nh ai_inductance q ai_q fsr_ghz ai_self_resonance}
}

# INTERCEPT SUMS

proc ::solvind::linearity::milliwatts {dbm what} {
    if {![::solvind::bench::number $dbm]} {
        ::solvind::fail "$what must be a figure in dBm, not '$dbm'"
    }
    return [expr {pow(10, $dbm / 10.0)}]
}

# Input-referred intercepts of cascaded stages, each a pair of name and dBm, as 1/IIP3 = sum of 1/IIP3 in mW
proc ::solvind::linearity::budget {stages} {
    if {[catch {dict size $stages} count] || $count == 0} {
        ::solvind::fail "a budget needs stages as pairs of name and dBm, not '$stages'"
    }
    set sum 0.0
    dict for {stage dbm} $stages {
        set sum [expr {$sum + 1.0 / [milliwatts $dbm "stage $stage"]}]
    }
    return [expr {-10 * log10($sum)}]
}

# The stage whose reciprocal is what WHOLE adds to PART, in dBm
proc ::solvind::linearity::remainder {whole part stage} {
    set share [expr {1.0 / [milliwatts $whole "$stage: the whole"] - 1.0 / [milliwatts $part "$stage: the part"]}]
    if {$share <= 0} {
        ::solvind::fail "$stage adds no third-order product: the intercept with it, $whole dBm, is not below the one without it, $part dBm"
    }
    return [expr {-10 * log10($share)}]
}

# Stage shares from the intercepts of the configurations, each a dict of node (rfout, c) and dBm. The CE
# stage is the collector with the linear AI, the AI is what the AI as built adds at the collector, and the
# follower is what the linear AI's configuration adds from the collector to RFOUT.
proc ::solvind::linearity::shares {built linear} {
    foreach {name figures} [list "as built" $built "linear AI" $linear] {
        foreach node {rfout c} {
            if {[catch {dict exists $figures $node} found] || !$found} {
                ::solvind::fail "the $name configuration has no intercept at $node"
            }
        }
    }
    set ce [dict get $linear c]
    milliwatts $ce "the CE stage"
    return [dict create \
        ce $ce \
        ai [remainder [dict get $built c] $ce "the AI"] \
        follower [remainder [dict get $linear rfout] $ce "the follower"]]
}

# LINEAR AI
# R, L and C of an ideal L with R in series and C across, whose admittance at FREQUENCY matches an inductor of L_NH
# and Q there, and whose admittance crosses zero at FSR_GHZ.
proc ::solvind::linearity::equivalent {l_nh q fsr_ghz {frequency 2.4e9}} {
    foreach {name value} [list L $l_nh Q $q "self-resonance" $fsr_ghz frequency $frequency] {
        if {![::solvind::bench::number $value] || $value <= 0} {
            ::solvind::fail "the AI's $name must be a positive number, not '$value'"
        }
    }
    if {$fsr_ghz * 1e9 <= $frequency} {
        ::solvind::fail "the AI resonates at $fsr_ghz GHz, not above [expr {$frequency / 1e9}] GHz, so no inductor fits it there"
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    set resonance [expr {2 * acos(-1) * $fsr_ghz * 1e9}]
    set susceptance [expr {-1e9 / ($omega * $l_nh)}]
    set conductance [expr {-$susceptance / $q}]

    # The series branch is what is left of the admittance once C is taken out. C is found where that branch and C
    # resonate at the self-resonance, which happens for exactly one C once the self-resonance lies above FREQUENCY.
    set low 0.0
    set high 1e-15
    while {[mismatch $high $omega $resonance $conductance $susceptance] < 0} {
        set high [expr {2 * $high}]
    }
    for {set step 0} {$step < 200 && ($high - $low) > 1e-9 * $high} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[mismatch $middle $omega $resonance $conductance $susceptance] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set c [expr {($low + $high) / 2}]
    lassign [branch $c $omega $conductance $susceptance] r l
    return [dict create r $r l $l c $c]
}

proc ::solvind::linearity::branch {c omega conductance susceptance} {
    set rest [expr {$susceptance - $omega * $c}]
    set magnitude [expr {$conductance * $conductance + $rest * $rest}]
    return [list [expr {$conductance / $magnitude}] [expr {-$rest / $magnitude / $omega}]]
}

proc ::solvind::linearity::mismatch {c omega resonance conductance susceptance} {
    lassign [branch $c $omega $conductance $susceptance] r l
    return [expr {$c - $l / ($r * $r + $resonance * $resonance * $l * $l)}]
}

# The AI's L (nH), Q and self-resonance (GHz) at CORNER from signoff's values.csv of the ai bench
proc ::solvind::linearity::ai_figures {path corner} {
    variable rows
    set places [::solvind::values::places [::solvind::values::read $path] [dict values $rows] schematic]
    if {![dict exists $places $corner]} {
        ::solvind::fail "$path holds no AI figure at $corner"
    }
    set figures [dict create]
    dict for {name row} $rows {
        if {![dict exists $places $corner $row]} {
            ::solvind::fail "$path holds no $row at $corner"
        }
        dict set figures $name [dict get $places $corner $row]
    }
    return $figures
}

# The AI cell as an R, L and C from P to a source at P_DC, with IBIAS held at IBIAS_DC, both in volts
proc ::solvind::linearity::ai_cell {equivalent p_dc ibias_dc} {
    variable cell
    foreach {name value} [list "P's DC" $p_dc "IBIAS's DC" $ibias_dc] {
        if {![::solvind::bench::number $value]} {
            ::solvind::fail "$name must be a number of volts, not '$value'"
        }
    }
    return [join [list \
        "* $cell as an ideal inductor with its own loss and self-resonance, P held at the cell's own DC" \
        ".subckt $cell P VDD VSS IBIAS" \
        "rseries P mid [format %.6g [dict get $equivalent r]]" \
        "lseries mid pdc [format %.6g [dict get $equivalent l]]" \
        "vpdc pdc VSS dc [format %.6g $p_dc]" \
        "cacross P VSS [format %.6g [dict get $equivalent c]]" \
        "vibias IBIAS VSS dc [format %.6g $ibias_dc]" \
        ".ends $cell"] \n]\n
}

# The netlist TEXT with the AI cell's definition replaced by CELLTEXT
proc ::solvind::linearity::replace_ai {text celltext where} {
    variable cell
    if {![regexp -line -nocase -- "^xai\\s+ai\\s+vdd\\s+vss\\s+ibias\\s+$cell\\s*\$" $text]} {
        ::solvind::fail "$where has no instance xai of $cell on ai, VDD, VSS and ibias"
    }
    set lines [split $text \n]
    set starts [lsearch -all -regexp -nocase $lines "^\\.subckt\\s+$cell\\s"]
    if {[llength $starts] != 1} {
        ::solvind::fail "$where defines $cell [llength $starts] times, not once"
    }
    set start [lindex $starts 0]
    set end [lsearch -start $start -regexp -nocase $lines {^\.ends\M}]
    if {$end < 0} {
        ::solvind::fail "$where has no .ends after .subckt $cell"
    }
    return [join [lreplace $lines $start $end [string trimright $celltext \n]] \n]
}

# TWO-TONE DECK
# Each tone is an EMF behind the source resistance, so its available power is amp^2 / (8 Z0). The window
# is one period of the tone spacing, so both tones and both products fall on its bins.
proc ::solvind::linearity::deck {options} {
    lassign [dict get $options -tones] f1 f2
    set z0 [dict get $options -z0]
    set window [expr {1.0 / ($f2 - $f1)}]
    set f3_high [expr {2 * $f2 - $f1}]
    set step [expr {$window / ceil($window * $f3_high * 128)}]
    set settle 20e-9

    set lines [list \
        "lna_wlan24 two-tone sweep at RFOUT and the collector" \
        ".param amp = 0" \
        "vdd vdd 0 {vdd}" \
        "vpd pd 0 dc 0" \
        "vtune tune 0 [dict get $options -tune]" \
        "vtone1 drive mid dc 0 sin(0 {amp} $f1)" \
        "vtone2 mid 0 dc 0 sin(0 {amp} $f2)" \
        "rsource drive port1 $z0" \
        "cblock1 port1 rfin 1m"]
    if {[dict get $options -load] eq "port"} {
        lappend lines "cblock2 rfout port2 1m" "rload port2 0 $z0"
    }
    lappend lines "cload rfout 0 [dict get $options -cload]" "xdut rfin rfout vdd 0 pd tune lna_wlan24"
    if {[dict get $options -well] ne ""} {
        lappend lines "xwell xdut.ai vdd 0 xdut.ibias [dict get $options -well]"
    }
    lappend lines ".control"

    # operating point
    if {[dict size [dict get $options -op]] > 0} {
        lappend lines "op"
        dict for {name expression} [dict get $options -op] {
            lappend lines "let op_$name = $expression" "print op_$name"
        }
        lappend lines "destroy all"
    }

    # The ramp between the window's end values is taken out first, because bias nodes still
    # drifting would leak into every bin, and every periodic part has equal end values.
    lappend lines \
        "foreach pin [dict get $options -powers]" \
        "  let e = sqrt(8 * $z0 * 1e-3 * 10^(\$pin / 10))" \
        "  alterparam amp = \$&e" \
        "  reset" \
        "  tran $step [expr {$settle + $window}] $settle $step" \
        "  linearize v(rfout) v(xdut.c)[join [lmap node [dict get $options -probes] {string cat " v(xdut.$node)"}] {}]" \
        "  let t = time - time\[0\]" \
        "  let keep = t lt (t\[length(t) - 1\] - [expr {0.5 * $step}])" \
        "  let count = mean(keep)" \
        "  let last = length(t) - 1" \
        "  foreach node rfout xdut.c" \
        "    let v = v(\$node)" \
        "    let drift = (v\[last\] - v\[0\]) / t\[last\]" \
        "    let v = keep * (v - drift * t)"
    set levels {}
    foreach tone [list $f1 $f2 [expr {2 * $f1 - $f2}] $f3_high] {
        lappend lines \
            "    let re = 2 * mean(v * cos(2 * pi * $tone * t)) / count" \
            "    let im = 2 * mean(v * sin(2 * pi * $tone * t)) / count" \
            "    let level[llength $levels] = 10 * log10(re^2 + im^2 + 1e-40)"
        lappend levels "\$&level[llength $levels]"
    }
    lappend lines \
        "    echo tones \$node \$pin [join $levels]" \
        "  end"
    foreach node [dict get $options -probes] {
        lappend lines \
            "  let v = v(xdut.$node)" \
            "  let drift = (v\[last\] - v\[0\]) / t\[last\]" \
            "  let v = keep * (v - drift * t)" \
            "  let re = 2 * mean(v * cos(2 * pi * $f1 * t)) / count" \
            "  let im = 2 * mean(v * sin(2 * pi * $f1 * t)) / count" \
            "  let level = 10 * log10(re^2 + im^2 + 1e-40)" \
            "  echo probe $node \$pin \$&level"
    }
    lappend lines \
        "  destroy all" \
        "end" \
        "let done = 1" \
        "print done" \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

# RUN OUTPUT
# The tone levels of each node (rfout, c) in LOG as a dict of node and rows {pin f1 f2 f3_low f3_high}, in dB,
# for every power of POWERS
proc ::solvind::linearity::tones {log powers where} {
    variable nodes
    set found [dict create]
    foreach line [split $log \n] {
        if {![regexp {^tones\M} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            ::solvind::fail "$where: a tone line without a node, a power and four levels: '$line'"
        }
        set node [string map {xdut. {}} [lindex $fields 1]]
        if {$node ni $nodes} {
            ::solvind::fail "$where: a tone line for an unknown node: '$line'"
        }
        foreach value [lrange $fields 2 end] {
            if {![::solvind::bench::number $value]} {
                ::solvind::fail "$where: a tone line with '$value' for a number: '$line'"
            }
        }
        set pin [lindex $fields 2]
        if {[dict exists $found $node $pin]} {
            ::solvind::fail "$where: two tone lines for $node at $pin dBm"
        }
        dict set found $node $pin [lrange $fields 3 end]
    }
    set result [dict create]
    foreach node $nodes {
        set rows {}
        foreach pin $powers {
            if {![dict exists $found $node $pin]} {
                ::solvind::fail "$where: no tone line for $node at $pin dBm"
            }
            lappend rows [list [expr {double($pin)}] {*}[dict get $found $node $pin]]
        }
        dict set result $node $rows
    }
    return $result
}

# The f1 level of each node of NODES at each power of POWERS in LOG, as a dict of node and {pin level} rows
proc ::solvind::linearity::probes {log nodes powers where} {
    set found [dict create]
    foreach line [split $log \n] {
        if {![regexp {^probe\M} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 || ![::solvind::bench::number [lindex $fields 2]] || ![::solvind::bench::number [lindex $fields 3]]} {
            ::solvind::fail "$where: a probe line without a node, a power and a level: '$line'"
        }
        dict set found [lindex $fields 1] [lindex $fields 2] [lindex $fields 3]
    }
    set result [dict create]
    foreach node $nodes {
        foreach pin $powers {
            if {![dict exists $found $node $pin]} {
                ::solvind::fail "$where: no probe line for $node at $pin dBm"
            }
            dict lappend result $node [list [expr {double($pin)}] [dict get $found $node $pin]]
        }
    }
    return $result
}

# Least-squares slope of the pairs {x y} in POINTS
proc ::solvind::linearity::slope {points} {
    set count [llength $points]
    set mean_x 0.0
    set mean_y 0.0
    foreach point $points {
        lassign $point x y
        set mean_x [expr {$mean_x + $x / $count}]
        set mean_y [expr {$mean_y + $y / $count}]
    }
    set top 0.0
    set bottom 0.0
    foreach point $points {
        lassign $point x y
        set top [expr {$top + ($x - $mean_x) * ($y - $mean_y)}]
        set bottom [expr {$bottom + ($x - $mean_x) ** 2}]
    }
    if {$bottom <= 0} {
        ::solvind::fail "a slope needs two input powers or more"
    }
    return [expr {$top / $bottom}]
}

# The intercept of ROWS {pin f1 f2 f3_low f3_high}, rising in pin, from a line of slope 1 through the tones and
# one of slope 3 through the products. Each product is referred to its neighbouring tone, and the worse side is
# the figure. Each product is fitted over its longest stretch of powers, the lower one on a tie, in which every
# step rises by 2.5 to 3.5 dB a dB. Below that stretch a weak product meets the transient's floor, near 120 dB
# under the tones, and above it the product is no longer third-order. A product without three such powers in a
# row voids the run.
proc ::solvind::linearity::intercept {rows where} {
    variable slopes
    lassign $slopes least greatest
    if {[llength $rows] < 3} {
        ::solvind::fail "$where: an intercept needs three input powers or more"
    }
    for {set index 1} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index 0] <= [lindex $rows $index-1 0]} {
            ::solvind::fail "$where: the input powers must rise, not '[lmap row $rows {lindex $row 0}]'"
        }
    }
    set result [dict create]
    foreach side {low high} tone {1 2} product {3 4} {
        set rises {}
        set first 0
        set best {0 0}
        for {set index 1} {$index < [llength $rows]} {incr index} {
            set below [lindex $rows $index-1]
            set above [lindex $rows $index]
            set rise [expr {([lindex $above $product] - [lindex $below $product]) / ([lindex $above 0] - [lindex $below 0])}]
            lappend rises [format %.2f $rise]
            if {$rise < $least || $rise > $greatest} {
                set first $index
            } elseif {$index - $first > [lindex $best 1] - [lindex $best 0]} {
                set best [list $first $index]
            }
        }
        lassign $best first last
        if {$last - $first < 2} {
            ::solvind::fail "$where: the [expr {$side eq "low" ? "lower" : "upper"}] product rises by [join $rises {, }] dB for each dB of input\
                from [lindex $rows 0 0] to [lindex $rows end 0] dBm, never by about 3 over three powers in a row, so the run is void"
        }

        set fitted [lrange $rows $first $last]
        set offset 0.0
        set points {}
        foreach row $fitted {
            set pin [lindex $row 0]
            set offset [expr {$offset + ($pin + ([lindex $row $tone] - [lindex $row $product]) / 2.0) / [llength $fitted]}]
            lappend points [list $pin [lindex $row $product]]
        }
        dict set result iip3_${side}_dbm $offset
        dict set result slope_$side [slope $points]
        dict set result from_$side [lindex $fitted 0 0]
        dict set result to_$side [lindex $fitted end 0]
    }
    dict set result iip3_dbm [expr {min([dict get $result iip3_low_dbm], [dict get $result iip3_high_dbm])}]
    return $result
}

# MEASUREMENT
# Intercepts at RFOUT and the collector of the cell in NETLIST, each as a dict of the figures of intercept and the
# node's levels. Each expression of -op adds op_NAME at the operating point, and -probes adds the f1 level of
# each of its nodes (dB against 1 V) at each power.
proc ::solvind::linearity::measure {netlist parent args} {
    variable defaults
    set options [::solvind::options $defaults $args linearity]
    if {[dict get $options -load] ni {port cap}} {
        ::solvind::fail "the load must be port or cap, not '[dict get $options -load]'"
    }
    if {[llength [dict get $options -tones]] != 2} {
        ::solvind::fail "two tones are needed, not '[dict get $options -tones]'"
    }
    lassign [dict get $options -tones] f1 f2
    foreach value [list $f1 $f2 {*}[dict get $options -powers] [dict get $options -tune] [dict get $options -z0] [dict get $options -cload]] {
        if {![::solvind::bench::number $value]} {
            ::solvind::fail "'$value' is not a plain number"
        }
    }
    if {$f2 <= $f1 || 2 * $f1 - $f2 <= 0} {
        ::solvind::fail "the tones $f1 and $f2 Hz must rise and keep their lower product above 0 Hz"
    }
    set harmonic [expr {$f1 / ($f2 - $f1)}]
    if {abs($harmonic - round($harmonic)) > 1e-6} {
        ::solvind::fail "the tones $f1 and $f2 Hz must be whole multiples of their spacing"
    }
    if {[dict get $options -well] ne "" && ![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $options -well]]} {
        ::solvind::fail "'[dict get $options -well]' is not a plain cell name for the well diode"
    }
    foreach node [dict get $options -probes] {
        if {![regexp {^[a-z][a-z0-9_]*$} $node] || $node in {rfout c}} {
            ::solvind::fail "'$node' is not a plain node name of the cell apart from rfout and c"
        }
    }
    if {[catch {dict size [dict get $options -op]}]} {
        ::solvind::fail "operating-point figures come as pairs of name and expression, not '[dict get $options -op]'"
    }
    dict for {name expression} [dict get $options -op] {
        if {![regexp {^[a-z][a-z0-9_]*$} $name] || [regexp {[\n;]} $expression]} {
            ::solvind::fail "operating-point figure '$name' needs a plain name and a one-line expression, not '$expression'"
        }
    }

    set deck [file join $parent linearity_[dict get $options -load].sp]
    ::solvind::write_file $deck [deck $options]
    set figures [::solvind::bench::run $deck $netlist $parent -corner [dict get $options -corner] -vdd [dict get $options -vdd] \
        -temp [dict get $options -temp] -include [dict get $options -include] -params [dict get $options -params] \
        -require [concat done [lmap name [dict keys [dict get $options -op]] {string cat op_ $name}]]]

    set folder [lindex [lsort -dictionary [glob -directory $parent [file rootname [file tail $deck]].[file rootname [file tail $netlist]].*]] end]
    set log [::solvind::read_file [file join $folder run.log]]
    set levels [tones $log [dict get $options -powers] $folder/run.log]
    set result [dict create]
    dict for {node rows} $levels {
        dict set result $node [dict merge [intercept $rows "$node in $folder/run.log"] [dict create levels $rows]]
    }
    foreach name [dict keys [dict get $options -op]] {
        dict set result op_$name [dict get $figures op_$name]
    }
    if {[llength [dict get $options -probes]] > 0} {
        dict set result probes [probes $log [dict get $options -probes] [dict get $options -powers] $folder/run.log]
    }
    return $result
}
