# The cell that sizes_instance_stage.tcl places as an instance
dict create \
    cell stage_load \
    kit ihp-sg13g2 \
    ports {VSS OUT IN} \
    supplies VSS \
    substrate VSS \
    devices {
        mn {type nmos pins {OUT IN VSS VSS} w 1 l 0.13 ng 1}
        rl {type rppd pins {OUT IN VSS} w 1 l 2 b 0}
    }
