# A pmos and an instance of stage_load, whose ports are not in sorted order
dict create \
    cell stage \
    kit ihp-sg13g2 \
    ports {IN OUT VDD VSS} \
    supplies {VDD VSS} \
    substrate VSS \
    devices {
        mp {type pmos pins {OUT mid VDD VDD} w 2 l 0.13 ng 1}
    } \
    instances {
        load {cell stage_load ports {VSS OUT IN} pins {VSS mid IN}}
    }
