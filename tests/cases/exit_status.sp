a figure, then an exit with status 3
vdd vdd 0 {vdd}
xdut p vdd 0 ibias gyrator_wk4n

.control
op
echo "value = 1"
quit 3
.endc
.end
