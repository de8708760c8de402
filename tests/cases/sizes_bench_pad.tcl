dict create \
    cell bench_pad \
    kit ihp-sg13g2 \
    ports {RFIN RFOUT VDD VSS} \
    supplies {VDD VSS} \
    substrate VSS \
    devices {
        rseries {type rppd pins {RFIN RFOUT VSS} w 1 l 2 b 0}
        mload   {type nmos pins {VDD VDD VSS VSS} w 1 l 0.13 ng 1}
    }
