gyrator_wk4n one-port Y11 bench

* FIXTURE
.param ibias = 25u
vdd vdd 0 {vdd}
iref vdd ibias {ibias}
vport drive 0 dc 0 ac 1
cblock drive p 1

* CELL
xdut p vdd 0 ibias gyrator_wk4n
* The n-well junctions to the substrate are in neither the schematic nor the extracted
* netlist, because the kit's PMOS has no substrate pin. They come from the layout's well report.
xwells p vdd 0 ibias gyrator_wk4n_wells

.control
op
let idd_ma = -1000 * vdd#branch
print idd_ma

ac dec 200 100meg 20g
let y = -vport#branch
let imy = imag(y)
let rey = real(y)
let hz = real(frequency)

* L AND Q AT 1 GHZ AND 2.4 GHZ
meas ac im_1g find imy at=1g
meas ac re_1g find rey at=1g
meas ac im_2g4 find imy at=2.4g
meas ac re_2g4 find rey at=2.4g
let l_1g_nh = -1e9 / (2 * pi * 1e9 * im_1g)
let q_1g = -im_1g / re_1g
let l_2g4_nh = -1e9 / (2 * pi * 2.4e9 * im_2g4)
let q_2g4 = -im_2g4 / re_2g4

* SELF-RESONANCE
* The first sign change of Im Y11 after the sweep start, interpolated; the sweep end when there is none.
let last = length(hz) - 1
let fsr_ghz = hz[last] / 1e9
let k = 1
while k <= last
  if imy[k-1] * imy[k] <= 0
    let fsr_ghz = (hz[k-1] - imy[k-1] * (hz[k] - hz[k-1]) / (imy[k] - imy[k-1])) / 1e9
    break
  end
  let k = k + 1
end

* LEAST RE Y11 OVER THE SWEEP
* The least sweep point, not interpolated. Its frequency is within one step (1.2 %) of the true minimum.
meas ac re_min min rey
meas ac re_min_hz min_at rey
let re_min_ms = 1000 * re_min
let re_min_ghz = re_min_hz / 1e9

print l_2g4_nh q_2g4 l_1g_nh q_1g fsr_ghz re_min_ms re_min_ghz
.endc
.end
