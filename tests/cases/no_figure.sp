an operating point and nothing printed
vdd vdd 0 {vdd}
xdut p vdd 0 ibias gyrator_wk4n

.control
op
.endc
.end
