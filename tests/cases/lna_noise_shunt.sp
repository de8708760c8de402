* Noiseless gain of 10 behind a noisy 50 ohm input resistor
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN VSS 50
egain drive VSS RFIN VSS 10
rout drive RFOUT 1m
xai ai VDD VSS ibias ai_stand_in
.ends lna_wlan24
