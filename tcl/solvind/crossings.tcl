namespace eval ::solvind::crossings {
    # Least margin allowed in each headroom figure of benches/gyrator_headroom.sp, in mV
    variable limits {j2_margin_mv 50 m3_margin_mv 50 m1_margin_mv 50 shift_feed_mv 20}

    # Process crossings that the locked corners do not reach, with typical passives
    variable crossings {
        ss_cold_low  {mos ss 1.14 -40}
        ff_hot_high  {mos ff 1.26 85}
        sf_cold_low  {mos sf 1.14 -40}
        sf_cold_high {mos sf 1.26 -40}
        sf_hot_low   {mos sf 1.14 85}
        sf_hot_high  {mos sf 1.26 85}
        fs_cold_low  {mos fs 1.14 -40}
        fs_cold_high {mos fs 1.26 -40}
        fs_hot_low   {mos fs 1.14 85}
        fs_hot_high  {mos fs 1.26 85}
    }
    variable y11_figures {l_2g4_nh q_2g4 fsr_ghz idd_ma}
}

# Each headroom figure below its limit, as {name value limit}. A missing figure is a miss too.
proc ::solvind::crossings::misses {figures {limits {}}} {
    if {$limits eq {}} {
        set limits $::solvind::crossings::limits
    }
    set found {}
    dict for {name limit} $limits {
        if {![dict exists $figures $name]} {
            lappend found [list $name missing $limit]
        } elseif {[dict get $figures $name] < $limit} {
            lappend found [list $name [dict get $figures $name] $limit]
        }
    }
    return $found
}

proc ::solvind::crossings::run {netlist outdir} {
    variable crossings
    variable limits
    variable y11_figures
    set root $::solvind::root
    set headroom [file join $root benches gyrator_headroom.sp]
    set y11 [file join $root benches gyrator_y11.sp]
    set runs [file join $outdir runs]
    file mkdir $runs

    set rows [list [join [list crossing process vdd temp {*}[dict keys $limits] x_v {*}$y11_figures] ,]]
    set failed {}
    dict for {name crossing} $crossings {
        lassign $crossing part process vdd temp
        set corner [list $part $process res typ cap typ]
        set options [list -corner $corner -vdd $vdd -temp $temp]
        set figures [::solvind::bench::run $headroom $netlist $runs {*}$options -require [concat [dict keys $limits] x_v]]
        set figures [dict merge $figures [::solvind::bench::run $y11 $netlist $runs {*}$options -require $y11_figures]]

        set row [list $name $process $vdd $temp]
        foreach figure [concat [dict keys $limits] x_v $y11_figures] {
            lappend row [format %.4g [dict get $figures $figure]]
        }
        lappend rows [join $row ,]
        foreach miss [misses $figures] {
            lappend failed [list $name {*}$miss]
        }
        puts [format "%-13s %s" $name [join [lrange $row 4 end] {  }]]
    }

    ::solvind::write_file [file join $outdir crossings.csv] "[join $rows \n]\n"
    foreach miss $failed {
        lassign $miss name figure value limit
        puts "MISS $name $figure = $value, limit $limit"
    }
    return $failed
}
