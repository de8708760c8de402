# Lookup tables

The sizers read device data from tables that `solvind lut build` simulates from the kit's own models. Each ngspice run loads one corner section at one temperature and sweeps every device of that section, so `make lut` (three MOS corners and three HBT corners at -40 C, 27 C and 85 C) is 18 runs and 27 tables under build/lut/ihp-sg13g2/DEVICE/CORNER_TEMPC.tsv. The tables are built, not committed.

```
bin/solvind lut build -corners "mos_tt mos_ss mos_ff" -hbt "hbt_typ hbt_bcs hbt_wcs" -temps "27 -40 85"
bin/solvind lut value nmos mos_tt 27 gm -vgs 0.6 -vds 0.6 -vsb 0 -l 0.13u
bin/solvind lut value npn hbt_typ 27 gm -vbe 0.875 -vce 1.0 -nx 1
```

The reader (`::solvind::lut::value`) interpolates linearly in the bias axes, takes the nearest drawn length, and needs an emitter count that was drawn. A point outside the grid is an error. A table whose header names other models than the kit now holds (an md5 over the model and compiled-model folders) is refused, so a kit update forces a rebuild.

## MOS tables

sg13_lv_nmos and sg13_lv_pmos are drawn at 5 um in two fingers, at lengths of 0.13, 0.3, 0.5 and 1.0 um. VGS runs from 0 to 1.3 V in 25 mV steps, VDS from 0 to 1.3 V in 50 mV steps and VSB from 0 to 0.6 V in 0.1 V steps. For PMOS the voltages and the current are magnitudes.

| column | unit | made from |
|---|---|---|
| id, gm, gmb, go | A, S per um | PSP operating-point values ids, gm, gmb, gds |
| cgs | F per um | cgs + cgsol |
| cgd | F per um | cgd + cgdol |
| cgg | F per um | cgg + cgsol + cgdol |
| cdb | F per um | cdb + cjd |
| csb | F per um | csb + cjs |
| ft | Hz | gm / (2 pi cgg) |

The PSP operating-point capacitances leave out the overlap and junction parts, which are most of Cgd and Cdb at 0.13 um (0.5 fF/um of overlap on each side), so they are added back. The sum was checked against the imaginary terminal currents of an .ac run, one terminal driven at a time. At VGS 0.6 V, VDS 0.6 V, VSB 0.2 V and 0.13 um every capacitance agrees within 0.4 % for both devices, and gm, go and gmb agree with central differences of the drain current to 0.01 % (the `lut check` lines of `tclsh tests/lut.test`).

The stored fT is gm / (2 pi Cgg). The unity point of h21 from an .ac run lies 10.6 % (NMOS) and 10.1 % (PMOS) higher at that point, because the drain current also carries the Cgd feedthrough. Sizing work that needs the unity point has to add that margin.

## HBT tables

npn13G2 is drawn at 1, 2, 4, 6, 8, 10, 12, 16 and 20 emitters, with self-heating on as the kit ships it. VBE runs in 5 mV steps from 0.6 V to 0.92 V at 27 C. The axis moves by -1.5 mV/K, rounded to the step, so at Nx = 1 and VCE = 1 V it spans 61 nA to 3.46 mA at -40 C, 85 nA to 1.95 mA at 27 C and 123 nA to 1.08 mA at 85 C (`make lut`). VCE runs from 0.4 V to 1.3 V in 0.1 V steps.

| column | unit | made from |
|---|---|---|
| ic, ib | A | DC sweep with self-heating |
| gm | S | Re(Y21) at 1 GHz |
| go | S | Re of the emitter current for a collector drive at 1 GHz |
| cbe | F | VBIC cbe + cbex + the model's cbeo |
| cbc | F | VBIC cbc + cbcx + cbep + the model's cbco |
| ccs | F | VBIC cbcp |
| rb | ohm | rbx at the device temperature + 1/gx |
| re | ohm | re at the device temperature |
| ft | Hz | unity point of \|h21\|, log-interpolated on a sweep of five points a decade |
| rise | K | self-heating rise, the voltage of the thermal node |

gm and go are small-signal values at 1 GHz, well above the self-heating pole (near 35 MHz at one emitter, from the model's rth and cth) and well below fT, because that is how the device works in the LNA. Below the pole the thermal feedback changes both. go is read at the emitter, because at 1 GHz the collector current also carries the loss of the substrate network (Rsub of 300 ohm + 100 ohm per emitter behind Ccs), which at ten emitters read at the collector would add about half again to go.

The check deck compares these figures with a second simulation at Nx = 1, VBE = 0.875 V and at Nx = 10, VBE = 0.8 V, both at VCE = 1 V. gm and go come from central differences of IC on copies with self-heating off and dtemp set to the table's rise, so the copies sit at the device's own temperature. They carry the same IC to 0.01 %. `tclsh tests/lut.test` prints the following agreements:

- gm within 0.01 %
- go within 3.3 %
- cbc and ccs within 0.8 %, against the imaginary base current for a collector drive and the imaginary collector current for a substrate drive
- rb within 0.7 % of the DC drop (VBE less the inner VBE and IE re, over IB)
- fT within 0.7 % of ngspice's own `meas` of the unity point

The hand value gm_i / (2 pi (Cbe + Cbc)), with gm_i taken back from the terminal gm through re and rb, lies within 10 % of the stored fT. It leaves out the delay of Cbc through re and the collector resistance.

At one emitter and 0.97 mA the terminal gm is 15.6 mS against 36 mS for IC/VT at the self-heated temperature. That is a ratio of 0.43 (test lut-3.3, which prints both), which confirms DR1. DR1 quotes 19 mS for the same point. The table's figure is lower because it is the RF value, and IC also sits slightly under 1 mA.

## Hazards found

- **selft mixed in one deck.** A deck that holds npn13G2 instances with selft=0 and with selft=1 gives the selft=0 instances the self-heated result when a selft=1 instance follows them. At 0.875 V and one emitter an isothermal instance carries 0.840 mA alone and 0.973 mA with a heated one after it (`tclsh studies/selft_mixing.tcl`). The check deck therefore puts its heated device first, and the LNA decks must keep one setting throughout.
- **85 C operating points.** With nine self-heated devices in one matrix, the operating point at a few bias points of the 85 C runs failed with the default solver: gmin and source stepping failed and then the transient operating point stopped with "timestep too small". The HBT deck runs KLU with a 1 Tohm shunt on every node, a pivot tolerance of 1e-20 and 500 iterations for the operating point and for source stepping. The 85 C logs still show singular-matrix warnings on which ngspice recovers. The build fails a table unless IC rises with VBE along every sweep and gm and IB are positive. Nothing more was checked on those points.

## Benchmark

`make bench-lut` builds three MOS and three HBT corners at 27 C into build/lut-bench:

- 10.9 s on 8 cores, and 15.5 s when pinned to two cores with `taskset -c 0,1`
- each MOS run finishes in 4 s to 9 s and each HBT run in 9 s to 11 s, parsing included
- the tables are parsed one at a time in the main process, which sets the spread

`make lut` with 18 runs takes 28.4 s on 8 cores and 44.4 s on two.
