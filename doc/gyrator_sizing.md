# Gyrator sizing

`solvind size gyrator` sizes a basic or a Weng-Kuo active inductor from its closed forms and the lookup tables, writes its views, and checks the prediction against the one-port bench.

```
solvind size gyrator -topology wengkuo -L 4n -f 2.4G -Qmin 3 -out build/gyrator_wk4n -sweep J1 {300u 375u 450u 525u}
```

| option | default | meaning |
|---|---|---|
| -topology | | basic or wengkuo |
| -L, -f | | target inductance and the frequency it holds at |
| -Qmin | | least Q at -f at every corner |
| -out | build/gyrator_TOPOLOGY | output folder, whose name is the cell's |
| -name | folder name | cell name |
| -tol | 0.3 | L window at the corners, as a fraction of -L |
| -idd | 1.5m | supply budget at the fast corner, bias included |
| -lut | build/lut | lookup tables (doc/lut.md) |
| -sweep | | J1 and four rising currents in whole mirror units |

The output folder gets sizes.tcl, CELL.spice, CELL.sch (kit symbols, netlisted by xschem and compared device by device with CELL.spice on every run), CELL_well.spice, the bench CELL_y11.sp, prediction.csv, prediction.txt, sweep.csv with -sweep, and the run folders. Everything is staged beside the folder and moved in at the end, so a bad input or a failed run leaves nothing. Below the prediction, prediction.txt gives the simulated L, Q, self-resonance, supply current and least Re Y11 (with its frequency) at typ, slow and fast, the simulated slow and fast L against the window, and g at the feed point from the tables. A corner outside the window is printed as a MISS row.

## Circuit

Both topologies use the NMOS-input form of gyrator_wk4n (doc/gyrator_wk4n.md): M1 with its gate at the port, a PMOS follower M2 in a well tied to the port, and the diode level shifter md, rls and cls between X and M2's gate. Weng-Kuo adds the cascode M3, J3 into n and the vb3 stack. In the basic form M1's drain is X. The shifter, the vb3 stack, the mirror units (1.4 / 0.3 um PMOS, 2 / 1 um NMOS, 25 uA each) and the decoupling capacitors come from the kit's template in tcl/solvind/gyrator.tcl and are not sized again.

## Procedure

The sizer works at five points: typ (tt, 27 C, 1.2 V), slow (ss, wcs passives, 85 C, 1.14 V), fast (ff, bcs passives, -40 C, 1.26 V), the headroom point (ss, typical passives, -40 C, 1.14 V) and the feed point (fs, bcs passives, 85 C, 1.26 V). One short ngspice run at each point measures rls, the MIM capacitors and the well diode's capacitance per area and per perimeter. The window is L (1 - tol) to L (1 + tol) at -f, and its geometric centre is L sqrt(1 - tol^2).

1. The signal currents are split by fixed fractions (Weng-Kuo J1 0.34, J2 0.16, J3 0.50, basic J1 0.45, J2 0.55) of a number of units. M1 runs at 25 uA/um and M3 at 12.5 uA/um, each in an even number of fingers of at most 5.5 um and 4 um.
2. The number of units starts at the most whose supply current at the fast corner stays 2 % under -idd.
3. For each number of units, from the most down, M2's width is set by bisection so that the geometric mean of L at -f at the slow and fast corners equals the window's centre. Widths round to whole fingers on a 10 nm grid, and of the two grid widths either side of the centre the nearer is taken. Where even the narrowest M2 that feeds the shifter centres above the window's centre, that narrowest width is kept, and where the widest (200 um) centres below, the widest is kept.
4. Each such design is judged at every point. It must put slow L at or under the window's top and fast L at or over its bottom, reach Q of -Qmin at typ, slow and fast, keep X 50 mV above J2's saturation voltage at the headroom point, and keep g at 45 mV or more by the tables at every point. Of the designs that pass, the one whose centre lies nearest the window's centre, as a ratio, is taken. On a tie the design with more units wins, and then the narrower M2.
5. The search stops at the first design that is centred and passes. It also stops when M2 at its narrowest already centres above the window's centre and either a design has passed or slow L is above the window's top, because fewer units only raise L.
6. The bench then runs at slow and fast. The ratio of simulated to predicted L at each of the two corners, and of the simulated to the predicted supply current, correct the window test, the centre and the budget, and steps 2 to 5 run once more. The tables give a narrower spread than the bench (on gyrator_wk4n the bench reads slow 8 % above the tables and fast 6 % under), so each corner keeps its own ratio.

When no design passes, the sizer names the window, the design centred nearest with its slow and fast L, and every limit that design misses, together with the best worst-corner Q of the designs tried. It writes nothing.

J2's saturation voltage is taken as 2 ID / gm, which is above the model's own figure, so the check is stricter than the rule. On the hand-sized cell at typ the tables gave 0.38 V against a vdss of 0.31 V from an ngspice operating point of the schematic (a probe run, script not kept).

### Shifter feed

The level shifter md is fed by rls from g, and g is one VSG of M2 below the port. A narrow M2 has a large VSG and pulls g towards ground, where md loses its current and X falls with it. The tables read g 19 mV to 23 mV above the schematic's operating point at typ, slow, fast and the feed point, for gyrator_wk4n's signal path and for M2 at 50 um and 40 um (`tclsh studies/shifter_feed.tcl`):

| M2 (um) | typ | slow | fast | feed point |
|---|---|---|---|---|
| 64.8 | 104.3 / 83.4 | 94.8 / 72.1 | 112.9 / 93.8 | 45.6 / 24.7 |
| 50 | 82.2 / 61.6 | 71.4 / 49.1 | 93.6 / 73.8 | 22.3 / 2.3 |
| 40 | 61.7 / 41.1 | 49.3 / 27.3 | 75.1 / 54.8 | below the tables / 0.0 |

Each entry is g in mV from the tables and from the schematic, all at 50 units. The crossings (doc/gyrator_wk4n.md) hold g at 20 mV or more, and the least g over the 46 crossings of gyrator_wk4n lies at the feed point. The sizer therefore asks 45 mV of the tables at every point, and the feed point is one of its points. gyrator_wk4n has 45.6 mV there.

A floor of 20 mV by the tables, as the sizer first had, let through designs that the schematic does not bias. `tclsh studies/signal_path_crossings.tcl` runs the schematic crossings of gyrator_wk4n's configuration on its 50 units with narrower M2, each netlist written by the sizer's own procedures. The misses count every row of gyrator_wk4n, the L window of 2.8 nH to 5.2 nH included.

| M2 (um) | misses | slow L (nH) | slow Q | g at slow (mV) | least g (mV) | least M3 margin (mV) |
|---|---|---|---|---|---|---|
| 30.6 | 122 | 4.420 | 2.67 | 0.7 | 0.0 | -265.1 |
| 40 | 82 | 3.982 | 5.87 | 27.4 | 0.0 | -219.3 |
| 45 | 62 | 4.095 | 6.03 | 39.1 | 0.0 | -165.4 |
| 50 | 32 | 4.245 | 6.02 | 49.0 | 2.3 | -35.1 |
| 55 | 18 | 4.397 | 5.92 | 57.8 | 10.3 | 16.0 |
| 60 | 10 | 4.539 | 5.78 | 65.5 | 18.1 | 43.3 |
| 64.8 | 0 | 4.695 | 5.59 | 72.1 | 24.7 | 61.9 |

The 30.6 um design is what the first floor allowed for 3 nH. Its tables gave 20.2 mV of g and 3.49 nH at slow. Below about 64 um the fs crossings lose the feed and then M3's saturation, and at 30.6 um the shifter starves at the slow corner itself, where L and Q leave the prediction.

## Model

The operating point comes from the tables: VGS of M1 and M2 and VSG of md by inversion of the drain current, mirror outputs at their own drain voltage, n from the vb3 stack, and g from M2 and rls. Every device's gm, gmb, go and capacitances are then read at its bias.

| figure | closed form |
|---|---|
| L | C1 / (gm1 gm2), with gm1 scaled by the cascode's division (gm3 + gmb3 + go3) / (that + go1 + goJ3) and gm2 by cls / (cls + Cg) |
| Rs | the conductance of X over gm1 gm2: J2's go, the cascode's output conductance (go1 go3 / gm3 for Weng-Kuo, go1 for basic) and rls seen through the shifter |
| Rp | 1 / (gm2 + goJ1 + go2) |
| Cp | C2 with Cgs2 |
| self-resonance | sqrt(gm1 gm2 / (C1 C2)) |

C1 is everything on X (J2's Cgd and Cdb, M3's Cgd and Cdb, md) and M2's gate seen through cls. C2 is M1's Cgs and Cgd, J1's drain, and M2's well. The predicted L and Q at each frequency come from the port admittance of this equivalent with the frequency terms kept: the pole of the division at n, M1's Cgd and the port's coupling through Cgs2 and cls into X, Cgs2 beside gm2, md and rls in the shifter, and the movement of the bias nodes pb and vb3 through J2's and M3's Cgd. The last matters. In a probe run on the hand-sized cell (1 F added from pb to VDD and from vb3 to VSS, without the well diode, script not kept), Q at 2.4 GHz rose from 5.7 to 9.5.

## Results

`make gyrator_wk4n` runs the sizer for gyrator_wk4n. Its prediction at typ (build/gyrator_wk4n/prediction.txt):

| quantity | f (GHz) | predicted | simulated | error (%) |
|---|---|---|---|---|
| L (nH) | 1.0 | 3.908 | 3.784 | 3.3 |
| Q | 1.0 | 2.278 | 2.748 | -17.1 |
| L (nH) | 2.4 | 3.720 | 3.804 | -2.2 |
| Q | 2.4 | 4.372 | 5.823 | -24.9 |

The model underestimates Q at both frequencies. Q at 2.4 GHz is a small difference of the port's conductances, and the bias-node terms are single-pole estimates. C1 is 87.3 fF against a Cgs2 of 49.9 fF, and C2 is 128 fF against a Cgs1 of 30.0 fF. The textbook L would be 1.28 nH against 3.33 nH from the full capacitances.

The reference thesis writes the Weng-Kuo Q as w Cgs2 gm3 / (go1 go2), while w L / Rs from its own L and Rs gives go3. At typ the go2 form gives 3.64 at 1 GHz and 8.74 at 2.4 GHz, the go3 form 5.57 and 13.4, and the simulation 2.75 and 5.82. The simulation is nearer the go2 form at both frequencies, but neither is within 50 %, because both leave out Rp and the capacitance at X. The thesis's Rp = 1 / go2 (3.65 kohm) is further from the simulated Rp, read as 1 / Re Y11 at the self-resonance (573 ohm), than 1 / gm2 (200 ohm). The simulated figure is 2.9 times 1 / gm2. A negative conductance from the loop's excess phase near the resonance would explain it, but no run has separated it.

The basic topology at 6 nH and 8 nH (tests e2e-basic-6n and e2e-basic-8n) predicts L within 1.2 % and Q within 3.6 % at both frequencies, with Q of about 1.1. At 3 nH and 4 nH no basic design fits the 1.5 mA budget, and the sizer says so.

The J1 sweep of gyrator_wk4n at typ, 2.4 GHz (build/gyrator_wk4n/sweep.csv) shows L falling as J1 rises, as in the thesis (section 3.1, Table 3.1):

| J1 (uA) | units | predicted L (nH) | simulated L (nH) | simulated Q |
|---|---|---|---|---|
| 300 | 12 | 4.644 | 4.821 | 4.64 |
| 375 | 15 | 4.028 | 4.137 | 5.38 |
| 450 | 18 | 3.594 | 3.661 | 6.03 |
| 525 | 21 | 3.265 | 3.313 | 6.60 |

tests/gyrator.test fails when a prediction row outside 30 % or a broken trend is not listed in signoff/pending, and also when a listed row is met.

### Reach of the template

With the shifter's floor and the window test above, the Weng-Kuo template at 2.4 GHz, Qmin 3 and the default budget of 1.5 mA sizes targets from 3.65 nH upwards, and refuses 3.6 nH and below (`solvind size gyrator -topology wengkuo -f 2.4G -Qmin 3` with each -L, on the tables of `make lut`). At the low end every design sits at 50 units with M2 near 64.4 um, the narrowest that feeds the shifter at the feed point, so the low end is set by the feed and not by the budget. Those are the sizes of gyrator_wk4n give or take one finger step, and the bench puts its slow L at 4.68 nH to 4.70 nH.

| -L | -idd | result | units | M2 (um) | slow, typ, fast L at -f on the bench (nH) |
|---|---|---|---|---|---|
| 3 nH | 1.5 mA | refused, slow L 4.18 nH by the tables over the top of 3.9 nH | 52 nearest | 68.12 | |
| 3.05 nH | 1.5 mA | refused, slow L 4.18 nH by the tables over the top of 3.97 nH | 52 nearest | 68.12 | |
| 3.6 nH | 1.5 mA | refused, slow L over the top of 4.68 nH (test e2e-past-reach) | 50 nearest | 64.4 | |
| 3.65 nH | 1.5 mA | sized | 50 | 64.44 | 4.683, 3.795, 3.038 |
| 4 nH | 1.5 mA | sized, the sizes of gyrator_wk4n | 50 | 64.8 | 4.695, 3.804, 3.045 |
| 5 nH | 1.5 mA | sized | 42 | 60.48 | 5.940, 4.793, 3.822 |
| 6 nH | 1.5 mA | sized | 36 | 53.8 | 7.121, 5.735, 4.566 |
| 8 nH | 1.5 mA | sized | 28 | 44.5 | 9.541, 7.648, 6.058 |
| 3 nH | 2 mA | sized | 69 | 93.42 | 3.528, 2.866, 2.302 |

The 3 nH refusals end in the first pass, before the bench has corrected the tables, so their figures are the tables' own. The bench reads slow about 8 % above the tables, so the true slow L of that design is higher still. 3 nH at the default budget stands in signoff/pending as solvind:sizer:wengkuo_3n_2g4, and test e2e-wengkuo-3n holds that row to the sizer's result.

The 3 nH design at 2 mA was run through the schematic crossings of gyrator_wk4n's configuration with its netlist (`tclsh studies/signal_path_crossings.tcl`). Its g holds 34.6 mV at worst and M3 keeps 87.6 mV, but J2 falls to 42.3 mV at sf, bcs, 85 C, 1.14 V, under the crossings' 50 mV. The sizer judges J2 at the headroom point only. Its 2 ID / gm from the tables reads far below the model's vdss, and most of all when hot. For gyrator_wk4n it gives a J2 margin of 67.0 mV at the headroom point and -14.6 mV at that crossing, where the schematic has 180.7 mV and 59.1 mV (`tclsh studies/shifter_feed.tcl`), so the sizer cannot judge J2 at the crossing from the tables. A cell sized for another target therefore needs its own crossings run before it counts as closed.

At 5 GHz, 2 nH and Qmin 3 the template has no design. At 3 mA the nearest is 109 units with M2 at 139.2 um, the narrowest that feeds the shifter, with slow L 3.44 nH and fast 2.21 nH by the corrected tables against a window of 1.4 nH to 2.6 nH, and Q of 2.76 at slow. At 6 mA the window is met at 155 units with M2 at 195.3 um, but Q stays between 2.35 and 2.57. The 5 GHz variant therefore needs a template of its own.
