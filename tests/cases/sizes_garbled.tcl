dict create \
    cell broken \
    kit ihp-sg13g2 \
    ports {D G VSS} \
    supplies VSS \
    substrate VSS \
    devices {
        m1 {type nmos pins {D G VSS VSS} w 1 l 0.13 ng 1
