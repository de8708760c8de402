* An LNA netlist reduced to its AI instance and cell
.subckt lna_wlan24 RFIN RFOUT VDD VSS PD TUNE
xcc c cc1 cap_cmim w=71.22u l=71.22u
xrl cc1 ai VSS rppd w=2u l=1.02u b=0
xai ai VDD VSS ibias lna_wlan24_ai
.ends lna_wlan24

.subckt lna_wlan24_ai P VDD VSS IBIAS
xm1 n P VSS VSS sg13_lv_nmos w=13u l=0.13u ng=4
xm2 VSS g P P sg13_lv_pmos w=30.12u l=0.13u ng=6
.ends lna_wlan24_ai

.subckt lna_wlan24_ai P VDD VSS IBIAS
rp P VSS 1k
.ends lna_wlan24_ai
