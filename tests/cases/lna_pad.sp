* Matched 6 dB pi pad for 50 ohm
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rshunt_in RFIN VSS 150
rseries RFIN RFOUT 37.5
rshunt_out RFOUT VSS 150
xai ai VDD VSS ibias ai_stand_in
.ends lna_wlan24
