@AI_CELL@ active-inductor bench
.param ibias = @IBIAS@

* FIXTURE
* The cell alone at its design bias current, with M2's n-well on P
vdd vdd 0 {vdd}
iref vdd ibias {ibias}
vport drive 0 dc 0 ac 1
cblock drive p 1

* CELL
xdut p vdd 0 ibias @AI_CELL@
xwell p vdd 0 ibias @AI_CELL@_well

.control
ac dec 200 @SWEEP_LOW@ @SWEEP_HIGH@
let y = -vport#branch
let hz = real(frequency)
let imy = imag(y)
let rey = real(y)

* L AND Q AT THE SPEC FREQUENCY
meas ac im_f find imy at=@F@
meas ac re_f find rey at=@F@
let l_f_nh = -1e9 / (2 * pi * @F@ * im_f)
let q_f = -im_f / re_f

* SELF-RESONANCE
* The first sign change of Im Y11 from inductive to capacitive, or the sweep end if there is none
let last = length(hz) - 1
let fsr_ghz = hz[last] / 1e9
let k = 1
while k <= last
  if imy[k - 1] * imy[k] <= 0
    let fsr_ghz = (hz[k - 1] - imy[k - 1] * (hz[k] - hz[k - 1]) / (imy[k] - imy[k - 1])) / 1e9
    break
  end
  let k = k + 1
end
print l_f_nh q_f fsr_ghz

* CURVES FOR THE DATASHEET
let l_nh = -1e9 / (2 * pi * hz * imy)
let q = -imy / rey
set wr_singlescale
set wr_vecnames
wrdata ai.txt l_nh q
.endc
.end
