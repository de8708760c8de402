garbled deck
vdd vdd 0 {vdd}
xdut p vdd 0 ibias gyrator_wk4n
rload p 0
%% half a line of something else
.control
op
let idd_ma = -1000 * vdd#branch
print idd_ma
.endc
.end
