* Matched input and 4 x - 533.333 x^3 + a5 x^5, with a5 from the run's parameters
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN VSS 50
bpolynomial drive VSS v = 4 * v(RFIN, VSS) - 533.333 * pwr(v(RFIN, VSS), 3) + a5 * pwr(v(RFIN, VSS), 5)
rout drive RFOUT 1m
.ends lna_wlan24
