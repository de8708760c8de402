least real part of Y11 from 10 MHz to 40 GHz

.param ibias = 25u
vdd vdd 0 {vdd}
iref vdd ibias {ibias}
vport drive 0 dc 0 ac 1
cblock drive p 1
xdut p vdd 0 ibias gyrator_wk4n
xwells p vdd 0 ibias gyrator_wk4n_wells

.control
ac dec 200 10meg 40g
let rey = real(-vport#branch)

* WHOLE SWEEP
meas ac re_min min rey
meas ac re_min_hz min_at rey
let re_min_ms = 1000 * re_min
let re_min_ghz = re_min_hz / 1e9

* OUTSIDE THE Y11 BENCH'S SWEEP
meas ac re_low min rey from=10meg to=100meg
meas ac re_high min rey from=20g to=40g
meas ac re_high_hz min_at rey from=20g to=40g
let re_low_ms = 1000 * re_low
let re_high_ms = 1000 * re_high
let re_high_ghz = re_high_hz / 1e9

print re_min_ms re_min_ghz re_low_ms re_high_ms re_high_ghz
.endc
.end
