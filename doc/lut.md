# Lookup tables

The sizers read device data from tables that `solvind lut build` simulates from the kit's own models. Each ngspice run loads one corner section at one temperature and sweeps every device of that section, so `make lut` (the MOS corners tt, ss, ff and fs and three HBT corners, at -40 C, 27 C and 85 C) is 21 runs and 33 tables under build/lut/ihp-sg13g2/DEVICE/CORNER_TEMPC.tsv. The gyrator sizer reads fs at 85 C for its shifter-feed point (doc/gyrator_sizing.md). The tables are built, not committed.

```
bin/solvind lut build -corners "mos_tt mos_ss mos_ff mos_fs" -hbt "hbt_typ hbt_bcs hbt_wcs" -temps "27 -40 85"
bin/solvind lut value nmos mos_tt 27 gm -vgs 0.6 -vds 0.6 -vsb 0 -l 0.13u
bin/solvind lut value npn hbt_typ 27 gm -vbe 0.875 -vce 1.0 -nx 1
```

The reader (`::solvind::lut::value`) interpolates linearly in the bias axes, takes the nearest drawn length, and needs an emitter count that was drawn. A point outside the grid is an error, and so is an npn13G2 point outside the model's valid range (see HBT tables). A table whose header names other models than the kit now holds (an md5 over the model and compiled-model folders) is refused, so a kit update forces a rebuild.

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

npn13G2 is drawn at every emitter count from 1 to 10, with self-heating on as the kit ships it. VBE runs in 5 mV steps from 0.6 V to 0.92 V at 27 C. The axis moves by -1.5 mV/K, rounded to the step, so at Nx = 1 and VCE = 1 V it spans 61 nA to 3.46 mA at -40 C, 85 nA to 1.95 mA at 27 C and 123 nA to 1.08 mA at 85 C (`make lut`). VCE runs from 0.4 V to 1.3 V in 0.1 V steps.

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

### Model range

The kit's KLayout device generator for npn13G2 takes Nx from 1 to 10. The header of the kit's HBT model card, under "Valid range for model", gives Nx = 1 to 10 and IC under 0.003 Nx A. Outside that range the model is not merely unverified. Its substrate capacitance is 23 fF less 1.5 fF per emitter, so a device of 16 emitters gets -1 fF and one of 20 gets -7 fF, and ngspice takes both without a warning (DR17). The tables therefore stop at ten emitters.

The reader refuses an emitter count outside 1 to 10 before it opens a table. It also refuses every point whose interpolated IC is not under 3 mA per emitter, whichever figure is asked for, and the message names the current and the limit. The rows over the limit stay in the tables, because a point just under it is interpolated from a row under and a row over. In the tables of `make lut` they lie at the top of the VBE axis, in three tables only:

| table | rows over the limit | lowest VBE among them |
|---|---|---|
| hbt_typ, -40 C | 339 of 6500 | 0.99 V |
| hbt_bcs, -40 C | 939 of 6500 | 0.96 V |
| hbt_bcs, 27 C | 17 of 6500 | 0.915 V |

A Q1 of more than ten emitters is several equal devices. `::solvind::lut::emitter_split` turns a total into the fewest equal devices of at most ten emitters each, and it refuses a split whose devices would carry fewer than five. Each device brings its own ring section and its own collector-substrate junction, which the model grows as Nx to the 0.8, so many small devices load the collector more than a few large ones. A refused total is reported with the nearest totals below and above that split.

| total | devices | emitters each |
|---|---|---|
| 1 to 10 | 1 | the total |
| 12, 14, 16, 18, 20 | 2 | 6, 7, 8, 9, 10 |
| 15, 21, 24, 27, 30 | 3 | 5, 7, 8, 9, 10 |
| 11, 13, 17, 19, 22 | refused | |

Every row of this table is checked by tests lut-7.1 to lut-7.4 of `tclsh tests/lut.test`.

Two parts of the kit's range are not enforced. The model card also gives VBE from 0.65 V to 0.96 V, which the VBE axis passes at every temperature (0.6 V to 0.92 V at 27 C, 0.515 V to 0.835 V at 85 C, 0.7 V to 1.02 V at -40 C), and the reader reads those points. The device generator gives an Icmax of 3 mA at a VCE of 2 V and half of it at 0.5 V, while the reader holds 3 mA per emitter at every VCE of the table, which starts at 0.4 V.

### Check against a second simulation

The check deck compares these figures with a second simulation at Nx = 1, VBE = 0.875 V and at Nx = 10, VBE = 0.8 V, both at VCE = 1 V. gm and go come from central differences of IC on copies with self-heating off and dtemp set to the table's rise, so the copies sit at the device's own temperature. They carry the same IC to 0.01 %. `tclsh tests/lut.test` prints the following agreements:

- gm within 0.01 %
- go within 3.3 %
- cbc and ccs within 0.8 %, against the imaginary base current for a collector drive and the imaginary collector current for a substrate drive
- rb within 1.8 % of the DC drop (VBE less the inner VBE and IE re, over IB)
- fT within 0.7 % of ngspice's own `meas` of the unity point

The DC drop behind rb is about 0.12 mV at one emitter, so it follows small differences in IC between the table's run and the check deck. When the deck grew from nine to ten devices, IC at Nx = 1 and 0.875 V moved by 0.006 %, within the solver's tolerance, and the rb agreement went from 0.6 % to 1.8 % (`tclsh tests/lut.test` on both decks).

The hand value gm_i / (2 pi (Cbe + Cbc)), with gm_i taken back from the terminal gm through re and rb, lies within 10 % of the stored fT. It leaves out the delay of Cbc through re and the collector resistance.

At one emitter and 0.97 mA the terminal gm is 15.6 mS against 36 mS for IC/VT at the self-heated temperature. That is a ratio of 0.43 (test lut-3.3, which prints both), which confirms DR1. DR1 quotes 19 mS for the same point. The table's figure is lower because it is the RF value, and IC also sits slightly under 1 mA.

## Hazards found

- **selft mixed in one deck.** A deck that holds npn13G2 instances with selft=0 and with selft=1 gives the selft=0 instances the self-heated result when a selft=1 instance follows them. At 0.875 V and one emitter an isothermal instance carries 0.840 mA alone and 0.973 mA with a heated one after it (`tclsh studies/selft_mixing.tcl`). The check deck therefore puts its heated device first, and the LNA decks must keep one setting throughout.
- **85 C operating points.** With nine self-heated devices in one matrix (the emitter list before DR17), the operating point at a few bias points of the 85 C runs failed with the default solver: gmin and source stepping failed and then the transient operating point stopped with "timestep too small". The HBT deck runs KLU with a 1 Tohm shunt on every node, a pivot tolerance of 1e-20 and 500 iterations for the operating point and for source stepping. The 85 C logs still show singular-matrix warnings on which ngspice recovers. The build fails a table unless IC rises with VBE along every sweep and gm and IB are positive. Nothing more was checked on those points.

## Benchmark

`make bench-lut` builds three MOS and three HBT corners at 27 C into build/lut-bench:

- 10.9 s on 8 cores, and 15.5 s when pinned to two cores with `taskset -c 0,1`
- each MOS run finishes in 4 s to 9 s and each HBT run in 9 s to 11 s, parsing included
- the tables are parsed one at a time in the main process, which sets the spread

`make lut` with 18 runs took 28.4 s on 8 cores and 44.4 s on two. These figures and the ones above were measured with nine emitter counts. With the ten counts of today, `make lut` took 33.6 s on 8 cores, on a machine shared with other jobs, and was not repeated on two cores. Run with make lut's corners and temperatures and `-jobs 3`, the build took 49.2 s with nine counts and 49.8 s with ten. With mos_fs added (21 runs), `make lut` took 39.1 s on 8 cores, again on a shared machine.
