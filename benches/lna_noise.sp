@CELL@ noise-figure bench
.param vtune = @TUNE@

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vpd pd 0 dc 0
vtune tune 0 {vtune}

* SOURCE AND LOAD
* Both resistors are noiseless, because the figure counts the block's noise against the
* source's alone and the load belongs to the next stage.
vsource drive 0 dc 0 ac 1
rsource drive source @Z0@ noisy=0
cblock1 source rfin 1m
cblock2 rfout load 1m
rload load 0 @Z0@ noisy=0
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

noise v(load) vsource lin 1 @F@ @F@

* NOISE FIGURE
* The source's noise is taken at the standard 290 K, whatever the temperature of the run.
let source_noise = 4 * 1.380649e-23 * 290 * @Z0@
let nf_db = 10 * log10(1 + inoise_spectrum^2 / source_noise)
print nf_db

* CURVES FOR THE DATASHEET
* A single-point noise run leaves only its spectra (noise1), so the sweep's spectra are noise2.
noise v(load) vsource dec 50 @SWEEP_LOW@ @SWEEP_HIGH@
setplot noise2
let source_noise = 4 * 1.380649e-23 * 290 * @Z0@
let nf_db = 10 * log10(1 + inoise_spectrum^2 / source_noise)
set wr_singlescale
set wr_vecnames
wrdata nf.txt nf_db
.endc
.end
