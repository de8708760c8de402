* Matched input, a memoryless cubic a1 x + a3 x^3 at the collector c and a second one b1 c + b3 c^3 to a stiff
* output, with a3 and b3 from the run's parameters
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN VSS 50
bce c VSS v = 4 * v(RFIN, VSS) + a3 * v(RFIN, VSS) * v(RFIN, VSS) * v(RFIN, VSS)
bfollower drive VSS v = 0.5 * v(c, VSS) + b3 * v(c, VSS) * v(c, VSS) * v(c, VSS)
rout drive RFOUT 1m
.ends lna_wlan24
