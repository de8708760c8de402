* Matched input and a fifth-order term alone at the collector c, a1 = 4 and a5 = -8.6e7 per volt to the fourth
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN VSS 50
bce c VSS v = 4 * v(RFIN, VSS) - 8.6e7 * pwr(v(RFIN, VSS), 5)
bfollower drive VSS v = 0.5 * v(c, VSS)
rout drive RFOUT 1m
.ends lna_wlan24
