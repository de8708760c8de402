* Matched input and 10 mS into a parallel tank of 1k and 1 pF, whose inductance is a
* gyrator of two transconductors, each 20 mS/V times @CONTROL@, around 1 pF.
* L = 1 pF / gm^2, so the peak lies at gm / (2 pi 1 pF).
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN VSS 50
gdrive VSS tank RFIN VSS 10m
rtank tank VSS 1k
ctank tank VSS 1p
bforward VSS gyrate i = 20m * @CONTROL@ * v(tank)
bbackward tank VSS i = 20m * @CONTROL@ * v(gyrate)
cgyrate gyrate VSS 1p
* A DC path for the gyrator node, under 0.1 uohm in series with L
rgyrate gyrate VSS 1t
ebuffer drive VSS tank VSS 1
rout drive RFOUT 1m
rreverse RFOUT RFIN 1g
xai ai VDD VSS ibias ai_stand_in
.ends lna_wlan24
