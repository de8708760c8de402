a figure from a vector that does not exist
vdd vdd 0 {vdd}
xdut p vdd 0 ibias gyrator_wk4n

.control
op
let value = 1000 * nothing#branch
print value
.endc
.end
