namespace eval ::solvind::gyrator {
    variable topologies {basic wengkuo wengkuo_replica}
}
namespace eval ::solvind::gyrator::basic {}
namespace eval ::solvind::gyrator::wengkuo {}
namespace eval ::solvind::gyrator::wengkuo_replica {}

# CLOSED FORMS
# Basic: M1 converts the port voltage into a current that charges X, and M2 follows X back into the port.

proc ::solvind::gyrator::basic::inductance {c1 gm1 gm2} {
    return [expr {$c1 / ($gm1 * $gm2)}]
}

proc ::solvind::gyrator::basic::series_resistance {go1 gm1 gm2} {
    return [expr {$go1 / ($gm1 * $gm2)}]
}

proc ::solvind::gyrator::basic::parallel_resistance {gm2} {
    return [expr {1.0 / $gm2}]
}

proc ::solvind::gyrator::basic::parallel_capacitance {c2} {
    return $c2
}

proc ::solvind::gyrator::basic::self_resonance {gm1 gm2 c1 c2} {
    return [expr {sqrt($gm1 * $gm2 / ($c1 * $c2)) / (2 * acos(-1))}]
}

# Weng-Kuo: the cascode M3 divides the conductance at X by its own gain.

proc ::solvind::gyrator::wengkuo::inductance {c1 gm1 gm2} {
    return [::solvind::gyrator::basic::inductance $c1 $gm1 $gm2]
}

proc ::solvind::gyrator::wengkuo::series_resistance {go1 go3 gm1 gm2 gm3} {
    return [expr {$go1 * $go3 / ($gm1 * $gm2 * $gm3)}]
}

proc ::solvind::gyrator::wengkuo::parallel_resistance {gm2} {
    return [::solvind::gyrator::basic::parallel_resistance $gm2]
}

proc ::solvind::gyrator::wengkuo::parallel_capacitance {c2} {
    return $c2
}

proc ::solvind::gyrator::wengkuo::self_resonance {gm1 gm2 c1 c2} {
    return [::solvind::gyrator::basic::self_resonance $gm1 $gm2 $c1 $c2]
}

# The reference thesis prints Q with go2 in the denominator. w L / Rs from its own L and Rs gives go3.
proc ::solvind::gyrator::wengkuo::quality_thesis {f cgs2 gm3 go1 go2} {
    return [expr {2 * acos(-1) * $f * $cgs2 * $gm3 / ($go1 * $go2)}]
}

proc ::solvind::gyrator::wengkuo::quality_series {f cgs2 gm3 go1 go3} {
    return [expr {2 * acos(-1) * $f * $cgs2 * $gm3 / ($go1 * $go3)}]
}

# The replica-biased cell has Weng-Kuo's signal path, so its closed forms are the same.
foreach form {inductance series_resistance parallel_resistance parallel_capacitance self_resonance quality_thesis quality_series} {
    interp alias {} ::solvind::gyrator::wengkuo_replica::$form {} ::solvind::gyrator::wengkuo::$form
}

# Topologies with the cascode M3 and J3 into n.
proc ::solvind::gyrator::cascoded {topology} {
    return [expr {$topology in {wengkuo wengkuo_replica}}]
}

# FULL RLC EQUIVALENT
# Rs and L in series, in parallel with Rp and Cp. LOOP is the complex factor {re im} by which the
# current division at n and the level shifter scale gm1 gm2; {1 0} is the plain gyrator.

proc ::solvind::gyrator::admittance {f l rs rp cp {loop {1.0 0.0}}} {
    set w [expr {2 * acos(-1) * $f}]
    lassign $loop kr ki
    set zr $rs
    set zi [expr {$w * $l}]

    # 1 / ((Rs + jwL) / k)
    set nr [expr {$kr * $zr + $ki * $zi}]
    set ni [expr {$ki * $zr - $kr * $zi}]
    set denominator [expr {$zr * $zr + $zi * $zi}]
    set re [expr {$nr / $denominator + 1.0 / $rp}]
    set im [expr {$ni / $denominator + $w * $cp}]
    return [list $re $im]
}

# L and Q as the y11 bench reads them: L = -1 / (w Im Y), Q = -Im Y / Re Y.
proc ::solvind::gyrator::apparent {f admittance} {
    lassign $admittance re im
    if {$im == 0} {
        ::solvind::fail "the admittance at [format %g $f] Hz has no imaginary part"
    }
    set l [expr {-1.0 / (2 * acos(-1) * $f * $im)}]
    set q [expr {$re == 0 ? 1e30 : -$im / $re}]
    return [list $l $q]
}

proc ::solvind::gyrator::quality {f l rs rp cp {loop {1.0 0.0}}} {
    return [lindex [apparent $f [admittance $f $l $rs $rp $cp $loop]] 1]
}

# TEMPLATES
# The NMOS-input form with the diode level shifter (DR2). The shifter, the cascode bias stack, the
# mirror units and the decoupling capacitors were sized over the crossings of gyrator_wk4n and stay
# as drawn; the sizer picks the signal path. The feed point is the crossing where g sits lowest on
# gyrator_wk4n. The tables put g 19 mV to 23 mV above the schematic's operating point, so the
# floor is 45 mV for the 20 mV that the crossings hold (studies/shifter_feed.tcl). The signal
# currents are split by the fractions and M1 and M3 run at the densities given (uA/um); finger_width is the widest finger of each. The well
# estimate of M2 comes from gyrator_wk4n's well report: a finger pitch of 0.756 um and 0.174 um of
# well beyond the device.
namespace eval ::solvind::gyrator {
    variable templates {
        ihp-sg13g2 {
            unit_current 25e-6
            signal_length 0.13
            pmos_unit {w 1.4 l 0.3}
            nmos_unit {w 2 l 1}
            finger_width {m1 5.5 m3 4.0 m2 5.5}
            shifter {md {w 2.0 l 0.2 ng 2} rls {w 0.5 l 4.25 b 0} cls {w 18 l 18}}
            cascode_bias {mb3 {w 2.2 l 0.13 ng 1} mr {w 4 l 0.5 ng 1} mt {w 0.5 l 1.2 ng 1} cb3 {w 12 l 12} units 16}
            decoupling {cpb {w 12 l 12}}
            well {pitch 0.756 margin 0.174}
            fractions {wengkuo {j1 0.34 j2 0.16 j3 0.50} basic {j1 0.45 j2 0.55} wengkuo_replica {j1 0.34 j2 0.16 j3 0.50}}
            density {m1 25 m3 12.5}
            w2_range {10 200} w2_start 60
            points {
                typ {mos tt res typ cap typ dio tt temp 27 vdd 1.2}
                slow {mos ss res wcs cap wcs dio ss temp 85 vdd 1.14}
                fast {mos ff res bcs cap bcs dio ff temp -40 vdd 1.26}
                headroom {mos ss res typ cap typ dio ss temp -40 vdd 1.14}
                feed {mos fs res bcs cap bcs dio tt temp 85 vdd 1.26}
            }
            feed_floor 0.045
            variants {
                wengkuo_replica {
                    pmos_unit {w 2.8 l 0.3}
                    density {m1 25 m3 6.25}
                    md_widths {2.0 4.0 6.0 8.0 12.0}
                    replica {m1r_ratio 1.5 m3r {w 0.7 l 0.13 ng 1} source {w 1.4 l 0.3 units 16}}
                    points {j2 {mos sf res bcs cap bcs dio tt temp 85 vdd 1.14}}
                }
            }
        }
    }
}

# The kit's template with a topology's own choices over it. Its points are added to the kit's.
proc ::solvind::gyrator::template_for {template topology} {
    if {![dict exists $template variants $topology]} {
        return [dict remove $template variants]
    }
    set variant [dict get $template variants $topology]
    set merged [dict remove $template variants]
    dict for {key value} $variant {
        if {$key eq "points"} {
            dict set merged points [dict merge [dict get $merged points] $value]
        } else {
            dict set merged $key $value
        }
    }
    return $merged
}

# OPERATING POINT FROM THE TABLES
# A point is a dict: mos (tt, ss, ff), temp, vdd, plus the tables' folder and the kit.

proc ::solvind::gyrator::clamp {value low high} {
    return [expr {min($high, max($low, $value))}]
}

# One figure of a device per um of width. Bias beyond the table's edge is held at the edge, which
# only the shifter diode and the bias stack reach, and a length beyond the longest is scaled as 1/L
# from it.
proc ::solvind::gyrator::table {point type quantity vgs vds vsb length} {
    set grid [::solvind::lut::mos_grid [dict get $point lut] [dict get $point kit] $type mos_[dict get $point mos] [dict get $point temp]]
    set longest [lindex [dict get $grid lengths] end]
    set scale 1.0
    if {$length > $longest} {
        set scale [expr {$longest / $length}]
    }
    set axes [dict get $grid axes]
    set bias {}
    foreach axis $axes x [list $vsb $vds $vgs] {
        lassign $axis first step count
        lappend bias [clamp $x $first [expr {$first + $step * ($count - 1)}]]
    }
    lassign $bias vsb vds vgs
    return [expr {$scale * [::solvind::lut::mos_point $grid $quantity $vgs $vds $vsb $length]}]
}

# VGS (VSG for PMOS) that carries CURRENT in a device of WIDTH um. VDS of {} makes it a diode.
proc ::solvind::gyrator::gate_voltage {point type current width vds vsb length} {
    set low 0.0
    set high 1.3
    set density [expr {$current / $width}]
    set top [table $point $type id $high [expr {$vds eq {} ? $high : $vds}] $vsb $length]
    if {$top < $density} {
        ::solvind::fail "$type of [format %g $width] um at L [format %g $length] um cannot carry [format %.3g $current] A below 1.3 V at [dict get $point label]"
    }
    for {set step 0} {$step < 26} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set id [table $point $type id $middle [expr {$vds eq {} ? $middle : $vds}] $vsb $length]
        if {$id < $density} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Small-signal figures of one device at its bias, scaled to its width.
proc ::solvind::gyrator::device {point type width vgs vds vsb length} {
    set figures [dict create type $type w $width l $length vgs $vgs vds $vds vsb $vsb]
    foreach quantity {id gm gmb go cgs cgd cgg cdb csb} {
        dict set figures $quantity [expr {$width * [table $point $type $quantity $vgs $vds $vsb $length]}]
    }
    return $figures
}

# vr from mr and mt in parallel, vb3 a replica VGS of mb3 above it. The stack does not depend on
# the signal path, so it is kept for each point.
proc ::solvind::gyrator::cascode_bias {point stack current} {
    variable stacks
    set key [list $point $stack $current]
    if {[info exists stacks] && [dict exists $stacks $key]} {
        return [dict get $stacks $key]
    }
    set low 0.0
    set high 0.8
    for {set step 0} {$step < 26} {incr step} {
        set vr [expr {0.5 * ($low + $high)}]
        set vgsb [gate_voltage $point nmos $current [dict get $stack mb3 w] {} $vr [dict get $stack mb3 l]]
        set vb3 [expr {$vr + $vgsb}]
        set total [expr {[dict get $stack mr w] * [table $point nmos id $vr $vr 0 [dict get $stack mr l]] \
            + [dict get $stack mt w] * [table $point nmos id $vb3 $vr 0 [dict get $stack mt l]]}]
        if {$total < $current} {
            set low $vr
        } else {
            set high $vr
        }
    }
    set bias [dict create vr $vr vgsb $vgsb vb3 $vb3]
    dict set stacks $key $bias
    return $bias
}

# The replica stack of wengkuo_replica: M1d, a diode at M1's density, sets the gate of M1r, which is
# wider than M1d and so sits in triode at nr, and the diode M3r above it gives vb3. nr follows M1's
# saturation voltage and M3r's overdrive that of M3, so n moves with the current density as X does.
proc ::solvind::gyrator::replica_bias {point design current} {
    variable replicas
    set length [dict get $design template signal_length]
    set key [list $point [dict get $design w1d] [dict get $design w1r] [dict get $design w3r] $current]
    if {[info exists replicas] && [dict exists $replicas $key]} {
        return [dict get $replicas $key]
    }
    set pd [gate_voltage $point nmos $current [dict get $design w1d] {} 0 $length]
    set density [expr {$current / [dict get $design w1r]}]
    set low 0.0
    set high $pd
    if {[table $point nmos id $pd $pd 0 $length] < $density} {
        ::solvind::fail "the replica's M1r of [format %g [dict get $design w1r]] um does not reach triode at [dict get $point label]"
    }
    for {set step 0} {$step < 26} {incr step} {
        set nr [expr {0.5 * ($low + $high)}]
        if {[table $point nmos id $pd $nr 0 $length] < $density} {
            set low $nr
        } else {
            set high $nr
        }
    }
    set vgs3r [gate_voltage $point nmos $current [dict get $design w3r] {} $nr [dict get $design template replica m3r l]]
    set bias [dict create pd $pd nr $nr vgs3r $vgs3r vb3 [expr {$nr + $vgs3r}]]
    dict set replicas $key $bias
    return $bias
}

# Node voltages and device biases of a design at a point. The mirror outputs carry their units'
# current at their own drain voltage, read from the tables, so J2 falls as X rises.
proc ::solvind::gyrator::operating_point {design point} {
    set template [dict get $design template]
    set topology [dict get $design topology]
    set vdd [dict get $point vdd]
    set unit [dict get $template unit_current]
    if {[dict exists $point bias]} {
        set unit [expr {$unit * [dict get $point bias]}]
    }
    set length [dict get $template signal_length]
    set pw [dict get $template pmos_unit w]
    set pl [dict get $template pmos_unit l]
    set md [dict get $template shifter md]
    set resistance [dict get $point rls]

    # mirror gate from the reference diode
    set vsgp [gate_voltage $point pmos $unit $pw {} 0 $pl]

    # cascode bias stack
    set n 0.0
    set vb3 0.0
    if {$topology eq "wengkuo"} {
        set stack [dict get $template cascode_bias]
        set bias [cascode_bias $point $stack $unit]
        set n [dict get $bias vr]
        set vb3 [dict get $bias vb3]
    } elseif {$topology eq "wengkuo_replica"} {
        set bias [replica_bias $point $design $unit]
        set n [dict get $bias nr]
        set vb3 [dict get $bias vb3]
    }

    # loop: currents, then the stack from the port down and back up through the shifter
    set x 0.65
    set p 0.6
    set id 5e-6
    for {set pass 0} {$pass < 6} {incr pass} {
        set j1 [expr {[dict get $design n1] * $pw * [table $point pmos id $vsgp [expr {$vdd - $p}] 0 $pl]}]
        set j2 [expr {[dict get $design n2] * $pw * [table $point pmos id $vsgp [expr {$vdd - $x}] 0 $pl]}]
        set j3 0.0
        if {[cascoded $topology]} {
            set j3 [expr {[dict get $design n3] * $pw * [table $point pmos id $vsgp [expr {$vdd - $n}] 0 $pl]}]
        }
        set i3 [expr {$j2 - $id}]
        set i1 [expr {$i3 + $j3}]
        if {[cascoded $topology]} {
            for {set inner 0} {$inner < 3} {incr inner} {
                set n [expr {$vb3 - [gate_voltage $point nmos $i3 [dict get $design w3] [expr {$x - $n}] $n $length]}]
            }
            set p [gate_voltage $point nmos $i1 [dict get $design w1] $n 0 $length]
        } else {
            set p [gate_voltage $point nmos $i1 [dict get $design w1] $x 0 $length]
        }
        set g [expr {$p - [gate_voltage $point pmos $j1 [dict get $design w2] $p 0 $length]}]
        set id [expr {max($g, 0.0) / $resistance}]
        set x [expr {$g + [gate_voltage $point pmos [expr {max($id, 1e-9)}] [dict get $md w] {} [expr {$vdd - $x}] [dict get $md l]]}]
    }

    # the shifter needs a few tens of millivolts across rls to stay biased
    set floor [dict get $template feed_floor]
    if {$g < $floor} {
        ::solvind::fail "M2 holds g at [format %.0f [expr {1000 * $g}]] mV at [dict get $point label], under the [format %.0f [expr {1000 * $floor}]] mV that feeds the level shifter"
    }

    # devices at their bias
    set devices [dict create]
    set drain1 [expr {[cascoded $topology] ? $n : $x}]
    dict set devices m1 [device $point nmos [dict get $design w1] $p $drain1 0 $length]
    dict set devices m2 [device $point pmos [dict get $design w2] [expr {$p - $g}] $p 0 $length]
    dict set devices md [device $point pmos [dict get $md w] [expr {$x - $g}] [expr {$x - $g}] [expr {$vdd - $x}] [dict get $md l]]
    dict set devices j1 [device $point pmos [expr {[dict get $design n1] * $pw}] $vsgp [expr {$vdd - $p}] 0 $pl]
    dict set devices j2 [device $point pmos [expr {[dict get $design n2] * $pw}] $vsgp [expr {$vdd - $x}] 0 $pl]
    dict set devices mp0 [device $point pmos [expr {[dict get $design n0] * $pw}] $vsgp $vsgp 0 $pl]
    if {$topology eq "wengkuo_replica"} {
        set nr [dict get $bias nr]
        set pd [dict get $bias pd]
        set vgs3r [dict get $bias vgs3r]
        dict set devices m1d [device $point nmos [dict get $design w1d] $pd $pd 0 $length]
        dict set devices m1r [device $point nmos [dict get $design w1r] $pd $nr 0 $length]
        dict set devices m3r [device $point nmos [dict get $design w3r] $vgs3r $vgs3r $nr [dict get $template replica m3r l]]
    }
    if {$topology eq "wengkuo"} {
        set vr [dict get $bias vr]
        dict set devices mb3 [device $point nmos [dict get $stack mb3 w] [dict get $bias vgsb] [dict get $bias vgsb] $vr [dict get $stack mb3 l]]
        dict set devices mr [device $point nmos [dict get $stack mr w] $vr $vr 0 [dict get $stack mr l]]
        dict set devices mt [device $point nmos [dict get $stack mt w] $vb3 $vr 0 [dict get $stack mt l]]
    }
    if {[cascoded $topology]} {
        dict set devices m3 [device $point nmos [dict get $design w3] [expr {$vb3 - $n}] [expr {$x - $n}] $n $length]
        dict set devices j3 [device $point pmos [expr {[dict get $design n3] * $pw}] $vsgp [expr {$vdd - $n}] 0 $pl]
    }

    # J2's saturation voltage as 2 ID / gm, the strong-inversion figure
    set source [dict get $devices j2]
    set vdsat [expr {2.0 * [dict get $source id] / [dict get $source gm]}]
    return [dict create p $p x $x n $n g $g vb3 $vb3 vsgp $vsgp id_shift $id \
        i_j1 $j1 i_j2 $j2 i_j3 $j3 vdsat_j2 $vdsat j2_margin [expr {$vdd - $x - $vdsat}] devices $devices]
}

# LUMPED EQUIVALENT
# C1 is all of X, with M2's gate seen through the shifter capacitor cls, and C2 all of the port
# with M2's well. The cascode passes (gm3 + gmb3 + go3) / (that + gn + jw Cn) of M1's current to X,
# and the shifter passes t = cls / (cls + Cg) of X to M2's gate, Cg including Cgs2. Cgs2 also
# couples the port into g, by s = Cgs2 / (cls + Cg), and through cls into X.
proc ::solvind::gyrator::lumped {design point op} {
    set topology [dict get $design topology]
    set devices [dict get $op devices]
    foreach name [dict keys $devices] {
        set $name [dict get $devices $name]
    }
    set cls [dict get $point cls]
    set conductance [expr {1.0 / [dict get $point rls]}]

    # follower gate g
    set cgs2 [dict get $m2 cgs]
    set cg [expr {$cgs2 + [dict get $m2 cgd] + [dict get $md cdb]}]
    set shift [expr {$cls / ($cls + $cg)}]
    set coupling [expr {$cgs2 / ($cls + $cg)}]

    # node X, and n for Weng-Kuo
    set cx [expr {[dict get $j2 cgd] + [dict get $j2 cdb] + [dict get $md csb]}]
    if {[cascoded $topology]} {
        set cx [expr {$cx + [dict get $m3 cgd] + [dict get $m3 cdb]}]
        set gn [expr {[dict get $m1 go] + [dict get $j3 go]}]
        set cn [expr {[dict get $m1 cdb] + [dict get $m3 cgs] + [dict get $m3 csb] + [dict get $j3 cdb] + [dict get $j3 cgd]}]
        set gain3 [expr {[dict get $m3 gm] + [dict get $m3 gmb] + [dict get $m3 go]}]
        set go_x [expr {[dict get $m3 go] * $gn / ($gain3 + $gn)}]
    } else {
        set cx [expr {$cx + [dict get $m1 cdb]}]
        set gn 0.0
        set cn 0.0
        set gain3 1.0
        set go_x [dict get $m1 go]
    }
    set c1 [expr {$cx + $cg * $shift}]
    set g1 [expr {[dict get $j2 go] + $go_x + $conductance * $shift * $shift}]
    set cpx [expr {$cls * $coupling}]
    set cgd1 [dict get $m1 cgd]
    set gx0 [expr {[dict get $j2 go] + $go_x}]

    # bias nodes: X moves pb through J2's Cgd and vb3 through M3's Cgd
    set cpb [expr {[dict get $point cpb] + [dict get $mp0 cgg] + [dict get $j1 cgg] + [dict get $j2 cgg]}]
    set gpb [expr {[dict get $mp0 gm] + [dict get $mp0 go]}]
    set cb3 0.0
    set gb3 1.0
    set gm3 0.0
    set cgd3 0.0
    if {$topology eq "wengkuo"} {
        set cpb [expr {$cpb + [dict get $j3 cgg]}]
        set cgd3 [dict get $m3 cgd]
        set gm3 [dict get $m3 gm]
        set gvr [expr {[dict get $mr gm] + [dict get $mr go] + [dict get $mt go]}]
        set gdiode [expr {[dict get $mb3 gm] + [dict get $mb3 go]}]
        set gb3 [expr {$gdiode * $gvr / ($gdiode + $gvr)}]
        set cb3 [expr {[dict get $point cb3] + [dict get $m3 cgs] + $cgd3 + [dict get $mb3 cgg] + [dict get $mt cgg]}]
    } elseif {$topology eq "wengkuo_replica"} {
        set cpb [expr {$cpb + [dict get $j3 cgg] + [dict get $j2 cgg] / [dict get $design n2]}]
        set cgd3 [dict get $m3 cgd]
        set gm3 [dict get $m3 gm]
        set gvr [dict get $m1r go]
        set gdiode [expr {[dict get $m3r gm] + [dict get $m3r gmb] + [dict get $m3r go]}]
        set gb3 [expr {$gdiode * $gvr / ($gdiode + $gvr)}]
        set cb3 [expr {[dict get $point cb3] + [dict get $m3 cgs] + $cgd3 + [dict get $m3r cgg]}]
    }
    set gmd [expr {[dict get $md gm] + [dict get $md go]}]

    # port
    set c2 [expr {[dict get $m1 cgs] + $cgd1 + [dict get $j1 cgd] + [dict get $j1 cdb] + [dict get $point well_cap]}]
    set gp [expr {[dict get $j1 go] + [dict get $m2 go]}]

    set division [expr {$gain3 / ($gain3 + $gn)}]
    set gm1 [expr {[dict get $m1 gm] * $division}]
    set gm2 [expr {[dict get $m2 gm] * $shift}]
    set lumped [dict create c1 $c1 c2 $c2 g1 $g1 gp $gp gm1 $gm1 gm2 $gm2 cn $cn gn $gn gain3 $gain3 \
        division $division shift $shift coupling $coupling cpx $cpx cgd1 $cgd1 cgs1 [dict get $m1 cgs] cgs2 $cgs2 \
        gm1_device [dict get $m1 gm] gm2_device [dict get $m2 gm] go1 [dict get $m1 go] go2 [dict get $m2 go] \
        cx $cx gx0 $gx0 gmd $gmd cls $cls grls $conductance cg0 [expr {$cg - $cgs2}] c2_port $c2 \
        cpb $cpb gpb $gpb gmj2 [dict get $j2 gm] cgdj2 [dict get $j2 cgd] cb3 $cb3 gb3 $gb3 gm3_device $gm3 cgd3 $cgd3 cgs3 [expr {[cascoded $topology] ? [dict get $m3 cgs] : 0.0}]]
    if {[cascoded $topology]} {
        dict set lumped gm3 [dict get $m3 gm]
        dict set lumped go3 [dict get $m3 go]
    }

    # closed forms with the full capacitances and effective transconductances
    set forms ::solvind::gyrator::$topology
    set gm2_port [expr {[dict get $m2 gm] * (1 - $coupling)}]
    dict set lumped l [${forms}::inductance $c1 $gm1 $gm2]
    dict set lumped rs [expr {$g1 / ($gm1 * $gm2)}]
    dict set lumped rp [expr {1.0 / (1.0 / [${forms}::parallel_resistance $gm2_port] + $gp)}]
    dict set lumped cp [${forms}::parallel_capacitance [expr {$c2 + $cgs2 * (1 - $coupling)}]]
    dict set lumped fsr [${forms}::self_resonance $gm1 $gm2 $c1 [dict get $lumped cp]]

    # textbook figures: Cgs2 and Cgs1 for C1 and C2, the devices' own gm and go
    set gm1d [dict get $m1 gm]
    set gm2d [dict get $m2 gm]
    dict set lumped c1_textbook $cgs2
    dict set lumped c2_textbook [dict get $m1 cgs]
    dict set lumped l_textbook [${forms}::inductance $cgs2 $gm1d $gm2d]
    dict set lumped fsr_textbook [${forms}::self_resonance $gm1d $gm2d $cgs2 [dict get $m1 cgs]]
    if {[cascoded $topology]} {
        dict set lumped rs_textbook [${forms}::series_resistance [dict get $m1 go] [dict get $m3 go] $gm1d $gm2d [dict get $m3 gm]]
    } else {
        dict set lumped rs_textbook [${forms}::series_resistance [dict get $m1 go] $gm1d $gm2d]
    }
    return $lumped
}

# COMPLEX ARITHMETIC ON {re im} PAIRS

proc ::solvind::gyrator::c+ {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc ::solvind::gyrator::c- {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc ::solvind::gyrator::c* {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::solvind::gyrator::c/ {a b} {
    lassign $a ar ai
    lassign $b br bi
    set magnitude [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $magnitude}] [expr {($ai * $br - $ar * $bi) / $magnitude}]]
}

# PORT ADMITTANCE
# Y = jw C2 + Gp + y2 (1 - s) + y2 t (y1 - yxg s) / YX, with y2 = gm2 + jw Cgs2 and the shifter
# (md's conductance and cls, yxg) between X and g. g is loaded by rls and Cg and coupled to the port
# by Cgs2, so vg = t vX + s vP. y1 is M1's current through the cascode division, less its Cgd.
proc ::solvind::gyrator::port_admittance {lumped f} {
    set w [expr {2 * acos(-1) * $f}]
    foreach name {c2_port gp gm2_device cgs2 gmd cls grls cg0 gx0 cx gm1_device cgd1 gain3 gn cn cpb gpb gmj2 cgdj2 cb3 gb3 gm3_device cgd3 cgs3} {
        set $name [dict get $lumped $name]
    }
    set y2 [list $gm2_device [expr {$w * $cgs2}]]
    set yxg [list $gmd [expr {$w * $cls}]]
    set denominator [c+ $yxg [list $grls [expr {$w * ($cg0 + $cgs2)}]]]
    set t [c/ $yxg $denominator]
    set s [c/ [list 0 [expr {$w * $cgs2}]] $denominator]
    set gain [list $gain3 0]
    if {$cb3 > 0} {
        set gain [c- $gain [c/ [list 0 [expr {$w * $cgs3 * $gm3_device}]] [list $gb3 [expr {$w * $cb3}]]]]
    }
    set division [c/ $gain [c+ $gain [list $gn [expr {$w * $cn}]]]]
    set y1 [c* $division [list $gm1_device [expr {-$w * $cgd1}]]]
    set yx [c+ [list $gx0 [expr {$w * $cx}]] [c* $yxg [c- {1 0} $t]]]
    set yx [c+ $yx [c/ [list 0 [expr {$w * $cgdj2 * $gmj2}]] [list $gpb [expr {$w * $cpb}]]]]
    if {$cb3 > 0} {
        set yx [c+ $yx [c/ [list 0 [expr {$w * $cgd3 * $gm3_device}]] [list $gb3 [expr {$w * $cb3}]]]]
    }

    set y [list $gp [expr {$w * $c2_port}]]
    set y [c+ $y [c* $y2 [c- {1 0} $s]]]
    set y [c+ $y [c/ [c* [c* $y2 $t] [c- $y1 [c* $yxg $s]]] $yx]]
    return $y
}

proc ::solvind::gyrator::predict {lumped f} {
    return [apparent $f [port_admittance $lumped $f]]
}

# PASSIVES
# rls, the MIM capacitors and M2's well diode change with the resistor, capacitor and diode corners
# and with temperature, so one short ngspice run measures them at each point.
proc ::solvind::gyrator::passives_deck {kit template point} {
    set shifter [dict get $template shifter]
    set lines [list "solvind size gyrator: passives at [dict get $point label]"]
    lappend lines {*}[::solvind::kit::model_lines $kit [dict create res [dict get $point res] cap [dict get $point cap] dio [dict get $point dio]]]
    lappend lines ".temp [dict get $point temp]"
    set rls [dict get $shifter rls]
    lappend lines "vr r 0 dc 0.1"
    lappend lines "xrls r 0 0 rhigh w=[dict get $rls w]u l=[dict get $rls l]u b=[dict get $rls b]"
    set index 0
    foreach {name geometry} [list cls [dict get $shifter cls] cpb [dict get $template decoupling cpb] cb3 [dict get $template cascode_bias cb3]] {
        lappend lines "v$name $name 0 dc 0 ac 1"
        lappend lines "x$name $name 0 cap_cmim w=[dict get $geometry w]u l=[dict get $geometry l]u"
    }
    # two wells of one area and different perimeters, reverse biased as M2's well sits
    lappend lines "vwa wa 0 dc 0.6 ac 1" "xwa wa 0 ddnwpsub w=10u l=10u"
    lappend lines "vwb wb 0 dc 0.6 ac 1" "xwb wb 0 ddnwpsub w=20u l=5u"
    lappend lines ".control" "op" "let rls_ohm = 0.1 / (-vr#branch)" "print rls_ohm" "ac lin 1 1g 1g"
    foreach name {cls cpb cb3 wa wb} {
        lappend lines "let ${name}_f = real(imag(-v${name}#branch) / (2 * pi * 1e9))" "print ${name}_f"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc ::solvind::gyrator::passives {kit template point folder} {
    set figures [::solvind::bench::measure $kit [passives_deck $kit $template $point] $folder \
        {rls_ohm cls_f cpb_f cb3_f wa_f wb_f} "the passives at [dict get $point label]"]

    # well: 100 um2 in both, perimeters 40 um and 50 um
    set perimeter [expr {([dict get $figures wb_f] - [dict get $figures wa_f]) / 10.0}]
    set area [expr {([dict get $figures wa_f] - 40 * $perimeter) / 100.0}]
    return [dict create rls [dict get $figures rls_ohm] cls [dict get $figures cls_f] cpb [dict get $figures cpb_f] \
        cb3 [dict get $figures cb3_f] well_area $area well_perimeter $perimeter]
}

# M2's well, from its fingers as the layout draws them.
proc ::solvind::gyrator::well {template w2 ng2} {
    set pitch [dict get $template well pitch]
    set margin [dict get $template well margin]
    set x [expr {$ng2 * $pitch + 2 * $margin}]
    set y [expr {double($w2) / $ng2 + 2 * $margin}]
    return [dict create w $x l $y area [expr {$x * $y}] perimeter [expr {2 * ($x + $y)}]]
}

proc ::solvind::gyrator::well_cap {point template w2 ng2} {
    set well [well $template $w2 $ng2]
    return [expr {[dict get $point well_area] * [dict get $well area] + [dict get $point well_perimeter] * [dict get $well perimeter]}]
}

# DESIGN FROM UNITS AND WIDTHS

# An even finger count with no finger wider than WIDEST, and a width whose fingers sit on 10 nm.
proc ::solvind::gyrator::fingers {width widest} {
    set width [expr {double($width)}]
    set count [expr {max(2, int(ceil($width / $widest - 1e-9)))}]
    if {$count % 2} {
        incr count
    }
    set finger [expr {round($width / $count * 100) / 100.0}]
    return [list [expr {round($count * $finger * 100) / 100.0}] $count]
}

proc ::solvind::gyrator::design {topology template units w2} {
    set unit [dict get $template unit_current]
    set fractions [dict get $template fractions $topology]
    set n2 [expr {max(1, int(round([dict get $fractions j2] * $units)))}]
    set n3 0
    if {[cascoded $topology]} {
        set n3 [expr {max(1, int(round([dict get $fractions j3] * $units)))}]
    }
    set n1 [expr {$units - $n2 - $n3}]
    if {$n1 < 1} {
        ::solvind::fail "$units units are too few to split between J1, J2 and J3"
    }
    set widest [dict get $template finger_width]
    lassign [fingers [expr {($n2 + $n3) * $unit * 1e6 / [dict get $template density m1]}] [dict get $widest m1]] w1 ng1
    lassign [fingers $w2 [dict get $widest m2]] w2 ng2
    set design [dict create topology $topology template $template units $units \
        n0 [expr {[cascoded $topology] ? 3 : 2}] n1 $n1 n2 $n2 n3 $n3 w1 $w1 ng1 $ng1 w2 $w2 ng2 $ng2]
    if {[cascoded $topology]} {
        lassign [fingers [expr {$n2 * $unit * 1e6 / [dict get $template density m3]}] [dict get $widest m3]] w3 ng3
        dict set design w3 $w3
        dict set design ng3 $ng3
    }

    # replica stack: M1d carries one unit at M1's density
    if {$topology eq "wengkuo_replica"} {
        set replica [dict get $template replica]
        set w1d [expr {max(0.15, round($w1 / ($n2 + $n3) * 100) / 100.0)}]
        dict set design w1d $w1d
        dict set design w1r [expr {round($w1d * [dict get $replica m1r_ratio] * 100) / 100.0}]
        dict set design w3r [dict get $replica m3r w]
    }
    return $design
}

# Current from VDD: the mirror outputs at their drains, the reference, and the vb3 feed.
proc ::solvind::gyrator::supply {design op} {
    set unit [dict get $design template unit_current]
    set overhead [expr {(1 + [dict get $design n0]) * $unit}]
    if {[dict get $design topology] eq "wengkuo"} {
        set overhead [expr {$overhead + 2 * $unit}]
    } elseif {[dict get $design topology] eq "wengkuo_replica"} {
        set overhead [expr {$overhead + 3 * $unit}]
    }
    return [expr {[dict get $op i_j1] + [dict get $op i_j2] + [dict get $op i_j3] + $overhead}]
}

# Figures of a design at one point: the operating point, the lumped equivalent, L and Q at F.
proc ::solvind::gyrator::evaluate {design point f} {
    dict set point well_cap [well_cap $point [dict get $design template] [dict get $design w2] [dict get $design ng2]]
    set op [operating_point $design $point]
    set lumped [lumped $design $point $op]
    lassign [predict $lumped $f] l q
    return [dict create op $op lumped $lumped l $l q $q fsr [dict get $lumped fsr] idd [supply $design $op] \
        j2_margin [dict get $op j2_margin]]
}

# SOLVER
# The signal path spends the supply budget at the fast corner, less a margin. For each unit count,
# from the most down, M2's width centres L at F between the slow and fast corners on the window's
# geometric centre, L sqrt(1 - tol^2), or sits at the end of its range nearest that centre. Of the
# designs whose slow and fast L lie inside the window and that meet Qmin and the X headroom, the one
# centred nearest is taken. SCALE carries the ratio of simulated to predicted L once the bench has run.

proc ::solvind::gyrator::centre_spread {design points f} {
    operating_point $design [dict get $points feed]
    set slow [evaluate $design [dict get $points slow] $f]
    set fast [evaluate $design [dict get $points fast] $f]
    if {[dict get $slow l] <= 0 || [dict get $fast l] <= 0} {
        ::solvind::fail "the port is not inductive at [format %g $f] Hz"
    }
    return [expr {sqrt([dict get $slow l] * [dict get $fast l])}]
}

# M2's width for a unit count, with a verdict: ok when it centres L, high when even the narrowest
# width that biases the shifter centres above, low when the widest centres below, none when no
# width biases the shifter. L rises with M2's width, because Cgs2 grows faster than gm2.
proc ::solvind::gyrator::centre_w2 {topology template units points f centre} {
    lassign [dict get $template w2_range] low high
    if {[catch {centre_spread [design $topology $template $units $high] $points $f} at_high]} {
        return [list none $high]
    }
    if {$at_high < $centre} {
        return [list low $high]
    }

    # a narrow M2 pulls g below ground, where the shifter has no bias
    if {[catch {centre_spread [design $topology $template $units $low] $points $f} at_low]} {
        set biased $high
        for {set step 0} {$step < 12} {incr step} {
            set middle [expr {0.5 * ($low + $biased)}]
            if {[catch {centre_spread [design $topology $template $units $middle] $points $f} spread]} {
                set low $middle
            } else {
                set biased $middle
                set at_low $spread
            }
        }
        set low $biased
        if {$low == $high} {
            return [list high $high]
        }
    }
    if {$at_low > $centre} {
        return [list high $low]
    }

    for {set step 0} {$step < 18} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[catch {centre_spread [design $topology $template $units $middle] $points $f} spread]} {
            return [list none $middle]
        }
        if {$spread < $centre} {
            set low $middle
        } else {
            set high $middle
        }
    }

    # Widths round to whole fingers of 10 nm, so the two ends of the bracket are the two widths
    # either side of the centre, and the nearer one is taken whatever bracket the search began with.
    set pair {}
    foreach width [list $low $high] {
        set trial [design $topology $template $units $width]
        if {![catch {centre_spread $trial $points $f} spread]} {
            lappend pair [list [expr {abs(log($spread / $centre))}] [dict get $trial w2]]
        }
    }
    if {$pair eq ""} {
        return [list none $high]
    }
    return [list ok [lindex [lsort -real -index 0 [lsort -real -index 1 $pair]] 0 1]]
}

# The ratio of simulated to predicted L at a corner. SCALE is one number for both corners, or a
# dict of them by corner.
proc ::solvind::gyrator::factor {scale corner} {
    if {[llength $scale] == 1} {
        return $scale
    }
    if {$corner eq "centre"} {
        return [expr {sqrt([dict get $scale slow] * [dict get $scale fast])}]
    }
    return [dict get $scale $corner]
}

# The L window at F as {low centre high}, in H.
proc ::solvind::gyrator::window {target tol} {
    return [list [expr {$target * (1 - $tol)}] [expr {$target * sqrt(1 - $tol * $tol)}] [expr {$target * (1 + $tol)}]]
}

# Slow L over the window's top and fast L under its bottom, as text. Either L may be "" when not known.
proc ::solvind::gyrator::outside_window {window slow fast} {
    lassign $window bottom centre top
    set found {}
    if {$slow ne "" && $slow > $top} {
        lappend found [format "slow L %.3g nH above the window's top of %.3g nH" [expr {$slow * 1e9}] [expr {$top * 1e9}]]
    }
    if {$fast ne "" && $fast < $bottom} {
        lappend found [format "fast L %.3g nH under the window's bottom of %.3g nH" [expr {$fast * 1e9}] [expr {$bottom * 1e9}]]
    }
    return $found
}

# Every limit a candidate misses, as text; an empty list when it meets them all. Its L figures are
# predictions, which SCALE turns into the bench's corner by corner, because the tables give a
# narrower spread than the bench.
proc ::solvind::gyrator::shortfalls {candidate window qmin scale} {
    set found {}
    if {[dict exists $candidate trouble]} {
        lappend found [dict get $candidate trouble]
    }
    set figures [dict get $candidate figures]
    set corners {}
    foreach corner {slow fast} {
        lappend corners [expr {[dict exists $figures $corner] ? [dict get $figures $corner l] * [factor $scale $corner] : ""}]
    }
    lappend found {*}[outside_window $window {*}$corners]
    foreach name {typ slow fast} {
        if {[dict exists $figures $name] && [dict get $figures $name q] < $qmin} {
            lappend found [format "Q %.2f at %s under Qmin %g" [dict get $figures $name q] $name $qmin]
        }
    }
    if {[dict exists $candidate headroom]} {
        set margin [dict get $candidate headroom j2_margin]
        if {$margin < 0.05} {
            set where [expr {[dict exists $candidate headroom_at] ? [dict get $candidate headroom_at] : "the headroom point"}]
            lappend found [format "X only %.0f mV above J2's saturation voltage at %s, under 50 mV" [expr {1000 * $margin}] $where]
        }
    }
    if {[dict exists $candidate j2]} {
        set margin [dict get $candidate j2 j2_margin]
        if {$margin < 0.05} {
            lappend found [format "X only %.0f mV above J2's saturation voltage at %s, under 50 mV" [expr {1000 * $margin}] [dict get $candidate j2_at]]
        }
    }
    return $found
}

# Distance of a candidate's centre from the window's centre, as a ratio.
proc ::solvind::gyrator::distance {candidate window scale} {
    set centre [dict get $candidate centre]
    if {![string is double -strict $centre] || $centre <= 0} {
        ::solvind::fail "a candidate's centre must be an inductance above zero, not '$centre'"
    }
    set centre [expr {$centre * [factor $scale centre]}]
    return [expr {abs(log($centre / [lindex $window 1]))}]
}

# The candidate nearest the window's centre, among those given that meet every limit when FEASIBLE
# is 1, or among all of them otherwise. Ties go to more units, then to the narrower M2, so the
# order of CANDIDATES never matters. "" when there is none.
proc ::solvind::gyrator::nearest {candidates window qmin scale {feasible 1}} {
    set best ""
    foreach candidate $candidates {
        if {![dict exists $candidate centre]} {
            continue
        }
        if {$feasible && [llength [shortfalls $candidate $window $qmin $scale]] > 0} {
            continue
        }
        set key [list [distance $candidate $window $scale] [expr {-[dict get $candidate units]}] [dict get $candidate w2]]
        if {$best eq "" || [compare $key $best_key] < 0} {
            set best $candidate
            set best_key $key
        }
    }
    return $best
}

# Orders two keys of numbers element by element.
proc ::solvind::gyrator::compare {first second} {
    foreach a $first b $second {
        if {$a < $b} {
            return -1
        }
        if {$a > $b} {
            return 1
        }
    }
    return 0
}

# A point as text, with its bias when it has one.
proc ::solvind::gyrator::point_text {point} {
    set text "[dict get $point mos], [dict get $point res] passives, [format %g [dict get $point temp]] C, [format %g [dict get $point vdd]] V"
    if {[dict exists $point bias]} {
        append text [format " with the bias at %g times" [dict get $point bias]]
    }
    return $text
}

# One unit count at its M2 width, with its figures at every point.
proc ::solvind::gyrator::candidate {topology template units points f centre} {
    lassign [centre_w2 $topology $template $units $points $f $centre] verdict w2
    set candidate [dict create units $units w2 $w2 verdict $verdict figures {}]
    if {$verdict eq "none"} {
        dict set candidate trouble "no width of M2 biases the shifter"
        return $candidate
    }
    set design [design $topology $template $units $w2]
    dict set candidate design $design
    set point [dict get $points headroom]
    dict set candidate headroom_at "[dict get $point mos], [dict get $point temp] C, [dict get $point vdd] V"
    set names {slow fast typ headroom feed}
    if {[dict exists $points j2]} {
        dict set candidate j2_at [point_text [dict get $points j2]]
        lappend names j2
    }
    foreach name $names {
        if {[catch {evaluate $design [dict get $points $name] $f} result caught]} {
            if {[dict get $caught -errorcode] ne "SOLVIND"} {
                return -options $caught $result
            }
            dict set candidate trouble $result
            break
        }
        if {$name in {headroom feed j2}} {
            dict set candidate $name $result
        } else {
            dict set candidate figures $name $result
        }
    }
    set figures [dict get $candidate figures]
    if {[dict exists $figures slow] && [dict exists $figures fast]} {
        dict set candidate centre [expr {sqrt([dict get $figures slow l] * [dict get $figures fast l])}]
    }
    return $candidate
}

# With md_widths in the template, the narrowest md whose design holds J2 at the j2 point is taken:
# a wider md runs at a lower density, so X sits lower. A refusal names the widest tried.
proc ::solvind::gyrator::solve {topology target f qmin options} {
    set template [dict get $options template]
    if {![dict exists $template md_widths]} {
        return [solve_shifter $topology $target $f $qmin $options]
    }
    set widths [dict get $template md_widths]
    if {[dict exists $options md_from]} {
        set widths [lrange $widths [lsearch -exact -real $widths [dict get $options md_from]] end]
    }
    foreach width $widths {
        dict set options template shifter md w $width
        if {![catch {solve_shifter $topology $target $f $qmin $options} design caught]} {
            return $design
        }
        if {[dict get $caught -errorcode] ne "SOLVIND"} {
            return -options $caught $design
        }
    }
    ::solvind::fail "$design, with md at $width um, the widest of [join $widths {, }] um"
}

proc ::solvind::gyrator::solve_shifter {topology target f qmin options} {
    set template [dict get $options template]
    set points [dict get $options points]
    set scale [dict get $options scale]
    set window [window $target [dict get $options tol]]
    set centre [expr {[lindex $window 1] / [factor $scale centre]}]
    set budget [expr {[dict get $options idd] * (1 - [dict get $options margin])}]

    # The most units the budget allows at the fast corner. M2 is not sized yet, so the shifter's
    # floor is lifted here and only the supply decides.
    set trial_template [dict replace $template feed_floor -1.0]
    set units 4
    while {$units < 400} {
        set trial [design $topology $trial_template [expr {$units + 1}] [dict get $template w2_start]]
        if {[catch {operating_point $trial [dict get $points fast]} op] || [supply $trial $op] > $budget} {
            break
        }
        incr units
    }
    set trial [design $topology $trial_template $units [dict get $template w2_start]]
    if {[catch {operating_point $trial [dict get $points fast]} op] || [supply $trial $op] > $budget} {
        ::solvind::fail "a supply budget of [format %.3g [dict get $options idd]] A cannot carry the $topology signal path at the fast corner"
    }

    # Fewer units only raise L, so the scan stops at the first centred design that meets every
    # limit, and once M2 at its narrowest centres above the window's centre with a design already
    # found or with slow L above the window.
    set candidates {}
    for {} {$units >= 3} {incr units -1} {
        set candidate [candidate $topology $template $units $points $f $centre]
        lappend candidates $candidate
        set verdict [dict get $candidate verdict]
        set feasible [expr {[llength [shortfalls $candidate $window $qmin $scale]] == 0}]
        if {$feasible && $verdict eq "ok"} {
            break
        }
        if {$verdict eq "high"} {
            set figures [dict get $candidate figures]
            set above [expr {[dict exists $figures slow] && [dict get $figures slow l] * [factor $scale slow] > [lindex $window 2]}]
            if {$above || [nearest $candidates $window $qmin $scale] ne ""} {
                break
            }
        }
    }

    set chosen [nearest $candidates $window $qmin $scale]
    if {$chosen ne ""} {
        set design [dict get $chosen design]
        set headroom [dict get $chosen headroom]
        dict set design figures [dict get $chosen figures]
        dict set design headroom [dict get $headroom j2_margin]
        dict set design x_headroom [dict get $headroom op x]
        dict set design feed [dict get $chosen feed op g]
        if {[dict exists $chosen j2]} {
            dict set design j2_point [dict get $chosen j2 j2_margin]
            dict set design x_j2 [dict get $chosen j2 op x]
        }
        return $design
    }
    set requested [expr {[dict exists $options requested] ? [dict get $options requested] : [dict get $options idd]}]
    ::solvind::fail [refusal $topology $target $f $qmin $window $scale $candidates $requested [dict get $points feed]]
}

# Why no design was taken: the window, and the design centred nearest with what stopped it.
proc ::solvind::gyrator::refusal {topology target f qmin window scale candidates idd feed} {
    lassign $window bottom middle top
    set head [format "no %s design puts L at %g Hz inside the window of %.3g nH to %.3g nH for %.3g H with Qmin %g at a supply budget of %.3g A" \
        $topology $f [expr {$bottom * 1e9}] [expr {$top * 1e9}] $target $qmin $idd]
    set closest [nearest $candidates $window $qmin $scale 0]
    if {$closest eq ""} {
        set reasons [lsort -unique [lmap candidate $candidates {shortfalls $candidate $window $qmin $scale}]]
        return "$head: no unit count gives a design with L at both corners ([join [lrange $reasons 0 2] {; }])"
    }
    set figures [dict get $closest figures]
    set slow [expr {[dict get $figures slow l] * [factor $scale slow] * 1e9}]
    set fast [expr {[dict get $figures fast l] * [factor $scale fast] * 1e9}]
    set narrowest [format ", the narrowest that holds g at the shifter's floor at %s, %g C, %g V" [dict get $feed mos] [dict get $feed temp] [dict get $feed vdd]]
    set width [dict get [list ok "" high $narrowest low ", the widest in the template"] [dict get $closest verdict]]
    set best_q [tcl::mathfunc::max {*}[lmap candidate $candidates {
        set worst 1e30
        dict for {name point} [dict get $candidate figures] {
            set worst [expr {min($worst, [dict get $point q])}]
        }
        expr {$worst == 1e30 ? 0 : $worst}
    }]]
    set tried [expr {[llength $candidates] == 1 ? "the one unit count tried" : "the [llength $candidates] unit counts tried"}]
    return [format "%s: the nearest, %d units with M2 at %.4g um%s, puts slow at %.3g nH and fast at %.3g nH, centred at %.3g nH against %.3g nH, and is stopped by %s; Q at the worst corner reaches %.2f at best over %s" \
        $head [dict get $closest units] [dict get $closest w2] $width $slow $fast [expr {sqrt($slow * $fast)}] [expr {$middle * 1e9}] \
        [join [shortfalls $closest $window $qmin $scale] {, }] $best_q $tried]
}

# SIZES
# The cell's sizes dict, in the layout of gyrator_wk4n: mirror units of one reference in local
# common-centroid arrays, each with one unit of the reference diode mp0.

proc ::solvind::gyrator::units {type pins count unit} {
    return [list type $type pins $pins w [expr {round($count * [dict get $unit w] * 1000) / 1000.0}] l [dict get $unit l] ng $count]
}

proc ::solvind::gyrator::sizes {design cell kit} {
    set template [dict get $design template]
    set topology [dict get $design topology]
    set unit [dict get $template unit_current]
    set punit [dict get $template pmos_unit]
    set nunit [dict get $template nmos_unit]
    set length [dict get $template signal_length]
    set shifter [dict get $template shifter]
    foreach name {n0 n1 n2 n3} {
        set $name [dict get $design $name]
    }

    set currents [list ibias [format %g $unit] j1 [format %g [expr {$n1 * $unit}]] j2 [format %g [expr {$n2 * $unit}]]]
    set devices [dict create]
    if {[cascoded $topology]} {
        lappend currents j3 [format %g [expr {$n3 * $unit}]] jb3 [format %g $unit]
        if {$topology eq "wengkuo_replica"} {
            lappend currents jd [format %g $unit]
        }
        dict set devices m1 [list type nmos pins {n P VSS VSS} w [dict get $design w1] l $length ng [dict get $design ng1]]
        dict set devices m3 [list type nmos pins {x vb3 n VSS} w [dict get $design w3] l $length ng [dict get $design ng3]]
    } else {
        dict set devices m1 [list type nmos pins {x P VSS VSS} w [dict get $design w1] l $length ng [dict get $design ng1]]
    }
    dict set devices m2 [list type pmos pins {VSS g P P} w [dict get $design w2] l $length ng [dict get $design ng2]]
    dict set devices md [list type pmos pins {g g x VDD} {*}[dict get $shifter md]]
    dict set devices rls [list type rhigh pins {g VSS VSS} {*}[dict get $shifter rls]]
    dict set devices cls [list type mim pins {x g} {*}[dict get $shifter cls]]
    if {$topology eq "wengkuo"} {
        set stack [dict get $template cascode_bias]
        dict set devices mb3 [list type nmos pins {vb3 vb3 vr VSS} {*}[dict get $stack mb3]]
        dict set devices mr [list type nmos pins {vr vr VSS VSS} {*}[dict get $stack mr]]
        dict set devices mt [list type nmos pins {vr vb3 VSS VSS} {*}[dict get $stack mt]]
        dict set devices cb3 [list type mim pins {vb3 VSS} {*}[dict get $stack cb3]]
    } elseif {$topology eq "wengkuo_replica"} {
        set replica [dict get $template replica]
        dict set devices m1d [list type nmos pins {pd pd VSS VSS} w [dict get $design w1d] l $length ng 1]
        dict set devices m1r [list type nmos pins {nr pd VSS VSS} w [dict get $design w1r] l $length ng 1]
        dict set devices m3r [list type nmos pins {vb3 vb3 nr VSS} {*}[dict get $replica m3r]]
        dict set devices cb3 [list type mim pins {vb3 VSS} {*}[dict get $template cascode_bias cb3]]
    }
    dict set devices mn0 [units nmos {IBIAS IBIAS VSS VSS} 1 $nunit]
    dict set devices mn1 [units nmos {pb IBIAS VSS VSS} $n0 $nunit]
    if {[cascoded $topology]} {
        dict set devices mn2 [units nmos {p4 IBIAS VSS VSS} 1 $nunit]
    }
    dict set devices mp0 [units pmos {pb pb VDD VDD} $n0 $punit]
    dict set devices mpj1 [units pmos {P pb VDD VDD} $n1 $punit]
    dict set devices mpj2 [units pmos {x pb VDD VDD} $n2 $punit]
    if {$topology eq "wengkuo"} {
        set count [dict get $stack units]
        dict set devices mpj3 [units pmos {n pb VDD VDD} $n3 $punit]
        dict set devices mp4 [units pmos {p4 p4 VDD VDD} $count $punit]
        dict set devices mpj4 [units pmos {vb3 p4 VDD VDD} $count $punit]
    } elseif {$topology eq "wengkuo_replica"} {
        set source [dict get $replica source]
        set count [dict get $source units]
        dict set devices mpj3 [units pmos {n pb VDD VDD} $n3 $punit]
        dict set devices mpjd [units pmos {pd pb VDD VDD} 1 $punit]
        dict set devices mp4 [units pmos {p4 p4 VDD VDD} $count $source]
        dict set devices mpj4 [units pmos {vb3 p4 VDD VDD} $count $source]
    }
    dict set devices cpb [list type mim pins {pb VDD} {*}[dict get $template decoupling cpb]]

    if {$topology eq "wengkuo"} {
        set mirrors [dict create \
            nbias [list reference mn0 outputs {mn1 mn2} unit_w [dict get $nunit w] unit_l [dict get $nunit l]] \
            pbias [list reference mp0 outputs {mpj1 mpj2 mpj3} unit_w [dict get $punit w] unit_l [dict get $punit l]] \
            bbias [list reference mp4 outputs {mpj4} unit_w [dict get $punit w] unit_l [dict get $punit l]]]
        set arrays [dict create pbias_x [list mp0 1 mpj2 $n2] pbias_n [list mp0 1 mpj3 $n3] pbias_p [list mp0 1 mpj1 $n1] \
            pbias_b [list mp4 $count mpj4 $count] nbias [list mn0 1 mn1 $n0 mn2 1]]
    } elseif {$topology eq "wengkuo_replica"} {
        set mirrors [dict create \
            nbias [list reference mn0 outputs {mn1 mn2} unit_w [dict get $nunit w] unit_l [dict get $nunit l]] \
            pbias [list reference mp0 outputs {mpj1 mpj2 mpj3 mpjd} unit_w [dict get $punit w] unit_l [dict get $punit l]] \
            bbias [list reference mp4 outputs {mpj4} unit_w [dict get $source w] unit_l [dict get $source l]]]
        set arrays [dict create pbias_x [list mp0 1 mpj2 $n2] pbias_n [list mp0 1 mpj3 $n3] pbias_p [list mp0 1 mpj1 $n1] \
            pbias_d [list mp0 1 mpjd 1] pbias_b [list mp4 $count mpj4 $count] nbias [list mn0 1 mn1 $n0 mn2 1]]
    } else {
        set mirrors [dict create \
            nbias [list reference mn0 outputs {mn1} unit_w [dict get $nunit w] unit_l [dict get $nunit l]] \
            pbias [list reference mp0 outputs {mpj1 mpj2} unit_w [dict get $punit w] unit_l [dict get $punit l]]]
        set arrays [dict create pbias_x [list mp0 1 mpj2 $n2] pbias_p [list mp0 1 mpj1 $n1] nbias [list mn0 1 mn1 $n0]]
    }
    return [dict create cell $cell kit $kit topology $topology polarity nmos_input ports {P VDD VSS IBIAS} \
        supplies {VDD VSS} substrate VSS currents $currents mirrors $mirrors arrays $arrays devices $devices]
}

# The sizes dict as a script for sizes::load, one entry a line.
proc ::solvind::gyrator::sizes_text {sizes command} {
    return [::solvind::sizes::text $sizes [list "Written by: $command" \
        "Generated by solvind size gyrator from the lookup tables; edit the command, not this file."] \
        {cell kit topology polarity ports supplies substrate currents} {mirrors arrays devices} 4]
}

# BENCH
# The one-port bench of benches/gyrator_y11.sp for any cell, with M2's well estimated from its
# fingers until a layout reports it. It also prints Re Y11 at the self-resonance, where the
# inductive branch is open and the port sees Rp alone.

proc ::solvind::gyrator::well_text {cell kit template design} {
    set well [well $template [dict get $design w2] [dict get $design ng2]]
    return [join [list \
        "* ${cell}_well, M2's n-well estimated by solvind size gyrator from M2's fingers; do not edit" \
        ".subckt ${cell}_well P VDD VSS IBIAS" \
        [format "xwell1 P VSS ddnwpsub w=%.6gu l=%.6gu ab=%.6g pb=%.6g" [dict get $well w] [dict get $well l] \
            [expr {[dict get $well area] * 1e-12}] [expr {[dict get $well perimeter] * 1e-6}]] \
        ".ends ${cell}_well" ""] \n]
}

proc ::solvind::gyrator::bench_text {cell unit f} {
    return [string map [list @CELL@ $cell @IBIAS@ [format %g $unit] @F@ [format %g $f]] {@CELL@ one-port Y11 bench, written by solvind size gyrator

* FIXTURE
.param ibias = @IBIAS@
vdd vdd 0 {vdd}
iref vdd ibias {ibias}
vport drive 0 dc 0 ac 1
cblock drive p 1

* CELL
xdut p vdd 0 ibias @CELL@
xwell p vdd 0 ibias @CELL@_well

.control
op
let idd_ma = -1000 * vdd#branch
print idd_ma

ac dec 200 100meg 20g
let y = -vport#branch
let imy = imag(y)
let rey = real(y)
let hz = real(frequency)

* L AND Q AT 1 GHZ AND 2.4 GHZ
meas ac im_1g find imy at=1g
meas ac re_1g find rey at=1g
meas ac im_2g4 find imy at=2.4g
meas ac re_2g4 find rey at=2.4g
let l_1g_nh = -1e9 / (2 * pi * 1e9 * im_1g)
let q_1g = -im_1g / re_1g
let l_2g4_nh = -1e9 / (2 * pi * 2.4e9 * im_2g4)
let q_2g4 = -im_2g4 / re_2g4

* L AND Q AT THE DESIGN FREQUENCY
meas ac im_f find imy at=@F@
meas ac re_f find rey at=@F@
let l_f_nh = -1e9 / (2 * pi * @F@ * im_f)
let q_f = -im_f / re_f

* SELF-RESONANCE AND RE Y11 THERE
let last = length(hz) - 1
let fsr_ghz = hz[last] / 1e9
let re_sr_ms = 1000 * rey[last]
let k = 1
while k <= last
  if imy[k-1] * imy[k] <= 0
    let share = -imy[k-1] / (imy[k] - imy[k-1])
    let fsr_ghz = (hz[k-1] + share * (hz[k] - hz[k-1])) / 1e9
    let re_sr_ms = 1000 * (rey[k-1] + share * (rey[k] - rey[k-1]))
    break
  end
  let k = k + 1
end

* LEAST RE Y11 OVER THE SWEEP
* The least sweep point, not interpolated. Its frequency is within one step (1.2 %) of the true minimum.
meas ac re_min min rey
meas ac re_min_hz min_at rey
let re_min_ms = 1000 * re_min
let re_min_ghz = re_min_hz / 1e9

print l_2g4_nh q_2g4 l_1g_nh q_1g l_f_nh q_f fsr_ghz re_sr_ms re_min_ms re_min_ghz
.endc
.end
}]
}

# J2's margin at the cell's operating point, from the model's own saturation voltage.
proc ::solvind::gyrator::j2_text {cell current} {
    return [string map [list @CELL@ $cell @IBIAS@ [format %g $current]] {@CELL@ J2 headroom, written by solvind size gyrator

* FIXTURE
.param ibias = @IBIAS@
vdd vdd 0 {vdd}
iref vdd ibias {ibias}

* CELL
xdut p vdd 0 ibias @CELL@
xwell p vdd 0 ibias @CELL@_well

.control
op
let j2_margin_mv = 1000 * (v(vdd) - v(xdut.x) - @n.xdut.xmpj2.nsg13_lv_pmos[vdss])
print j2_margin_mv
.endc
.end
}]
}

# Runs a bench on a netlist at a point and returns its figures, by default those of the y11 bench.
proc ::solvind::gyrator::simulate {bench netlist well point kit runs \
    {require {idd_ma l_2g4_nh q_2g4 l_1g_nh q_1g l_f_nh q_f fsr_ghz re_sr_ms re_min_ms re_min_ghz}}} {
    set corner [dict create mos [dict get $point mos] res [dict get $point res] cap [dict get $point cap] dio [dict get $point dio]]
    return [::solvind::bench::run $bench $netlist $runs -kit $kit -corner $corner -vdd [dict get $point vdd] \
        -temp [dict get $point temp] -include [list $well] -require $require]
}

# PREDICTION REPORT

proc ::solvind::gyrator::error_pct {predicted simulated} {
    if {$simulated == 0} {
        ::solvind::fail "a simulated figure of zero cannot be compared"
    }
    return [expr {100.0 * ($predicted - $simulated) / $simulated}]
}

# Which of two figures lies nearer VALUE as a ratio, by its name.
proc ::solvind::gyrator::nearer {value first first_name second second_name} {
    if {$value <= 0 || $first <= 0 || $second <= 0} {
        ::solvind::fail "figures compared as ratios must be above zero: $value, $first, $second"
    }
    return [expr {abs(log($value / $first)) <= abs(log($value / $second)) ? $first_name : $second_name}]
}

# Prediction and simulation agree within 30 % of the simulated figure.
proc ::solvind::gyrator::agrees {predicted simulated} {
    return [expr {abs([error_pct $predicted $simulated]) <= 30.0}]
}

# L must fall as J1 rises. CURRENTS must be given rising; the first rise of L is returned, or "".
proc ::solvind::gyrator::trend {currents values} {
    if {[llength $currents] != [llength $values] || [llength $currents] < 2} {
        ::solvind::fail "the J1 trend needs two or more currents, each with one L"
    }
    foreach current [lrange $currents 1 end] previous [lrange $currents 0 end-1] {
        if {$current <= $previous} {
            ::solvind::fail "J1 currents must be given rising, not [join [lmap value $currents {format %g $value}] {, }]"
        }
    }
    foreach value [lrange $values 1 end] previous [lrange $values 0 end-1] current [lrange $currents 1 end] {
        if {$value >= $previous} {
            return "L rises from [format %.4g $previous] to [format %.4g $value] as J1 rises to [format %g $current]"
        }
    }
    return ""
}

proc ::solvind::gyrator::csv_line {values} {
    return [join $values ,]
}

# OPTIONS

namespace eval ::solvind::gyrator {
    variable defaults {-topology {} -L {} -f {} -Qmin {} -out {} -name {} -kit ihp-sg13g2 -lut build/lut -tol 0.3 -idd 1.5m -sweep {} -bias_high 1.1}
}

proc ::solvind::gyrator::options {arguments} {
    variable defaults
    variable topologies
    variable templates

    # -sweep takes two words, the source and its currents
    set position [lsearch -exact $arguments -sweep]
    if {$position >= 0} {
        set arguments [lreplace $arguments [expr {$position + 1}] [expr {$position + 2}] [lrange $arguments [expr {$position + 1}] [expr {$position + 2}]]]
    }
    set options [::solvind::options $defaults $arguments "size gyrator"]
    foreach key {-topology -L -f -Qmin} {
        if {[dict get $options $key] eq ""} {
            ::solvind::fail "size gyrator needs $key"
        }
    }
    set topology [dict get $options -topology]
    if {$topology ni $topologies} {
        ::solvind::fail "unknown topology '$topology'; known: [join $topologies {, }]"
    }
    foreach {key what} {-L inductance -f frequency -idd "supply budget"} {
        set value [::solvind::spice_number [dict get $options $key] $what]
        if {$value <= 0} {
            ::solvind::fail "$what $key must be above zero, not '[dict get $options $key]'"
        }
        dict set options $key $value
    }
    set qmin [dict get $options -Qmin]
    if {![::solvind::bench::number $qmin] || $qmin <= 0} {
        ::solvind::fail "Qmin must be a number above zero, not '$qmin'"
    }
    set tol [dict get $options -tol]
    if {![::solvind::bench::number $tol] || $tol <= 0 || $tol >= 1} {
        ::solvind::fail "tol must lie between 0 and 1, not '$tol'"
    }

    # kit, its template and the tables at every point
    set kit [dict get $options -kit]
    ::solvind::kit::get $kit
    ::solvind::kit::root $kit
    if {![dict exists $templates $kit]} {
        ::solvind::fail "size gyrator has no template for kit $kit"
    }
    set template [template_for [dict get $templates $kit] $topology]
    set high [dict get $options -bias_high]
    if {![::solvind::bench::number $high] || $high < 1 || $high > 2} {
        ::solvind::fail "bias_high must be a number from 1 to 2, the highest bias current over IBIAS, not '$high'"
    }
    if {[dict exists $template points j2]} {
        dict set template points j2 bias $high
    }
    dict for {name point} [dict get $template points] {
        foreach type {nmos pmos} {
            set path [::solvind::lut::table_path [dict get $options -lut] $kit $type mos_[dict get $point mos] [dict get $point temp]]
            if {![file isfile $path]} {
                ::solvind::fail "no lookup table $path for the $name point; build it with: solvind lut build -kit $kit -corners mos_[dict get $point mos] -temps [dict get $point temp] -out [dict get $options -lut]"
            }
        }
    }

    # output folder and cell name
    if {[dict get $options -out] eq ""} {
        dict set options -out [file join build gyrator_$topology]
    }
    if {[dict get $options -name] eq ""} {
        dict set options -name [file tail [dict get $options -out]]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $options -name]]} {
        ::solvind::fail "cell name '[dict get $options -name]' is not a plain identifier; give -name"
    }
    if {[file exists [dict get $options -out]] && ![file isdirectory [dict get $options -out]]} {
        ::solvind::fail "output [dict get $options -out] is a file, not a folder"
    }

    # J1 sweep in whole units
    set sweep [dict get $options -sweep]
    if {$sweep ne ""} {
        if {[llength $sweep] != 2 || [lindex $sweep 0] ne "J1" || [llength [lindex $sweep 1]] != 4} {
            ::solvind::fail "sweep takes J1 and four currents, for example -sweep J1 {300u 400u 500u 600u}, not '$sweep'"
        }
        set unit [dict get $template unit_current]
        set currents {}
        foreach text [lindex $sweep 1] {
            set current [::solvind::spice_number $text "J1 current"]
            set count [expr {round($current / $unit)}]
            if {$current <= 0 || abs($count * $unit - $current) > 1e-3 * $unit} {
                ::solvind::fail "J1 current $text is not a whole number of [format %g $unit] A mirror units"
            }
            lappend currents $current
        }
        trend $currents [lrepeat [llength $currents] 0]
        dict set options currents $currents
    }
    dict set options template $template
    return $options
}

# SIZE
# Everything, run folders included, is written into a staging folder and moved into the output
# folder at the end, so a failure leaves nothing behind. ngspice failures quote the log's first error.

proc ::solvind::gyrator::size {args} {
    set options [options $args]
    set topology [dict get $options -topology]
    set target [dict get $options -L]
    set f [dict get $options -f]
    set qmin [dict get $options -Qmin]
    set kit [dict get $options -kit]
    set cell [dict get $options -name]
    set template [dict get $options template]
    set out [file normalize [dict get $options -out]]
    set command "solvind size gyrator $args"
    set stage [file join [file dirname $out] .[file tail $out].stage[pid]]
    set runs [file join $stage runs]
    file delete -force $stage
    file mkdir $runs

    try {
        # points with their passives
        set points [dict create]
        dict for {name point} [dict get $template points] {
            dict set point label $name
            dict set point kit $kit
            dict set point lut [dict get $options -lut]
            dict set points $name [dict merge $point [passives $kit $template $point [file join $runs passives_$name]]]
        }
        set bench [file join $stage ${cell}_y11.sp]
        ::solvind::write_file $bench [bench_text $cell [dict get $template unit_current] $f]

        # solve from the tables, then once more with the simulated spread and supply
        set settings [dict create template $template points $points tol [dict get $options -tol] scale 1.0 \
            idd [dict get $options -idd] requested [dict get $options -idd] margin 0.02]
        set design [solve $topology $target $f $qmin $settings]
        set simulated [simulate_design $design $cell $kit $stage $bench $points {slow fast} $runs first]
        set scale [dict create]
        foreach corner {slow fast} {
            dict set scale $corner [expr {[dict get $simulated $corner l_f_nh] * 1e-9 / [dict get $design figures $corner l]}]
        }
        set supply [expr {[dict get $simulated fast idd_ma] * 1e-3 / [dict get $design figures fast idd]}]
        dict set settings scale $scale
        dict set settings idd [expr {[dict get $options -idd] / $supply}]
        set design [solve $topology $target $f $qmin $settings]

        # J2 at the j2 point in simulation, with md widened until it holds 50 mV
        if {[dict exists $points j2]} {
            set widths [dict get $template md_widths]
            set deck [file join $stage ${cell}_j2.sp]
            ::solvind::write_file $deck [j2_text $cell [expr {[dict get $template unit_current] * [dict get $points j2 bias]}]]
            while 1 {
                set width [dict get $design template shifter md w]
                lassign [write_netlist $design $cell $kit [file join $runs j2_$width]] netlist well
                set margin [expr {1e-3 * [dict get [simulate $deck $netlist $well [dict get $points j2] $kit [file join $runs j2_$width] j2_margin_mv] j2_margin_mv]}]
                dict set design j2_simulated $margin
                if {$margin >= 0.05} {
                    break
                }
                set index [lsearch -exact -real $widths $width]
                if {$index + 1 >= [llength $widths]} {
                    ::solvind::fail [format "J2 keeps %.0f mV at %s in simulation with md at %g um, the widest of %s um, under 50 mV" \
                        [expr {1000 * $margin}] [point_text [dict get $points j2]] $width [join $widths {, }]]
                }
                dict set settings md_from [lindex $widths [expr {$index + 1}]]
                set design [solve $topology $target $f $qmin $settings]
            }
        }

        # views
        set sizes [sizes $design $cell $kit]
        ::solvind::write_file [file join $stage sizes.tcl] [sizes_text $sizes $command]
        set sizes [::solvind::sizes::load [file join $stage sizes.tcl]]
        set netlist [file join $stage $cell.spice]
        ::solvind::write_file $netlist [::solvind::netlist::subckt $sizes sizes.tcl]
        ::solvind::write_file [file join $stage ${cell}_well.spice] [well_text $cell $kit $template $design]
        set schematic [file join $stage $cell.sch]
        ::solvind::schematic::write $sizes $schematic
        ::solvind::schematic::compare $schematic $netlist $kit $runs

        # prediction at typ against the bench at every point
        set simulated [simulate_design $design $cell $kit $stage $bench $points {typ slow fast} $runs final]
        set report [report $design $points $simulated $f $options]
        ::solvind::write_file [file join $stage prediction.csv] [dict get $report csv]
        ::solvind::write_file [file join $stage prediction.txt] [dict get $report text]

        # J1 sweep
        set sweep ""
        if {[dict exists $options currents]} {
            set sweep [sweep $design $cell $kit $stage $bench $points $f [dict get $options currents] $runs]
            ::solvind::write_file [file join $stage sweep.csv] [dict get $sweep csv]
        }

        ::solvind::place $stage $out
    } finally {
        file delete -force $stage
    }
    puts [dict get $report text]
    if {$sweep ne ""} {
        puts [dict get $sweep text]
    }
    return [dict create misses [concat [dict get $report misses] [expr {$sweep eq "" ? {} : [dict get $sweep misses]}]] out $out \
        simulated $simulated]
}

# The design's netlist and well estimate in FOLDER, as {netlist well}.
proc ::solvind::gyrator::write_netlist {design cell kit folder} {
    set sizes [sizes $design $cell $kit]
    set netlist [file join $folder $cell.spice]
    ::solvind::write_file $netlist [::solvind::netlist::subckt $sizes sizes.tcl]
    set well [file join $folder ${cell}_well.spice]
    ::solvind::write_file $well [well_text $cell $kit [dict get $design template] $design]
    return [list $netlist $well]
}

# The bench on the design's netlist at some points; the netlist and well go into FOLDER first.
proc ::solvind::gyrator::simulate_design {design cell kit folder bench points names runs tag} {
    lassign [write_netlist $design $cell $kit $folder] netlist well
    set parent [file join $runs $tag]
    file mkdir $parent
    set figures [dict create]
    foreach name $names {
        dict set figures $name [simulate $bench $netlist $well [dict get $points $name] $kit $parent]
    }
    return $figures
}

proc ::solvind::gyrator::report {design points simulated f options} {
    set topology [dict get $design topology]
    set point [dict get $points typ]
    dict set point well_cap [well_cap $point [dict get $design template] [dict get $design w2] [dict get $design ng2]]
    set op [operating_point $design $point]
    set lumped [lumped $design $point $op]
    set typ [dict get $simulated typ]

    # predicted against simulated
    set csv [list [csv_line {topology quantity f_hz predicted simulated error_pct}]]
    set lines [list "solvind size gyrator: [dict get $options -name], $topology, [format %.3g [dict get $options -L]] H at [format %g $f] Hz, Qmin [dict get $options -Qmin]" ""]
    lappend lines [format "%-10s %8s %10s %10s %8s" quantity f_ghz predicted simulated error_%]
    set misses {}
    foreach {frequency label} {1e9 1g 2.4e9 2g4} {
        lassign [predict $lumped $frequency] l q
        foreach {quantity predicted measured} [list l_nh [expr {$l * 1e9}] [dict get $typ l_${label}_nh] q $q [dict get $typ q_${label}]] {
            set error [error_pct $predicted $measured]
            set agrees [agrees $predicted $measured]
            lappend csv [csv_line [list $topology $quantity [format %g $frequency] [format %.4g $predicted] [format %.4g $measured] [format %.1f $error]]]
            lappend lines [format "%-10s %8.2f %10.4g %10.4g %8.1f%s" $quantity [expr {$frequency / 1e9}] $predicted $measured $error [expr {$agrees ? "" : "  MISS"}]]
            if {!$agrees} {
                lappend misses "solvind:prediction:${topology}_$label $quantity predicted [format %.4g $predicted], simulated [format %.4g $measured], [format %+.1f $error] %"
            }
        }
    }

    # the design and its closed forms
    lappend lines "" "Design: [dict get $design units] units of [format %g [dict get $design template unit_current]] A (J1 [dict get $design n1], J2 [dict get $design n2], J3 [dict get $design n3]), M1 [dict get $design w1] um in [dict get $design ng1], M2 [dict get $design w2] um in [dict get $design ng2][expr {[cascoded $topology] ? ", M3 [dict get $design w3] um in [dict get $design ng3]" : {}}]"
    set point [dict get $points headroom]
    lappend lines [format "X at %s, %g C, %g V: %.3f V, %.0f mV above J2's saturation voltage taken as 2 ID / gm" [dict get $point mos] [dict get $point temp] [dict get $point vdd] [dict get $design x_headroom] [expr {1000 * [dict get $design headroom]}]]
    if {[dict exists $design j2_simulated]} {
        set point [dict get $points j2]
        lappend lines [format "X at %s: %.3f V from the tables, with md at %g um; J2 keeps %.0f mV in the tables' 2 ID / gm and %.0f mV against the model's saturation voltage" \
            [point_text $point] [dict get $design x_j2] [dict get $design template shifter md w] [expr {1000 * [dict get $design j2_point]}] [expr {1000 * [dict get $design j2_simulated]}]]
    }
    lappend lines "" [format "%-24s %12s %12s" "closed form at typ" full textbook]
    lappend lines [format "%-24s %12.4g %12.4g" "C1 (fF)" [expr {[dict get $lumped c1] * 1e15}] [expr {[dict get $lumped c1_textbook] * 1e15}]]
    lappend lines [format "%-24s %12.4g %12.4g" "C2 (fF)" [expr {[dict get $lumped cp] * 1e15}] [expr {[dict get $lumped c2_textbook] * 1e15}]]
    lappend lines [format "%-24s %12.4g %12.4g" "L (nH)" [expr {[dict get $lumped l] * 1e9}] [expr {[dict get $lumped l_textbook] * 1e9}]]
    lappend lines [format "%-24s %12.4g %12.4g" "Rs (ohm)" [dict get $lumped rs] [dict get $lumped rs_textbook]]
    lappend lines [format "%-24s %12.4g %12.4g" "Rp (ohm)" [dict get $lumped rp] [expr {1.0 / [dict get $lumped gm2_device]}]]
    lappend lines [format "%-24s %12.4g %12.4g" "self-resonance (GHz)" [expr {[dict get $lumped fsr] / 1e9}] [expr {[dict get $lumped fsr_textbook] / 1e9}]]
    lappend lines [format "%-24s %12.4g %12s" "Q at f of the RLC" [quality $f [dict get $lumped l] [dict get $lumped rs] [dict get $lumped rp] [dict get $lumped cp]] ""]

    # the thesis's Q with go2 against w L / Rs with go3, and Rp = 1/gm2 against 1/go2
    set rp_sim [expr {1000.0 / [dict get $typ re_sr_ms]}]
    set rp_gm2 [expr {1.0 / [dict get $lumped gm2_device]}]
    set rp_go2 [expr {1.0 / [dict get $lumped go2]}]
    lappend lines "" [format "Rp at the self-resonance: simulated %.4g ohm, 1/gm2 %.4g ohm, 1/go2 %.4g ohm: the simulation is nearer %s" \
        $rp_sim $rp_gm2 $rp_go2 [nearer $rp_sim $rp_gm2 1/gm2 $rp_go2 1/go2]]
    if {[cascoded $topology]} {
        foreach {frequency label} {1e9 1g 2.4e9 2g4} {
            set q_go2 [wengkuo::quality_thesis $frequency [dict get $lumped cgs2] [dict get $lumped gm3] [dict get $lumped go1] [dict get $lumped go2]]
            set q_go3 [wengkuo::quality_series $frequency [dict get $lumped cgs2] [dict get $lumped gm3] [dict get $lumped go1] [dict get $lumped go3]]
            set q_sim [dict get $typ q_$label]
            lappend lines [format "Q at %.1f GHz: simulated %.3g, thesis with go2 %.3g, w L / Rs with go3 %.3g: the simulation is nearer %s" \
                [expr {$frequency / 1e9}] $q_sim $q_go2 $q_go3 [nearer $q_sim $q_go2 go2 $q_go3 go3]]
        }
    }

    # corners
    lappend lines "" [format "%-6s %10s %10s %10s %10s %10s %22s" point "L_f (nH)" "Q_f" "fsr (GHz)" "idd (mA)" "L_f pred" "least Re Y11"]
    foreach name {typ slow fast} {
        set figures [dict get $simulated $name]
        lappend lines [format "%-6s %10.4g %10.4g %10.4g %10.4g %10.4g %22s" $name [dict get $figures l_f_nh] [dict get $figures q_f] \
            [dict get $figures fsr_ghz] [dict get $figures idd_ma] [expr {[dict get $design figures $name l] * 1e9}] \
            [format "%.3g mS at %.3g GHz" [dict get $figures re_min_ms] [dict get $figures re_min_ghz]]]
    }

    # simulated corners against the window
    set window [window [dict get $options -L] [dict get $options -tol]]
    lassign $window bottom centre top
    set outside [outside_window $window [expr {[dict get $simulated slow l_f_nh] * 1e-9}] [expr {[dict get $simulated fast l_f_nh] * 1e-9}]]
    lappend lines [format "Window %.3g nH to %.3g nH at %g Hz: slow %.4g nH, fast %.4g nH simulated%s" [expr {$bottom * 1e9}] [expr {$top * 1e9}] $f \
        [dict get $simulated slow l_f_nh] [dict get $simulated fast l_f_nh] [expr {$outside eq {} ? ", both inside" : ""}]]
    foreach text $outside {
        lappend misses "solvind:window:[dict get $options -name] $text"
    }
    set point [dict get $points feed]
    lappend lines [format "g at %s, %g C, %g V: %.0f mV from the tables, floor %.0f mV" [dict get $point mos] [dict get $point temp] [dict get $point vdd] \
        [expr {1000 * [dict get $design feed]}] [expr {1000 * [dict get $design template feed_floor]}]]
    foreach miss $misses {
        lappend lines "MISS $miss"
    }
    return [dict create csv "[join $csv \n]\n" text "[join $lines \n]\n" misses $misses]
}

proc ::solvind::gyrator::sweep {design cell kit stage bench points f currents runs} {
    set unit [dict get $design template unit_current]
    set folder [file join $stage sweep]
    file mkdir $folder
    set csv [list [csv_line {j1_a units f_hz predicted_l_nh simulated_l_nh simulated_q}]]
    set lines [list "" "J1 sweep at typ, [format %g $f] Hz" [format "%10s %6s %12s %12s %8s" j1_ua units predicted_nh simulated_nh q]]
    set simulated_l {}
    set predicted_l {}
    foreach current $currents {
        set units [expr {int(round($current / $unit))}]
        set variant [dict replace $design n1 $units]
        set figures [dict get [simulate_design $variant ${cell} $kit $folder $bench $points typ $runs sweep_$units] typ]
        set predicted [expr {[dict get [evaluate $variant [dict get $points typ] $f] l] * 1e9}]
        lappend simulated_l [dict get $figures l_f_nh]
        lappend predicted_l $predicted
        lappend csv [csv_line [list [format %g $current] $units [format %g $f] [format %.4g $predicted] [format %.4g [dict get $figures l_f_nh]] [format %.4g [dict get $figures q_f]]]]
        lappend lines [format "%10.1f %6d %12.4g %12.4g %8.3g" [expr {$current * 1e6}] $units $predicted [dict get $figures l_f_nh] [dict get $figures q_f]]
    }
    file delete -force $folder
    set misses {}
    set rise [trend $currents $simulated_l]
    if {$rise ne ""} {
        lappend misses "solvind:prediction:j1_trend simulated $rise"
        lappend lines "MISS simulated $rise"
    } else {
        lappend lines "L falls as J1 rises, in the simulation[expr {[trend $currents $predicted_l] eq {} ? { and in the prediction} : {; the prediction does not follow}}]"
    }
    return [dict create csv "[join $csv \n]\n" text "[join $lines \n]\n" misses $misses]
}
