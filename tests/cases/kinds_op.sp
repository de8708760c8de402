every device kind at its operating point
vdd vdd 0 {vdd}
xcell out in vdd 0 kinds

.control
op
let idd_ma = -1000 * vdd#branch
print idd_ma
.endc
.end
