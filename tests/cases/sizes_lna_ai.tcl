# A block around its active inductor, with the instances @INSTANCES@
dict create \
    cell block \
    kit ihp-sg13g2 \
    ports {RFIN RFOUT VDD VSS} \
    supplies {VDD VSS} \
    substrate VSS \
    devices {
        mn {type nmos pins {RFOUT RFIN VSS VSS} w 1 l 0.13 ng 1}
        rl {type rppd pins {RFOUT ai VSS} w 2 l 1 b 0}
        mb {type pmos pins {ibias ibias VDD VDD} w 1 l 0.13 ng 1}
    } \
    instances {
        @INSTANCES@
    }
