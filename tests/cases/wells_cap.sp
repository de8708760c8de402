n-well diode capacitance at 0.6 V reverse bias
vdd vdd 0 {vdd}
vwell p 0 dc 0.6 ac 1
xwells p vdd 0 vdd gyrator_wk4n_wells

.control
ac lin 1 1meg 1meg
let c_ff = -1e15 * imag(vwell#branch) / (2 * pi * 1e6)
print c_ff
.endc
.end
