source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder values]
set limits [::solvind::crossings::spec_limits [::solvind::config::read [file join $root signoff gyrator_wk4n.limits.toml]]]
set rows [lmap limit $limits {dict get $limit row}]
set header "row,where,value,unit,netlist\n"

proc ranking {places} {
    lmap entry [::solvind::values::ranked $::limits $places] {
        lassign $entry where margin row
        list $where [format %.4f $margin] $row
    }
}

proc place {inductance quality resonance supply} {
    dict create inductance $inductance quality $quality self_resonance $resonance supply_current $supply
}

# Reader
test values-1.1 {a good file} -body {
    set values [::solvind::values::read [file join $cases values_good.csv]]
    list [llength $values] [lindex $values 0] [dict get [lindex $values 1] unit]
} -result {11 {row inductance where cold value 5.1 unit nH netlist layout} {}}

test values-1.2 {a missing file fails} -body {
    failure {::solvind::values::read [file join $work no_such.csv]}
} -match glob -result {values file */no_such.csv does not exist}

test values-1.3 {a value that is not a number fails with its line} -body {
    failure {::solvind::values::read [file join $cases values_garbled.csv]}
} -match glob -result {*values_garbled.csv:3: quality at cold is not a number: '9 '}

set garbled {
    1.4 {another header}       "row,where,value,unit\ninductance,cold,5.1,nH\n"  {*: the first line is not 'row,where,value,unit,netlist'}
    1.5 {a short line}         "${header}inductance,cold,5.1,nH\n"                {*:2: not 5 plain fields: 'inductance,cold,5.1,nH'}
    1.6 {a quoted field}       "${header}inductance,\"a,b\",5.1,nH,layout\n"      {*:2: not 5 plain fields: *}
    1.7 {an empty place}       "${header}inductance,,5.1,nH,layout\n"             {*:2: a row, place or netlist is empty: *}
    1.8 {the header alone}     $header                                            {* holds no values}
    1.9 {an empty file}        ""                                                 {*: the first line is not *}
}
foreach {number title text expected} $garbled {
    test values-$number "$title fails" -body {
        set path [file join $work values-$number.csv]
        ::solvind::write_file $path [subst $text]
        failure {::solvind::values::read $path}
    } -match glob -result $expected
}

# Places
test values-2.1 {the rows asked for, by place} -body {
    ::solvind::values::places [::solvind::values::read [file join $cases values_good.csv]] {inductance supply_current} layout
} -result {cold {inductance 5.1 supply_current 1.2} hot {inductance 3.5 supply_current 1.45}}

test values-2.2 {a row twice at one place fails} -body {
    set path [file join $work twice.csv]
    ::solvind::write_file $path "${header}inductance,cold,5.1,nH,layout\ninductance,cold,5.0,nH,layout\n"
    failure {::solvind::values::places [::solvind::values::read $path] inductance layout}
} -result {inductance stands twice at cold}

test values-2.3 {a value from another netlist fails} -body {
    set path [file join $work schematic.csv]
    ::solvind::write_file $path "${header}inductance,cold,5.1,nH,schematic\n"
    failure {::solvind::values::places [::solvind::values::read $path] inductance layout}
} -result {inductance at cold is from the layout netlist, not the schematic one}

test values-2.4 {no value of the rows fails} -body {
    failure {::solvind::values::places [::solvind::values::read [file join $cases values_good.csv]] area layout}
} -result {no value of area}

# Ranking
# cold: L 5.1 is 1.92 % under 5.2 nH. hot: 1.45 mA is 3.33 % under 1.5 mA.
test values-3.1 {a good file ranks by the least relative margin of any row} -body {
    ranking [::solvind::values::places [::solvind::values::read [file join $cases values_good.csv]] $rows layout]
} -result {{cold 0.0192 inductance} {hot 0.0333 supply_current}}

set orders {
    3.2 {L near its max}     {5.0 5 6 1.2}  {5.1 5 6 1.2}  {b 0.0192 inductance}
    3.3 {L near its min}     {2.95 5 6 1.2} {2.9 5 6 1.2}  {b 0.0357 inductance}
    3.4 {Q against L}        {3.6 3.2 6 1.2} {3.6 3.1 6 1.2} {b 0.0333 quality}
    3.5 {supply against L}   {5.0 5 6 1.2}  {4.0 5 6 1.46} {b 0.0267 supply_current}
}
foreach {number title first second worst} $orders {
    test values-$number "$title: unequal margins in both orders pick the same worst" -body {
        list \
            [lindex [ranking [dict create a [place {*}$first] b [place {*}$second]]] 0] \
            [lindex [ranking [dict create b [place {*}$second] a [place {*}$first]]] 0]
    } -result [list $worst $worst]
}

test values-3.6 {a value just past its limit has a negative margin and ranks first} -body {
    lindex [ranking [dict create a [place 5.1 5 6 1.2] b [place 4 5 6 1.5000015]]] 0
} -result {b -0.0000 supply_current}

test values-3.7 {equal margins rank in the order of the names} -body {
    lmap entry [ranking [dict create b [place 4 5 6 1.45] a [place 4 5 6 1.45]]] {lindex $entry 0}
} -result {a b}

test values-3.8 {a place without a limited row fails} -body {
    failure {::solvind::values::ranked $limits [dict create a [place 5.1 5 6 1.2] b [dict remove [place 4 5 6 1.2] quality]]}
} -result {b has no value of quality}

test values-3.9 {a bound of 0 fails} -body {
    failure {::solvind::values::ranked {{row gain min 0}} {a {gain 1}}}
} -result {a bound of 0 has no relative margin}

# Study of the crossings
# Every point at 4 nH, Q 5, 6 GHz and 1.2 mA, with five points nearer a limit. fast and its twin ff_bcs_cold_high are not chosen.
proc crossings_values {path order} {
    set settings [dict create ss_bcs_hot_low {5.1 5 6 1.2} fast {4 5 6 1.46} ff_bcs_cold_high {4 5 6 1.46} \
        sf_cold_low {4 5 6 1.45} fs_hot_high {2.9 5 6 1.2} ff_hot_low {4 3.2 6 1.2}]
    set names [lmap entry [::solvind::crossings::corners \
        [::solvind::config::read [file join $::root signoff gyrator_wk4n_crossings.toml]]] {lindex $entry 0}]
    if {$order eq "reversed"} {
        set names [lreverse $names]
    }
    set lines [list [string trimright $::header]]
    foreach name $names {
        set figures [expr {[dict exists $settings $name] ? [dict get $settings $name] : {4 5 6 1.2}}]
        foreach row $::rows value $figures {
            lappend lines "$row,$name,$value,,layout"
        }
    }
    ::solvind::write_file $path "[join $lines \n]\n"
    return $path
}

proc study {path} {
    set status [catch {exec [info nameofexecutable] [file join $::root studies crossing_margins.tcl] $path 2>@1} output]
    if {$status} {
        return "failed: [lindex [split $output \n] 0]"
    }
    foreach line [split $output \n] {
        if {[regexp {^least margin: (.*)$} $line -> names]} {
            return $names
        }
    }
    return "no least margin in: $output"
}

test values-4.1 {the study picks the four crossings with the least margin, in either order of the file} -body {
    list [study [crossings_values [file join $work forward.csv] forward]] [study [crossings_values [file join $work reversed.csv] reversed]]
} -result [lrepeat 2 {ss_bcs_hot_low, sf_cold_low, fs_hot_high, ff_hot_low}]

test values-4.2 {the study fails on a missing file} -body {
    study [file join $work no_such.csv]
} -match glob -result {failed: values file */no_such.csv does not exist}

test values-4.3 {the study fails on a garbled file} -body {
    study [file join $cases values_garbled.csv]
} -match glob -result {failed: *values_garbled.csv:3: quality at cold is not a number: '9 '}

test values-4.4 {the study fails when a crossing is missing} -body {
    set path [crossings_values [file join $work short.csv] forward]
    set lines [split [string trimright [text_of $path] \n] \n]
    ::solvind::write_file $path "[join [lsearch -all -inline -not $lines *,sf_hot_low,*] \n]\n"
    study $path
} -match glob -result {failed: *does not hold exactly the points of the crossings configuration}

# Spread
test values-5.1 {samples come in the order of their numbers, and only those of the place} -body {
    set values [::solvind::values::read [file join $cases values_good.csv]]
    list [::solvind::values::samples $values inductance_mismatch typ] [failure {::solvind::values::samples $values inductance_mismatch slow}]
} -result {{3.8 4.2 3.9} {inductance_mismatch has 0 samples at slow, too few for a spread}}

test values-5.2 {a sample given twice fails} -body {
    set path [file join $work samples.csv]
    ::solvind::write_file $path "${header}l,typ sample 1,4,nH,layout\nl,typ sample 2,4.1,nH,layout\nl,typ sample 1,4.2,nH,layout\n"
    failure {::solvind::values::samples [::solvind::values::read $path] l typ}
} -result {l has a sample twice at typ}

# mean 2.5, sigma sqrt(5 / 3)
test values-5.3 {least, greatest, mean and sigma} -body {
    set spread [::solvind::values::spread {4 1 3 2}]
    list [dict get $spread least] [dict get $spread greatest] [dict get $spread mean] [format %.5f [dict get $spread sigma]]
} -result {1 4 2.5 1.29099}

test values-5.4 {one value has no spread} -body {
    failure {::solvind::values::spread {4}}
} -result {a spread needs at least two values}

test values-5.5 {the margin in sigma is to the nearer bound, either way} -body {
    set window {min 2.8 max 5.2}
    lassign [::solvind::values::against $window 4.9 0.15] high upper
    lassign [::solvind::values::against $window 3.1 0.15] low lower
    list [list [format %.2f $high] $upper] [list [format %.2f $low] $lower] \
        [failure {::solvind::values::against $window 4 0}]
} -result {{2.00 5.2} {2.00 2.8} {sigma must be positive, not 0}}

test values-5.6 {a sample just past either bound is outside, one at the bound is not} -body {
    set window {min 2.8 max 5.2}
    list [::solvind::values::outside $window {2.8 5.2 4}] [::solvind::values::outside $window {2.7999 5.2001 4}] \
        [failure {::solvind::values::outside {name l} {4}}]
} -result {0 2 {the limit has no bound}}

cleanupTests
