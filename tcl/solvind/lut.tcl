namespace eval ::solvind::lut {
    variable folder [file join $::solvind::root build lut]
    variable defaults {-kit ihp-sg13g2 -corners {} -hbt {} -temps {27} -out {} -jobs 0}
    variable columns {
        mos {l vgs vds vsb id gm gmb go cgs cgd cgg cdb csb ft}
        hbt {nx vbe vce ic ib gm go cbe cbc ccs rb re ft rise}
    }
    variable axes {
        mos {vgs vds vsb}
        hbt {vbe vce}
    }
    variable quantities {
        mos {ids gm gmb gds cgg cgs cgd cdb csb cgsol cgdol cjs cjd}
        hbt {gx cbe cbex cbc cbcx cbep cbcp}
    }
    variable model_parameters {tnom re rbx xre xrb cbeo cbco}
    variable tables [dict create]
    variable fingerprints [dict create]
    variable grids [dict create]
}

# GRID SETTINGS

proc ::solvind::lut::grid {triple} {
    lassign $triple start stop step
    set count [expr {int(round(($stop - $start) / $step)) + 1}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [format %.6g [expr {$start + $index * $step}]]
    }
    return $values
}

# The VBE axis moves with temperature by the kit's coefficient, rounded to its step, so that every table
# covers a similar span of collector current.
proc ::solvind::lut::vbe_axis {settings temp} {
    lassign [dict get $settings vbe] start stop step
    set shift [expr {$step * round([dict get $settings vbe_per_kelvin] * ($temp - 27.0) / $step)}]
    return [list [format %.6g [expr {$start + $shift}]] [format %.6g [expr {$stop + $shift}]] $step]
}

proc ::solvind::lut::settings {kit kind} {
    set lut [dict get [::solvind::kit::get $kit] lut]
    if {![dict exists $lut $kind]} {
        ::solvind::fail "kit $kit has no lookup-table settings for $kind devices"
    }
    return [dict get $lut $kind]
}

proc ::solvind::lut::fingerprint {kit} {
    variable fingerprints
    if {![dict exists $fingerprints $kit]} {
        dict set fingerprints $kit [::solvind::kit::models_md5 $kit]
    }
    return [dict get $fingerprints $kit]
}

proc ::solvind::lut::temperature_label {temp} {
    return [format %gC $temp]
}

proc ::solvind::lut::table_path {out kit device corner temp} {
    return [file join $out $kit $device "${corner}_[temperature_label $temp].tsv"]
}

# OPTIONS

proc ::solvind::lut::options {arguments} {
    variable defaults
    variable folder
    set options [::solvind::options $defaults $arguments "lut build"]
    if {[dict get $options -out] eq ""} {
        dict set options -out $folder
    }

    set kit [dict get $options -kit]
    ::solvind::kit::root $kit

    set corners [dict get $options -corners]
    set hbt [dict get $options -hbt]
    if {[catch {llength $corners}] || [catch {llength $hbt}]} {
        ::solvind::fail "corners must be Tcl lists, not '$corners' and '$hbt'"
    }
    if {[llength $corners] == 0 && [llength $hbt] == 0} {
        ::solvind::fail "no corner given; name MOS sections with -corners (for example mos_tt) and HBT sections with -hbt"
    }
    foreach {flag kind} {-corners mos -hbt hbt} {
        set part [dict get [settings $kit $kind] section]
        set seen {}
        foreach corner [dict get $options $flag] {
            lassign [::solvind::kit::section $kit $corner] found
            if {$found ne $part} {
                ::solvind::fail "$flag takes $part sections, and $corner is a $found section"
            }
            if {$corner in $seen} {
                ::solvind::fail "corner $corner is given twice"
            }
            lappend seen $corner
        }
    }
    if {[llength $hbt] > 0} {
        foreach device [dict get [settings $kit hbt] devices] {
            lassign [emitter_range $kit $device] lowest highest
            foreach count [dict get [settings $kit hbt] emitters] {
                if {![string is digit -strict $count] || $count < $lowest || $count > $highest} {
                    ::solvind::fail "kit $kit draws $device at $count emitters, outside the $lowest to $highest of its [dict get [::solvind::kit::device $kit $device] model] model card and device generator"
                }
            }
        }
    }

    set temps [dict get $options -temps]
    if {[catch {llength $temps}] || [llength $temps] == 0} {
        ::solvind::fail "temps must be a list of at least one temperature, not '$temps'"
    }
    set seen {}
    foreach temp $temps {
        if {![::solvind::bench::number $temp] || $temp < -60 || $temp > 200} {
            ::solvind::fail "temperature '$temp' is not a number of degrees C from -60 to 200"
        }
        if {[temperature_label $temp] in $seen} {
            ::solvind::fail "temperature $temp is given twice"
        }
        lappend seen [temperature_label $temp]
    }

    set jobs [dict get $options -jobs]
    if {![string is digit -strict $jobs]} {
        ::solvind::fail "jobs must be a whole number (0 for one per core), not '$jobs'"
    }
    set out [dict get $options -out]
    if {[file exists $out] && ![file isdirectory $out]} {
        ::solvind::fail "output $out exists and is not a folder"
    }
    return $options
}

# DECKS

proc ::solvind::lut::mos_deck {kit corner temp} {
    set settings [settings $kit mos]
    variable quantities
    set lines [list "lut $corner [temperature_label $temp] (solvind lut build)" ".temp $temp"]
    lappend lines {*}[::solvind::kit::model_lines $kit [::solvind::kit::section $kit $corner]]

    # PMOS terminals are the NMOS ones mirrored, so one sweep drives both
    lappend lines "vg g 0 0" "vd d 0 0" "vb b 0 0"
    lappend lines "egp gp 0 g 0 -1" "edp dp 0 d 0 -1" "ebp bp 0 b 0 -1"
    set width [dict get $settings width]
    set fingers [dict get $settings fingers]
    set saves {}
    foreach device [dict get $settings devices] {
        set model [dict get [::solvind::kit::device $kit $device] model]
        set nodes [expr {$device eq "nmos" ? "d g 0 b" : "dp gp 0 bp"}]
        set index 0
        foreach length [dict get $settings lengths] {
            incr index
            set name x$device$index
            lappend lines "$name $nodes $model w=${width}u l=${length}u ng=$fingers"
            set inner [format [dict get $settings inner $device] $name]
            foreach quantity [dict get $quantities mos] {
                lappend saves "@$inner\[$quantity\]"
            }
        }
    }

    lassign [dict get $settings vgs] vgs_start vgs_stop vgs_step
    lassign [dict get $settings vds] vds_start vds_stop vds_step
    lappend lines .control "save [join $saves { }]" "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
    set index 0
    foreach vsb [grid [dict get $settings vsb]] {
        lappend lines "alter vb dc = [expr {-$vsb}]"
        lappend lines "dc vg $vgs_start $vgs_stop $vgs_step vd $vds_start $vds_stop $vds_step"
        lappend lines "wrdata mos_$index.txt all" "destroy all"
        incr index
    }
    lappend lines quit .endc .end
    return "[join $lines \n]\n"
}

proc ::solvind::lut::hbt_deck {kit corner temp} {
    set settings [settings $kit hbt]
    variable quantities
    variable model_parameters
    set lines [list "lut $corner [temperature_label $temp] (solvind lut build)" ".temp $temp"]
    lappend lines {*}[::solvind::kit::model_lines $kit [::solvind::kit::section $kit $corner]]

    # The self-heated devices in one matrix meet pivots under the default pivot tolerance, and at 85 C the
    # operating point of a few bias points then failed with the default solver. KLU, a lower pivot tolerance,
    # a 1 Tohm shunt on every node (under a thousandth of the least go) and 500 iterations for the operating
    # point and for source stepping carry them through.
    lappend lines ".option klu rshunt=1e12 itl1=500 itl6=500 pivtol=1e-20 pivrel=1e-5"

    # shared base and collector sources, one ammeter set per emitter count
    lappend lines "vb b 0 dc 0.8 ac 1" "vc c 0 dc 1.0 ac 0"
    set model [dict get [::solvind::kit::device $kit npn] model]
    set dc_saves {}
    set ac_saves {}
    set prints {}
    foreach count [dict get $settings emitters] {
        set name xq$count
        lappend lines "vbm$count b b$count 0" "vcm$count c c$count 0" "vem$count e$count 0 0"
        lappend lines "$name c$count b$count e$count 0 $model Nx=$count"
        lappend dc_saves "i(vbm$count)" "i(vcm$count)" "v([format [dict get $settings thermal] $name])"
        foreach quantity [dict get $quantities hbt] {
            lappend dc_saves "@[format [dict get $settings inner] $name]\[$quantity\]"
        }
        lappend ac_saves "i(vbm$count)" "i(vcm$count)" "i(vem$count)"
        foreach parameter $model_parameters {
            lappend prints "print @[format [dict get $settings model] $name]\[$parameter\]"
        }
    }

    set vbe_axis [vbe_axis $settings $temp]
    lassign $vbe_axis vbe_start vbe_stop vbe_step
    lassign [dict get $settings vce] vce_start vce_stop vce_step
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "set appendwrite" "option numdgt=7"
    lappend lines "save [join $dc_saves { }]" "dc vb $vbe_start $vbe_stop $vbe_step vc $vce_start $vce_stop $vce_step"
    lappend lines {*}$prints "wrdata hbt_dc.txt all" "destroy all" "delete all" "save [join $ac_saves { }]"

    # base drive over frequency, then collector drive at the small-signal frequency
    set points {}
    foreach vce [grid [dict get $settings vce]] {
        foreach vbe [grid $vbe_axis] {
            lappend points "alter vb dc = $vbe" "alter vc dc = $vce"
        }
    }
    set gains [join [lmap count [dict get $settings emitters] {string cat h21_$count}] { }]
    set transconductances [join [lmap count [dict get $settings emitters] {string cat gm_$count}] { }]
    foreach {base collector} $points {
        lappend lines $base $collector "ac dec 5 [dict get $settings sweep_from_hz] 1e13"
        foreach count [dict get $settings emitters] {
            lappend lines "let h21_$count = mag(i(vcm$count) / i(vbm$count))" "let gm_$count = real(i(vcm$count))"
        }
        lappend lines "wrdata hbt_base.txt $gains $transconductances" "destroy all"
    }
    set frequency [dict get $settings small_signal_hz]
    lappend lines "alter vb ac = 0" "alter vc ac = 1"
    foreach {base collector} $points {
        lappend lines $base $collector "ac lin 1 $frequency $frequency" "wrdata hbt_collector.txt all" "destroy all"
    }
    lappend lines quit .endc .end
    return "[join $lines \n]\n"
}

# RAW DATA

# A wrdata file as a list of blocks, each a list of rows, with the column of each vector name.
proc ::solvind::lut::wrdata {path} {
    if {![file isfile $path]} {
        ::solvind::fail "ngspice wrote no [file tail $path]"
    }
    set blocks {}
    set rows {}
    set names {}
    foreach line [split [::solvind::read_file $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {![string is double -strict [lindex $words 0]]} {
            if {$names ne "" && $names ne $words} {
                ::solvind::fail "[file tail $path]: header changes between blocks"
            }
            if {[llength $rows] > 0} {
                lappend blocks $rows
            }
            set names $words
            set rows {}
            continue
        }
        if {$names eq "" || [llength $words] != [llength $names]} {
            ::solvind::fail "[file tail $path]: line with [llength $words] values under [llength $names] names"
        }
        # string is double also passes nan and inf, which hold an n where no finite number does
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *n* $word]} {
                ::solvind::fail "[file tail $path]: value '$word' is not a finite number"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] > 0} {
        lappend blocks $rows
    }
    set column [dict create]
    set index 0
    foreach name $names {
        if {![dict exists $column $name]} {
            dict set column $name $index
        }
        incr index
    }
    return [list $column $blocks]
}

proc ::solvind::lut::column {columns name where} {
    foreach candidate [list $name [string tolower $name]] {
        if {[dict exists $columns $candidate]} {
            return [dict get $columns $candidate]
        }
    }
    ::solvind::fail "$where has no vector $name"
}

proc ::solvind::lut::printed {log name} {
    set pattern "^[string map {\[ \\\[ \] \\\] . \\.} $name]\\s*=\\s*(\\S+)"
    foreach line [split $log \n] {
        if {[regexp -nocase $pattern [string trim $line] -> value]} {
            if {![::solvind::bench::number $value]} {
                ::solvind::fail "ngspice printed '$value' for $name"
            }
            return $value
        }
    }
    ::solvind::fail "ngspice did not print $name"
}

# TABLES FROM A MOS RUN

proc ::solvind::lut::mos_tables {kit folder} {
    set settings [settings $kit mos]
    variable quantities
    set vgs_values [grid [dict get $settings vgs]]
    set vds_values [grid [dict get $settings vds]]
    set vsb_values [grid [dict get $settings vsb]]
    set width [dict get $settings width]
    set pi [expr {acos(-1)}]

    set rows [dict create]
    foreach device [dict get $settings devices] {
        dict set rows $device {}
    }
    set sweeps {}
    set index 0
    foreach vsb $vsb_values {
        lassign [wrdata [file join $folder mos_$index.txt]] columns blocks
        if {[llength $blocks] != 1 || [llength [lindex $blocks 0]] != [llength $vgs_values] * [llength $vds_values]} {
            ::solvind::fail "mos_$index.txt does not hold one sweep of [llength $vgs_values] by [llength $vds_values] points"
        }
        lappend sweeps [list $vsb $columns [lindex $blocks 0]]
        incr index
    }

    foreach device [dict get $settings devices] {
        set length_index 0
        foreach length [dict get $settings lengths] {
            incr length_index
            set inner [format [dict get $settings inner $device] x$device$length_index]
            foreach sweep $sweeps {
                lassign $sweep vsb columns data
                set at [dict create]
                foreach quantity [dict get $quantities mos] {
                    dict set at $quantity [column $columns "@$inner\[$quantity\]" mos_sweep]
                }
                set sweep_column [column $columns v-sweep mos_sweep]
                set row 0
                foreach vds $vds_values {
                    foreach vgs $vgs_values {
                        set values [lindex $data $row]
                        incr row
                        if {abs([lindex $values $sweep_column] - $vgs) > 1e-6} {
                            ::solvind::fail "mos sweep out of order: vg [lindex $values $sweep_column] where $vgs was expected"
                        }
                        foreach quantity [dict get $quantities mos] {
                            set $quantity [lindex $values [dict get $at $quantity]]
                        }

                        # currents and conductances as magnitudes, so PMOS reads like NMOS
                        set cgs_total [expr {$cgs + $cgsol}]
                        set cgd_total [expr {$cgd + $cgdol}]
                        set cgg_total [expr {$cgg + $cgsol + $cgdol}]
                        set cdb_total [expr {$cdb + $cjd}]
                        set csb_total [expr {$csb + $cjs}]
                        set ft [expr {abs($gm) / (2 * $pi * $cgg_total)}]
                        set line [list $length $vgs $vds $vsb]
                        foreach value [list [expr {abs($ids)}] [expr {abs($gm)}] [expr {abs($gmb)}] [expr {abs($gds)}] \
                                $cgs_total $cgd_total $cgg_total $cdb_total $csb_total] {
                            lappend line [format %.6e [expr {$value / $width}]]
                        }
                        lappend line [format %.6e $ft]
                        dict lappend rows $device [join $line \t]
                    }
                }
            }
        }
    }
    return $rows
}

# TABLES FROM AN HBT RUN

# The unity point of |h21|, interpolated on log scales, or an error when the sweep does not cross it.
proc ::solvind::lut::unity {frequencies gains} {
    set previous_f ""
    foreach f $frequencies gain $gains {
        if {$gain <= 0} {
            ::solvind::fail "h21 of zero at [format %g $f] Hz"
        }
        if {$previous_f eq "" && $gain < 1} {
            ::solvind::fail "h21 is under 1 at the lowest frequency, [format %g $f] Hz"
        }
        if {$previous_f ne "" && $gain < 1} {
            set slope [expr {(log($gain) - log($previous_gain)) / (log($f) - log($previous_f))}]
            return [expr {exp(log($previous_f) - log($previous_gain) / $slope)}]
        }
        set previous_f $f
        set previous_gain $gain
    }
    ::solvind::fail "h21 stays above 1 up to [format %g $previous_f] Hz"
}

# A sanity check on a solved sweep: VALUES must rise strictly.
proc ::solvind::lut::rising {values what} {
    set previous ""
    foreach value $values {
        if {$previous ne "" && $value <= $previous} {
            ::solvind::fail "$what does not rise: [format %.4g $value] after [format %.4g $previous]"
        }
        set previous $value
    }
}

proc ::solvind::lut::hbt_tables {kit folder log temp} {
    set settings [settings $kit hbt]
    variable quantities
    variable model_parameters
    set vbe_values [grid [vbe_axis $settings $temp]]
    set vce_values [grid [dict get $settings vce]]
    set points [expr {[llength $vbe_values] * [llength $vce_values]}]

    lassign [wrdata [file join $folder hbt_dc.txt]] dc_columns dc_blocks
    lassign [wrdata [file join $folder hbt_base.txt]] base_columns base_blocks
    lassign [wrdata [file join $folder hbt_collector.txt]] collector_columns collector_blocks
    if {[llength $dc_blocks] != 1 || [llength [lindex $dc_blocks 0]] != $points} {
        ::solvind::fail "hbt_dc.txt does not hold one sweep of $points points"
    }
    if {[llength $base_blocks] != $points || [llength $collector_blocks] != $points} {
        ::solvind::fail "the small-signal runs hold [llength $base_blocks] and [llength $collector_blocks] points, not $points"
    }
    set dc [lindex $dc_blocks 0]
    set frequency [column $base_columns frequency hbt_base.txt]

    # gm and go are read well above the self-heating pole (near 35 MHz at one emitter) and well below fT, as the device works at RF
    set small_signal [dict get $settings small_signal_hz]
    set nearest ""
    set index 0
    foreach row [lindex $base_blocks 0] {
        set error [expr {abs([lindex $row $frequency] / $small_signal - 1)}]
        if {$nearest eq "" || $error < $nearest_error} {
            set nearest $index
            set nearest_error $error
        }
        incr index
    }
    if {$nearest eq "" || $nearest_error > 0.05} {
        ::solvind::fail "the base-drive sweep has no point within 5 % of [format %g $small_signal] Hz"
    }

    set rows {}
    foreach count [dict get $settings emitters] {
        set name xq$count
        set parameters [dict create]
        foreach parameter $model_parameters {
            dict set parameters $parameter [printed $log "@[format [dict get $settings model] $name]\[$parameter\]"]
        }
        set at [dict create]
        foreach quantity [dict get $quantities hbt] {
            dict set at $quantity [column $dc_columns "@[format [dict get $settings inner] $name]\[$quantity\]" hbt_dc.txt]
        }
        set base_current [column $dc_columns vbm$count#branch hbt_dc.txt]
        set collector_current [column $dc_columns vcm$count#branch hbt_dc.txt]
        set rise [column $dc_columns [format [dict get $settings thermal] $name] hbt_dc.txt]
        set sweep [column $dc_columns v-sweep hbt_dc.txt]
        set gain_column [column $base_columns h21_$count hbt_base.txt]
        set gm_column [column $base_columns gm_$count hbt_base.txt]
        set out_emitter [column $collector_columns vem$count#branch hbt_collector.txt]
        set tnom [expr {[dict get $parameters tnom] + 273.15}]

        set point 0
        foreach vce $vce_values {
            set currents {}
            foreach vbe $vbe_values {
                set values [lindex $dc $point]
                if {abs([lindex $values $sweep] - $vbe) > 1e-6} {
                    ::solvind::fail "hbt sweep out of order: vb [lindex $values $sweep] where $vbe was expected"
                }
                foreach quantity [dict get $quantities hbt] {
                    set $quantity [lindex $values [dict get $at $quantity]]
                }
                set ic [lindex $values $collector_current]
                set ib [lindex $values $base_current]
                lappend currents $ic

                # resistances at the device's own temperature, self-heating included
                set kelvin [expr {$temp + 273.15 + [lindex $values $rise]}]
                set ratio [expr {$kelvin / $tnom}]
                set rb [expr {[dict get $parameters rbx] * pow($ratio, [dict get $parameters xrb]) + 1.0 / $gx}]
                set re [expr {[dict get $parameters re] * pow($ratio, [dict get $parameters xre])}]

                # terminal gm and go at the small-signal frequency, fT from the unity point of h21. go is read at
                # the emitter, because the collector current also carries the substrate network's loss.
                set block [lindex $base_blocks $point]
                set gm [lindex $block $nearest $gm_column]
                set go [lindex $collector_blocks $point 0 $out_emitter]
                set frequencies {}
                set gains {}
                foreach row $block {
                    lappend frequencies [lindex $row $frequency]
                    lappend gains [lindex $row $gain_column]
                }
                if {[catch {unity $frequencies $gains} ft]} {
                    ::solvind::fail "npn Nx=$count at vbe $vbe, vce $vce: $ft"
                }

                if {$gm <= 0 || $ib <= 0} {
                    ::solvind::fail "npn Nx=$count at vbe $vbe, vce $vce: gm [format %.4g $gm] S and IB [format %.4g $ib] A, where both must be positive"
                }
                set cbe_total [expr {$cbe + $cbex + [dict get $parameters cbeo]}]
                set cbc_total [expr {$cbc + $cbcx + $cbep + [dict get $parameters cbco]}]
                set line [list $count $vbe $vce]
                foreach value [list $ic $ib $gm $go $cbe_total $cbc_total $cbcp $rb $re $ft [lindex $values $rise]] {
                    lappend line [format %.6e $value]
                }
                lappend rows [join $line \t]
                incr point
            }
            rising $currents "IC of npn Nx=$count over VBE at vce $vce"
        }
    }
    return [dict create npn $rows]
}

# TABLE FILES

proc ::solvind::lut::table_text {kit kind device corner temp rows} {
    variable columns
    set model [dict get [::solvind::kit::device $kit $device] model]
    set header [list "generator=solvind lut build" kit=$kit models_md5=[fingerprint $kit] \
        device=$device model=$model corner=$corner temperature=$temp]
    if {$kind eq "mos"} {
        set settings [settings $kit mos]
        lappend header "width_um=[dict get $settings width]" "fingers=[dict get $settings fingers]" \
            "units=SI per um of width, PMOS voltages and currents as magnitudes, l in um"
    } else {
        lappend header "units=SI for the whole device, rise in K of self-heating"
    }
    return "#\t[join $header \t]\n[join [dict get $columns $kind] \t]\n[join $rows \n]\n"
}

# BUILD

proc ::solvind::lut::plan {options} {
    set kit [dict get $options -kit]
    set runs {}
    foreach temp [dict get $options -temps] {
        foreach {flag kind} {-corners mos -hbt hbt} {
            foreach corner [dict get $options $flag] {
                lappend runs [dict create kind $kind corner $corner temp $temp \
                    devices [dict get [settings $kit $kind] devices]]
            }
        }
    }
    return $runs
}

proc ::solvind::lut::collect {kit out run folder status} {
    set log [::solvind::read_file [file join $folder run.log]]
    set error [::solvind::bench::log_error $log]
    if {$error ne ""} {
        ::solvind::fail "ngspice: $error (see $folder/run.log)"
    }
    if {$status ne "0"} {
        ::solvind::fail "ngspice ended with status $status (see $folder/run.log)"
    }
    set temp [dict get $run temp]
    if {[dict get $run kind] eq "mos"} {
        set tables [mos_tables $kit $folder]
    } else {
        set tables [hbt_tables $kit $folder $log $temp]
    }

    # every table of the run is made before the first is written
    set texts [dict create]
    dict for {device rows} $tables {
        dict set texts [table_path $out $kit $device [dict get $run corner] $temp] \
            [table_text $kit [dict get $run kind] $device [dict get $run corner] $temp $rows]
    }
    dict for {path text} $texts {
        ::solvind::write_file $path $text
    }
    foreach data [glob -nocomplain -directory $folder *.txt] {
        file delete $data
    }
    return [dict keys $texts]
}

# Tables of a run that has ended, with a line for each, or its failure
proc ::solvind::lut::finished {index status output seconds} {
    variable built
    lassign [lindex [dict get $built runs] $index] run folder
    set label "[dict get $run corner] [temperature_label [dict get $run temp]]"
    if {[catch {collect [dict get $built kit] [dict get $built out] $run $folder $status} paths]} {
        dict lappend built failures "$label: $paths"
        puts "lut: $label failed: $paths"
        return
    }
    foreach path $paths {
        puts [format "lut: %-4s %-8s %6s %5.1f s  %s" [lindex [file split $path] end-1] \
            [dict get $run corner] [temperature_label [dict get $run temp]] $seconds $path]
        dict lappend built written $path
    }
    flush stdout
}

proc ::solvind::lut::build {args} {
    variable built
    set options [options $args]
    set kit [dict get $options -kit]
    set out [file normalize [dict get $options -out]]
    set ngspice [::solvind::program ngspice "the lookup tables are simulated with it"]
    set startup [::solvind::bench::startup $kit 1]
    fingerprint $kit
    set runs [plan $options]
    set jobs [dict get $options -jobs]
    if {$jobs == 0} {
        set jobs [::solvind::cores]
    }

    # every deck is made before anything is written
    set decks {}
    foreach run $runs {
        set corner [dict get $run corner]
        set temp [dict get $run temp]
        if {[dict get $run kind] eq "mos"} {
            lappend decks [mos_deck $kit $corner $temp]
        } else {
            lappend decks [hbt_deck $kit $corner $temp]
        }
    }

    set started [clock milliseconds]
    set commands {}
    set built [dict create kit $kit out $out runs {} written {} failures {}]
    foreach run $runs deck $decks {
        set folder [file join $out runs $kit "[dict get $run corner]_[temperature_label [dict get $run temp]]"]
        file delete -force $folder
        ::solvind::write_file [file join $folder .spiceinit] $startup
        ::solvind::write_file [file join $folder run.sp] $deck
        dict lappend built runs [list $run $folder]
        lappend commands [list sh -c {cd "$1" && OMP_NUM_THREADS=1 exec "$2" -b run.sp > run.log 2>&1} sh $folder $ngspice]
    }
    ::solvind::pool::run $commands $jobs ::solvind::lut::finished
    set written [dict get $built written]
    set failures [dict get $built failures]

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "lut: %d tables from %d ngspice runs in %.1f s on %d jobs" [llength $written] [llength $runs] $seconds $jobs]
    if {[llength $failures] > 0} {
        ::solvind::fail "[llength $failures] of [llength $runs] lookup-table runs failed:\n[join $failures \n]"
    }
    return $written
}

# EMITTER RANGE

# Lowest and highest emitter count and the greatest collector current per emitter of an HBT device.
proc ::solvind::lut::emitter_range {kit device} {
    set entry [::solvind::kit::device $kit $device]
    foreach key {emitters ic_per_emitter} {
        if {![dict exists $entry $key]} {
            ::solvind::fail "kit $kit gives no $key for $device"
        }
    }
    lassign [dict get $entry emitters] lowest highest
    return [list $lowest $highest [dict get $entry ic_per_emitter]]
}

proc ::solvind::lut::whole {text what} {
    if {![regexp {^[0-9]+$} $text]} {
        ::solvind::fail "$what '$text' is not a whole number"
    }
    set digits [string trimleft $text 0]
    return [expr {$digits eq "" ? 0 : $digits}]
}

proc ::solvind::lut::emitter_count {kit device text} {
    lassign [emitter_range $kit $device] lowest highest
    set count [whole $text "emitter count"]
    if {$count < $lowest || $count > $highest} {
        set model [dict get [::solvind::kit::device $kit $device] model]
        set message "emitter count $count is outside the $lowest to $highest that the kit's $model model card and device generator allow"
        if {$count > $highest} {
            append message "; more emitters are drawn as several equal devices"
        }
        ::solvind::fail $message
    }
    return $count
}

# A total emitter count as the fewest equal devices of at most the kit's largest count, as {devices emitters}.
# Devices under half that count are refused. Each brings its own ring section and collector-substrate junction,
# which the model grows as Nx to the 0.8, so many small devices load the collector more than a few large ones.
proc ::solvind::lut::emitter_split {total {kit ihp-sg13g2}} {
    lassign [emitter_range $kit npn] lowest highest
    set count [whole $total "total emitter count"]
    if {$count < $lowest} {
        ::solvind::fail "total emitter count $count is under $lowest"
    }
    set split [split_of $count $highest]
    if {$split ne ""} {
        return $split
    }
    set below [expr {$count - 1}]
    while {[split_of $below $highest] eq ""} {
        incr below -1
    }
    set above [expr {$count + 1}]
    while {[split_of $above $highest] eq ""} {
        incr above
    }
    ::solvind::fail "$count emitters do not split into equal devices of [expr {($highest + 1) / 2}] to $highest emitters; the nearest totals that do are $below ([split_text [split_of $below $highest]]) and $above ([split_text [split_of $above $highest]])"
}

proc ::solvind::lut::split_text {split} {
    lassign $split devices each
    return "$devices [expr {$devices == 1 ? {device} : {devices}}] of $each"
}

proc ::solvind::lut::split_of {count highest} {
    if {$count <= $highest} {
        return [list 1 $count]
    }
    for {set each $highest} {$each >= ($highest + 1) / 2} {incr each -1} {
        if {$count % $each == 0} {
            return [list [expr {$count / $each}] $each]
        }
    }
    return ""
}

# READER

proc ::solvind::lut::kind {kit device} {
    foreach kind {mos hbt} {
        if {$device in [dict get [settings $kit $kind] devices]} {
            return $kind
        }
    }
    ::solvind::fail "kit $kit has no lookup table for device '$device'"
}

proc ::solvind::lut::load {path kit device corner temp} {
    variable tables
    variable columns
    variable axes
    if {![file isfile $path]} {
        ::solvind::fail "no lookup table $path; build it with: solvind lut build -kit $kit [expr {[kind $kit $device] eq {mos} ? {-corners} : {-hbt}}] $corner -temps $temp"
    }
    set stamp [file mtime $path]
    if {[dict exists $tables $path] && [dict get $tables $path stamp] == $stamp} {
        return [dict get $tables $path]
    }

    set kind [kind $kit $device]
    set lines [split [string trimright [::solvind::read_file $path] \n] \n]
    set header [dict create]
    foreach field [lrange [split [lindex $lines 0] \t] 1 end] {
        if {![regexp {^([a-z_0-9]+)=(.*)$} $field -> key value]} {
            ::solvind::fail "$path: header field '$field' is not key=value"
        }
        dict set header $key $value
    }
    if {[string index [lindex $lines 0] 0] ne "#"} {
        ::solvind::fail "$path: first line is not a table header"
    }
    set expected [dict create generator "solvind lut build" kit $kit device $device corner $corner]
    dict for {key value} $expected {
        if {![dict exists $header $key] || [dict get $header $key] ne $value} {
            ::solvind::fail "$path: header gives $key '[expr {[dict exists $header $key] ? [dict get $header $key] : {}}]', not '$value'"
        }
    }
    if {![dict exists $header temperature] || ![string is double -strict [dict get $header temperature]] \
            || [dict get $header temperature] != $temp} {
        ::solvind::fail "$path: header temperature is not $temp"
    }
    if {![dict exists $header models_md5] || [dict get $header models_md5] ne [fingerprint $kit]} {
        ::solvind::fail "$path was built from other models than kit $kit has now; rebuild it"
    }
    set names [split [lindex $lines 1] \t]
    if {$names ne [dict get $columns $kind]} {
        ::solvind::fail "$path: columns are '[join $names { }]', not '[join [dict get $columns $kind] { }]'"
    }

    # rows, each checked as a number
    set rows {}
    set count [llength $names]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set row [split $line \t]
        if {[llength $row] != $count} {
            ::solvind::fail "$path line $number: [llength $row] fields, not $count"
        }
        foreach value $row {
            if {![::solvind::bench::number $value]} {
                ::solvind::fail "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $row
    }

    # group column, then bias axes from the outermost in, as the build writes them
    set order [concat [lindex $names 0] [lreverse [dict get $axes $kind]]]
    set positions {}
    foreach axis $order {
        lappend positions [lsearch -exact $names $axis]
    }
    set values [dict create]
    foreach axis $order position $positions {
        set seen {}
        foreach row $rows {
            set value [lindex $row $position]
            if {[lsearch -exact -real $seen $value] < 0} {
                lappend seen $value
            }
        }
        dict set values $axis [lsort -real $seen]
    }
    set total 1
    foreach axis $order {
        set total [expr {$total * [llength [dict get $values $axis]]}]
    }
    if {$total != [llength $rows]} {
        ::solvind::fail "$path: [llength $rows] rows do not fill the grid of $total points"
    }
    set index 0
    foreach row $rows {
        set position $index
        foreach axis [lreverse $order] column [lreverse $positions] {
            set axis_values [dict get $values $axis]
            set expected_value [lindex $axis_values [expr {$position % [llength $axis_values]}]]
            set position [expr {$position / [llength $axis_values]}]
            if {abs([lindex $row $column] - $expected_value) > 1e-9} {
                ::solvind::fail "$path line [expr {$index + 3}]: $axis [lindex $row $column] where the grid has $expected_value"
            }
        }
        incr index
    }

    set table [dict create stamp $stamp kind $kind names $names order $order values $values rows $rows header $header]
    dict set tables $path $table
    return $table
}

# Lower grid index and weight of X on a rising axis, or an error outside it.
proc ::solvind::lut::bracket {axis values x} {
    set first [lindex $values 0]
    set last [lindex $values end]
    if {$x < $first - 1e-9 || $x > $last + 1e-9} {
        ::solvind::fail "$axis $x is outside the table's $first to $last"
    }
    if {[llength $values] == 1} {
        return {0 0.0}
    }
    set index [lsearch -real -bisect $values $x]
    if {$index < 0} {
        set index 0
    }
    if {$index >= [llength $values] - 1} {
        set index [expr {[llength $values] - 2}]
    }
    set low [lindex $values $index]
    set high [lindex $values [expr {$index + 1}]]
    set weight [expr {min(1.0, max(0.0, ($x - $low) / ($high - $low)))}]
    return [list $index $weight]
}

# One figure from a table, for example: value nmos mos_tt 27 gm -vgs 0.6 -vds 0.6 -vsb 0 -l 0.13u
proc ::solvind::lut::value {device corner temp quantity args} {
    variable folder
    variable axes
    if {[llength $args] % 2} {
        ::solvind::fail "lut value options come in pairs, not '$args'"
    }
    set options [dict create -kit ihp-sg13g2 -dir $folder]
    foreach {key value} $args {
        dict set options $key $value
    }
    set kit [dict get $options -kit]
    ::solvind::kit::get $kit
    set kind [kind $kit $device]
    if {![::solvind::bench::number $temp]} {
        ::solvind::fail "temperature '$temp' is not a number"
    }
    set group [expr {$kind eq "mos" ? "-l" : "-nx"}]
    set allowed [concat -kit -dir $group [lmap axis [dict get $axes $kind] {string cat - $axis}]]
    foreach key [dict keys $options] {
        if {$key ni $allowed} {
            ::solvind::fail "$device takes [join $allowed {, }], not $key"
        }
    }
    foreach key [lrange $allowed 2 end] {
        if {![dict exists $options $key]} {
            ::solvind::fail "$device needs $key"
        }
    }

    if {$kind eq "hbt"} {
        set count [emitter_count $kit $device [dict get $options -nx]]
    }

    set table [load [table_path [dict get $options -dir] $kit $device $corner $temp] $kit $device $corner $temp]
    set names [dict get $table names]
    set column [lsearch -exact $names $quantity]
    if {$column < 0 || $quantity in [dict get $table order]} {
        ::solvind::fail "$device tables hold [join [lrange $names [expr {[llength [dict get $table order]]}] end] {, }], not '$quantity'"
    }

    # group: nearest drawn length, or the emitter count exactly
    set order [dict get $table order]
    set groups [dict get $table values [lindex $order 0]]
    if {$kind eq "mos"} {
        set length [expr {[::solvind::spice_number [dict get $options -l] length] * 1e6}]
        if {$length < [lindex $groups 0] * 0.999 || $length > [lindex $groups end] * 1.001} {
            ::solvind::fail "length [format %g $length] um is outside the table's [lindex $groups 0] to [lindex $groups end] um"
        }
        set group_index 0
        set best ""
        foreach drawn $groups {
            if {$best eq "" || abs($drawn - $length) < $best} {
                set best [expr {abs($drawn - $length)}]
                set chosen $group_index
            }
            incr group_index
        }
    } else {
        set chosen [lsearch -exact -real $groups $count]
        if {$chosen < 0} {
            ::solvind::fail "emitter count $count is not in the table; it holds [join $groups {, }]"
        }
    }

    # multilinear in the bias axes, outermost first
    set brackets {}
    set sizes {}
    foreach axis [lrange $order 1 end] {
        set x [dict get $options -$axis]
        if {![::solvind::bench::number $x]} {
            ::solvind::fail "$axis '$x' is not a number"
        }
        lappend brackets [bracket $axis [dict get $table values $axis] $x]
        lappend sizes [llength [dict get $table values $axis]]
    }
    set rows [dict get $table rows]
    set result [blend $rows $chosen $brackets $sizes $column]

    # collector current inside the model's valid range
    if {$kind eq "hbt"} {
        lassign [emitter_range $kit $device] lowest highest per_emitter
        set ic [blend $rows $chosen $brackets $sizes [lsearch -exact $names ic]]
        set limit [expr {$per_emitter * $count}]
        if {$ic >= $limit} {
            ::solvind::fail [format "%s Nx=%d at vbe %s and vce %s carries %.4g mA, and the kit's %s model card is valid only under %g mA per emitter (%g mA here)" \
                $device $count [dict get $options -vbe] [dict get $options -vce] [expr {$ic * 1e3}] \
                [dict get [::solvind::kit::device $kit $device] model] [expr {$per_emitter * 1e3}] [expr {$limit * 1e3}]]
        }
    }
    return $result
}

# Multilinear blend of one column over the grid cell that BRACKETS give, outermost axis first.
proc ::solvind::lut::blend {rows group brackets sizes column} {
    set result 0.0
    set dimensions [llength $brackets]
    for {set corner_bits 0} {$corner_bits < (1 << $dimensions)} {incr corner_bits} {
        set index $group
        set weight 1.0
        for {set axis 0} {$axis < $dimensions} {incr axis} {
            lassign [lindex $brackets $axis] low fraction
            set upper [expr {($corner_bits >> ($dimensions - 1 - $axis)) & 1}]
            set index [expr {$index * [lindex $sizes $axis] + $low + $upper}]
            set weight [expr {$weight * ($upper ? $fraction : 1.0 - $fraction)}]
        }
        if {$weight == 0.0} {
            continue
        }
        set result [expr {$result + $weight * [lindex $rows $index $column]}]
    }
    return $result
}

proc ::solvind::lut::forget {} {
    variable tables
    variable grids
    set tables [dict create]
    set grids [dict create]
}

# FAST MOS READER
# A solver reads a MOS table thousands of times, so the table is held once more as its uniform
# axes and one row list per length, and read without option parsing.

proc ::solvind::lut::mos_grid {dir kit device corner temp} {
    variable grids
    set key [list $dir $kit $device $corner $temp]
    if {[info exists grids] && [dict exists $grids $key]} {
        return [dict get $grids $key]
    }
    if {[kind $kit $device] ne "mos"} {
        ::solvind::fail "the fast reader takes MOS tables only, not $device"
    }
    set table [load [table_path $dir $kit $device $corner $temp] $kit $device $corner $temp]
    set axes {}
    foreach axis {vsb vds vgs} {
        set values [dict get $table values $axis]
        set step [expr {([lindex $values end] - [lindex $values 0]) / ([llength $values] - 1)}]
        set index 0
        foreach value $values {
            if {abs($value - ([lindex $values 0] + $index * $step)) > 1e-6} {
                ::solvind::fail "[table_path $dir $kit $device $corner $temp]: the $axis axis is not evenly spaced"
            }
            incr index
        }
        lappend axes [list [lindex $values 0] $step [llength $values]]
    }
    set lengths [dict get $table values l]
    set rows [dict get $table rows]
    set per [expr {[llength $rows] / [llength $lengths]}]
    set groups {}
    for {set index 0} {$index < [llength $lengths]} {incr index} {
        lappend groups [lrange $rows [expr {$index * $per}] [expr {($index + 1) * $per - 1}]]
    }
    set columns [dict create]
    foreach name [dict get $table names] {
        dict set columns $name [lsearch -exact [dict get $table names] $name]
    }
    set grid [dict create axes $axes lengths $lengths groups $groups columns $columns]
    dict set grids $key $grid
    return $grid
}

# One figure per um, trilinear in VSB, VDS and VGS at the nearest drawn length, as value reads it.
# The bias must lie on the table.
proc ::solvind::lut::mos_point {grid quantity vgs vds vsb length} {
    set chosen 0
    set best 1e9
    set index 0
    foreach drawn [dict get $grid lengths] {
        if {abs($drawn - $length) < $best} {
            set best [expr {abs($drawn - $length)}]
            set chosen $index
        }
        incr index
    }
    set rows [lindex [dict get $grid groups] $chosen]
    if {![dict exists $grid columns $quantity]} {
        ::solvind::fail "MOS tables hold no '$quantity'"
    }
    set column [dict get $grid columns $quantity]

    set lows {}
    set fractions {}
    set counts {}
    foreach axis [dict get $grid axes] x [list $vsb $vds $vgs] name {vsb vds vgs} {
        lassign $axis first step count
        set position [expr {($x - $first) / $step}]
        if {$position < -1e-6 || $position > $count - 1 + 1e-6} {
            ::solvind::fail "$name $x is outside the table's $first to [expr {$first + $step * ($count - 1)}]"
        }
        set position [expr {min($count - 1.0, max(0.0, $position))}]
        set low [expr {min($count - 2, int($position))}]
        lappend lows $low
        lappend fractions [expr {$position - $low}]
        lappend counts $count
    }
    lassign $lows a b c
    lassign $fractions fa fb fc
    lassign $counts na nb nc
    set result 0.0
    foreach da {0 1} wa [list [expr {1 - $fa}] $fa] {
        foreach db {0 1} wb [list [expr {1 - $fb}] $fb] {
            foreach dc {0 1} wc [list [expr {1 - $fc}] $fc] {
                set row [expr {(($a + $da) * $nb + $b + $db) * $nc + $c + $dc}]
                set result [expr {$result + $wa * $wb * $wc * [lindex $rows $row $column]}]
            }
        }
    }
    return $result
}
