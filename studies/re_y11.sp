least real part of Y11 from 10 MHz to 40 GHz

.param ibias = 25u
vdd vdd 0 {vdd}
iref vdd ibias {ibias}
vport drive 0 dc 0 ac 1
cblock drive p 1
xdut p vdd 0 ibias gyrator_wk4n

.control
ac dec 100 10meg 40g
let rey = real(-vport#branch)
meas ac re_min min rey
meas ac re_min_hz min_at rey
let re_min_ms = 1000 * re_min
let re_min_ghz = re_min_hz / 1e9
print re_min_ms
print re_min_ghz
.endc
.end
