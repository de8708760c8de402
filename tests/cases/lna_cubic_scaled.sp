* Matched input and a memoryless cubic 4 x + a3 x^3, with a3 from the run's parameters
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN VSS 50
bcubic drive VSS v = 4 * v(RFIN, VSS) + a3 * v(RFIN, VSS) * v(RFIN, VSS) * v(RFIN, VSS)
rout drive RFOUT 1m
xai ai VDD VSS ibias ai_stand_in
.ends lna_wlan24
