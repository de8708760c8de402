* Four kit devices named as in gyrator_wk4n, with x, n, g and vb3 held by ideal sources
.subckt gyrator_wk4n P VDD VSS IBIAS
vx x VSS 0.6
vn n VSS 0.3
vg g VSS 0.1
xm1 n P VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6
xm3 x vb3 n VSS sg13_lv_nmos w=16u l=0.13u ng=4
vb3 vb3 VSS 0.75
xmpj2 x pb VDD VDD sg13_lv_pmos w=11.2u l=0.3u ng=8
xmpj4 vb3 pb VDD VDD sg13_lv_pmos w=1.4u l=0.3u ng=1
vpb pb VSS 0.75
rp P VSS 1k
vp P VSS 0.55
rbias IBIAS VSS 1k
.ends gyrator_wk4n
