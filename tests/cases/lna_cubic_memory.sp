* Matched input, 4 x - 2000 x^3 + 1700 x(t) x(t - 12.5 ns)^2, whose two third-order products differ
* The square is delayed on an ideal line matched at both ends, so it has settled 12.5 ns after the
* tones start. With the default breakpoint controls the line stops the run on a step too small.
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN VSS 50
bsquare square_source VSS v = 2 * v(RFIN, VSS) * v(RFIN, VSS)
rsquare square_source square 50
tdelay square VSS late VSS z0=50 td=12.5n rel=10 abs=10
rterm late VSS 50
bcubic drive VSS v = 4 * v(RFIN, VSS) - 2000 * v(RFIN, VSS) * v(RFIN, VSS) * v(RFIN, VSS) + 1700 * v(RFIN, VSS) * v(late, VSS)
rout drive RFOUT 1m
xai ai VDD VSS ibias ai_stand_in
.ends lna_wlan24
