# A fixed test input: the sizes that solvind size gyrator wrote for gyrator_wk4n (make gyrator_wk4n), kept here so that the netlist, layout, well and schematic tests do not depend on a build.

dict create \
    cell gyrator_wk4n \
    kit ihp-sg13g2 \
    topology wengkuo \
    polarity nmos_input \
    ports {P VDD VSS IBIAS} \
    supplies {VDD VSS} \
    substrate VSS \
    currents {ibias 2.5e-05 j1 0.000425 j2 0.0002 j3 0.000625 jb3 2.5e-05} \
    mirrors [dict create \
        nbias {reference mn0 outputs {mn1 mn2} unit_w 2 unit_l 1} \
        pbias {reference mp0 outputs {mpj1 mpj2 mpj3} unit_w 1.4 unit_l 0.3} \
        bbias {reference mp4 outputs mpj4 unit_w 1.4 unit_l 0.3} \
    ] \
    arrays [dict create \
        pbias_x {mp0 1 mpj2 8} \
        pbias_n {mp0 1 mpj3 25} \
        pbias_p {mp0 1 mpj1 17} \
        pbias_b {mp4 16 mpj4 16} \
        nbias {mn0 1 mn1 3 mn2 1} \
    ] \
    devices [dict create \
        m1   {type nmos pins {n P VSS VSS} w 33.0 l 0.13 ng 6} \
        m3   {type nmos pins {x vb3 n VSS} w 16.0 l 0.13 ng 4} \
        m2   {type pmos pins {VSS g P P} w 64.8 l 0.13 ng 12} \
        md   {type pmos pins {g g x VDD} w 2.0 l 0.2 ng 2} \
        rls  {type rhigh pins {g VSS VSS} w 0.5 l 4.25 b 0} \
        cls  {type mim pins {x g} w 18 l 18} \
        mb3  {type nmos pins {vb3 vb3 vr VSS} w 2.2 l 0.13 ng 1} \
        mr   {type nmos pins {vr vr VSS VSS} w 4 l 0.5 ng 1} \
        mt   {type nmos pins {vr vb3 VSS VSS} w 0.5 l 1.2 ng 1} \
        cb3  {type mim pins {vb3 VSS} w 12 l 12} \
        mn0  {type nmos pins {IBIAS IBIAS VSS VSS} w 2.0 l 1 ng 1} \
        mn1  {type nmos pins {pb IBIAS VSS VSS} w 6.0 l 1 ng 3} \
        mn2  {type nmos pins {p4 IBIAS VSS VSS} w 2.0 l 1 ng 1} \
        mp0  {type pmos pins {pb pb VDD VDD} w 4.2 l 0.3 ng 3} \
        mpj1 {type pmos pins {P pb VDD VDD} w 23.8 l 0.3 ng 17} \
        mpj2 {type pmos pins {x pb VDD VDD} w 11.2 l 0.3 ng 8} \
        mpj3 {type pmos pins {n pb VDD VDD} w 35.0 l 0.3 ng 25} \
        mp4  {type pmos pins {p4 p4 VDD VDD} w 22.4 l 0.3 ng 16} \
        mpj4 {type pmos pins {vb3 p4 VDD VDD} w 22.4 l 0.3 ng 16} \
        cpb  {type mim pins {pb VDD} w 12 l 12} \
    ]
