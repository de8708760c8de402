* Transconductance of 50 mS with 1k of feedback, 50 ohm at the input and a negative
* conductance of @GOUT@ at the output, with a shunt @LOUT@ across it
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rin RFIN VSS 50
rfeedback RFIN RFOUT 1k
gforward RFOUT VSS RFIN VSS 50m
gout RFOUT VSS RFOUT VSS @GOUT@
lout RFOUT VSS @LOUT@
xai ai VDD VSS ibias ai_stand_in
.ends lna_wlan24
