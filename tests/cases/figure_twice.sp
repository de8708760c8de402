one figure printed twice
vdd vdd 0 {vdd}
xdut p vdd 0 ibias gyrator_wk4n

.control
op
echo "value = 1"
echo "value = 2"
.endc
.end
