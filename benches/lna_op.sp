@CELL@ operating-point bench
.param vtune = @TUNE@

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vpd pd 0 dc 0
vtune tune 0 {vtune}

* CELL
* RFIN and RFOUT are AC-coupled in use, so the fixture leaves them to the block's own bias.
xdut rfin rfout vdd 0 pd tune @CELL@
* The well diode is placed on the block's inner net by its flattened name, so the block's
* netlist, which LVS compares, stays without it.
xwell xdut.@AI_P_NET@ vdd 0 xdut.@AI_IBIAS_NET@ @AI_WELL@

.control
* ENABLED
op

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

let idd_ma = -1000 * vdd#branch
print idd_ma

* POWERED DOWN
let pd_high = v(vdd)
alter vpd dc = $&pd_high
op
let idd_pd_ua = -1e6 * vdd#branch
print idd_pd_ua
.endc
.end
