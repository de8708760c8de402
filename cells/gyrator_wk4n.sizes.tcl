# Weng-Kuo active inductor, 4 nH at 2.4 GHz, sized by hand (see doc/gyrator_wk4n.md)
# Lengths and widths in um. Each mirror output is a whole number of units of mn0.

set unit_w 2
set unit_l 2

dict create \
    cell gyrator_wk4n \
    kit ihp-sg13g2 \
    topology wengkuo \
    polarity pmos_input \
    ports {P VDD VSS IBIAS} \
    currents {ibias 50e-6 j1 300e-6 j2 150e-6 j3 700e-6 jb3 50e-6} \
    mirror {reference mn0 unit_w $unit_w unit_l $unit_l outputs {mj1 mj2 mj3 mj4}} \
    devices [dict create \
        m1  {type pmos pins {n P VDD VDD} w 60 l 0.13 ng 8} \
        m3  {type pmos pins {x vb3 n VDD} w 40 l 0.13 ng 8} \
        m2  {type nmos pins {VDD g P VSS} w 40 l 0.13 ng 8} \
        md  {type nmos pins {g g x VSS} w 2 l 1 ng 1} \
        rls {type rhigh pins {VDD g VSS} w 0.5 l 36 b 0} \
        cls {type mim pins {x g} w 26 l 26} \
        mb3 {type pmos pins {vb3 vb3 VDD VDD} w 1 l 0.13 ng 1} \
        cb3 {type mim pins {vb3 VDD} w 18 l 18} \
        mn0 [list type nmos pins {IBIAS IBIAS VSS VSS} w $unit_w l $unit_l ng 1] \
        mj1 [list type nmos pins {P IBIAS VSS VSS} w [expr {6 * $unit_w}] l $unit_l ng 6] \
        mj2 [list type nmos pins {x IBIAS VSS VSS} w [expr {3 * $unit_w}] l $unit_l ng 3] \
        mj3 [list type nmos pins {n IBIAS VSS VSS} w [expr {14 * $unit_w}] l $unit_l ng 14] \
        mj4 [list type nmos pins {vb3 IBIAS VSS VSS} w [expr {1 * $unit_w}] l $unit_l ng 1] \
        cib {type mim pins {IBIAS VSS} w 18 l 18} \
    ]
