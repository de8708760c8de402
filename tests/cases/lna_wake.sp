* After PD falls the supply current rises to 4.8 mA with the time constant 1k * @CAP@
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN VSS 10k
rout RFOUT VSS 10k
eenable enable VSS VDD PD 1
rdelay enable delayed 1k
cdelay delayed VSS @CAP@
gsupply VDD VSS delayed VSS 4m
xai ai VDD VSS ibias ai_stand_in
.ends lna_wlan24
