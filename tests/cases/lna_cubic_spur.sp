* The cubic of lna_cubic.sp with a fixed tone at 2.39 GHz added to its output, of amplitude spur
* from the run's parameters. Added to the lower third-order product, it moves that product's slope.
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN VSS 50
bcubic drive VSS v = 4 * v(RFIN, VSS) - 533.333 * v(RFIN, VSS) * v(RFIN, VSS) * v(RFIN, VSS)
vspur spurred drive dc 0 sin(0 {spur} 2.39g)
rout spurred RFOUT 1m
xai ai VDD VSS ibias ai_stand_in
.ends lna_wlan24
