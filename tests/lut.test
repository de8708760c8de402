source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder lut]
set built [file join $work built]
set pi [expr {acos(-1)}]

# An ngspice on PATH that notes each call and hands it to the real one.
set real_ngspice [::solvind::program ngspice "the lookup-table tests simulate with it"]
set wrapper_folder [file join $work bin]
file mkdir $wrapper_folder
set calls [file join $work calls]
::solvind::write_file [file join $wrapper_folder ngspice] "#!/bin/sh\necho \"\$PWD\" >> $calls\nexec $real_ngspice \"\$@\"\n"
file attributes [file join $wrapper_folder ngspice] -permissions 0755

proc with_path {folder script} {
    set saved $::env(PATH)
    set ::env(PATH) $folder
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
    }
}

# Every file under FOLDER with its size and time, to show that a failed build touched nothing.
proc snapshot {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found [list [file tail $path]/ [snapshot $path]]
        } else {
            lappend found [list [file tail $path] [file size $path] [file mtime $path]]
        }
    }
    return [lsort $found]
}

proc table {device corner quantity args} {
    ::solvind::lut::value $device $corner 27 $quantity -dir $::built {*}$args
}

# Relative differences of each pair of table value and check over TOLERANCE. Every pair is printed, so
# that the run shows the agreement and not only the verdict.
proc apart {pairs tolerance} {
    set found {}
    foreach {name table check} $pairs {
        set error [expr {abs($table / $check - 1.0)}]
        puts [format "lut check: %-16s table %-11.5g check %-11.5g %+6.2f %%" $name $table $check [expr {100 * ($table / $check - 1.0)}]]
        if {$error > $tolerance} {
            lappend found [format "%s table %.4g check %.4g (%.1f %%)" $name $table $check [expr {100 * $error}]]
        }
    }
    return $found
}

# BUILD
test lut-1.1 {one build of mos_tt and hbt_typ at 27 C makes three tables from two ngspice runs} -body {
    file delete $calls
    with_path "$wrapper_folder:$env(PATH)" {
        set written [::solvind::lut::build -corners mos_tt -hbt hbt_typ -temps 27 -out $built -jobs 2]
    }
    set runs [split [string trim [text_of $calls]] \n]
    list [lsort [lmap path $written {file join {*}[lrange [file split $path] end-2 end]}]] [llength $runs]
} -result {{ihp-sg13g2/nmos/mos_tt_27C.tsv ihp-sg13g2/npn/hbt_typ_27C.tsv ihp-sg13g2/pmos/mos_tt_27C.tsv} 2}

test lut-1.2 {each run deck loads exactly one model library section} -body {
    lmap folder [lsort [glob -directory [file join $built runs ihp-sg13g2] *]] {
        set libraries [regexp -all -inline -line {^\.lib .*$} [text_of [file join $folder run.sp]]]
        list [file tail $folder] [llength $libraries] [lindex $libraries 0 end]
    }
} -result {{hbt_typ_27C 1 hbt_typ} {mos_tt_27C 1 mos_tt}}

test lut-1.3 {a table header names the generator, the kit and its models, the corner and the temperature} -body {
    set header [lindex [split [text_of [file join $built ihp-sg13g2 pmos mos_tt_27C.tsv]] \n] 0]
    set fields [lrange [split $header \t] 1 6]
    list [lrange $fields 0 1] [regexp {^models_md5=[0-9a-f]{32}$} [lindex $fields 2]] [lrange $fields 3 end] \
        [lsearch -inline [split $header \t] temperature=*]
} -result {{{generator=solvind lut build} kit=ihp-sg13g2} 1 {device=pmos model=sg13_lv_pmos corner=mos_tt} temperature=27}

test lut-1.4 {the run folders keep the deck and the log and drop the raw sweeps} -body {
    lsort [glob -tails -directory [file join $built runs ihp-sg13g2 mos_tt_27C] *]
} -result {run.log run.sp}

test lut-1.5 {the HBT table draws every emitter count from 1 to 10 and none over} -body {
    set counts {}
    foreach line [lrange [split [string trim [text_of [file join $built ihp-sg13g2 npn hbt_typ_27C.tsv]]] \n] 2 end] {
        set count [lindex [split $line \t] 0]
        if {$count ni $counts} {
            lappend counts $count
        }
    }
    set counts
} -result {1 2 3 4 5 6 7 8 9 10}

# MOS FIGURES AGAINST A SECOND SIMULATION
# The check deck puts the table's reference device (5 um, two fingers) at one grid point, takes gm, go and gmb
# as central differences of the drain current over 1 mV, and the capacitances from the imaginary terminal
# currents at 100 MHz with one terminal driven at a time.
proc mos_check {device sign} {
    set deck [variant lut_mos_check.sp $::work $device.sp [list @VGS@ 0.6 @VDS@ 0.6 @VSB@ 0.2 @SIGN@ $sign \
        @MODEL@ sg13_lv_$device @W@ 5 @L@ 0.13 @NG@ 2]]
    return [::solvind::bench::run $deck [file join $::cases empty.sp] $::work -corner {mos tt}]
}

proc mos_pairs {device figures} {
    set pairs {}
    foreach {quantity check} {id id_op gm gm_fd go go_fd gmb gmb_fd cgg cgg_ac cgd cgd_ac cgs cgs_ac cdb cdb_ac csb csb_ac} {
        lappend pairs "$device $quantity" [expr {5 * [table $device mos_tt $quantity -vgs 0.6 -vds 0.6 -vsb 0.2 -l 0.13u]}] \
            [dict get $figures $check]
    }
    set ft_hand [expr {[dict get $figures gm_fd] / (2 * $::pi * [dict get $figures cgg_ac])}]
    lappend pairs "$device ft" [table $device mos_tt ft -vgs 0.6 -vds 0.6 -vsb 0.2 -l 0.13u] $ft_hand
    return $pairs
}

set nmos_figures [mos_check nmos 1]
set pmos_figures [mos_check pmos -1]

test lut-2.1 {NMOS current, gm, go, gmb and every capacitance within 2 %, fT as gm / (2 pi Cgg) within 10 %} -body {
    set pairs [mos_pairs nmos $nmos_figures]
    concat [apart [lrange $pairs 0 end-3] 0.02] [apart [lrange $pairs end-2 end] 0.10]
} -result {}

test lut-2.2 {PMOS, with its voltages and current as magnitudes, the same} -body {
    set pairs [mos_pairs pmos $pmos_figures]
    concat [apart [lrange $pairs 0 end-3] 0.02] [apart [lrange $pairs end-2 end] 0.10]
} -result {}

# The stored fT is gm / (2 pi Cgg). The unity point of h21 lies about 11 % higher at 0.13 um, because the
# drain current also carries the Cgd feedthrough, so the two are held to 15 % here.
test lut-2.3 {MOS fT within 15 % of the unity point of h21 from an .ac run} -body {
    concat \
        [apart [list "nmos ft h21" [table nmos mos_tt ft -vgs 0.6 -vds 0.6 -vsb 0.2 -l 0.13u] [dict get $nmos_figures ft_ac]] 0.15] \
        [apart [list "pmos ft h21" [table pmos mos_tt ft -vgs 0.6 -vds 0.6 -vsb 0.2 -l 0.13u] [dict get $pmos_figures ft_ac]] 0.15]
} -result {}

# HBT FIGURES AGAINST A SECOND SIMULATION
# gm and go are checked against central differences on copies with self-heating off and dtemp set to the
# table's rise, so they are isothermal at the device's own temperature, as the small-signal run at 1 GHz is.
# rb is checked against the DC drop: (VBE - VBE inside - IE re) / IB.
proc hbt_check {count vbe} {
    set values [dict create]
    foreach quantity {ic ib gm go cbe cbc ccs rb re ft rise} {
        dict set values $quantity [table npn hbt_typ $quantity -vbe $vbe -vce 1.0 -nx $count]
    }
    set deck [variant lut_hbt_check.sp $::work npn$count.sp [list @VBE@ $vbe @VCE@ 1.0 @NX@ $count @RISE@ [dict get $values rise]]]
    set figures [::solvind::bench::run $deck [file join $::cases empty.sp] $::work -corner {hbt typ}]
    return [list $values $figures]
}

# Pairs held to 3 %, then pairs held to 10 %.
proc hbt_pairs {values figures vbe label} {
    dict with values {
        set rb_dc [expr {($vbe - [dict get $figures vbe_inner] - ($ic + $ib) * $re) / $ib}]
        set tight [list "$label ic" $ic [dict get $figures ic_op] "$label ib" $ib [dict get $figures ib_op] \
            "$label ic_iso" $ic [dict get $figures ic_iso] "$label gm" $gm [dict get $figures gm_fd] \
            "$label cbc" $cbc [dict get $figures cbc_ac] "$label ccs" $ccs [dict get $figures ccs_ac] \
            "$label ft" $ft [dict get $figures ft_ac]]
        set loose [list "$label go" $go [dict get $figures go_fd] "$label rb" $rb $rb_dc]
    }
    return [concat [apart $tight 0.03] [apart $loose 0.10]]
}

set npn1 [hbt_check 1 0.875]
set npn10 [hbt_check 10 0.8]

test lut-3.1 {npn13G2 at one emitter near 1 mA: currents, gm, cbc, ccs and fT within 3 %, go and rb within 10 %} -body {
    lassign $npn1 values figures
    hbt_pairs $values $figures 0.875 npn1
} -result {}

test lut-3.2 {npn13G2 at ten emitters near 1.4 mA, the same} -body {
    lassign $npn10 values figures
    hbt_pairs $values $figures 0.8 npn10
} -result {}

test lut-3.3 {at one emitter and 1 mA the terminal gm is under half of IC/VT, as the emitter resistance takes it} -body {
    lassign $npn1 values
    set vt [expr {1.380649e-23 * (300.15 + [dict get $values rise]) / 1.602176634e-19}]
    set ratio [expr {[dict get $values gm] / ([dict get $values ic] / $vt)}]
    puts [format "lut check: npn1 gm %.4g S against IC/VT %.4g S at %.4g A" [dict get $values gm] \
        [expr {[dict get $values ic] / $vt}] [dict get $values ic]]
    list [expr {$ratio > 0.35 && $ratio < 0.5}] [format %.2f $ratio]
} -match glob -result {1 *}

# fT = gm_i / (2 pi (Cbe + Cbc)), gm_i taken back from the terminal gm through re and rb. It leaves out the
# delay of Cbc through re and the collector resistance, near 10 % at one emitter, so it is held to 20 %.
test lut-3.4 {HBT fT within 20 % of the hand value from gm, re, rb, Cbe and Cbc} -body {
    set found {}
    foreach case [list $npn1 $npn10] {
        set values [lindex $case 0]
        dict with values {
            set beta [expr {$ic / $ib}]
            set intrinsic [expr {$gm / (1.0 - $gm * ($re * (1.0 + 1.0 / $beta) + $rb / $beta))}]
            lappend found {*}[apart [list "npn ft hand" $ft [expr {$intrinsic / (2 * $pi * ($cbe + $cbc))}]] 0.20]
        }
    }
    set found
} -result {}

# READER
set table_folder [file join $work tables]
proc reader_case {replacements} {
    set folder [file join $::table_folder ihp-sg13g2 nmos]
    file mkdir $folder
    variant lut_table.tsv $folder mos_tt_27C.tsv [concat $replacements [list @MD5@ [::solvind::lut::fingerprint ihp-sg13g2]]]
}
proc read_case {quantity args} {
    ::solvind::lut::value nmos mos_tt 27 $quantity -dir $::table_folder {*}$args
}
reader_case {}

set npn_folder [file join $table_folder ihp-sg13g2 npn]
file mkdir $npn_folder
variant lut_npn_table.tsv $npn_folder hbt_typ_27C.tsv [list @MD5@ [::solvind::lut::fingerprint ihp-sg13g2]]
proc read_npn {quantity args} {
    ::solvind::lut::value npn hbt_typ 27 $quantity -dir $::table_folder {*}$args
}

# Exit status and output of the command line, without the note that exec adds on a failed exit.
proc command_line {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root bin solvind] {*}$args 2>@1} output]
    list $status [string trim [regsub {child process exited abnormally$} $output {}]]
}

test lut-4.1 {a value on a grid point is the table's} -body {
    list [read_case id -vgs 0.5 -vds 1.0 -vsb 0.3 -l 0.13u] [read_case go -vgs 0.6 -vds 0.5 -vsb 0 -l 0.3u]
} -result {4e-6 6e-7}

test lut-4.2 {between grid points a rising and a falling figure lie between their neighbours} -body {
    set rising [read_case id -vgs 0.55 -vds 0.5 -vsb 0 -l 0.13u]
    set falling [read_case go -vgs 0.55 -vds 0.5 -vsb 0 -l 0.13u]
    list [expr {$rising > 4e-6 && $rising < 1e-5}] [expr {$falling < 3e-6 && $falling > 2e-6}] \
        [format %.3g $rising] [format %.3g $falling]
} -result {1 1 7e-06 2.5e-06}

test lut-4.3 {linear in each bias axis: a quarter step in vds and in vsb} -body {
    list [format %.4g [read_case id -vgs 0.4 -vds 0.625 -vsb 0 -l 0.13u]] \
        [format %.4g [read_case id -vgs 0.4 -vds 0.5 -vsb 0.075 -l 0.13u]]
} -result {1.25e-06 8.75e-07}

test lut-4.4 {the nearest drawn length is taken, from either side} -body {
    list [read_case id -vgs 0.5 -vds 0.5 -vsb 0 -l 0.2u] [read_case id -vgs 0.5 -vds 0.5 -vsb 0 -l 250n] \
        [read_case id -vgs 0.5 -vds 0.5 -vsb 0 -l 2.3e-7]
} -result {4e-6 3e-6 3e-6}

test lut-4.5 {a point outside the grid is an error, never a clamp} -body {
    list [failure {read_case id -vgs 0.65 -vds 0.5 -vsb 0 -l 0.13u}] \
        [failure {read_case id -vgs 0.5 -vds 0.45 -vsb 0 -l 0.13u}] \
        [failure {read_case id -vgs 0.5 -vds 0.5 -vsb 0.31 -l 0.13u}] \
        [failure {read_case id -vgs 0.5 -vds 0.5 -vsb 0 -l 0.4u}]
} -result {{vgs 0.65 is outside the table's 0.4 to 0.6} {vds 0.45 is outside the table's 0.5 to 1.0} {vsb 0.31 is outside the table's 0 to 0.3} {length 0.4 um is outside the table's 0.13 to 0.3 um}}

test lut-4.6 {a missing bias, an unknown option, an unknown figure and a garbled length fail} -body {
    list [failure {read_case id -vgs 0.5 -vds 0.5 -l 0.13u}] \
        [failure {read_case id -vgs 0.5 -vds 0.5 -vsb 0 -vbe 0.8 -l 0.13u}] \
        [failure {read_case gain -vgs 0.5 -vds 0.5 -vsb 0 -l 0.13u}] \
        [failure {read_case id -vgs 0.5 -vds 0.5 -vsb 0 -l 0.13q}] \
        [failure {read_case vgs -vgs 0.5 -vds 0.5 -vsb 0 -l 0.13u}]
} -result {{nmos needs -vsb} {nmos takes -kit, -dir, -l, -vgs, -vds, -vsb, not -vbe} {nmos tables hold id, gm, gmb, go, cgs, cgd, cgg, cdb, csb, ft, not 'gain'} {length '0.13q' is not a number} {nmos tables hold id, gm, gmb, go, cgs, cgd, cgg, cdb, csb, ft, not 'vgs'}}

test lut-4.7 {a table that was not built fails and names the build that makes it} -body {
    failure {::solvind::lut::value nmos mos_ff 27 id -vgs 0.5 -vds 0.5 -vsb 0 -l 0.13u -dir $table_folder}
} -match glob -result {no lookup table */mos_ff_27C.tsv; build it with: solvind lut build -kit ihp-sg13g2 -corners mos_ff -temps 27}

test lut-4.7a {the fast MOS reader gives what value gives, off the grid and at both nearest lengths} -body {
    set grid [::solvind::lut::mos_grid $table_folder ihp-sg13g2 nmos mos_tt 27]
    set found {}
    foreach {quantity vgs vds vsb length} {id 0.55 0.625 0.075 0.13 go 0.45 0.9 0.2 0.2 id 0.5 0.5 0 0.25} {
        lappend found [expr {abs([::solvind::lut::mos_point $grid $quantity $vgs $vds $vsb $length] \
            - [read_case $quantity -vgs $vgs -vds $vds -vsb $vsb -l ${length}u]) < 1e-15}]
    }
    set found
} -result {1 1 1}

test lut-4.7b {the fast MOS reader refuses a bias off the table and an unknown figure} -body {
    set grid [::solvind::lut::mos_grid $table_folder ihp-sg13g2 nmos mos_tt 27]
    list [failure {::solvind::lut::mos_point $grid id 0.65 0.5 0 0.13}] [failure {::solvind::lut::mos_point $grid gain 0.5 0.5 0 0.13}]
} -result {{vgs 0.65 is outside the table's 0.4 to 0.6} {MOS tables hold no 'gain'}}

test lut-4.8 {garbled tables fail with the line} -body {
    set found {}
    foreach replacements [list \
        [list "0.13\t0.5\t1.0\t0.3\t4e-06" "0.13\t0.5\t1.0\t0.3\t4e-O6"] \
        [list "\n0.3\t0.6\t1.0\t0.3\t5e-06\t4.5e-05\t4.5e-06\t1e-06\t2e-15\t5e-16\t2.5e-15\t2e-16\t4e-16\t1.9e9" ""] \
        [list corner=mos_tt corner=mos_ss] \
        [list "l\tvgs\t" "l\tvgz\t"] \
        [list "0.13\t0.6\t0.5\t0.3\t5e-06" "0.13\t0.6\t0.5\t0.3"] \
    ] {
        ::solvind::lut::forget
        reader_case $replacements
        lappend found [failure {read_case id -vgs 0.5 -vds 0.5 -vsb 0 -l 0.13u}]
    }
    ::solvind::lut::forget
    reader_case {@MD5@ 0123456789abcdef0123456789abcdef}
    lappend found [failure {read_case id -vgs 0.5 -vds 0.5 -vsb 0 -l 0.13u}]
    ::solvind::lut::forget
    reader_case {}
    set found
} -match glob -result {{*line 13: '4e-O6' is not a number} {*23 rows do not fill the grid of 24 points} {*header gives corner 'mos_ss', not 'mos_tt'} {*columns are 'l vgz vds vsb *} {*line 11: 13 fields, not 14} {*was built from other models than kit ihp-sg13g2 has now; rebuild it}}

test lut-4.9 {an HBT figure needs an emitter count that was drawn and a bias on the table} -body {
    list [format %.4g [table npn hbt_typ ic -vbe 0.875 -vce 1.0 -nx 1]] \
        [failure {read_npn ic -vbe 0.85 -vce 1.0 -nx 4}] \
        [failure {table npn hbt_typ ic -vbe 0.925 -vce 1.0 -nx 1}]
} -result {0.0009725 {emitter count 4 is not in the table; it holds 1, 10} {vbe 0.925 is outside the table's 0.6 to 0.92}}

test lut-4.9a {npn13G2 reads at 10 emitters and is refused at 11, in the reader and on the command line} -body {
    list [format %.4g [table npn hbt_typ ic -vbe 0.8 -vce 1.0 -nx 10]] \
        [failure {table npn hbt_typ ic -vbe 0.8 -vce 1.0 -nx 11}] \
        [failure {read_npn ic -vbe 0.85 -vce 1.0 -nx 11}] \
        [lindex [command_line lut value npn hbt_typ 27 ic -vbe 0.8 -vce 1.0 -nx 10 -dir $built] 0] \
        [command_line lut value npn hbt_typ 27 ic -vbe 0.8 -vce 1.0 -nx 11 -dir $built]
} -match glob -result {0.001* {emitter count 11 is outside the 1 to 10 that the kit's npn13G2 model card and device generator allow; more emitters are drawn as several equal devices} {emitter count 11 is outside the 1 to 10 *} 0 {1 {solvind: emitter count 11 is outside the 1 to 10 that the kit's npn13G2 model card and device generator allow; more emitters are drawn as several equal devices}}}

test lut-4.9b {an emitter count of zero, a negative, a fraction and a word fail} -body {
    lmap count {0 -1 2.5 ten {}} {failure {read_npn ic -vbe 0.85 -vce 1.0 -nx $count}}
} -result {{emitter count 0 is outside the 1 to 10 that the kit's npn13G2 model card and device generator allow} {emitter count '-1' is not a whole number} {emitter count '2.5' is not a whole number} {emitter count 'ten' is not a whole number} {emitter count '' is not a whole number}}

# The case table crosses 3 mA per emitter at vbe 0.875 V with one emitter and at 0.8667 V with ten, at vce 1 V.
test lut-4.9c {a point just under 3 mA per emitter reads and one just over fails, at one and at ten emitters} -body {
    list [format %.4g [read_npn ic -vbe 0.874 -vce 1.0 -nx 1]] \
        [failure {read_npn ic -vbe 0.876 -vce 1.0 -nx 1}] \
        [format %.4g [read_npn ic -vbe 0.866 -vce 1.0 -nx 10]] \
        [failure {read_npn ic -vbe 0.868 -vce 1.0 -nx 10}] \
        [failure {read_npn gm -vbe 0.868 -vce 1.0 -nx 10}]
} -result {0.00296 {npn Nx=1 at vbe 0.876 and vce 1.0 carries 3.04 mA, and the kit's npn13G2 model card is valid only under 3 mA per emitter (3 mA here)} 0.0298 {npn Nx=10 at vbe 0.868 and vce 1.0 carries 30.4 mA, and the kit's npn13G2 model card is valid only under 3 mA per emitter (30 mA here)} {npn Nx=10 at vbe 0.868 and vce 1.0 carries 30.4 mA, and the kit's npn13G2 model card is valid only under 3 mA per emitter (30 mA here)}}

# At 27 C the table stays under 2.3 mA per emitter, so the built limit is read on a -40 C table. The crossing
# of 3 mA per emitter is found on the table's own rows, and the reader is tried 0.1 mV either side of it.
test lut-4.9d {on a built -40 C table the same limit holds at one and at ten emitters} -body {
    ::solvind::lut::build -hbt hbt_typ -temps -40 -out $built -jobs 1
    set rows [lrange [split [string trim [text_of [file join $built ihp-sg13g2 npn hbt_typ_-40C.tsv]]] \n] 2 end]
    set found {}
    foreach count {1 10} {
        set limit [expr {3e-3 * $count}]
        set previous {}
        unset -nocomplain crossing
        foreach line $rows {
            lassign [split $line \t] nx vbe vce ic
            if {$nx != $count || $vce != 1.0} {
                continue
            }
            if {$previous ne "" && [lindex $previous 1] < $limit && $ic >= $limit} {
                lassign $previous low_vbe low_ic
                set crossing [expr {$low_vbe + ($limit - $low_ic) / ($ic - $low_ic) * ($vbe - $low_vbe)}]
                break
            }
            set previous [list $vbe $ic]
        }
        set under [::solvind::lut::value npn hbt_typ -40 ic -vbe [format %.5f [expr {$crossing - 1e-4}]] -vce 1.0 -nx $count -dir $built]
        lappend found [expr {$under < $limit && $under > 0.99 * $limit}] \
            [failure {::solvind::lut::value npn hbt_typ -40 gm -vbe [format %.5f [expr {$crossing + 1e-4}]] -vce 1.0 -nx $count -dir $built}]
    }
    set found
} -match glob -result {1 {npn Nx=1 at vbe * and vce 1.0 carries 3.00* mA, and the kit's npn13G2 model card is valid only under 3 mA per emitter (3 mA here)} 1 {npn Nx=10 at vbe * and vce 1.0 carries 30.0* mA, and the kit's npn13G2 model card is valid only under 3 mA per emitter (30 mA here)}}

test lut-4.10 {the VBE axis moves 1.5 mV a kelvin, rounded to its 5 mV step} -body {
    set settings [::solvind::lut::settings ihp-sg13g2 hbt]
    lmap temp {27 -40 85} {::solvind::lut::vbe_axis $settings $temp}
} -result {{0.6 0.92 0.005} {0.7 1.02 0.005} {0.515 0.835 0.005}}

# UNITY POINT AND NUMBERS
test lut-5.1 {the unity point of a gain falling 20 dB a decade is found between two sweep points} -body {
    set frequencies {1e9 1e10 1e11 1e12}
    set gains [lmap f $frequencies {expr {300e9 / $f}}]
    format %.4g [::solvind::lut::unity $frequencies $gains]
} -result 3e+11

test lut-5.2 {a gain under 1 at the first point, or never under 1, is an error} -body {
    list [failure {::solvind::lut::unity {1e9 1e10} {0.5 0.05}}] [failure {::solvind::lut::unity {1e9 1e10} {50 5}}]
} -result {{h21 is under 1 at the lowest frequency, 1e+09 Hz} {h21 stays above 1 up to 1e+10 Hz}}

test lut-5.3 {the rising check passes a rising sweep and fails a flat step and a fall, wherever they sit} -body {
    list [::solvind::lut::rising {1 2 3} ic] [failure {::solvind::lut::rising {1 2 2} ic}] \
        [failure {::solvind::lut::rising {3 1 2} ic}] [failure {::solvind::lut::rising {1 3 2} ic}]
} -result {{} {ic does not rise: 2 after 2} {ic does not rise: 1 after 3} {ic does not rise: 2 after 3}}

test lut-5.4 {a raw sweep reads back, and a value of nan, inf or a word fails} -body {
    set found {}
    foreach value {2.1e-05 nan -inf 1.2e-O5} {
        set path [variant lut_wrdata.txt $work wrdata.txt [list @VALUE@ $value]]
        lappend found [outcome {lindex [::solvind::lut::wrdata $path] 1 0 1 1}]
    }
    set found
} -result {2.1e-05 {wrdata.txt: value 'nan' is not a finite number} {wrdata.txt: value '-inf' is not a finite number} {wrdata.txt: value '1.2e-O5' is not a finite number}}

test lut-5.5 {SPICE numbers with their scales} -body {
    lmap text {0.13u 130n 1.3e-7 1meg 2G} {format %.4g [::solvind::spice_number $text x]}
} -result {1.3e-07 1.3e-07 1.3e-07 1e+06 2e+09}

# BAD INPUT
set guarded [file join $work guarded]
file mkdir [file join $guarded ihp-sg13g2 nmos]
::solvind::write_file [file join $guarded ihp-sg13g2 nmos mos_tt_27C.tsv] "an older table\n"

proc refused {args} {
    set before [snapshot $::guarded]
    set message [failure {::solvind::lut::build -out $::guarded {*}$args}]
    list $message [expr {[snapshot $::guarded] eq $before}]
}

test lut-6.1 {an unknown kit fails and leaves the folder as it was} -body {
    refused -kit nokit -corners mos_tt
} -result {{unknown kit 'nokit'; known kits: ihp-sg13g2} 1}

test lut-6.2 {an unknown corner section, and a section given to the wrong option, fail} -body {
    list [refused -corners {mos_tt mos_xx}] [refused -corners hbt_typ] [refused -corners mos_tt -hbt mos_ss]
} -result {{{kit ihp-sg13g2 has no corner section 'mos_xx'; known: mos_tt, mos_ss, mos_ff, mos_sf, mos_fs, res_typ, res_bcs, res_wcs, cap_typ, cap_bcs, cap_wcs, hbt_typ, hbt_bcs, hbt_wcs, dio_tt, dio_ss, dio_ff} 1} {{-corners takes mos sections, and hbt_typ is a hbt section} 1} {{-hbt takes hbt sections, and mos_ss is a mos section} 1}}

test lut-6.3 {an empty corner list, and a corner given twice, fail} -body {
    list [refused -corners {}] [refused -corners {mos_tt mos_tt}]
} -result {{{no corner given; name MOS sections with -corners (for example mos_tt) and HBT sections with -hbt} 1} {{corner mos_tt is given twice} 1}}

test lut-6.4 {a temperature that is not a number, one just over 200 C, and an empty list, fail} -body {
    list [refused -corners mos_tt -temps {27 warm}] [refused -corners mos_tt -temps {}] [refused -corners mos_tt -temps {-40 200.5}]
} -result {{{temperature 'warm' is not a number of degrees C from -60 to 200} 1} {{temps must be a list of at least one temperature, not ''} 1} {{temperature '200.5' is not a number of degrees C from -60 to 200} 1}}

test lut-6.5 {a missing ngspice fails before anything is written} -body {
    set empty [file join $work empty_path]
    file mkdir $empty
    with_path $empty {
        set result [refused -corners mos_tt]
    }
    set result
} -result {{ngspice is not on PATH; the lookup tables are simulated with it} 1}

test lut-6.6 {a bad job count, an unknown option and an output that is a file fail} -body {
    set file_out [file join $guarded ihp-sg13g2 nmos mos_tt_27C.tsv]
    set before [snapshot $guarded]
    list [refused -corners mos_tt -jobs two] [refused -corners mos_tt -speed 2] \
        [failure {::solvind::lut::build -corners mos_tt -out $file_out}] [expr {[snapshot $guarded] eq $before}]
} -match glob -result {{{jobs must be a whole number (0 for one per core), not 'two'} 1} {{unknown lut build option -speed; known: -kit, -corners, -hbt, -temps, -out, -jobs} 1} {output */mos_tt_27C.tsv exists and is not a folder} 1}

# A change to the kit's entry for the length of SCRIPT.
proc with_kit {change script} {
    set saved [dict get $::solvind::kit::kits ihp-sg13g2]
    try {
        uplevel 1 $change
        uplevel 1 $script
    } finally {
        dict set ::solvind::kit::kits ihp-sg13g2 $saved
        ::solvind::lut::forget
    }
}

test lut-6.6a {a kit entry that would draw npn13G2 at 11 or 0 emitters, or at a word, fails before anything is written} -body {
    lmap emitters {{1 10 11} {0 1 10} {1 two}} {
        with_kit {dict set ::solvind::kit::kits ihp-sg13g2 lut hbt emitters $emitters} {refused -hbt hbt_typ}
    }
} -result {{{kit ihp-sg13g2 draws npn at 11 emitters, outside the 1 to 10 of its npn13G2 model card and device generator} 1} {{kit ihp-sg13g2 draws npn at 0 emitters, outside the 1 to 10 of its npn13G2 model card and device generator} 1} {{kit ihp-sg13g2 draws npn at two emitters, outside the 1 to 10 of its npn13G2 model card and device generator} 1}}

test lut-6.6b {a kit entry without the npn13G2 current limit fails the build and the reader} -body {
    with_kit {dict unset ::solvind::kit::kits ihp-sg13g2 devices npn ic_per_emitter} {
        list [refused -hbt hbt_typ] [failure {read_npn ic -vbe 0.85 -vce 1.0 -nx 1}]
    }
} -result {{{kit ihp-sg13g2 gives no ic_per_emitter for npn} 1} {kit ihp-sg13g2 gives no ic_per_emitter for npn}}

test lut-6.7 {an ngspice run that fails leaves no table and names its log} -body {
    set fake [file join $work fake]
    file mkdir $fake
    file copy -force [file join $cases lut_fake_ngspice.sh] [file join $fake ngspice]
    with_path "$fake:$env(PATH)" {
        set message [failure {::solvind::lut::build -corners mos_ss -out $guarded}]
    }
    list $message [file exists [file join $guarded ihp-sg13g2 nmos mos_ss_27C.tsv]] \
        [text_of [file join $guarded ihp-sg13g2 nmos mos_tt_27C.tsv]]
} -match glob -result {{1 of 1 lookup-table runs failed:
mos_ss 27C: ngspice ended with status 3 (see */runs/ihp-sg13g2/mos_ss_27C/run.log)} 0 {an older table
}}

# EMITTER SPLIT
test lut-7.1 {a total of up to 10 emitters is one device, and 11 is refused with the nearest totals that split} -body {
    list [::solvind::lut::emitter_split 1] [::solvind::lut::emitter_split 10] [failure {::solvind::lut::emitter_split 11}]
} -result {{1 1} {1 10} {11 emitters do not split into equal devices of 5 to 10 emitters; the nearest totals that do are 10 (1 device of 10) and 12 (2 devices of 6)}}

test lut-7.2 {above 10 emitters the fewest equal devices of at most 10 are taken} -body {
    lmap total {12 14 15 16 18 20 21 24 27 30} {::solvind::lut::emitter_split $total}
} -result {{2 6} {2 7} {3 5} {2 8} {2 9} {2 10} {3 7} {3 8} {3 9} {3 10}}

test lut-7.3 {a total whose devices would exceed 10 emitters or fall under 5 is refused} -body {
    list [failure {::solvind::lut::emitter_split 22}] [failure {::solvind::lut::emitter_split 13}] \
        [failure {::solvind::lut::emitter_split 17}] [failure {::solvind::lut::emitter_split 19}] \
        [failure {::solvind::lut::emitter_split 44}] [::solvind::lut::emitter_split 45]
} -result {{22 emitters do not split into equal devices of 5 to 10 emitters; the nearest totals that do are 21 (3 devices of 7) and 24 (3 devices of 8)} {13 emitters do not split into equal devices of 5 to 10 emitters; the nearest totals that do are 12 (2 devices of 6) and 14 (2 devices of 7)} {17 emitters do not split into equal devices of 5 to 10 emitters; the nearest totals that do are 16 (2 devices of 8) and 18 (2 devices of 9)} {19 emitters do not split into equal devices of 5 to 10 emitters; the nearest totals that do are 18 (2 devices of 9) and 20 (2 devices of 10)} {44 emitters do not split into equal devices of 5 to 10 emitters; the nearest totals that do are 42 (6 devices of 7) and 45 (5 devices of 9)} {5 9}}

test lut-7.4 {a total that is a word, zero, negative, a fraction or empty fails, and so does an unknown kit} -body {
    concat [lmap total {sixteen 0 -16 16.0 {}} {failure {::solvind::lut::emitter_split $total}}] \
        [list [failure {::solvind::lut::emitter_split 16 nokit}]]
} -result {{total emitter count 'sixteen' is not a whole number} {total emitter count 0 is under 1} {total emitter count '-16' is not a whole number} {total emitter count '16.0' is not a whole number} {total emitter count '' is not a whole number} {unknown kit 'nokit'; known kits: ihp-sg13g2}}

cleanupTests
