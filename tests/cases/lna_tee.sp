* Passive tee: 25 ohm in series, 200 ohm to ground, 2 nH in series
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rseries RFIN middle 25
rshunt middle VSS 200
lseries middle RFOUT 2n
xai ai VDD VSS ibias ai_stand_in
.ends lna_wlan24
