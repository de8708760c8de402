* 240k from VDD, 5 mS times (VDD - PD), and 1 mS times TUNE while PD is low
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN VSS 10k
rout RFOUT VSS 10k
rleak VDD VSS 240k
genable VDD VSS VDD PD 5m
btune VDD VSS i = 1m * v(TUNE) * (v(VDD) - v(PD)) / v(VDD)
xai ai VDD VSS ibias ai_stand_in
.ends lna_wlan24
