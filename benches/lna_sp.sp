@CELL@ S-parameter bench
.param vtune = @TUNE@

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vpd pd 0 dc 0
vtune tune 0 {vtune}

* PORTS
* ngspice's port sources keep their z0 in series in .ac too, so the .ac cross-check
* runs on this same fixture with port 2 as the load.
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

* SWEEP
* ngspice's .sp stops at the last whole step below its end frequency, so the sweep is
* asked for one step more and ends on the first point at or above SWEEP_HIGH.
let stop = @SWEEP_HIGH@ * 10^(1/200)
sp dec 200 @SWEEP_LOW@ $&stop
set spplot = $curplot
let hz = real(frequency)
let last = length(hz) - 1
let index = vector(length(hz))
* An exact zero, as from an ideal match, is read as -400 dB, because db() refuses it.
let s11db = db(mag(s_1_1) + 1e-20)
let s12db = db(mag(s_1_2) + 1e-20)
let s21db = db(mag(s_2_1) + 1e-20)
let s22db = db(mag(s_2_2) + 1e-20)

let f_spec = @F@
let band_low = @BAND_LOW@
let band_high = @BAND_HIGH@
if f_spec < hz[0] or f_spec > hz[last] or band_low < hz[0] or band_high > hz[last] or band_low >= band_high
  echo Error: the spec frequency and the band must lie inside the sweep, the band low end first
  quit 1
end

* POINTS BELOW THE SPEC FREQUENCY AND THE BAND EDGES
* Each is the last point at or below its frequency, kept one short of the sweep end so that
* it has a point above it to interpolate against.
let k_spec = vecmax((hz le f_spec) * index)
let k_low = vecmax((hz le band_low) * index)
let k_high = vecmax((hz le band_high) * index)
if k_spec eq last
  let k_spec = last - 1
end
if k_high eq last
  let k_high = last - 1
end

* S21 AT THE SPEC FREQUENCY
let weight = (f_spec - hz[k_spec]) / (hz[k_spec + 1] - hz[k_spec])
let s21_db = s21db[k_spec] + weight * (s21db[k_spec + 1] - s21db[k_spec])

* BANDWIDTH
* An edge that S21 never crosses is the sweep end. The width is 0 when S21 at the spec
* frequency is itself more than 3 dB below the peak.
let level = vecmax(s21db) - 3
let bw_ghz = 0
if s21_db >= level
  let low_edge = hz[0]
  let k = k_spec
  while k >= 0
    if s21db[k] < level
      let low_edge = hz[k] + (level - s21db[k]) * (hz[k + 1] - hz[k]) / (s21db[k + 1] - s21db[k])
      break
    end
    let k = k - 1
  end
  let high_edge = hz[last]
  let k = k_spec + 1
  while k <= last
    if s21db[k] < level
      let high_edge = hz[k - 1] + (level - s21db[k - 1]) * (hz[k] - hz[k - 1]) / (s21db[k] - s21db[k - 1])
      break
    end
    let k = k + 1
  end
  let bw_ghz = (high_edge - low_edge) / 1e9
end

* WORST REFLECTION AND ISOLATION IN THE BAND
* The points inside the band and the values interpolated at both of its edges.
let inside = (hz ge band_low) * (hz le band_high)
let weight_low = (band_low - hz[k_low]) / (hz[k_low + 1] - hz[k_low])
let weight_high = (band_high - hz[k_high]) / (hz[k_high + 1] - hz[k_high])
foreach term s11 s12 s22
  let values = {$term}db
  let worst = vecmax(values * inside - 1000 * (1 - inside))
  let edge = values[k_low] + weight_low * (values[k_low + 1] - values[k_low])
  if edge > worst
    let worst = edge
  end
  let edge = values[k_high] + weight_high * (values[k_high + 1] - values[k_high])
  if edge > worst
    let worst = edge
  end
  let {$term}_max_db = worst
end

* STABILITY
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * conj(s_1_1)) + mag(s_1_2 * s_2_1))
let mu_min = vecmin(mu)

print s21_db bw_ghz s11_max_db s12_max_db s22_max_db mu_min

* CURVES FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata sparams.txt s11db s21db s12db s22db

* CROSS-CHECK AGAINST .AC
* S21 = 2 V(port2) / Vs, with port 1 as the source of 1 V and port 2 as the load.
ac lin 1 @F@ @F@
let s21_ac_diff_db = abs(db(2 * v(port2)) - {$spplot}.s21_db)
print s21_ac_diff_db
.endc
.end
