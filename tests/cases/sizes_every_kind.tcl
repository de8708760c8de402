# One device of each kind in the kit table, ports in an order that is neither sorted nor the device order
dict create \
    cell kinds \
    kit ihp-sg13g2 \
    ports {OUT IN VDD VSS} \
    supplies {VDD VSS} \
    substrate VSS \
    devices {
        mn {type nmos pins {OUT IN VSS VSS} w 1 l 0.13 ng 2}
        mp {type pmos pins {OUT IN VDD VDD} w 2.5 l 0.13 ng 1}
        rh {type rhigh pins {VDD bias VSS} w 0.5 l 10 b 0}
        rp {type rppd pins {bias IN VSS} w 1 l 4 b 1}
        rs {type rsil pins {bias OUT VSS} w 0.5 l 50 b 0}
        cm {type mim pins {OUT VSS} w 10 l 10}
        q1 {type npn pins {VDD bias VSS VSS} nx 4}
    }
