* Matched input and a memoryless fifth-order term alone, a1 = 4 and a5 = -8.6e5 per volt to the fourth
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN VSS 50
bquintic drive VSS v = 4 * v(RFIN, VSS) - 8.6e5 * pwr(v(RFIN, VSS), 5)
rout drive RFOUT 1m
xai ai VDD VSS ibias ai_stand_in
.ends lna_wlan24
