one figure, its value put in by each test in place of @VALUE@
vdd vdd 0 {vdd}
xdut p vdd 0 ibias gyrator_wk4n

.control
op
echo "value = @VALUE@"
.endc
.end
