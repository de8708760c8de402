* The pad of lna_pad.sp with an active inductor whose P sits @OFFSET@ V above the gate of M1
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
rshunt_in RFIN VSS 150
rseries RFIN RFOUT 37.5
rshunt_out RFOUT VSS 150
xai ai VDD VSS ibias ai_offset
.ends lna_wlan24

.subckt ai_offset P VDD VSS IBIAS
ifeed VSS P 20u
voffset P gate dc @OFFSET@
xm1 gate gate VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends ai_offset
