namespace eval ::solvind::crossings {
    # Least headroom margins of benches/gyrator_headroom.sp, in mV
    variable margins {
        j2_margin_mv 50
        m3_margin_mv 50
        m1_margin_mv 50
        j4_margin_mv 50
        shift_feed_mv 20
    }
    variable recorded {x_v V n_v V vb3_v V}  ;# printed, not judged
    variable bench y11

    # The kit's diode corners have no sf or fs, so the mixed crossings take the typical diode.
    variable diodes {tt tt ss ss ff ff sf tt fs tt}
    variable corner_keys {name process res cap vdd temp}
}

# HEADROOM AND SPECIFICATION LIMITS

proc ::solvind::crossings::headroom_limits {} {
    variable margins
    set limits {}
    dict for {figure least} $margins {
        lappend limits [dict create figure $figure bench headroom unit mV min $least]
    }
    return $limits
}

# Rows of the configuration that the schematic is held to at every crossing: those of the bench with a bound, no samples and no stretch.
proc ::solvind::crossings::spec_limits {config} {
    variable bench
    set limits {}
    if {![dict exists $config spec]} {
        ::solvind::fail "the configuration has no \[\[spec\]\] rows"
    }
    foreach row [dict get $config spec] {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            ::solvind::fail "a \[\[spec\]\] row without a name or figure: $row"
        }
        set name [dict get $row name]
        if {![regexp {^([^.]+)\.([A-Za-z_][A-Za-z0-9_]*)$} [dict get $row figure] -> source figure]} {
            ::solvind::fail "spec row $name: figure '[dict get $row figure]' is not BENCH.NAME"
        }
        if {$source ne $bench} {
            continue
        }
        set stretch [expr {[dict exists $row stretch] ? [dict get $row stretch] : "false"}]
        if {$stretch ni {true false}} {
            ::solvind::fail "spec row $name: stretch must be true or false, not '$stretch'"
        }
        if {$stretch || [dict exists $row samples] || !([dict exists $row min] || [dict exists $row max])} {
            continue
        }

        # Rows bound to fewer corners would need a reading of their reasons, so they stop the run.
        foreach key {corners at statistic} {
            if {[dict exists $row $key]} {
                ::solvind::fail "spec row $name has '$key', which the crossings do not read"
            }
        }
        set limit [dict create row $name figure $figure bench $source unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]]
        foreach side {min max} {
            if {![dict exists $row $side]} {
                continue
            }
            if {![::solvind::bench::number [dict get $row $side]]} {
                ::solvind::fail "spec row $name: $side '[dict get $row $side]' is not a number"
            }
            dict set limit $side [dict get $row $side]
        }
        if {[dict exists $limit min] && [dict exists $limit max] && [dict get $limit min] > [dict get $limit max]} {
            ::solvind::fail "spec row $name: min [dict get $limit min] is above max [dict get $limit max]"
        }
        lappend limits $limit
    }
    if {[llength $limits] == 0} {
        ::solvind::fail "the configuration has no $bench row with a limit"
    }
    return $limits
}

proc ::solvind::crossings::bounds {limit} {
    set words {}
    foreach side {min max} {
        if {[dict exists $limit $side]} {
            lappend words $side [dict get $limit $side]
        }
    }
    return $words
}

# JUDGE

# How far VALUE lies inside a min or max BOUND, negative when past it.
proc ::solvind::crossings::inside {value side bound} {
    return [expr {$side eq "min" ? $value - $bound : $bound - $value}]
}

# RESULTS is a dict of crossing name to figures. Gives the misses, as {crossing figure value bounds}, and each limit's least margin.
proc ::solvind::crossings::judge {limits results} {
    if {[dict size $results] == 0} {
        ::solvind::fail "no crossing to judge"
    }
    set misses {}
    set least {}
    foreach limit $limits {
        set figure [dict get $limit figure]
        set worst {}
        dict for {crossing figures} $results {
            if {![dict exists $figures $figure]} {
                set value missing
            } else {
                set value [dict get $figures $figure]
            }
            if {![::solvind::bench::number $value]} {
                lappend misses [list $crossing $figure $value [bounds $limit]]
                if {$worst eq "" || [dict get $worst margin] ne "none"} {
                    set worst [dict create crossing $crossing value $value margin none]
                }
                continue
            }

            set margins {}
            foreach side {min max} {
                if {![dict exists $limit $side]} {
                    continue
                }
                set bound [dict get $limit $side]
                set margin [inside $value $side $bound]
                lappend margins $margin
                if {$margin < 0} {
                    lappend misses [list $crossing $figure $value [list $side $bound]]
                }
            }
            set margin [tcl::mathfunc::min {*}$margins]
            if {$worst eq "" || ([dict get $worst margin] ne "none" && $margin < [dict get $worst margin])} {
                set worst [dict create crossing $crossing value $value margin $margin]
            }
        }
        lappend least [dict merge $limit $worst]
    }
    return [dict create misses $misses least $least]
}

# The least margin of each limit over the places that gave it a number, with the count of those that
# did not. A limit that no place gave a number has the crossing "" and the margin none.
proc ::solvind::crossings::measured_least {limits results} {
    set found {}
    foreach limit $limits {
        set figure [dict get $limit figure]
        set valued [dict create]
        set unvalued 0
        dict for {place figures} $results {
            if {[dict exists $figures $figure] && [::solvind::bench::number [dict get $figures $figure]]} {
                dict set valued $place [dict create $figure [dict get $figures $figure]]
            } else {
                incr unvalued
            }
        }
        if {[dict size $valued] == 0} {
            lappend found [dict merge $limit [dict create crossing "" value missing margin none unvalued $unvalued]]
            continue
        }
        set least [lindex [dict get [judge [list $limit] $valued] least] 0]
        lappend found [dict merge $least [dict create unvalued $unvalued]]
    }
    return $found
}

# Places are named {crossing setting}. Gives judge's verdict over them all, under measured the least
# margins over the places that gave a number, and under settings the same at each of SETTINGS.
proc ::solvind::crossings::judge_settings {limits results settings} {
    set verdict [judge $limits $results]
    dict set verdict measured [measured_least $limits $results]
    dict set verdict settings {}
    foreach setting $settings {
        set subset [dict filter $results script {place figures} {expr {[lindex $place 1] == $setting}}]
        if {[dict size $subset] == 0} {
            ::solvind::fail "no place at setting $setting"
        }
        dict set verdict settings $setting [measured_least $limits $subset]
    }
    return $verdict
}

# SIGNOFF SIM OUTPUT

# The lines of one signoff sim call of BENCH at CORNER swept over PARAMETER, such as
# "op NAME vtune=0.3: idd_ma=9.03, idd_pd_ua=1.87" and "row s21, met on ...". Gives a dict of
# figures (each of SETTINGS to its figures), verdicts (row to its first word) and problems.
proc ::solvind::crossings::sim_output {text bench corner parameter settings} {
    set figures [dict create]
    set verdicts [dict create]
    set problems {}
    foreach line [split $text \n] {
        if {[regexp {^row (\w+), (\w+)} $line -> row word]} {
            dict set verdicts $row $word
            if {$word ni {met missed measured}} {
                lappend problems "$corner $bench: $line"
            }
            continue
        }
        if {![string match "$bench $corner\[ :\]*" $line]} {
            continue
        }
        if {![regexp "^$bench $corner $parameter=(\\S+): (.*)\$" $line -> point pairs]} {
            lappend problems "$corner $bench: not at a $parameter setting: $line"
            continue
        }
        set setting [lsearch -inline -exact -real $settings $point]
        if {![::solvind::bench::number $point] || $setting eq ""} {
            lappend problems "$corner $bench: $parameter $point is not one of [join $settings {, }]: $line"
            continue
        }
        if {[dict exists $figures $setting]} {
            lappend problems "$corner $bench: $parameter $point printed twice: $line"
            continue
        }
        set found [dict create]
        foreach pair [split $pairs ,] {
            if {![regexp {^\s*(\w+)=(\S+)$} $pair -> figure value] || ![::solvind::bench::number $value]} {
                lappend problems "$corner $bench: $line"
                set found {}
                break
            }
            dict set found $figure $value
        }
        if {[dict size $found] > 0} {
            dict set figures $setting $found
        }
    }
    foreach setting $settings {
        if {![dict exists $figures $setting]} {
            lappend problems "$corner $bench: no figures at $parameter $setting"
        }
    }
    return [dict create figures $figures verdicts $verdicts problems $problems]
}

# CROSSINGS OF THE CONFIGURATION

# Each corner as {name kind models vdd temp}. The limits file's corners are of the kind corner, the rest crossings.
proc ::solvind::crossings::corners {config {root ""}} {
    variable diodes
    variable corner_keys
    set standard {}
    if {[dict exists $config include]} {
        set included [::solvind::config::read [::solvind::config::path [dict get $config include] $root] $root]
        if {[dict exists $included corner]} {
            foreach corner [dict get $included corner] {
                lappend standard [dict get $corner name]
            }
        }
    }
    if {![dict exists $config corner] || [llength [dict get $config corner]] == 0} {
        ::solvind::fail "the configuration has no \[\[corner\]\]"
    }

    set found {}
    set names {}
    foreach corner [dict get $config corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                ::solvind::fail "a corner without $key: $corner"
            }
        }
        set name [dict get $corner name]
        foreach key [dict keys $corner] {
            if {$key ni $corner_keys} {
                ::solvind::fail "corner $name: '$key' is not read by the crossings; they take [join $corner_keys {, }]"
            }
        }
        if {$name in $names} {
            ::solvind::fail "corner $name is listed twice"
        }
        lappend names $name

        set process [dict get $corner process]
        if {![dict exists $diodes $process]} {
            ::solvind::fail "corner $name: process '$process' is not one of [join [dict keys $diodes] {, }]"
        }
        if {[dict exists $corner res] != [dict exists $corner cap]} {
            ::solvind::fail "corner $name: res and cap are given together or not at all"
        }
        set passive typ
        if {[dict exists $corner res]} {
            if {[dict get $corner res] ne [dict get $corner cap]} {
                ::solvind::fail "corner $name: res [dict get $corner res] and cap [dict get $corner cap] differ"
            }
            set passive [dict get $corner res]
            if {$passive ni {bcs wcs}} {
                ::solvind::fail "corner $name: res and cap must be bcs or wcs, not '$passive'"
            }
        }
        foreach key {vdd temp} {
            if {![::solvind::bench::number [dict get $corner $key]]} {
                ::solvind::fail "corner $name: $key '[dict get $corner $key]' is not a number"
            }
        }

        set kind [expr {$name in $standard ? "corner" : "crossing"}]
        set models [list mos $process res $passive cap $passive dio [dict get $diodes $process]]
        lappend found [list $name $kind $models [dict get $corner vdd] [dict get $corner temp]]
    }
    return $found
}

proc ::solvind::crossings::only {config key what} {
    if {![dict exists $config $key] || [llength [dict get $config $key]] != 1} {
        ::solvind::fail "the configuration must have exactly one \[\[$key\]\] $what"
    }
    return [lindex [dict get $config $key] 0]
}

proc ::solvind::crossings::bench_deck {config} {
    variable bench
    if {[dict exists $config bench]} {
        foreach entry [dict get $config bench] {
            if {[dict exists $entry name] && [dict get $entry name] eq $bench} {
                if {![dict exists $entry deck]} {
                    ::solvind::fail "bench $bench has no deck"
                }
                return [dict get $entry deck]
            }
        }
    }
    ::solvind::fail "the configuration has no \[\[bench\]\] named $bench"
}

proc ::solvind::crossings::includes {config} {
    if {![dict exists $config spice include]} {
        return {}
    }
    foreach key [dict keys [dict get $config spice]] {
        if {$key ne "include"} {
            ::solvind::fail "\[spice\] $key is not read by the crossings, so the schematic would run without it"
        }
    }
    return [dict get $config spice include]
}

# TABLE

proc ::solvind::crossings::columns {limits} {
    variable recorded
    set columns {}
    foreach limit $limits {
        if {[dict get $limit bench] eq "headroom"} {
            dict set columns [dict get $limit figure] [dict get $limit unit]
        }
    }
    set columns [dict merge $columns $recorded]
    foreach limit $limits {
        if {[dict get $limit bench] ne "headroom"} {
            dict set columns [dict get $limit figure] [dict get $limit unit]
        }
    }
    return $columns
}

proc ::solvind::crossings::header {columns} {
    set header {crossing kind process res cap {vdd (V)} {temp (C)}}
    dict for {figure unit} $columns {
        lappend header [expr {$unit eq "" ? $figure : "$figure ($unit)"}]
    }
    return $header
}

proc ::solvind::crossings::shown {value} {
    if {[::solvind::bench::number $value]} {
        return [format %.4g $value]
    }
    return $value
}

proc ::solvind::crossings::quantity {value unit} {
    return [string trimright "$value $unit"]
}

proc ::solvind::crossings::print_row {channel cells widths} {
    set line ""
    foreach cell $cells width $widths {
        append line [format "%-*s " $width $cell]
    }
    puts $channel [string trimright $line]
}

# RUN

proc ::solvind::crossings::run {configfile outdir {channel stdout}} {
    set root $::solvind::root
    set config [::solvind::config::read $configfile]
    if {![dict exists $config kit]} {
        ::solvind::fail "the configuration names no kit"
    }
    set kit [dict get $config kit]
    ::solvind::kit::get $kit

    # inputs
    set cell [only $config cell "with the schematic"]
    if {![dict exists $cell schematic]} {
        ::solvind::fail "the \[\[cell\]\] has no schematic"
    }
    set netlist [::solvind::config::path [dict get $cell schematic]]
    set decks [dict create \
        headroom [file join $root benches gyrator_headroom.sp] \
        y11 [::solvind::config::path [bench_deck $config]]]
    set included {}
    foreach path [includes $config] {
        lappend included [::solvind::config::path $path]
    }
    ::solvind::bench::readable $netlist "cell netlist"
    dict for {name deck} $decks {
        ::solvind::bench::readable $deck "$name deck"
    }
    foreach path $included {
        ::solvind::bench::readable $path "included file"
    }
    set limits [concat [headroom_limits] [spec_limits $config]]
    set corners [corners $config]
    set columns [columns $limits]
    set header [header $columns]
    set widths [lmap cell $header {expr {max(6, [string length $cell])}}]
    lset widths 0 16
    lset widths 1 8

    # benches at each crossing
    set runs [file join $outdir runs]
    file mkdir $runs
    set started [clock milliseconds]
    set rows [list [join $header ,]]
    set results [dict create]
    set failures {}
    print_row $channel $header $widths
    foreach entry $corners {
        lassign $entry name kind models vdd temp
        set options [list -kit $kit -corner $models -vdd $vdd -temp $temp -include $included]
        set figures [dict create]
        dict for {bench deck} $decks {
            if {[catch {::solvind::bench::run $deck $netlist $runs {*}$options} found details]} {
                if {[dict get $details -errorcode] ne "SOLVIND"} {
                    return -options $details $found
                }
                lappend failures [list $name $bench $found]
                continue
            }
            set figures [dict merge $figures $found]
        }
        dict set results $name $figures

        set row [list $name $kind [dict get $models mos] [dict get $models res] [dict get $models cap] $vdd $temp]
        foreach figure [dict keys $columns] {
            lappend row [shown [expr {[dict exists $figures $figure] ? [dict get $figures $figure] : "missing"}]]
        }
        lappend rows [join $row ,]
        print_row $channel $row $widths
    }
    ::solvind::write_file [file join $outdir crossings.csv] "[join $rows \n]\n"

    # misses and least margins
    set verdict [judge $limits $results]
    foreach failure $failures {
        lassign $failure name bench message
        puts $channel "FAILED $name $bench: $message"
    }
    foreach miss [dict get $verdict misses] {
        lassign $miss name figure value bounds
        set limit [quantity $bounds [dict get $columns $figure]]
        if {$value eq "missing"} {
            puts $channel "MISS $name $figure is missing, limit $limit"
        } elseif {![::solvind::bench::number $value]} {
            puts $channel "MISS $name $figure = '$value' is not a number, limit $limit"
        } else {
            puts $channel "MISS $name $figure = [quantity [shown $value] [dict get $columns $figure]], limit $limit"
        }
    }
    puts $channel "least margins"
    foreach limit [dict get $verdict least] {
        set unit [dict get $limit unit]
        set bounds [quantity [bounds $limit] $unit]
        if {[dict get $limit margin] eq "none"} {
            puts $channel [format "  %-14s not read at %s, limit %s" [dict get $limit figure] [dict get $limit crossing] $bounds]
            continue
        }
        puts $channel [format "  %-14s %-12s at %-17s (%s, limit %s)" [dict get $limit figure] \
            [quantity [shown [dict get $limit margin]] $unit] [dict get $limit crossing] \
            [quantity [format %.6g [dict get $limit value]] $unit] $bounds]
    }
    puts $channel [format "%d crossings in %.0f s" [llength $corners] [expr {([clock milliseconds] - $started) / 1000.0}]]
    return [concat $failures [dict get $verdict misses]]
}
