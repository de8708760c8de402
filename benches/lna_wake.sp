@CELL@ wake-up bench
.param vtune = @TUNE@

* SUPPLY AND CONTROLS
* The .op takes PD's dc value (enabled), and the transient starts from the pulse's first
* value (powered down), so the block has settled in power-down before PD falls at 0.5 us.
vdd vdd 0 {vdd}
vpd pd 0 dc 0 pulse({vdd} 0 0.5u 1n 1n 10u 20u)
vtune tune 0 {vtune}

* LOAD
* RFIN and RFOUT are AC-coupled in use, so only the load capacitance is placed here.
cload rfout 0 @CLOAD@

* CELL
xdut rfin rfout vdd 0 pd tune @CELL@
* The well diode is placed on the block's inner net by its flattened name, so the block's
* netlist, which LVS compares, stays without it.
xwell xdut.@AI_P_NET@ vdd 0 xdut.@AI_IBIAS_NET@ @AI_WELL@

.control
* SETTLED CURRENT
op
let settled = -vdd#branch
set opplot = $curplot

* WELL DIODE ON P
* A name missing from the circuit leaves 1e30 in place, because a failed let assigns nothing.
* On P the diode node and the gate of M1 are one node, and 0.5 mV covers J1's 0.25 mA over 2 ohm of extracted wiring (studies/well_node.tcl).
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

* WAKE-UP
* The run must outlast the longest wake time a row allows, because a current that has not
* settled by its end is given the run's length after PD falls.
tran 1n 3u 0 1n
let idd = -vdd#branch
let pd_volts = v(pd)
let last = length(time) - 1
let index = vector(length(time))

* PD FALLING
* The last point above half the supply and the crossing after it
let half = v(vdd)[0] / 2
let k = vecmax((pd_volts gt half) * index)
if k ge last
  echo Error: PD never fell during the run
  quit 1
end
let t_fall = time[k] + (pd_volts[k] - half) * (time[k + 1] - time[k]) / (pd_volts[k] - pd_volts[k + 1])
let first = k + 1

* LAST POINT OUTSIDE 5 %
let band = 0.05 * abs({$opplot}.settled)
let deviation = abs(idd - {$opplot}.settled)
let k = last
while k > first and deviation[k] le band
  let k = k - 1
end
if deviation[k] le band
  let t_on_us = 0
else
  if k eq last
    echo wake-up: the supply current is still outside 5 % of its settled value at the end of the run
    let t_on_us = (time[last] - t_fall) * 1e6
  else
    let t_cross = time[k] + (deviation[k] - band) * (time[k + 1] - time[k]) / (deviation[k] - deviation[k + 1])
    let t_on_us = (t_cross - t_fall) * 1e6
  end
end
print t_on_us
.endc
.end
