saturation voltages of the headroom case read with show
vdd vdd 0 {vdd}
xdut p vdd 0 ibias gyrator_wk4n
.control
op
show n.xdut.xmpj2.nsg13_lv_pmos n.xdut.xm3.nsg13_lv_nmos n.xdut.xm1.nsg13_lv_nmos n.xdut.xmpj4.nsg13_lv_pmos : vdss
.endc
.end
