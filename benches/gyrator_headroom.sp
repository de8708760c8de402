gyrator_wk4n headroom of the stack at its operating point

* FIXTURE
.param ibias = 25u
vdd vdd 0 {vdd}
iref vdd ibias {ibias}
xdut p vdd 0 ibias gyrator_wk4n

* Reads device saturation voltages, so it runs on the schematic only.
.control
op
let vx = v(xdut.x)
let vn = v(xdut.n)
let vg = v(xdut.g)
let vb3 = v(xdut.vb3)
let vsat_j2 = @n.xdut.xmpj2.nsg13_lv_pmos[vdss]
let vsat_m3 = @n.xdut.xm3.nsg13_lv_nmos[vdss]
let vsat_m1 = @n.xdut.xm1.nsg13_lv_nmos[vdss]
let vsat_j4 = @n.xdut.xmpj4.nsg13_lv_pmos[vdss]
let j2_margin_mv = 1000 * (v(vdd) - vx - vsat_j2)
let m3_margin_mv = 1000 * (vx - vn - vsat_m3)
let m1_margin_mv = 1000 * (vn - vsat_m1)
let j4_margin_mv = 1000 * (v(vdd) - vb3 - vsat_j4)
let shift_feed_mv = 1000 * vg
let x_v = vx
let n_v = vn
let vb3_v = vb3
print j2_margin_mv
print m3_margin_mv
print m1_margin_mv
print j4_margin_mv
print shift_feed_mv
print x_v
print n_v
print vb3_v
.endc
.end
