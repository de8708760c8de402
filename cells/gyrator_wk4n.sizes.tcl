# Weng-Kuo active inductor, 4 nH at 2.4 GHz, sized by hand over the corners and crossings (see doc/gyrator_wk4n.md)
# Widths and lengths in um. Every mirror output is a whole number of units of its reference.

set nunit_w 2
set nunit_l 1
set punit_w 1.4
set punit_l 0.3

proc units {type pins count width length} {
    list type $type pins $pins w [expr {$count * $width}] l $length ng $count
}

dict create \
    cell gyrator_wk4n \
    kit ihp-sg13g2 \
    topology wengkuo \
    polarity nmos_input \
    ports {P VDD VSS IBIAS} \
    supplies {VDD VSS} \
    substrate VSS \
    currents {ibias 25e-6 j1 425e-6 j2 200e-6 j3 625e-6 jb3 25e-6} \
    mirrors [dict create \
        nbias [list reference mn0 outputs {mn1 mn2} unit_w $nunit_w unit_l $nunit_l] \
        pbias [list reference mp0 outputs {mpj1 mpj2 mpj3} unit_w $punit_w unit_l $punit_l] \
        bbias [list reference mp4 outputs {mpj4} unit_w $punit_w unit_l $punit_l] \
    ] \
    arrays {
        pbias_x {mp0 1 mpj2 8}
        pbias_n {mp0 1 mpj3 25}
        pbias_p {mp0 1 mpj1 17}
        pbias_b {mp4 16 mpj4 16}
        nbias {mn0 1 mn1 3 mn2 1}
    } \
    devices [dict create \
        m1   {type nmos pins {n P VSS VSS} w 33 l 0.13 ng 6} \
        m3   {type nmos pins {x vb3 n VSS} w 16 l 0.13 ng 4} \
        m2   {type pmos pins {VSS g P P} w 63.6 l 0.13 ng 12} \
        md   {type pmos pins {g g x VDD} w 2.0 l 0.2 ng 2} \
        rls  {type rhigh pins {g VSS VSS} w 0.5 l 4.25 b 0} \
        cls  {type mim pins {x g} w 18 l 18} \
        mb3  {type nmos pins {vb3 vb3 vr VSS} w 2.2 l 0.13 ng 1} \
        mr   {type nmos pins {vr vr VSS VSS} w 4 l 0.5 ng 1} \
        mt   {type nmos pins {vr vb3 VSS VSS} w 0.5 l 1.2 ng 1} \
        cb3  {type mim pins {vb3 VSS} w 12 l 12} \
        mn0  [units nmos {IBIAS IBIAS VSS VSS} 1 $nunit_w $nunit_l] \
        mn1  [units nmos {pb IBIAS VSS VSS} 3 $nunit_w $nunit_l] \
        mn2  [units nmos {p4 IBIAS VSS VSS} 1 $nunit_w $nunit_l] \
        mp0  [units pmos {pb pb VDD VDD} 3 $punit_w $punit_l] \
        mpj1 [units pmos {P pb VDD VDD} 17 $punit_w $punit_l] \
        mpj2 [units pmos {x pb VDD VDD} 8 $punit_w $punit_l] \
        mpj3 [units pmos {n pb VDD VDD} 25 $punit_w $punit_l] \
        mp4  [units pmos {p4 p4 VDD VDD} 16 $punit_w $punit_l] \
        mpj4 [units pmos {vb3 p4 VDD VDD} 16 $punit_w $punit_l] \
        cpb  {type mim pins {pb VDD} w 12 l 12} \
    ]
