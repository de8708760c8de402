* Matched input and a gain of 1 with two series RLC bandpasses added to it, each of Q = 3,
* one at 0.8 GHz with gain @LOW@ and one at 5 GHz with gain @HIGH@, stiff output
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN VSS 50
ebuffer split VSS RFIN VSS 1
llow split low_a 29.842n
clow low_a low_b 1.3263p
rlow low_b VSS 50
lhigh split high_a 4.7746n
chigh high_a high_b 212.21f
rhigh high_b VSS 50
eflat drive flat split VSS 1
elow flat upper low_b VSS @LOW@
ehigh upper VSS high_b VSS @HIGH@
rout drive RFOUT 1m
rreverse RFOUT RFIN 1g
xai ai VDD VSS ibias ai_stand_in
.ends lna_wlan24
