* Matched input, gain of 8 through a first-order lowpass of 5 GHz, stiff output
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN VSS 50
ebuffer filter_in VSS RFIN VSS 1
rfilter filter_in filter_out 1k
cfilter filter_out VSS 31.831f
egain drive VSS filter_out VSS 8
rout drive RFOUT 1m
rreverse RFOUT RFIN 1g
xai ai VDD VSS ibias ai_stand_in
.ends lna_wlan24
