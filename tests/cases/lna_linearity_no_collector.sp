* Matched input and a cubic to the output, with no collector net c
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN VSS 50
bcubic drive VSS v = 4 * v(RFIN, VSS) - 533.333 * v(RFIN, VSS) * v(RFIN, VSS) * v(RFIN, VSS)
rout drive RFOUT 1m
.ends lna_wlan24
