# Placeholders @W@, @NG@ and @B@ are replaced by each test
dict create \
    cell edge \
    kit ihp-sg13g2 \
    ports {D G VSS} \
    supplies VSS \
    substrate VSS \
    devices {
        m1 {type nmos pins {D G VSS VSS} w @W@ l 0.13 ng @NG@}
        r1 {type rppd pins {G VSS VSS} w 0.5 l 2 b @B@}
    }
