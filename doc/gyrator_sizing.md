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

The output folder gets sizes.tcl, CELL.spice, CELL.sch (kit symbols, netlisted by xschem and compared device by device with CELL.spice on every run), CELL_well.spice, the bench CELL_y11.sp, prediction.csv, prediction.txt, sweep.csv with -sweep, and the run folders. Everything is staged beside the folder and moved in at the end, so a bad input or a failed run leaves nothing.

## Circuit

Both topologies use the NMOS-input form of gyrator_wk4n (doc/gyrator_wk4n.md): M1 with its gate at the port, a PMOS follower M2 in a well tied to the port, and the diode level shifter md, rls and cls between X and M2's gate. Weng-Kuo adds the cascode M3, J3 into n and the vb3 stack. In the basic form M1's drain is X. The shifter, the vb3 stack, the mirror units (1.4 / 0.3 um PMOS, 2 / 1 um NMOS, 25 uA each) and the decoupling capacitors come from the kit's template in tcl/solvind/gyrator.tcl and are not sized again.

## Procedure

The sizer works at four points: typ (tt, 27 C, 1.2 V), slow (ss, wcs passives, 85 C, 1.14 V), fast (ff, bcs passives, -40 C, 1.26 V), and the headroom point (ss, typical passives, -40 C, 1.14 V). One short ngspice run at each point measures rls, the MIM capacitors and the well diode's capacitance per area and per perimeter.

1. The signal currents are split by fixed fractions (Weng-Kuo J1 0.34, J2 0.16, J3 0.50, basic J1 0.45, J2 0.55) of a number of units. M1 runs at 25 uA/um and M3 at 12.5 uA/um, each in an even number of fingers of at most 5.5 um and 4 um.
2. The number of units is the most whose supply current at the fast corner stays 2 % under -idd.
3. M2's width is set by bisection so that the geometric mean of L at -f at the slow and fast corners equals L sqrt(1 - tol^2), the geometric centre of the window.
4. Designs with Q under -Qmin at any corner, with X less than 50 mV above J2's saturation voltage at the headroom point, or with too little voltage on g to feed the shifter are refused, and one unit fewer is tried. J2's saturation voltage is taken as 2 ID / gm, which is above the model's own figure, so the check is stricter than the rule. On the hand-sized cell at typ the tables gave 0.38 V against a vdss of 0.31 V from an ngspice operating point of the schematic (a probe run, script not kept).
5. The bench then runs at slow and fast. The ratio of simulated to predicted L, and of the simulated to the predicted supply current, correct the centre and the budget, and steps 2 to 4 run once more.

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
