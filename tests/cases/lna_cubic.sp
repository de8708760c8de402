* Matched input and a memoryless cubic, a1 = 4 and a3 = -533.333 per volt squared, into a stiff output
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN VSS 50
bcubic drive VSS v = 4 * v(RFIN, VSS) - 533.333 * v(RFIN, VSS) * v(RFIN, VSS) * v(RFIN, VSS)
rout drive RFOUT 1m
xai ai VDD VSS ibias ai_stand_in
.ends lna_wlan24
