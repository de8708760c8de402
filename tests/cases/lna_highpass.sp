* Matched input, first-order highpass of 1 / (2 pi 1k @CAP@), stiff output
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN VSS 50
ebuffer filter_in VSS RFIN VSS 1
cfilter filter_in filter_out @CAP@
rfilter filter_out VSS 1k
egain drive VSS filter_out VSS 4
rout drive RFOUT 1m
rreverse RFOUT RFIN 1g
xai ai VDD VSS ibias ai_stand_in
.ends lna_wlan24
