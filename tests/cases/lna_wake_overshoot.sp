* After PD falls the supply current rises to 4.8 mA with 50 ns, overshoots and comes back
* with 400 ns: I = 4.8 mA (1 - exp(-t / 50 ns) + 0.2 exp(-t / 400 ns))
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN VSS 10k
rout RFOUT VSS 10k
eenable enable VSS VDD PD 1
rfast enable fast 1k
cfast fast VSS 50p
rslow enable slow 1k
cslow slow VSS 400p
gsupply VDD VSS fast VSS 4m
govershoot VDD VSS enable slow 0.8m
xai ai VDD VSS ibias ai_stand_in
.ends lna_wlan24
