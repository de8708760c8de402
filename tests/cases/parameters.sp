supply and a parameter, read back
vdd vdd 0 {vdd}
vtune tune 0 {vtune}
rtune tune 0 1k
xdut p vdd 0 ibias gyrator_wk4n

.control
op
let supply = v(vdd)
let tune = v(tune)
print supply tune
.endc
.end
