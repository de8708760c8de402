namespace eval ::solvind::lna {
    variable defaults {-spec {} -out {} -lut build/lut}
}

# TEMPLATES
# Choices that the equations leave open, for each kit. Q1 runs at the kit's largest emitter count per
# device and the sizer picks how many devices. The reference has two cores of one drawing: the PTAT
# core feeds Mb through rppd, and the flat core feeds the MOS branches through rsil, whose
# temperature coefficient cancels most of VT's, so that its current moves with the resistor corner
# alone (about 14 %). Cc is a quarter of RL's reactance at the band's low edge, so the peaking branch
# holds down to the band. Densities are uA/um, lengths and widths um. The AI's l_min is the low end
# of its L window (studies/lna_l_window.tcl), the same figure as the ai_l_window row.
namespace eval ::solvind::lna {
    variable templates {
        ihp-sg13g2 {
            points {
                typ {mos tt res typ cap typ hbt typ temp 27 vdd 1.2}
                slow {mos ss res wcs cap wcs hbt wcs temp 85 vdd 1.14}
            }
            q1 {current 3.4e-3 devices {1 2 3 4} share 0.6}
            rdc {current 1.0e-3 w 2 drop 0.01}
            mb {l 0.3 vsg 0.7 finger 5}
            follower {current 2.2e-3 vout 0.3 ratio 100 mf {l 0.13 density 22 finger 10} ms {l 0.3 density 28 finger 4}}
            gain_margin_db 4
            peaking 1.414
            cc_share 4
            cf {w 26 l 26}
            rfb {w 0.5 l 20 b 0}
            rf_w 1
            rl_w 2
            ai {current 1.0e-3 qmin 3 tol 0.3 unit 25e-6 fixed 20e-6 l_min 2.65e-9}
            tune {rt 40e3 mt {w 2 l 1} mts {w 2 l 0.13} mp {w 4 l 1}}
            reference {
                ptat {model rppd r1 2700 w 1}
                flat {model rsil r1 2700 w 0.5}
                emitters 8
                mp {w 8 l 1 ng 2}
                current 20e-6
                startup {inverter_p {w 0.3 l 8} inverter_n {w 1 l 0.3} enable {w 0.5 l 0.13} kick {w 0.5 l 1}}
                switch {w 1 l 0.13}
                mirror {w 2 l 1 ng 1}
            }
            decoupling {w 25 l 25}
            pd_inverter {p {w 1 l 0.13} n {w 0.5 l 0.13}}
        }
    }
}

proc ::solvind::lna::options {arguments} {
    variable defaults
    set options [::solvind::options $defaults $arguments "size lna"]
    foreach key {-spec -out} {
        if {[dict get $options $key] eq ""} {
            ::solvind::fail "size lna needs $key"
        }
    }
    return $options
}

# TABLE LOOKUPS
# A point for the gyrator's table readers, which take the MOS corner, the temperature and the tables' folder.

proc ::solvind::lna::point {template name kit lut} {
    set point [dict get $template points $name]
    dict set point label $name
    dict set point kit $kit
    dict set point lut $lut
    return $point
}

# The TUNE branch's current at a TUNE voltage: mt's gate at TUNE, its source on rt. The switch mts
# is left out, so the figure is a little high, as a bound should be.
proc ::solvind::lna::tune_current {point template voltage} {
    set tune [dict get $template tune]
    set rt [dict get $tune rt]
    set low 0.0
    set high [expr {$voltage / $rt}]
    for {set step 0} {$step < 40} {incr step} {
        set current [expr {0.5 * ($low + $high)}]
        set source [expr {$current * $rt}]
        if {$current <= 0 || $source >= $voltage} {
            set high $current
            continue
        }
        set vgs [::solvind::gyrator::gate_voltage $point nmos $current [dict get $tune mt w] [expr {$voltage - $source}] $source [dict get $tune mt l]]
        if {$vgs + $source > $voltage} {
            set high $current
        } else {
            set low $current
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# The AI's simulated fast L against the low end of the LNA's L window (DR23).
proc ::solvind::lna::l_window_low {fast low} {
    if {![string is double -strict $fast] || $fast <= 0} {
        ::solvind::fail "the active inductor's fast L must be an inductance above zero, not '$fast'"
    }
    if {$fast < $low} {
        ::solvind::fail [format "the active inductor's fast L of %.3g nH is under the %.3g nH at which the LNA loses its bandwidth at slow" \
            [expr {$fast * 1e9}] [expr {$low * 1e9}]]
    }
    return $fast
}

# The active inductor's highest bias over its design bias: TUNE at its high end, and the
# reference 10 % high.
proc ::solvind::lna::bias_high {point template tune} {
    set fixed [dict get $template ai fixed]
    lassign $tune low nominal high
    set ratio [expr {($fixed + [tune_current $point $template $high]) / ($fixed + [tune_current $point $template $nominal])}]
    return [expr {1.1 * $ratio}]
}

proc ::solvind::lna::npn {point quantity vbe vce nx} {
    return [::solvind::lut::value npn hbt_[dict get $point hbt] [dict get $point temp] $quantity \
        -vbe $vbe -vce $vce -nx $nx -kit [dict get $point kit] -dir [dict get $point lut]]
}

# VBE at which one device of NX emitters carries CURRENT with VCE at VBE, by bisection inside the table.
proc ::solvind::lna::base_voltage {point current nx} {
    set table [::solvind::lut::load [::solvind::lut::table_path [dict get $point lut] [dict get $point kit] npn \
        hbt_[dict get $point hbt] [dict get $point temp]] [dict get $point kit] npn hbt_[dict get $point hbt] [dict get $point temp]]
    set values [dict get $table values vbe]
    set low [lindex $values 0]
    set high [lindex $values end]
    if {[npn $point ic $low $low $nx] > $current || [npn $point ic $high $high $nx] < $current} {
        ::solvind::fail "npn of $nx emitters cannot carry [format %.3g $current] A inside the table's VBE of $low V to $high V at [dict get $point label]"
    }
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[npn $point ic $middle $middle $nx] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc ::solvind::lna::transistor {point current nx} {
    set vbe [base_voltage $point $current $nx]
    set figures [dict create vbe $vbe]
    foreach quantity {ib gm cbc ccs} {
        dict set figures $quantity [npn $point $quantity $vbe $vbe $nx]
    }
    return $figures
}

# Width on a whole number of fingers no wider than FINGER.
proc ::solvind::lna::fingered {width finger} {
    set count [expr {max(1, int(ceil($width / $finger - 1e-9)))}]
    set each [expr {round(100.0 * $width / $count) / 100.0}]
    return [list [expr {$each * $count}] $count]
}

# PASSIVES
# rppd and rsil sheet resistance, the resistance of their two ends at 1 um of width, and the MIM's
# capacitance per um2, from a short run at a point. The ends are about 70 ohm um on rppd, a fifth of a
# short resistor such as RL.

proc ::solvind::lna::passives {kit point folder} {
    set lines [list "solvind size lna: passives at [dict get $point label]"]
    lappend lines {*}[::solvind::kit::model_lines $kit [dict create res [dict get $point res] cap [dict get $point cap]]]
    lappend lines ".temp [dict get $point temp]"
    lappend lines "vp1 p1 0 dc 0.1" "xrp1 p1 0 0 rppd w=1u l=10u b=0" "vp2 p2 0 dc 0.1" "xrp2 p2 0 0 rppd w=1u l=20u b=0"
    lappend lines "vs1 s1 0 dc 0.1" "xrs1 s1 0 0 rsil w=1u l=100u b=0" "vs2 s2 0 dc 0.1" "xrs2 s2 0 0 rsil w=1u l=200u b=0"
    lappend lines "vc c 0 dc 0 ac 1" "xc c 0 cap_cmim w=20u l=20u"
    lappend lines ".control" "op"
    foreach {name short long squares} {rppd p1 p2 10 rsil s1 s2 100} {
        lappend lines "let ${name}_short = 0.1 / (-v$short#branch)" "let ${name}_long = 0.1 / (-v$long#branch)" \
            "let ${name}_sq = (${name}_long - ${name}_short) / $squares" "let ${name}_end = ${name}_short - $squares * ${name}_sq"
    }
    lappend lines "print rppd_sq rppd_end rsil_sq rsil_end" "ac lin 1 1g 1g" "let mim_um2 = real(imag(-vc#branch) / (2 * pi * 1e9)) / 400" "print mim_um2" ".endc" ".end"

    return [::solvind::bench::measure $kit "[join $lines \n]\n" $folder {rppd_sq rppd_end rsil_sq rsil_end mim_um2} \
        "the passives at [dict get $point label]"]
}

# EQUATIONS

# Follower gain into Z0 in parallel with the load capacitance at F, as {magnitude re im}.
proc ::solvind::lna::follower_gain {gm gmb z0 cload f} {
    set w [expr {2 * acos(-1) * $f}]

    # ZO = Z0 / (1 + j w Z0 C)
    set b [expr {$w * $z0 * $cload}]
    set zr [expr {$z0 / (1 + $b * $b)}]
    set zi [expr {-$z0 * $b / (1 + $b * $b)}]

    # A = gm ZO / (1 + (gm + gmb) ZO)
    set nr [expr {$gm * $zr}]
    set ni [expr {$gm * $zi}]
    set dr [expr {1 + ($gm + $gmb) * $zr}]
    set di [expr {($gm + $gmb) * $zi}]
    set d2 [expr {$dr * $dr + $di * $di}]
    set ar [expr {($nr * $dr + $ni * $di) / $d2}]
    set ai [expr {($ni * $dr - $nr * $di) / $d2}]
    return [list [expr {hypot($ar, $ai)}] $ar $ai]
}

# Load that matches Rin = (Rf + ZL) / (1 + gm ZL) to Z0.
proc ::solvind::lna::matched_load {rf gm z0} {
    if {$gm * $z0 <= 1} {
        return Inf
    }
    return [expr {($rf - $z0) / ($gm * $z0 - 1)}]
}

# RL for which |RL + j w L| meets REFF with L = m RL^2 C.
proc ::solvind::lna::peaking_resistor {reff m c f} {
    set a [expr {pow(2 * acos(-1) * $f * $m * $c, 2)}]
    set x [expr {(-1 + sqrt(1 + 4 * $a * $reff * $reff)) / (2 * $a)}]
    return [expr {sqrt($x)}]
}

# SIZING

# Collector voltage, Rdc for its share of Q1's current and Mb for the rest, with Q1 as DEVICES devices
# each biased as Q.
proc ::solvind::lna::collector {template typ rf devices q} {
    set vdd [dict get $typ vdd]
    set current_q [dict get $template q1 current]
    set current_dc [dict get $template rdc current]
    set vc [expr {[dict get $q vbe] + $devices * [dict get $q ib] * $rf}]
    set rdc [expr {($vdd - $vc - [dict get $template rdc drop]) / $current_dc}]

    # Mb from the tables at its drain voltage
    set mb [dict get $template mb]
    set current_b [expr {$current_q - $current_dc}]
    set density [::solvind::gyrator::table $typ pmos id [dict get $mb vsg] [expr {$vdd - $vc}] 0 [dict get $mb l]]
    set finger [dict get $mb finger]
    set count [expr {int(ceil($current_b / $density / $finger))}]
    set wb [expr {$count * $finger}]
    set vsgb [::solvind::gyrator::gate_voltage $typ pmos $current_b $wb [expr {$vdd - $vc}] 0 [dict get $mb l]]
    set device [::solvind::gyrator::device $typ pmos $wb $vsgb [expr {$vdd - $vc}] 0 [dict get $mb l]]
    return [dict create vc $vc rdc $rdc device $device \
        mb [dict create current $current_b w $wb ng $count l [dict get $mb l] vsg $vsgb go [dict get $device go]]]
}

proc ::solvind::lna::design {spec template kit lut passives} {
    set f [dict get $spec frequency]
    set z0 [dict get $spec z0]
    set cload [dict get $spec cload]
    set typ [point $template typ $kit $lut]
    set slow [point $template slow $kit $lut]
    set vdd [dict get $typ vdd]
    set nx [lindex [dict get [::solvind::kit::device $kit npn] emitters] end]
    set design [dict create]

    # follower
    set follower [dict get $template follower]
    set current_f [dict get $follower current]
    set vout [dict get $follower vout]
    lassign [fingered [expr {1e6 * $current_f / [dict get $follower mf density]}] [dict get $follower mf finger]] wf ngf
    set lf [dict get $follower mf l]
    set vgsf [::solvind::gyrator::gate_voltage $typ nmos $current_f $wf [expr {$vdd - $vout}] $vout $lf]
    set mf [::solvind::gyrator::device $typ nmos $wf $vgsf [expr {$vdd - $vout}] $vout $lf]
    lassign [follower_gain [dict get $mf gm] [dict get $mf gmb] $z0 $cload $f] af
    lassign [fingered [expr {1e6 * $current_f / [dict get $follower ms density]}] [dict get $follower ms finger]] ws ngs
    dict set design follower [dict create current $current_f vout $vout wf $wf ngf $ngf lf $lf vgs $vgsf gain $af \
        ws $ws ngs $ngs ls [dict get $follower ms l] gm [dict get $mf gm] gmb [dict get $mf gmb]]

    # feedback resistor for the gain, with the follower's loss and a margin for the corners
    set s21 [dict get $spec rows s21 min]
    set av [expr {pow(10, ($s21 + [dict get $template gain_margin_db]) / 20.0) / $af}]
    set rf [expr {$z0 * (1 + $av)}]

    # Q1: the fewest devices whose terminal gm at the slow point leaves RL its share of the load that Rdc
    # and Mb leave at the collector, each count with its own collector voltage (DR1)
    set q1 [dict get $template q1]
    set current_q [dict get $q1 current]
    set chosen ""
    set tried {}
    foreach devices [dict get $q1 devices] {
        set each [expr {$current_q / $devices}]
        set q_typ [transistor $typ $each $nx]
        set dc [collector $template $typ $rf $devices $q_typ]
        set ceiling [expr {[dict get $q1 share] / (1.0 / [dict get $dc rdc] + [dict get $dc mb go])}]
        set gm_typ [expr {$devices * [dict get $q_typ gm]}]
        set gm_slow [expr {$devices * [dict get [transistor $slow $each $nx] gm]}]
        set load [matched_load $rf $gm_slow $z0]
        lappend tried [list $devices $gm_typ $gm_slow $load $ceiling]
        if {$load <= $ceiling} {
            set chosen $devices
            break
        }
    }
    if {$chosen eq ""} {
        set lines [lmap entry $tried {
            lassign $entry devices gm_typ gm_slow load ceiling
            format "%d x %d emitters: gm %.1f mS typ, %.1f mS slow, matched load %.0f ohm against %.0f ohm" $devices $nx [expr {1e3 * $gm_typ}] [expr {1e3 * $gm_slow}] $load $ceiling
        }]
        ::solvind::fail "no Q1 of up to [lindex [dict get $q1 devices] end] devices matches Rf [format %.0f $rf] ohm with the matched load under its share of Rdc and Mb at the slow point:\n[join $lines \n]"
    }
    set rdc [dict get $dc rdc]
    set vc [dict get $dc vc]
    set gob [dict get $dc mb go]
    set device_b [dict get $dc device]
    set gm [expr {$chosen * [dict get $q_typ gm]}]
    set load [matched_load $rf $gm $z0]
    dict set design q1 [dict create devices $chosen nx $nx current $current_q vbe [dict get $q_typ vbe] gm $gm tried $tried]

    # collector capacitance (DR4): Q1, Mb, and the follower's gate through Cf
    set cf_geometry [dict get $template cf]
    set cf [expr {[dict get $cf_geometry w] * [dict get $cf_geometry l] * [dict get $passives typ mim_um2]}]
    set gate [expr {[dict get $mf cgd] + [dict get $mf cgs] * (1 - $af)}]
    set breakdown [dict create \
        q1_cbc [expr {$chosen * [dict get $q_typ cbc]}] \
        q1_ccs [expr {$chosen * [dict get $q_typ ccs]}] \
        mb_cdb [dict get $device_b cdb] \
        mb_cgd [dict get $device_b cgd] \
        follower [expr {$gate * $cf / ($gate + $cf)}]]
    set c [tcl::mathop::+ {*}[dict values $breakdown]]

    # peaking load: RL in series with L = m RL^2 C, beside Rdc and Mb
    set reff [expr {1.0 / (1.0 / $load - 1.0 / $rdc - $gob)}]
    if {$reff <= 0} {
        ::solvind::fail "Rdc [format %.0f $rdc] ohm and Mb's [format %.0f [expr {1 / $gob}]] ohm leave no room for the matched load of [format %.0f $load] ohm"
    }
    set m [dict get $template peaking]
    set rl [peaking_resistor $reff $m $c $f]
    set inductance [expr {$m * $rl * $rl * $c}]
    set cc [expr {[dict get $template cc_share] / (2 * acos(-1) * [lindex [dict get $spec band] 0] * $rl)}]

    # power-down switch for its drop at twice the Rdc current, from its on-conductance at 50 mV
    set on [::solvind::gyrator::table $typ pmos id $vdd 0.05 0 0.13]
    set current_dc [dict get $template rdc current]
    lassign [fingered [expr {2 * $current_dc / ($on / 0.05 * [dict get $template rdc drop])}] 5] wpd ngpd
    dict set design switch [dict create w $wpd l 0.13 ng $ngpd]

    dict set design passives [dict create rf $rf rdc $rdc rl $rl cc $cc cf $cf]
    dict set design mb [dict get $dc mb]
    dict set design collector [dict create vc $vc c $c breakdown $breakdown load $load reff $reff av $av]
    dict set design ai [dict create l $inductance m $m]
    return $design
}

# DEVICES

# R = sheet l / w + ends / w, the ends taken at 1 um and scaled as 1 / w.
proc ::solvind::lna::resistor {model pins ohms width sheet ends} {
    set body [expr {$ohms - $ends / $width}]
    if {$body <= 0} {
        ::solvind::fail "$model of [format %.0f $ohms] ohm at $width um is less than its own ends of [format %.0f [expr {$ends / $width}]] ohm; draw it narrower"
    }
    set length [expr {round(100.0 * $body / $sheet * $width) / 100.0}]
    return [list type $model pins $pins w $width l $length b 0]
}

proc ::solvind::lna::square {pins farads density} {
    set side [expr {round(100.0 * sqrt($farads / $density)) / 100.0}]
    return [list type mim pins $pins w $side l $side]
}

proc ::solvind::lna::mos {type pins w l ng} {
    return [list type $type pins $pins w $w l $l ng $ng]
}

# A mirror output carrying CURRENT where UNIT carries REFERENCE: the width in proportion, on fingers
# as near the unit's own as a whole count allows.
proc ::solvind::lna::copy {type pins unit current reference} {
    set width [expr {round(100.0 * [dict get $unit w] * $current / $reference) / 100.0}]
    set finger [expr {[dict get $unit w] / [dict get $unit ng]}]
    return [mos $type $pins $width [dict get $unit l] [expr {max(1, int(round($width / $finger)))}]]
}

# One core: qa of one emitter, qb of several with r1 at its emitter, a PMOS mirror, a start-up that
# pulls the mirror gate while node a is low, and the power-down switches.
proc ::solvind::lna::core {devices suffix reference kind sheet} {
    upvar $devices list
    set mp [dict get $reference mp]
    set startup [dict get $reference startup]
    set switch [dict get $reference switch]
    set core [dict get $reference $kind]
    foreach {name pins} [list mpa "a_$suffix pg_$suffix VDD VDD" mpb "pg_$suffix pg_$suffix VDD VDD"] {
        dict set list ${name}_$suffix [mos pmos $pins [dict get $mp w] [dict get $mp l] [dict get $mp ng]]
    }
    dict set list qa_$suffix [list type npn pins "a_$suffix a_$suffix VSS VSS" nx 1]
    dict set list qb_$suffix [list type npn pins "pg_$suffix a_$suffix e_$suffix VSS" nx [dict get $reference emitters]]
    dict set list r1_$suffix [resistor [dict get $core model] "e_$suffix VSS VSS" [dict get $core r1] [dict get $core w] {*}$sheet]
    dict set list msp_$suffix [mos pmos "su_$suffix a_$suffix sw_$suffix VDD" {*}[dict values [dict get $startup inverter_p]] 1]
    dict set list mse_$suffix [mos pmos "sw_$suffix PD VDD VDD" {*}[dict values [dict get $startup enable]] 1]
    dict set list msn_$suffix [mos nmos "su_$suffix a_$suffix VSS VSS" {*}[dict values [dict get $startup inverter_n]] 1]
    dict set list msd_$suffix [mos nmos "su_$suffix PD VSS VSS" {*}[dict values [dict get $startup enable]] 1]
    dict set list msk_$suffix [mos nmos "pg_$suffix su_$suffix VSS VSS" {*}[dict values [dict get $startup kick]] 1]
    dict set list mpu_$suffix [mos pmos "pg_$suffix pdb VDD VDD" {*}[dict values $switch] 1]
    dict set list mpn_$suffix [mos nmos "a_$suffix PD VSS VSS" {*}[dict values $switch] 1]
}

proc ::solvind::lna::sizes {design template spec passives aisizes} {
    set cell [dict get $spec cell]
    set kit [dict get $spec kit]
    set rppd [list [dict get $passives typ rppd_sq] [dict get $passives typ rppd_end]]
    set rsil [list [dict get $passives typ rsil_sq] [dict get $passives typ rsil_end]]
    set mim [dict get $passives typ mim_um2]
    set values [dict get $design passives]
    set reference [dict get $template reference]
    set switch [dict get $reference switch]
    set mirror [dict get $reference mirror]
    set unit [dict get $reference current]
    set mp [dict get $reference mp]
    set devices [dict create]

    # Q1 stage
    set q1 [dict get $design q1]
    for {set index 0} {$index < [dict get $q1 devices]} {incr index} {
        dict set devices q1[format %c [expr {97 + $index}]] [list type npn pins {c RFIN VSS VSS} nx [dict get $q1 nx]]
    }
    dict set devices rf [resistor rppd {c RFIN VSS} [dict get $values rf] [dict get $template rf_w] {*}$rppd]

    # DC load through the power-down switch (DR14)
    set rdc [dict get $template rdc]
    set switch_pd [dict get $design switch]
    dict set devices mpd [mos pmos {vr PD VDD VDD} [dict get $switch_pd w] [dict get $switch_pd l] [dict get $switch_pd ng]]
    dict set devices rdc [resistor rppd {vr c VSS} [dict get $values rdc] [dict get $rdc w] {*}$rppd]

    # Mb and its mirror from the PTAT core
    set mb [dict get $design mb]
    set ratio [dict get $mb ng]
    dict set devices mb [mos pmos {c pbq VDD VDD} [dict get $mb w] [dict get $mb l] [dict get $mb ng]]
    dict set devices mbr [mos pmos {pbq pbq VDD VDD} [expr {[dict get $mb w] / $ratio}] [dict get $mb l] 1]
    dict set devices cpb [square {pbq VDD} [expr {[dict get $template decoupling w] * [dict get $template decoupling l] * $mim}] $mim]
    dict set devices mbu [mos pmos {pbq pdb VDD VDD} {*}[dict values $switch] 1]
    set reference_b [expr {[dict get $mb current] / $ratio}]
    dict set devices mpt [mos pmos {nb pg_p VDD VDD} {*}[dict values $mp]]
    dict set devices mnb [mos nmos {nb nb VSS VSS} {*}[dict values $mirror]]
    dict set devices mnbo [copy nmos {pbq nb VSS VSS} $mirror $reference_b $unit]
    dict set devices mnbd [mos nmos {nb PD VSS VSS} {*}[dict values $switch] 1]

    # peaking branch and the active inductor's bias
    dict set devices cc [square {c cc1} [dict get $values cc] $mim]
    dict set devices rl [resistor rppd {cc1 ai VSS} [dict get $values rl] [dict get $template rl_w] {*}$rppd]
    set ai [dict get $template ai]
    dict set devices mai [copy pmos {ibias pg_f VDD VDD} $mp [dict get $ai fixed] $unit]
    dict set devices maid [mos nmos {ibias PD VSS VSS} {*}[dict values $switch] 1]

    # TUNE adds (TUNE - VGS) / rt to the active inductor's bias
    set tune [dict get $template tune]
    dict set devices mt [mos nmos {pt TUNE st VSS} {*}[dict values [dict get $tune mt]] 1]
    dict set devices mts [mos nmos {st pdb sx VSS} {*}[dict values [dict get $tune mts]] 1]
    dict set devices rt [resistor rppd {sx VSS VSS} [dict get $tune rt] 0.5 {*}$rppd]
    dict set devices mtp [mos pmos {pt pt VDD VDD} {*}[dict values [dict get $tune mp]] 1]
    dict set devices mto [mos pmos {ibias pt VDD VDD} {*}[dict values [dict get $tune mp]] 1]
    dict set devices mtu [mos pmos {pt pdb VDD VDD} {*}[dict values $switch] 1]

    # follower, its gate AC-coupled and biased by a replica at 1 / ratio: fb sits one VGS above vout
    set follower [dict get $design follower]
    set share [dict get $template follower ratio]
    dict set devices cf [square {c fg} [dict get $values cf] $mim]
    dict set devices rfb [list type rhigh pins {fg fb VSS} {*}[dict get $template rfb]]
    dict set devices mf [mos nmos {VDD fg RFOUT VSS} [dict get $follower wf] [dict get $follower lf] [dict get $follower ngf]]
    dict set devices ms [mos nmos {RFOUT gs VSS VSS} [dict get $follower ws] [dict get $follower ls] [dict get $follower ngs]]
    set replica [expr {[dict get $follower current] / $share}]
    dict set devices mfr [mos nmos {fb fb fbr VSS} [expr {[dict get $follower wf] / $share}] [dict get $follower lf] 1]
    dict set devices rr [resistor rppd {fbr VSS VSS} [expr {[dict get $follower vout] / $replica}] 0.5 {*}$rppd]
    dict set devices msr [mos nmos {gs gs VSS VSS} [expr {[dict get $follower ws] / $share}] [dict get $follower ls] 1]
    dict set devices mfb [copy pmos {fb pg_f VDD VDD} $mp $replica $unit]
    dict set devices mgs [copy pmos {gs pg_f VDD VDD} $mp $replica $unit]
    dict set devices mfbd [mos nmos {fb PD VSS VSS} {*}[dict values $switch] 1]
    dict set devices mgsd [mos nmos {gs PD VSS VSS} {*}[dict values $switch] 1]

    # reference: PTAT core on rppd, flat core on rsil, and the power-down inverter
    core devices p $reference ptat $rppd
    core devices f $reference flat $rsil
    set inverter [dict get $template pd_inverter]
    dict set devices mip [mos pmos {pdb PD VDD VDD} {*}[dict values [dict get $inverter p]] 1]
    dict set devices min [mos nmos {pdb PD VSS VSS} {*}[dict values [dict get $inverter n]] 1]

    set currents [list q1 [dict get $q1 current] mb [dict get $mb current] rdc [dict get $template rdc current] \
        follower [dict get $follower current] replica $replica ai_fixed [dict get $ai fixed] reference $unit mb_reference $reference_b]
    set instances [dict create ai [list cell [dict get $aisizes cell] ports [dict get $aisizes ports] pins {ai VDD VSS ibias}]]
    return [dict create cell $cell kit $kit topology wideband ports {RFIN RFOUT VDD VSS PD TUNE} supplies {VDD VSS} \
        substrate VSS currents $currents devices $devices instances $instances]
}

proc ::solvind::lna::sizes_text {sizes command} {
    return [::solvind::sizes::text $sizes [list "Written by: $command" \
        "Generated by solvind size lna from the spec file and the lookup tables; edit the spec, not this file."] \
        {cell kit topology ports supplies substrate currents} {devices instances} 6]
}

# REPORT

proc ::solvind::lna::report {design spec passives aifolder} {
    set lines [list "solvind size lna: [dict get $spec cell] at [format %g [expr {[dict get $spec frequency] / 1e9}]] GHz" ""]
    set q1 [dict get $design q1]
    lappend lines "Q1: [dict get $q1 devices] x npn13G2 of [dict get $q1 nx] emitters, [format %.2f [expr {1e3 * [dict get $q1 current]}]] mA, VBE [format %.3f [dict get $q1 vbe]] V, terminal gm [format %.1f [expr {1e3 * [dict get $q1 gm]}]] mS at typ"
    lappend lines "" "devices  gm typ (mS)  gm slow (mS)  matched load at slow (ohm)  RL's share (ohm)"
    foreach entry [dict get $q1 tried] {
        lassign $entry devices gm_typ gm_slow load ceiling
        lappend lines [format "%7d  %11.1f  %12.1f  %26.0f  %16.0f" $devices [expr {1e3 * $gm_typ}] [expr {1e3 * $gm_slow}] $load $ceiling]
    }
    set values [dict get $design passives]
    set collector [dict get $design collector]
    set follower [dict get $design follower]
    lappend lines "" "Follower: [format %.2f [expr {1e3 * [dict get $follower current]}]] mA, Mf [dict get $follower wf] um, VGS [format %.3f [dict get $follower vgs]] V, gain [format %.3f [dict get $follower gain]] into the port and load"
    lappend lines "Gain base to collector [format %.2f [dict get $collector av]], Rf [format %.0f [dict get $values rf]] ohm, matched load [format %.0f [dict get $collector load]] ohm at typ"
    lappend lines "Collector [format %.3f [dict get $collector vc]] V, Rdc [format %.0f [dict get $values rdc]] ohm, Mb [dict get $design mb w] um at [format %.2f [expr {1e3 * [dict get $design mb current]}]] mA with [format %.0f [expr {1 / [dict get $design mb go]}]] ohm of output resistance"
    lappend lines "" "collector capacitance (fF)"
    dict for {name value} [dict get $collector breakdown] {
        lappend lines [format "  %-10s %7.1f" $name [expr {1e15 * $value}]]
    }
    lappend lines [format "  %-10s %7.1f" total [expr {1e15 * [dict get $collector c]}]]
    set ai [dict get $design ai]
    lappend lines "" "Peaking: RL [format %.0f [dict get $values rl]] ohm, L = m RL^2 C = [format %.2f [expr {1e9 * [dict get $ai l]}]] nH at m [dict get $ai m], Cc [format %.2f [expr {1e12 * [dict get $values cc]}]] pF, Cf [format %.2f [expr {1e12 * [dict get $values cf]}]] pF"
    lappend lines "Active inductor sized by solvind size gyrator into $aifolder, as wengkuo_replica with J2 held at [format %.3f [dict get $ai bias_high]] times its bias (TUNE at its high end, the reference 10 % high)"
    lappend lines "" "passives per square and ends at 1 um (ohm), MIM (fF/um2)"
    dict for {name figures} $passives {
        lappend lines [format "  %-5s rppd %.1f + %.1f  rsil %.2f + %.2f  mim %.3f" $name [dict get $figures rppd_sq] [dict get $figures rppd_end] \
            [dict get $figures rsil_sq] [dict get $figures rsil_end] [expr {1e15 * [dict get $figures mim_um2]}]]
    }
    return "[join $lines \n]\n"
}

# VIEWS
# The netlist and schematic of a sized folder from its sizes alone, the top cell first and every instanced
# cell after it from the sizes in its own subfolder, so that a changed sizes file is rebuilt without the sizer.

proc ::solvind::lna::views {folder} {
    set sizes [::solvind::sizes::load [file join $folder sizes.tcl]]
    set cells [dict create]
    foreach path [lsort [glob -nocomplain -directory $folder -type f */sizes.tcl]] {
        dict set cells [dict get [::solvind::sizes::load $path] cell] $path
    }
    set parts {}
    set done {}
    if {[dict exists $sizes instances]} {
        dict for {name instance} [dict get $sizes instances] {
            set cell [dict get $instance cell]
            if {$cell in $done} {
                continue
            }
            if {![dict exists $cells $cell]} {
                ::solvind::fail "$folder: instance $name is of cell $cell, which no sizes.tcl in a subfolder holds"
            }
            set subsizes [::solvind::sizes::load [dict get $cells $cell]]
            if {[dict get $subsizes ports] ne [dict get $instance ports]} {
                ::solvind::fail "$folder: instance $name gives $cell the ports [dict get $instance ports], its sizes have [dict get $subsizes ports]"
            }
            set subfolder [file dirname [dict get $cells $cell]]
            set subnetlist [file join $subfolder $cell.spice]
            ::solvind::write_file $subnetlist [::solvind::netlist::subckt $subsizes sizes.tcl]
            compare_schematic $subsizes $subfolder $subnetlist
            lappend parts [::solvind::read_file $subnetlist]
            lappend done $cell
        }
    }
    set parts [linsert $parts 0 [::solvind::netlist::subckt $sizes sizes.tcl]]
    set cell [dict get $sizes cell]
    set netlist [file join $folder $cell.spice]
    ::solvind::write_file $netlist [join $parts \n]

    compare_schematic $sizes $folder $netlist
    return $netlist
}

# The cell's schematic with its instanced cells' symbols beside it, netlisted by xschem against NETLIST,
# whose first subcircuit is the cell's.
proc ::solvind::lna::compare_schematic {sizes folder netlist} {
    set schematic [::solvind::schematic::write $sizes [file join $folder [dict get $sizes cell].sch] $folder]
    set scratch [file join $folder .views[pid]]
    try {
        ::solvind::schematic::compare $schematic $netlist [dict get $sizes kit] $scratch
    } finally {
        file delete -force $scratch
    }
}

# WELL DIODE
# The bench values that place AICELL's well diode on its instance in SIZES: the instance's netlist name,
# the nets on its P and IBIAS, and the well's subcircuit. The decks tie the well's VDD and VSS to the
# block's own, so the instance must sit on them.
proc ::solvind::lna::well_values {sizes aicell} {
    set cell [dict get $sizes cell]
    set found {}
    if {[dict exists $sizes instances]} {
        dict for {name instance} [dict get $sizes instances] {
            if {[dict get $instance cell] eq $aicell} {
                lappend found $name
            }
        }
    }
    if {[llength $found] != 1} {
        ::solvind::fail "$cell holds [llength $found] instances of $aicell, and its benches need exactly one for the well diode"
    }
    set name [lindex $found 0]
    set instance [dict get $sizes instances $name]
    set pins [dict create]
    foreach port [dict get $instance ports] net [dict get $instance pins] {
        dict set pins $port $net
    }
    foreach port {P VDD VSS IBIAS} {
        if {![dict exists $pins $port]} {
            ::solvind::fail "instance $name of $aicell in $cell has no port $port for the well diode"
        }
    }
    foreach port {VDD VSS} {
        if {[dict get $pins $port] ne $port} {
            ::solvind::fail "instance $name of $aicell in $cell has its $port on [dict get $pins $port], not on the block's $port"
        }
    }
    dict create AI_INSTANCE x$name AI_P_NET [dict get $pins P] AI_IBIAS_NET [dict get $pins IBIAS] AI_WELL ${aicell}_well
}

# COMMAND

proc ::solvind::lna::size {args} {
    variable templates
    set options [options $args]
    set spec [::solvind::spec::load [dict get $options -spec]]
    ::solvind::spec::against_limits $spec $::solvind::root
    set kit [dict get $spec kit]
    ::solvind::kit::root $kit
    if {![dict exists $templates $kit]} {
        ::solvind::fail "size lna has no template for kit $kit"
    }
    set template [dict get $templates $kit]
    set lut [dict get $options -lut]
    set cell [dict get $spec cell]
    set out [file normalize [dict get $options -out]]
    set command "solvind size lna $args"

    set stage [file join [file dirname $out] .[file tail $out].stage[pid]]
    file delete -force $stage
    file mkdir [file join $stage runs]
    try {
        set passives [dict create]
        foreach name [dict keys [dict get $template points]] {
            dict set passives $name [passives $kit [point $template $name $kit $lut] [file join $stage runs passives_$name]]
        }
        set design [design $spec $template $kit $lut $passives]

        # the active inductor for the peaking's L
        set ai [dict get $template ai]
        set aifolder [file join $stage ai]
        set high [bias_high [point $template typ $kit $lut] $template [dict get $spec tune]]
        dict set design ai bias_high $high
        set sized [::solvind::gyrator::size -topology wengkuo_replica -L [dict get $design ai l] -f [dict get $spec frequency] \
            -Qmin [dict get $ai qmin] -tol [dict get $ai tol] -idd [dict get $ai current] -kit $kit -lut $lut \
            -out $aifolder -name ${cell}_ai -bias_high [format %.3f $high]]
        l_window_low [expr {[dict get $sized simulated fast l_f_nh] * 1e-9}] [dict get $ai l_min]
        set aisizes [::solvind::sizes::load [file join $aifolder sizes.tcl]]

        # views
        set sizes [sizes $design $template $spec $passives $aisizes]
        ::solvind::write_file [file join $stage sizes.tcl] [sizes_text $sizes $command]
        views $stage
        ::solvind::write_file [file join $stage report.txt] [report $design $spec $passives [file join [file tail $out] ai]]

        # benches from the spec's band
        set values [dict create CELL $cell F [dict get $spec frequency] BAND_LOW [lindex [dict get $spec band] 0] \
            BAND_HIGH [lindex [dict get $spec band] 1] SWEEP_LOW [lindex [dict get $spec sweep] 0] \
            SWEEP_HIGH [lindex [dict get $spec sweep] 1] Z0 [dict get $spec z0] CLOAD [dict get $spec cload] \
            TUNE [lindex [dict get $spec tune] 1]]

        # two tones on the grid of their 10 MHz spacing, the first nearest the spec frequency
        set spacing 10e6
        set first [expr {round([dict get $spec frequency] / $spacing) * $spacing}]
        dict set values F1 $first
        dict set values F2 [expr {$first + $spacing}]
        dict set values TUNE_LOW [lindex [dict get $spec tune] 0]
        dict set values TUNE_HIGH [lindex [dict get $spec tune] end]
        dict set values AI_CELL ${cell}_ai
        dict set values IBIAS [dict get $aisizes currents ibias]
        set values [dict merge $values [well_values $sizes ${cell}_ai]]

        foreach bench {op sp noise iip3 tune wake ai} {
            set template_path [file join $::solvind::root benches lna_$bench.sp]
            set needed [::solvind::decks::placeholders [::solvind::read_file $template_path]]
            ::solvind::decks::fill $template_path [dict filter $values script {name value} {expr {$name in $needed}}] \
                [file join $stage benches $bench.sp]
        }

        file delete -force $out [file join $stage runs]
        ::solvind::place $stage $out
    } finally {
        file delete -force $stage
    }
    puts [::solvind::read_file [file join $out report.txt]]
    return $out
}

# L WINDOW
# POINTS are pairs of a swept L and pass or fail, in any order. Gives low and high, the least and
# greatest passing L, and below and above, the failing L just outside them, each empty where the
# passing run reaches the end of the sweep. Passing points that are not one run are refused,
# because an L between them fails and the window would hide it.
proc ::solvind::lna::l_window {points} {
    if {[catch {llength $points} count]} {
        ::solvind::fail "the L window's points are not a list: '$points'"
    }
    if {$count == 0} {
        ::solvind::fail "the L window has no swept points"
    }
    set verdicts [dict create]
    foreach point $points {
        if {[catch {llength $point} size] || $size != 2} {
            ::solvind::fail "an L window point must be an L and pass or fail, not '$point'"
        }
        lassign $point value verdict
        if {![::solvind::bench::number $value] || $value <= 0} {
            ::solvind::fail "L '$value' of the L window is not a positive number"
        }
        if {$verdict ni {pass fail}} {
            ::solvind::fail "L $value: '$verdict' is neither pass nor fail"
        }
        set key [expr {double($value)}]
        if {[dict exists $verdicts $key]} {
            ::solvind::fail "L $value is given twice in the L window"
        }
        dict set verdicts $key [list $value $verdict]
    }

    set sorted [lmap key [lsort -real [dict keys $verdicts]] {dict get $verdicts $key}]
    set passing [lsearch -all -index 1 -exact $sorted pass]
    if {[llength $passing] == 0} {
        ::solvind::fail "no swept L passes, from [lindex $sorted 0 0] to [lindex $sorted end 0]: there is no window"
    }
    set first [lindex $passing 0]
    set last [lindex $passing end]
    if {$last - $first + 1 != [llength $passing]} {
        set gaps [lsearch -all -inline -index 1 -exact [lrange $sorted $first $last] fail]
        ::solvind::fail "the passing L are not one run: [join [lmap gap $gaps {lindex $gap 0}] {, }] fail between\
            [lindex $sorted $first 0] and [lindex $sorted $last 0]"
    }
    return [dict create low [lindex $sorted $first 0] high [lindex $sorted $last 0] \
        below [expr {$first > 0 ? [lindex $sorted $first-1 0] : ""}] \
        above [expr {$last < [llength $sorted] - 1 ? [lindex $sorted $last+1 0] : ""}]]
}
