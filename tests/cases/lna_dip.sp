* Matched input. A lowpass of 0.3 GHz with gain 6 and a bandpass of 2.4 GHz, Q = 1,
* with gain 4.5 are summed, so S21 peaks at the sweep start, dips near 0.9 GHz and
* rises again around 2.4 GHz.
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN VSS 50
ebuffer split VSS RFIN VSS 1
rlow split low 1k
clow low VSS 530.52f
lband split band_a 3.3157n
cband band_a band_b 1.3263p
rband band_b VSS 50
elow drive sum low VSS 6
eband sum VSS band_b VSS 4.5
rout drive RFOUT 1m
rreverse RFOUT RFIN 1g
xai ai VDD VSS ibias ai_stand_in
.ends lna_wlan24
