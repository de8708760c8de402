@CELL@ tuning bench
.param vtune = @TUNE_LOW@

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vpd pd 0 dc 0
vtune tune 0 {vtune}

* PORTS
vport1 port1 0 dc 0 ac 1 portnum 1 z0 @Z0@
vport2 port2 0 dc 0 ac 0 portnum 2 z0 @Z0@
* The blocks are 1 mF, because 1 F costs about 5e-4 of S11 at 20 GHz in round-off.
cblock1 port1 rfin 1m
cblock2 rfout port2 1m
cload rfout 0 @CLOAD@

* CELL
xdut rfin rfout vdd 0 pd tune @CELL@
* The well diode is placed on the block's inner net by its flattened name, so the block's
* netlist, which LVS compares, stays without it.
xwell xdut.@AI_P_NET@ vdd 0 xdut.@AI_IBIAS_NET@ @AI_WELL@

.control
* WELL DIODE ON P
* A name missing from the circuit leaves 1e30 in place, because a failed let assigns nothing.
* On P the diode node and the gate of M1 are one node, and 0.5 mV covers J1's 0.25 mA over 2 ohm of extracted wiring (studies/well_node.tcl).
op
let well_tolerance = 0.5e-3
let well_v = 1e30
let well_v = v(xdut.@AI_P_NET@)
let vgs_m1 = 1e30
let vgs_m1 = @n.xdut.@AI_INSTANCE@.xm1.nsg13_lv_nmos[vgs]
if well_v > 1e29
  echo Error: the well diode node xdut.@AI_P_NET@ is not in the circuit
  quit 1
end
if vgs_m1 > 1e29
  echo Error: M1 of the active inductor xdut.@AI_INSTANCE@.xm1 is not in the circuit
  quit 1
end
if abs(well_v - vgs_m1) > well_tolerance
  echo Error: the well diode node xdut.@AI_P_NET@ sits at $&well_v V and not within $&well_tolerance V of the VGS of M1 of $&vgs_m1 V
  quit 1
end
echo well: the diode node xdut.@AI_P_NET@ sits at $&well_v V against the VGS of M1 of $&vgs_m1 V
* The op's plot is dropped, so that the deck's own vectors stay in const as before.
set well_plot = $curplot
setplot const
destroy $well_plot

set wr_singlescale
set wr_vecnames

* SETTINGS
let tune_low = @TUNE_LOW@
let tune_high = @TUNE_HIGH@
let f_spec = @F@
let settings = 7
* A bump under 0.1 dB is ripple, too shallow to track as the peak that TUNE moves.
let prominence_min = 0.1
if tune_low >= tune_high
  echo Error: the TUNE range runs from $&tune_low V to $&tune_high V and must run upwards
  quit 1
end
if f_spec < @SWEEP_LOW@ or f_spec > @SWEEP_HIGH@
  echo Error: the spec frequency $&f_spec Hz must lie inside the sweep
  quit 1
end
let f_peaks = vector(settings)
let failures = 0
* ngspice's .sp stops at the last whole step below its end frequency, so the sweep is
* asked for one step more and ends on the first point at or above SWEEP_HIGH.
let stop = @SWEEP_HIGH@ * 10^(1/200)

foreach run 1 2 3 4 5 6 7
  let setting = tune_low + ($run - 1) * (tune_high - tune_low) / (settings - 1)
  alter vtune dc = $&setting

  * SWEEP
  sp dec 200 @SWEEP_LOW@ $&stop
  set plot_{$run} = $curplot
  let hz = real(frequency)
  let last = length(hz) - 1
  let index = vector(length(hz))
  * An exact zero, as from an ideal match, is read as -400 dB, because db() refuses it.
  let s21db = db(mag(s_2_1) + 1e-20)
  let s21db_{$run} = s21db

  * LARGEST LOCAL MAXIMUM
  * Neither sweep end counts, so k_peak stays 0 when S21 has no maximum inside the sweep.
  let k_peak = 0
  let best = -1e30
  let k = 1
  while k < last
    if s21db[k] > s21db[k - 1] and s21db[k] >= s21db[k + 1] and s21db[k] > best
      let k_peak = k
      let best = s21db[k]
    end
    let k = k + 1
  end

  * PROMINENCE AND REFINED FREQUENCY
  * The parabola runs through the three points around the maximum, on dB against log frequency.
  let prominence = 0
  let f_peak = 0
  if k_peak > 0
    let left_low = vecmin(s21db + 1e6 * (index gt k_peak))
    let right_low = vecmin(s21db + 1e6 * (index lt k_peak))
    let base = left_low
    if right_low > left_low
      let base = right_low
    end
    let prominence = best - base
    let x1 = log10(hz[k_peak - 1])
    let x2 = log10(hz[k_peak])
    let x3 = log10(hz[k_peak + 1])
    let y1 = s21db[k_peak - 1]
    let y3 = s21db[k_peak + 1]
    let shift = ((x2 - x1)^2 * (best - y3) - (x2 - x3)^2 * (best - y1)) / ((x2 - x1) * (best - y3) - (x2 - x3) * (best - y1))
    let f_peak = 10^(x2 - shift / 2)
    let f_peak_ghz = f_peak / 1e9
  end
  let f_peaks[$run - 1] = f_peak

  if k_peak eq 0
    echo Error: S21 at TUNE $&setting V has no maximum inside the sweep so its peak prominence of 0 dB is under the $&prominence_min dB needed
    let failures = failures + 1
  else
    echo tune: at TUNE $&setting V the S21 peak lies at $&f_peak_ghz GHz with a prominence of $&prominence dB
    if prominence < prominence_min
      echo Error: the S21 peak at TUNE $&setting V has a prominence of $&prominence dB which is under the $&prominence_min dB needed
      let failures = failures + 1
    end
  end
end

* PLOT DATA
* The curves are written before a failed peak ends the run, so that its error can be read
* against them.
setplot new
let frequency = {$plot_7}.hz
let s21db_1 = {$plot_1}.s21db_1
let s21db_2 = {$plot_2}.s21db_2
let s21db_3 = {$plot_3}.s21db_3
let s21db_4 = {$plot_4}.s21db_4
let s21db_5 = {$plot_5}.s21db_5
let s21db_6 = {$plot_6}.s21db_6
let s21db_7 = {$plot_7}.s21db_7
setscale frequency
wrdata tune.txt s21db_1 s21db_2 s21db_3 s21db_4 s21db_5 s21db_6 s21db_7
if failures > 0
  quit 1
end

* TUNING RANGE
let f_least = vecmin(f_peaks)
let f_largest = vecmax(f_peaks)
let tuning_pct = (f_largest - f_least) / ((f_largest + f_least) / 2) * 100
let f_peak_low_ghz = f_peaks[0] / 1e9
let f_peak_high_ghz = f_peaks[settings - 1] / 1e9
print tuning_pct f_peak_low_ghz f_peak_high_ghz
.endc
.end
