* Unilateral gain of 2. The input is 50 ohm in series with @INPUT@ to ground, the output
* 50 ohm to ground with @OUTPUT@ across it.
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN input 50
xinput input VSS @INPUT@
egain drive VSS RFIN VSS 2
rdrive drive RFOUT 50
xoutput RFOUT VSS @OUTPUT@
rreverse RFOUT RFIN 1g
xai ai VDD VSS ibias ai_stand_in
.ends lna_wlan24

.subckt capacitor_2p a b
c1 a b 2p
.ends capacitor_2p

.subckt inductor_2n a b
l1 a b 2n
.ends inductor_2n

.subckt inductor_2n068 a b
l1 a b 2.068n
.ends inductor_2n068

.subckt open a b
r1 a b 1t
.ends open
