source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder crossings]
set configfile [file join $root signoff gyrator_wk4n_crossings.toml]
set config [::solvind::config::read $configfile]
set limits [concat [::solvind::crossings::headroom_limits] [::solvind::crossings::spec_limits $config]]

# Each figure at its min, or at its max where it has none
proc at_limits {limits {side min}} {
    set figures {}
    foreach limit $limits {
        set figure [dict get $limit figure]
        if {[dict exists $limit $side]} {
            dict set figures $figure [dict get $limit $side]
        } elseif {[dict exists $limit min]} {
            dict set figures $figure [dict get $limit min]
        } else {
            dict set figures $figure [dict get $limit max]
        }
    }
    return $figures
}

proc least_of {verdict figure} {
    foreach least [dict get $verdict least] {
        if {[dict get $least figure] eq $figure} {
            set margin [dict get $least margin]
            if {$margin ne "none"} {
                set margin [format %.6g $margin]
            }
            return [list $margin [dict get $least crossing]]
        }
    }
    return "no least margin for $figure"
}

# Judge
test crossings-1.1 {every figure exactly at its limit passes} -body {
    dict get [::solvind::crossings::judge $limits \
        [dict create low [at_limits $limits min] high [at_limits $limits max]]] misses
} -result {}

set index 2
foreach limit $limits {
    foreach side {min max} {
        if {![dict exists $limit $side]} {
            continue
        }
        set figure [dict get $limit figure]
        set bound [dict get $limit $side]
        set past [expr {$side eq "min" ? $bound - 1e-6 * max(1.0, abs($bound)) : $bound + 1e-6 * max(1.0, abs($bound))}]
        test crossings-1.$index "$figure just past its $side fails at its crossing" -body {
            dict get [::solvind::crossings::judge $limits \
                [dict create fine [at_limits $limits] hot [dict replace [at_limits $limits] $figure $past]]] misses
        } -result [list [list hot $figure $past [list $side $bound]]]
        incr index
    }
}

set orders {
    1.20 j2_margin_mv 60  80  {10 cold}
    1.21 j2_margin_mv 80  60  {10 hot}
    1.22 l_2g4_nh     5.0 3.1 {0.2 cold}
    1.23 l_2g4_nh     3.1 5.0 {0.2 hot}
    1.24 idd_ma       1.2 1.4 {0.1 hot}
    1.25 idd_ma       1.4 1.2 {0.1 cold}
    1.29 re_min_ms    0.4 1.2 {0.4 cold}
    1.30 re_min_ms    1.2 0.4 {0.4 hot}
}
foreach {number figure cold hot expected} $orders {
    test crossings-$number "the least margin of $figure and where, $cold then $hot" -body {
        set verdict [::solvind::crossings::judge $limits [dict create \
            cold [dict replace [at_limits $limits] $figure $cold] \
            hot [dict replace [at_limits $limits] $figure $hot]]]
        least_of $verdict $figure
    } -result $expected
}

test crossings-1.26 {a missing figure is a miss and stands as the least} -body {
    set verdict [::solvind::crossings::judge $limits [dict create \
        cold [at_limits $limits] hot [dict remove [at_limits $limits] q_2g4]]]
    list [dict get $verdict misses] [least_of $verdict q_2g4]
} -result {{{hot q_2g4 missing {min 3}}} {none hot}}

test crossings-1.27 {a figure that is not a number is a miss, in either order} -body {
    set garbled [dict replace [at_limits $limits] m3_margin_mv 5o]
    list \
        [dict get [::solvind::crossings::judge $limits [dict create cold [at_limits $limits] hot $garbled]] misses] \
        [dict get [::solvind::crossings::judge $limits [dict create hot $garbled cold [at_limits $limits]]] misses]
} -result {{{hot m3_margin_mv 5o {min 50}}} {{hot m3_margin_mv 5o {min 50}}}}

test crossings-1.28 {a figure past its limit at two crossings is a miss at both} -body {
    dict get [::solvind::crossings::judge $limits [dict create \
        cold [dict replace [at_limits $limits] fsr_ghz 4.5] \
        hot [dict replace [at_limits $limits] fsr_ghz 4.7]]] misses
} -result {{cold fsr_ghz 4.5 {min 4.8}} {hot fsr_ghz 4.7 {min 4.8}}}

# Headroom bench against a second reading
# The bench reads vdss through @-vectors; here ngspice's show reads the same devices in another run.
proc shown_vdss {} {
    set folder [file join $::work show]
    set options [::solvind::bench::options {-corner {mos tt}}]
    ::solvind::write_file [file join $folder .spiceinit] [::solvind::bench::startup ihp-sg13g2 1]
    ::solvind::write_file [file join $folder run.sp] \
        [::solvind::bench::deck [file join $::cases headroom_show.sp] [file join $::cases headroom_cell.sp] $options]
    set log [exec ngspice -b [file join $folder run.sp] 2>@1]

    # show prints a device line and a vdss line for each group of columns
    set shown {}
    foreach line [split $log \n] {
        if {[regexp {^\s*device\s+(.*)$} $line -> names]} {
            set devices $names
        } elseif {[regexp {^\s*vdss\s+(.*)$} $line -> values]} {
            foreach device $devices value $values {
                dict set shown [lindex [split $device .] 2] $value
            }
        }
    }
    if {[dict size $shown] != 4} {
        error "show gave [dict size $shown] saturation voltages: $log"
    }
    return $shown
}

test crossings-2.1 {headroom margins equal node voltages less vdss from show} -body {
    set figures [::solvind::bench::run [file join $root benches gyrator_headroom.sp] [file join $cases headroom_cell.sp] $work \
        -corner {mos tt} -require {j2_margin_mv m3_margin_mv m1_margin_mv j4_margin_mv shift_feed_mv x_v}]
    set vdss [shown_vdss]

    # the case holds VDD 1.2 V, x 0.6 V, n 0.3 V, g 0.1 V, vb3 0.75 V
    set expected [list \
        j2_margin_mv [expr {1000 * (1.2 - 0.6 - [dict get $vdss xmpj2])}] \
        m3_margin_mv [expr {1000 * (0.6 - 0.3 - [dict get $vdss xm3])}] \
        m1_margin_mv [expr {1000 * (0.3 - [dict get $vdss xm1])}] \
        j4_margin_mv [expr {1000 * (1.2 - 0.75 - [dict get $vdss xmpj4])}] \
        shift_feed_mv 100.0 x_v 0.6]
    set found {}
    dict for {name value} $expected {
        if {abs([dict get $figures $name] - $value) > 0.01} {
            lappend found "$name = [dict get $figures $name], expected $value"
        }
    }
    set found
} -result {}

# Runs
proc case_config {name schematic wells} {
    variant crossings_config.toml $::work $name [list @SCHEMATIC@ $schematic @WELLS@ $wells]
}

test crossings-3.1 {a missing netlist fails before any run} -body {
    set path [case_config missing_netlist.toml [file join $work no_such.spice] [file join $cases wells_stand_in.spice]]
    list [failure {::solvind::crossings::run $path [file join $work missing_netlist]}] \
        [file exists [file join $work missing_netlist runs]]
} -match glob -result {{cell netlist */no_such.spice does not exist} 0}

test crossings-3.2 {a missing included file fails before any run} -body {
    set path [case_config missing_wells.toml [file join $cases headroom_cell.sp] [file join $work no_such_wells.spice]]
    list [failure {::solvind::crossings::run $path [file join $work missing_wells]}] \
        [file exists [file join $work missing_wells runs]]
} -match glob -result {{included file */no_such_wells.spice does not exist} 0}

set failed {{typ y11} {slow y11} {fast y11} {sf_hot_low y11}}
foreach figure {l_2g4_nh q_2g4 fsr_ghz idd_ma} {
    foreach name {typ slow fast sf_hot_low} {
        lappend failed [list $name $figure]
    }
}

# P is held by a source in the case cell, so the y11 bench fails at every corner and each of its figures is a miss.
test crossings-3.3 {a run writes the table with units, passes the corners and includes, and counts a failed bench} -body {
    set path [case_config run.toml [file join $cases headroom_cell.sp] [file join $cases wells_stand_in.spice]]
    set folder [file join $work run]
    set channel [open [file join $work run.out] w]
    set misses [::solvind::crossings::run $path $folder $channel]
    close $channel
    set table [split [string trim [text_of [file join $folder crossings.csv]]] \n]
    set models {}
    set included 0
    foreach deck [glob [file join $folder runs gyrator_y11.* run.sp]] {
        set text [text_of $deck]
        regexp {cornerMOSlv.lib mos_(\w+)\n} $text -> mos
        regexp {cornerDIO.lib dio_(\w+)\n} $text -> dio
        lappend models [list $mos $dio]
        incr included [regexp {\.include \S+/wells_stand_in.spice\n} $text]
    }
    list \
        [lindex $table 0] \
        [lmap row $table {join [lrange [split $row ,] 0 6] ,}] \
        [lsort $models] \
        $included \
        [lmap miss $misses {lrange $miss 0 1}]
} -result [list \
    "crossing,kind,process,res,cap,vdd (V),temp (C),j2_margin_mv (mV),m3_margin_mv (mV),m1_margin_mv (mV),j4_margin_mv (mV),shift_feed_mv (mV),x_v (V),n_v (V),vb3_v (V),l_2g4_nh (nH),q_2g4,fsr_ghz (GHz),idd_ma (mA)" \
    [list "crossing,kind,process,res,cap,vdd (V),temp (C)" \
        typ,corner,tt,typ,typ,1.2,27 slow,corner,ss,wcs,wcs,1.14,85 fast,corner,ff,bcs,bcs,1.26,-40 \
        sf_hot_low,crossing,sf,typ,typ,1.14,85] \
    {{ff ff} {sf tt} {ss ss} {tt tt}} \
    4 \
    $failed]

# The configuration's crossings
test crossings-4.1 {the configuration holds exactly the 43 crossings} -body {
    set included [::solvind::config::read [::solvind::config::path [dict get $config include]]]
    set standard [lmap corner [dict get $included corner] {dict get $corner name}]
    set found {}
    foreach corner [dict get $config corner] {
        if {[dict get $corner name] in $standard} {
            continue
        }
        set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
        set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
        lappend found [list [dict get $corner process] $res $cap [dict get $corner vdd] [dict get $corner temp]]
    }

    set expected {{ss typ typ 1.14 -40} {ff typ typ 1.26 85} {ff typ typ 1.14 85}}
    foreach process {sf fs} {
        foreach vdd {1.14 1.26} {
            foreach temp {-40 85} {
                lappend expected [list $process typ typ $vdd $temp]
            }
        }
    }
    foreach process {ss ff sf fs} {
        foreach passive {bcs wcs} {
            foreach vdd {1.14 1.26} {
                foreach temp {-40 85} {
                    lappend expected [list $process $passive $passive $vdd $temp]
                }
            }
        }
    }
    list [llength $found] [expr {[lsort $found] eq [lsort $expected]}] [llength [lsort -unique $found]]
} -result {43 1 43}

test crossings-4.2 {the limits file's corners are run too, labelled, and the diode follows ss and ff only} -body {
    set corners [::solvind::crossings::corners $config]
    set picked {}
    foreach entry $corners {
        lassign $entry name kind models vdd temp
        if {$name in {typ slow fast ss_cold_low sf_hot_low fs_wcs_cold_high}} {
            lappend picked [list $name $kind $models]
        }
    }
    list [llength $corners] $picked
} -result {46 {{typ corner {mos tt res typ cap typ dio tt}} {slow corner {mos ss res wcs cap wcs dio ss}} {fast corner {mos ff res bcs cap bcs dio ff}} {ss_cold_low crossing {mos ss res typ cap typ dio ss}} {sf_hot_low crossing {mos sf res typ cap typ dio tt}} {fs_wcs_cold_high crossing {mos fs res wcs cap wcs dio tt}}}}

set corners {
    4.3 {res without cap}    {name a process tt res wcs vdd 1.2 temp 27}         {corner a: res and cap are given together or not at all}
    4.4 {res and cap differ} {name a process tt res wcs cap bcs vdd 1.2 temp 27} {corner a: res wcs and cap bcs differ}
    4.5 {an unknown process} {name a process typical vdd 1.2 temp 27}           {corner a: process 'typical' is not one of tt, ss, ff, sf, fs}
    4.6 {a key not read}     {name a process tt hbt wcs vdd 1.2 temp 27}         {corner a: 'hbt' is not read by the crossings; they take name, process, res, cap, vdd, temp}
    4.7 {no temperature}     {name a process tt vdd 1.2}                         {a corner without temp: name a process tt vdd 1.2}
    4.8 {a supply in words}  {name a process tt vdd high temp 27}                {corner a: vdd 'high' is not a number}
}
foreach {number title corner expected} $corners {
    test crossings-$number "a corner with $title fails" -body {
        failure {::solvind::crossings::corners [dict create corner [list $corner]]}
    } -result $expected
}

# Reader
test crossings-5.1 {a good file with its include} -body {
    ::solvind::config::read [file join $cases config_good.toml] $cases
} -result [dict create \
    kind analog \
    kit ihp-sg13g2 \
    corner [list {name typ process tt vdd 1.2 temp 27} {name cold process ss vdd -1.5e-1 temp -40}] \
    spec [list {name gain figure ac.gain_db min 50 stretch false}] \
    include config_included.toml \
    name reader_case \
    cell [list [dict create name amp ports {A "B" C}]] \
    spice [dict create include {one.spice {two # not a comment.spice}} options reltol=1e-4]]

set lines {
    5.2 {a garbled line}          {vdd 1.2}                 {*config-5.2.toml:6: not a comment, header or key = value line: 'vdd 1.2'}
    5.3 {an inline table without commas} {params = {vddio = 3.0 vdd = 1}} {*config-5.3.toml:6: the inline table params must close with \} on its own line: *}
    5.4 {an unterminated string}  {res = "wcs}              {*config-5.4.toml:6: unterminated string: "wcs}
    5.5 {a key set twice}         {name = "slow"}           {*config-5.5.toml:6: name is set twice in this \[\[corner\]\]}
    5.6 {a dotted key}            {corner.vdd = 1.2}        {*config-5.6.toml:6: not a comment, header or key = value line: *}
    5.7 {a literal string}        {res = 'wcs'}             {*config-5.7.toml:6: literal strings are not read, *}
    5.8 {an array over two lines} {include = ["a.spice",}   {*config-5.8.toml:6: the array include must close on its own line}
    5.9 {a mixed array}           {tags = ["a", 1]}         {*config-5.9.toml:6: the array tags mixes strings and numbers: *}
    5.10 {text after a value}     {vdd = 1.2 V}             {*config-5.10.toml:6: text after the value of vdd: 'V'}
    5.11 {a bad number}           {vdd = 1.2.3}             {*config-5.11.toml:6: vdd is not a string, number, true, false, array or inline table: '1.2.3'}
    5.12 {a dotted table}         {[spice.options]}         {*config-5.12.toml:6: a header must be \[name\] or \[\[name\]\] with a bare name: *}
    5.13 {a table over a key}     {[kind]}                  {*config-5.13.toml:6: \[kind\] after kind was set as a string}
}
foreach {number title line expected} $lines {
    test crossings-$number "$title fails with its file and line" -body {
        failure {::solvind::config::read [variant config_line.toml $work config-$number.toml [list @LINE@ $line]]}
    } -match glob -result $expected
}

test crossings-5.18 {an inline table of a number array is read as a dict} -body {
    set path [variant config_line.toml $work config-5.18.toml [list @LINE@ {at = {vtune = [0.3, 0.6, 0.9], vdd = 1.2}}]]
    dict get [lindex [dict get [::solvind::config::read $path] corner] 0] at
} -result {vtune {0.3 0.6 0.9} vdd 1.2}

test crossings-5.19 {a name twice in an inline table fails} -body {
    failure {::solvind::config::read [variant config_line.toml $work config-5.19.toml [list @LINE@ {at = {vdd = 1.2, vdd = 1.3}}]]}
} -match glob -result {*config-5.19.toml:6: vdd is given twice in the inline table at}

test crossings-5.14 {a missing include fails with the including file and line} -body {
    failure {::solvind::config::read [file join $cases config_missing_include.toml] $cases}
} -match glob -result {*config_missing_include.toml:3: included file no_such.limits.toml does not exist}

test crossings-5.15 {a name set both in a file and in its include fails} -body {
    set path [file join $work config-5.15.toml]
    ::solvind::write_file $path "include = \"[file join $cases config_included.toml]\"\nkit = \"ihp-sg13g2\"\n"
    failure {::solvind::config::read $path}
} -match glob -result {*config-5.15.toml:2: kit is set in */config_included.toml too}

test crossings-5.16 {a missing configuration fails} -body {
    failure {::solvind::config::read [file join $work no_such.toml]}
} -match glob -result {configuration */no_such.toml does not exist}

test crossings-5.17 {two files that include each other fail} -body {
    ::solvind::write_file [file join $work loop_a.toml] "include = \"[file join $work loop_b.toml]\"\n"
    ::solvind::write_file [file join $work loop_b.toml] "kind = \"analog\"\ninclude = \"[file join $work loop_a.toml]\"\n"
    failure {::solvind::config::read [file join $work loop_a.toml]}
} -match glob -result {*loop_b.toml:2: including */loop_a.toml again makes a loop}

# Limits of the limits file
test crossings-6.1 {the judged rows and their bounds are read from the limits file and the configuration} -body {
    lmap limit [::solvind::crossings::spec_limits $config] {
        list [dict get $limit figure] [::solvind::crossings::bounds $limit] [dict get $limit unit]
    }
} -result {{l_2g4_nh {min 2.8 max 5.2} nH} {q_2g4 {min 3} {}} {fsr_ghz {min 4.8} GHz} {idd_ma {max 1.5} mA} {re_min_ms {min 0} mS}}

test crossings-6.2 {a limit changed in a copy of the limits file moves the judge} -body {
    set limitsfile [file join $work changed.limits.toml]
    set text [text_of [file join $root signoff gyrator_wk4n.limits.toml]]
    ::solvind::write_file $limitsfile [string map {"max = 5.2" "max = 5.0"} $text]
    set changed [file join $work changed.toml]
    ::solvind::write_file $changed \
        [string map [list {"signoff/gyrator_wk4n.limits.toml"} "\"$limitsfile\""] [text_of $configfile]]
    set figures [dict replace [at_limits $limits] l_2g4_nh 5.1]

    set moved [concat [::solvind::crossings::headroom_limits] \
        [::solvind::crossings::spec_limits [::solvind::config::read $changed]]]
    list \
        [dict get [::solvind::crossings::judge $limits [dict create hot $figures]] misses] \
        [dict get [::solvind::crossings::judge $moved [dict create hot $figures]] misses]
} -result {{} {{hot l_2g4_nh 5.1 {max 5.0}}}}

set rows {
    6.3 {a bound that is not a number} {name gain figure y11.gain min fifty}         {spec row gain: min 'fifty' is not a number}
    6.4 {a row bound to fewer corners} {name gain figure y11.gain min 1 corners tt}  {spec row gain has 'corners', which the crossings do not read}
    6.5 {min above max}                {name gain figure y11.gain min 2 max 1}       {spec row gain: min 2 is above max 1}
    6.6 {no row of the bench}          {name gain figure ac.gain min 1}              {the configuration has no y11 row with a limit}
    6.7 {only a stretch row}           {name gain figure y11.gain min 1 stretch true} {the configuration has no y11 row with a limit}
    6.8 {a figure without a bench}     {name gain figure gain min 1}                 {spec row gain: figure 'gain' is not BENCH.NAME}
}
foreach {number title row expected} $rows {
    test crossings-$number "$title fails" -body {
        failure {::solvind::crossings::spec_limits [dict create spec [list $row]]}
    } -result $expected
}

# Signoff sim output of one crossing swept over TUNE
set tunes {0.3 0.6 0.9}
proc sim_case {replacements} {
    ::solvind::crossings::sim_output [string map $replacements [text_of [file join $::cases crossings_sim_op.txt]]] op hot vtune $::tunes
}

test crossings-7.1 {figures at each setting and the row verdicts, another crossing's line left out} -body {
    set read [sim_case {}]
    list [dict get $read figures] [dict get $read verdicts] [dict get $read problems]
} -result {{0.3 {idd_ma 8.5256 idd_pd_ua 1.8395} 0.6 {idd_ma 8.6442 idd_pd_ua 1.8402} 0.9 {idd_ma 8.7738 idd_pd_ua 1.8408}} {supply_current met powerdown_current met} {}}

set garbled {
    7.2 {a value that is not a number}  {idd_ma=8.6442,} {idd_ma=8.6442mA,}
        {{hot op: op hot vtune=0.6: idd_ma=8.6442mA, idd_pd_ua=1.8402} {hot op: no figures at vtune 0.6}}
    7.3 {a run that failed}             {idd_ma=8.6442, idd_pd_ua=1.8402} {ngspice: Error: Transient op failed, timestep too small}
        {{hot op: op hot vtune=0.6: ngspice: Error: Transient op failed, timestep too small} {hot op: no figures at vtune 0.6}}
    7.4 {a setting that was not asked}  {vtune=0.9} {vtune=0.95}
        {{hot op: vtune 0.95 is not one of 0.3, 0.6, 0.9: op hot vtune=0.95: idd_ma=8.7738, idd_pd_ua=1.8408} {hot op: no figures at vtune 0.9}}
    7.5 {a line without the setting}    {op hot vtune=0.3:} {op hot:}
        {{hot op: not at a vtune setting: op hot: idd_ma=8.5256, idd_pd_ua=1.8395} {hot op: no figures at vtune 0.3}}
    7.6 {a row that was not measured}   {row powerdown_current, met} {row powerdown_current, not measured}
        {{hot op: row powerdown_current, not measured on the schematic: 1.8408 uA (at most 10) at hot vtune=0.9; 3 values from 1.8395 to 1.8408}}
    7.7 {a setting printed twice}       {vtune=0.9} {vtune=0.6}
        {{hot op: vtune 0.6 printed twice: op hot vtune=0.6: idd_ma=8.7738, idd_pd_ua=1.8408} {hot op: no figures at vtune 0.9}}
}
foreach {number title from to expected} $garbled {
    test crossings-$number "$title is a problem" -body {
        dict get [sim_case [list $from $to]] problems
    } -result $expected
}

test crossings-7.8 {output without figures is a problem at every setting} -body {
    dict get [::solvind::crossings::sim_output "" op hot vtune $tunes] problems
} -result {{hot op: no figures at vtune 0.3} {hot op: no figures at vtune 0.6} {hot op: no figures at vtune 0.9}}

# Least margins at each setting
set rows {{row s21 figure s21_db bench sp unit dB min 10} {row supply_current figure idd_ma bench op unit mA max 10}}
proc places {} {
    return {
        {cold 0.3} {s21_db 12.0 idd_ma 7.0} {hot 0.3} {s21_db 11.0 idd_ma 8.0}
        {cold 0.9} {s21_db 10.5 idd_ma 8.5} {hot 0.9} {s21_db 11.5 idd_ma 9.0}
    }
}
proc settings_least {verdict} {
    set found {}
    foreach key {all 0.3 0.9} {
        set least [expr {$key eq "all" ? [dict get $verdict measured] : [dict get $verdict settings $key]}]
        lappend found $key [lmap entry $least {
            list [dict get $entry figure] [dict get $entry crossing] [format %.3g [dict get $entry margin]] [dict get $entry unvalued]
        }]
    }
    return $found
}

test crossings-8.1 {the least margin over all places and at each setting} -body {
    settings_least [::solvind::crossings::judge_settings $rows [places] {0.3 0.9}]
} -result {all {{s21_db {cold 0.9} 0.5 0} {idd_ma {hot 0.9} 1 0}} 0.3 {{s21_db {hot 0.3} 1 0} {idd_ma {hot 0.3} 2 0}} 0.9 {{s21_db {cold 0.9} 0.5 0} {idd_ma {hot 0.9} 1 0}}}

test crossings-8.2 {the same with the places in the other order} -body {
    set reversed {}
    foreach {place figures} [lreverse [places]] {
        lappend reversed $figures $place
    }
    settings_least [::solvind::crossings::judge_settings $rows $reversed {0.3 0.9}]
} -result {all {{s21_db {cold 0.9} 0.5 0} {idd_ma {hot 0.9} 1 0}} 0.3 {{s21_db {hot 0.3} 1 0} {idd_ma {hot 0.3} 2 0}} 0.9 {{s21_db {cold 0.9} 0.5 0} {idd_ma {hot 0.9} 1 0}}}

test crossings-8.3 {S21 just under its limit at one setting is a miss there alone} -body {
    dict get [::solvind::crossings::judge_settings $rows [dict replace [places] {hot 0.9} {s21_db 9.9999 idd_ma 9.0}] {0.3 0.9}] misses
} -result {{{hot 0.9} s21_db 9.9999 {min 10}}}

test crossings-8.4 {a figure missing at one place is a miss there, and the least of the others is kept with the count} -body {
    set verdict [::solvind::crossings::judge_settings $rows [dict replace [places] {hot 0.9} {s21_db 11.5}] {0.3 0.9}]
    list [dict get $verdict misses] [lindex [settings_least $verdict] 1 1] [lindex [settings_least $verdict] 5 1]
} -result {{{{hot 0.9} idd_ma missing {max 10}}} {idd_ma {cold 0.9} 1.5 1} {idd_ma {cold 0.9} 1.5 1}}

test crossings-8.6 {a figure that no place gave has no least} -body {
    set verdict [::solvind::crossings::judge_settings $rows {{cold 0.3} {s21_db 12.0} {hot 0.3} {s21_db 11.0}} {0.3}]
    set least [lindex [dict get $verdict measured] 1]
    list [dict get $least crossing] [dict get $least margin] [dict get $least unvalued]
} -result {{} none 2}

test crossings-8.5 {a setting with no place fails} -body {
    failure {::solvind::crossings::judge_settings $rows [places] {0.3 0.6 0.9}}
} -result {no place at setting 0.6}

cleanupTests
