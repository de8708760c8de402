voltage at X of a gyrator cell

.param ibias = 25u
vdd vdd 0 {vdd}
iref vdd ibias {ibias}
xdut p vdd 0 ibias gyrator_wk4n

.control
op
let x_v = v(xdut.x)
print x_v
.endc
.end
