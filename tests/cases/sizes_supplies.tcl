# Placeholder @SUPPLIES@ is replaced by each test with the supplies and substrate keys
dict create \
    cell follower \
    kit ihp-sg13g2 \
    ports {OUT IN VDD VSS} \
    devices {
        mp {type pmos pins {VSS IN OUT OUT} w 2 l 0.13 ng 1}
        mn {type nmos pins {OUT VDD VSS VSS} w 1 l 0.13 ng 1}
    } \
    @SUPPLIES@
