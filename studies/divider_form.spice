* Level shifter of the first plan: PMOS M1 and M3, NMOS follower M2, a 20 k / 80 k divider from VDD to X
* bypassed by 1 pF, and ideal bias currents. Kept only to show how X moves over sf and fs.
.subckt gyrator_wk4n P VDD VSS IBIAS
xm1 n P VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8
xm3 x vb3 n VDD sg13_lv_pmos w=40u l=0.13u ng=8
vb3 vb3 VSS 0.45
i3 n VSS 0.5m
i2 x VSS 0.3m
rt VDD g 20k
rb g x 80k
cb x g 1p
xm2 VDD g P VSS sg13_lv_nmos w=40u l=0.13u ng=8
i1 P VSS 0.3m
rbias IBIAS VSS 10k
.ends gyrator_wk4n
