* Matched 6 dB pi pad, with a diode-connected nmos on the supply
* The nmos gives the mismatch samples something to vary, because signoff reports a row whose samples all agree as not measured.
.subckt bench_pad RFIN RFOUT VDD VSS
rshunt_in RFIN VSS 150
rseries RFIN RFOUT 37.5
rshunt_out RFOUT VSS 150
xmload VDD VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends bench_pad
