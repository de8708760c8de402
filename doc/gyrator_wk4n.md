# gyrator_wk4n

gyrator_wk4n is a Weng-Kuo cascode active inductor of 4 nH at 2.4 GHz on IHP SG13G2, running from 1.2 V. It is the peaking load of the wideband LNA, and it also stands alone with its bias taken as a reference current at IBIAS, so that its figures do not move with the corners of an on-chip reference.

## Circuit

The input device M1 (NMOS) has its gate at the port P and feeds the node n, where the extra current J3 enters. The cascode M3 carries only J2 from n to the node X, so gm1 grows with J2 + J3 while gm3 grows with J2 alone. The follower M2 is a PMOS with its source at P and its own n-well tied to P, driven from X through the level shifter. Its drain goes to VSS.

```
 VDD ──┬──────────┬──────────┬─────────────┐
      J1         J2         J3            pb mirror (mp0, cpb)
       │          │          │
 P ────┼── M1 gate│          n ── M3 ── X
       │          X ── md ── g ── rls ── VSS
       M2 (PMOS, well at P)  │
       │          X ── cls ──┘
      VSS                    M2 gate = g
```

The DC loop closes through M2. The port sits one VGS of M1 above ground, the follower's gate g sits one VSG of M2 below the port, and X sits one VSG of the diode md above g, so X = VGS1 + VSGd - VSG2. md and M2 are both PMOS, so their drops cancel to first order and X tracks only M1. The feed resistor rls from g to VSS carries the diode's few microamperes, and the MIM capacitor cls bypasses md, so X and g move together at RF.

We chose this polarity by the stack at ss, -40 C and 1.14 V. The PMOS-input form needs VSG1 > VGS2 for its follower's gate to stay below VDD, and its NMOS follower sits about 0.5 V above the substrate, where the body effect raises its threshold by about 70 mV. In our probe runs of that form with ideal bias sources (scripts not kept), the follower's gate came within 10 mV of VDD at the fast corner and at sf with 1.26 V, where the loop loses control of X. The divider of the first plan also moves X by five times the NMOS-PMOS threshold skew. studies/divider_form.tcl reproduces that case: with ideal bias currents X is 0.51 V at sf and -0.29 V at fs, both at -40 C and 1.14 V.

The cascode gate vb3 comes from mb3, a replica of M3 at about the same current density, stacked on the node vr. vr is held by two small NMOS devices in parallel to VSS: mr, a diode, and mt, a long device in triode whose gate is on vb3. n then sits about one NMOS threshold above ground, so it follows the NMOS corner as X does, and no resistor sets it. The diode alone makes n rise at -40 C, where vb3 then leaves too little room for its feed, while the triode device alone makes n rise too much at 85 C. In parallel the two hold n between 0.245 V and 0.335 V over the 46 corners and crossings (`make crossings` at commit 572dcc0, the same circuit and layout, prints n and vb3 beside X).

The bias enters as 25 uA at IBIAS into mn0. mn1 copies three times that into the PMOS diode mp0, whose three units each carry 25 uA and give J1, J2 and J3. The vb3 stack is fed by mpj4 from a mirror of its own, mp4 fed by mn2, with 16 units each, so each unit carries about 1.6 uA. That mirror runs at a far lower density than the pb mirror, whose units have about 0.3 V of saturation voltage at ss and 85 C, and it keeps mpj4 in saturation with vb3 at up to 0.943 V. Both mirror gates of the signal path are decoupled by MIM capacitors (cpb to VDD, cb3 to VSS), because the mirror drains on P, X and n couple into them through Cgd.

## Sizes

The sizes are written by `solvind size gyrator -topology wengkuo -L 4n -f 2.4G -Qmin 3` into build/gyrator_wk4n/sizes.tcl, which the layout generator reads. `make gyrator_wk4n` runs the sizer and then the layout. The sizer keeps the level shifter, the vb3 stack, the mirror units and the decoupling capacitors as they were first sized by hand over the corners and crossings, and chooses the signal path from the lookup tables (doc/gyrator_sizing.md). The hand sizes had M2 at 63.6 um in 12 fingers, and the sizer chose 64.8 um. Every other device is as drawn before.

| device | type | W / L (um) | fingers or units | current |
|---|---|---|---|---|
| M1 | nmos | 33 / 0.13 | 6 fingers | J2 + J3, 0.83 mA |
| M3 | nmos | 16 / 0.13 | 4 fingers | J2, 0.20 mA |
| M2 | pmos, well at P | 64.8 / 0.13 | 12 fingers | J1, 0.43 mA |
| md | pmos diode | 2.0 / 0.2 | 2 fingers | a few uA |
| mb3 | nmos diode | 2.2 / 0.13 | 1 finger | 25 uA |
| mr | nmos diode | 4 / 0.5 | 1 finger | part of 25 uA |
| mt | nmos, triode | 0.5 / 1.2 | 1 finger | the rest of 25 uA |
| mp0, J1, J2, J3 | pmos mirror units of 1.4 / 0.3 | | 3, 17, 8, 25 units | 25 uA a unit |
| mp4, J4 | pmos mirror units of 1.4 / 0.3 | | 16, 16 units | 25 uA in all |
| mn0, mn1, mn2 | nmos mirror units of 2 / 1 | | 1, 3, 1 units | 25 uA a unit |
| rls | rhigh | 0.5 / 4.25 | | |
| cls | cmim | 18 x 18 | | |
| cb3, cpb | cmim | 12 x 12 | | |

The closed forms with the textbook capacitances do not predict L here, because the capacitance at X is far above Cgs2. studies/x_sensitivity.tcl measures it on the schematic with M2's well diode at typ. On the hand-sized cell (M2 at 63.6 um), 10 fF added at X raised L at 2.4 GHz from 3.77 nH to 4.28 nH, and replacing J2 by an ideal source of its 191 uA lowered L to 3.42 nH and doubled Q. Every femtofarad on X and g therefore counts, and the layout is drawn around that.

The corner spread of L is the hard part of the specification. The figures in this paragraph come from schematic probe runs during sizing, whose scripts are not kept. With IBIAS fixed, gm1 gm2 follows mobility, and temperature alone moves L by about 1.45 times. The window of 2.8 nH to 5.2 nH allows 1.86 times, and extraction adds about 7 % to the spread, because its wiring adds more to L when gm is low. The first cell spent the rest on its resistors and on the pb mirror. n was an IR drop on rppd, and its mpj4 feed left saturation at the slow corner, so the extracted L reached 5.56 nH at ss with bcs passives, 85 C and 1.14 V. The mirror outputs also follow VDD through their short channels, which moves L by about 9 % between 1.14 V and 1.26 V. Longer mirror units do not help, because their larger drains on X raise L more than their output resistance saves, and at 0.8 um Q turns negative at some crossings.

We tried three vb3 generators on the present cell. studies/cascode_bias.tcl reruns the schematic crossings with each and prints the least margins.

| vb3 generator | crossing misses | worst headroom | L at 2.4 GHz on the schematic (nH) |
|---|---|---|---|
| rppd 0.5 / 26 um, the first cell's IR drop | 17 | M3 -41.5 mV at fs, wcs, 85 C, 1.26 V | from 2.82 |
| diode mr of 10 / 0.5 um alone | 19 | J4 -30.2 mV at ss, -40 C, 1.14 V | from 2.85 |
| diode mr and triode mt in parallel, as built | none | J4 51.5 mV at slow | 2.96 to 4.81 |

With the chosen stack the schematic L spans 1.63 times over the 46 corners and crossings. J1 of 17 units and M2 of 64.8 um centre it, and the supply-current row at the fast corner bounds how far the currents can go. The three vb3 generators above were compared on the hand-sized cell.

## Layout

The layout is drawn by tcl/solvind/layout/ in Magic from the same sizes file, with the kit's device generators. Its bounding box is 2124.5 um2.

- The pb mirror is split into three common-centroid arrays, each with one unit of mp0 at its centre: J2 with eight units sits on M3's drain, J3 with 25 units beside the M1-M3 junction, and J1 with 17 units beside M1's gate. Each drain bus is then a few micrometres long. The reference and any member with an odd count are drawn as two-finger pairs that share a drain. Every array has a dummy at both ends, tied to its rail.
- mp4 and mpj4 form a fourth array of 16 units each above pbias_n. Its vb3 track runs straight onto mb3's drain, and mb3, mr and mt sit in one row with vr on one Metal2 bar. mn2 sits in the nbias array.
- M2 sits in its own n-well tied to P. md, rls and cls sit next to M2's gate, and cls lies over substrate only, with its bottom plate on g.
- The junction of that well to the substrate (about 18 fF at 0.6 V) is in neither the schematic nor the extracted netlist, because the kit's PMOS has no substrate pin and Magic's extraction has no well diode. The layout step therefore writes build/gyrator_wk4n/gyrator_wk4n.wells, the area and perimeter of every n-well on a net other than VDD and VSS, and fails on a well that is floating or on an unlabelled net. `solvind wells` turns it into gyrator_wk4n_wells, one kit diode ddnwpsub for each well, which the y11 bench places beside the cell. The well measures 53.9 um2 and 30.3 um on the generated sizes (build/gyrator_wk4n/gyrator_wk4n.wells), and 53.2 um2 on the hand-sized cell. On the first cell it raised the extracted L at typ from 3.90 nH to 3.97 nH. The sizes above were centred with it in the bench.
- cb3 and cpb sit at the left edge, over the ends of the Metal3 lines that carry the quiet nets, at least 5 um from cls.
- x, n, g, vb3, vr, pb and p4 are labelled in the top cell, and the ports on metal.

At typ the extracted L is 3.91 nH against 3.80 nH on the schematic, both with the well diode (the two halves of `make crossings` at commit 0df7256 with a clean tree, after `make gyrator_wk4n`). Most of what x and g carry is inside the devices themselves, and by Magic's Metal5-to-substrate coefficients the 19.2 um bottom plate of cls alone puts about 4.7 fF on g.

## Ports

| port | direction | description |
|---|---|---|
| P | inout | inductive port, biased by the cell, AC-coupled in use |
| VDD | supply | 1.2 V, 1.14 V to 1.26 V |
| VSS | ground | substrate |
| IBIAS | input | reference current in, 25 uA |

## Results

The figures below are from `signoff run signoff/gyrator_wk4n.toml` at commit 0df7256 with a clean tree, after `make gyrator_wk4n`, on the extracted netlist with the well diode. The y11 bench drives P through a DC block and feeds IBIAS with 25 uA from VDD, so the supply current includes the bias. The configuration adds the four crossings with the least margin (see Crossings) as corners of its own, so that `signoff run` holds every row there too.

| row | typ | slow | fast | ss, bcs, 85 C, 1.14 V | sf, bcs, 85 C, 1.14 V | ff, wcs, -40 C, 1.26 V | ff, wcs, 85 C, 1.26 V | limit |
|---|---|---|---|---|---|---|---|---|
| L at 2.4 GHz (nH) | 3.91 | 4.96 | 3.03 | 5.09 | 5.06 | 2.97 | 4.42 | 2.8 to 5.2 |
| Q at 2.4 GHz | 7.61 | 7.26 | 7.68 | 5.36 | 4.80 | 10.2 | 6.25 | at least 3 |
| self-resonance (GHz) | 6.34 | 5.75 | 6.96 | 5.70 | 5.64 | 7.01 | 6.11 | at least 4.8 |
| supply current (mA) | 1.379 | 1.309 | 1.459 | 1.307 | 1.352 | 1.460 | 1.456 | at most 1.5 |
| L at 1 GHz (nH) | 3.72 | 4.54 | 3.01 | | | | | measured only |
| Q at 1 GHz | 2.93 | 2.98 | 2.80 | | | | | measured only |

Over 20 mismatch samples at typ, L at 2.4 GHz lies between 3.67 nH and 4.21 nH and Q between 7.23 and 8.05 (same run). The area is 2124.5 um2 against 2500 um2. The thinnest margin is L at ss with bcs passives, 85 C and 1.14 V, 2.2 % under its limit. The hand-sized cell had 5.05 nH there, so the sizer's wider M2 spends 0.7 % of that margin.

### Real part of Y11

The LNA's stability row assumes that its load never turns active, so the y11 bench also prints the least Re Y11 over its sweep from 0.1 GHz to 20 GHz (re_min_ms) and the frequency where it lies (re_min_ghz). It is the least sweep point, so the frequency is good to one step of the sweep (1.2 %). The crossings configuration fails any point where re_min_ms is negative (see Crossings). On the extraction at typ it is 1.075 mS at 3.99 GHz (the extracted half of the crossings, at the same commit).

studies/re_y11.tcl sweeps from 10 MHz to 40 GHz on the extraction with the well diode, at all 46 points of the crossings configuration, and extracts the layout with `signoff extract` itself. Run with `tclsh studies/re_y11.tcl` at the same commit, its least values agree with the bench's at every point within the step of either sweep, and every one lies between 3.77 GHz and 4.32 GHz, inside the bench's sweep. The bench's figure therefore replaces the study for the least value. The study is kept for the two bands that the bench does not reach. Above 20 GHz Re Y11 rises at every point, so it is least at 20 GHz, where it is at least 4.27 mS (slow). Below 0.1 GHz it is at least 77.6 mS (fs, bcs, 85 C, 1.14 V).

### Mismatch at the slow and fast corners

The mismatch rows of the specification run at typ only. As a score that gates nothing, `signoff sim signoff/gyrator_wk4n.toml y11 --corner slow --samples 40 --out build/signoff/mismatch_slow`, and the same with `--corner fast` into build/signoff/mismatch_fast, ran 40 samples on the extraction at the same commit. `tclsh studies/corner_mismatch.tcl slow build/signoff/mismatch_slow fast build/signoff/mismatch_fast` makes the table from the values.csv of each run. The margin is the distance from the nominal L to the nearer limit of 2.8 nH to 5.2 nH, in sigma.

| corner | nominal L (nH) | L over 40 samples (nH) | sigma (nH) | margin to the nearer limit | samples outside | least Q |
|---|---|---|---|---|---|---|
| slow | 4.96 | 4.70 to 5.31 | 0.132 | 1.84 sigma to 5.2 nH | 2 (5.31 nH and 5.28 nH) | 6.92 |
| fast | 3.03 | 2.82 to 3.29 | 0.108 | 2.16 sigma to 2.8 nH | none | 7.18 |

At fast the supply current over the same samples reaches 1.537 mA (sigma 0.033 mA), and 6 of the 40 samples lie above the supply row's 1.5 mA. At slow it stays below 1.360 mA. values.csv holds samples only for rows that have them, so the script reads the supply current of each sample from that sample's run log.

### Crossings

signoff/gyrator_wk4n_crossings.toml lists the process crossings that the three corners of the specification do not reach. It includes the locked limits file and adds 43 corners:

- ss at -40 C and 1.14 V, ff at 85 C at both supply ends, and sf and fs at both temperature ends and both supply ends, all with typical passives (11)
- ss, ff, sf and fs against res and cap both bcs or both wcs, at both temperature ends and both supply ends (32)

`make crossings` runs two halves, and fails if either does. `solvind crossings` runs the headroom bench and the y11 bench on the schematic at each of these corners and at typ, slow and fast, which are labelled as corners in its table. The diode models follow ss and ff and stay typical at sf and fs, because the kit has no mixed diode corner. It writes build/crossings/crossings.csv and fails on any miss, and a figure that a bench did not print counts as a miss. `signoff sim signoff/gyrator_wk4n_crossings.toml y11` then holds the extracted netlist to the same rows at every corner.

| figure | limit | source |
|---|---|---|
| J2 margin, VDD less X less J2's vdss | at least 50 mV | headroom bench |
| M3 margin, X less n less M3's vdss | at least 50 mV | headroom bench |
| M1 margin, n less M1's vdss | at least 50 mV | headroom bench |
| J4 margin, VDD less vb3 less J4's vdss | at least 50 mV | headroom bench |
| level-shift feed, the voltage at g | at least 20 mV | headroom bench |
| every y11 row with a limit, no samples and no stretch | as in the limits file | y11 bench |
| least Re Y11 from 0.1 GHz to 20 GHz | at least 0 mS | y11 bench, a row of the crossings configuration |

The y11 limits are read from the limits file at each run. The headroom limits and the least Re Y11 are our own, and the latter is a row of signoff/gyrator_wk4n_crossings.toml, so both halves judge it, with a second row that prints its frequency and gates nothing. mpj4 only feeds the vb3 stack, but it is held to the 50 mV of the signal-path sources. The two halves of `make crossings` miss nothing at commit 0df7256 with a clean tree, after `make gyrator_wk4n`. These are the least margins on the schematic over the 46 corners and crossings, with the well diode (build/crossings/crossings.csv of that run).

| figure | worst | where | limit |
|---|---|---|---|
| J2 margin (mV) | 59.1 | sf, bcs, 85 C, 1.14 V | 50 |
| M3 margin (mV) | 61.9 | fs, wcs, 85 C, 1.14 V | 50 |
| M1 margin (mV) | 54.6 | fs, wcs, -40 C, 1.14 V | 50 |
| J4 margin (mV) | 51.5 | slow | 50 |
| level-shift feed (mV) | 24.7 | fs, bcs, 85 C, 1.26 V | 20 |
| L at 2.4 GHz (nH) | 2.988 to 4.860 | ff, wcs, -40 C, 1.26 V and sf, bcs, 85 C, 1.14 V | 2.8 to 5.2 |
| Q at 2.4 GHz | 3.93 | ff, bcs, 85 C, 1.14 V | 3 |
| self-resonance (GHz) | 6.44 | sf, bcs, 85 C, 1.14 V | 4.8 |
| supply current (mA) | 1.460 | ff, wcs, -40 C, 1.26 V | 1.5 |
| least Re Y11 (mS) | 0.834 | ss, wcs, -40 C, 1.26 V | 0 |

X stays between 0.527 V and 0.769 V, n between 0.245 V and 0.335 V, and vb3 between 0.771 V and 0.943 V. The extracted half (`signoff sim signoff/gyrator_wk4n_crossings.toml y11`, same run) holds every row at all 46 points. Its least Re Y11 is 0.414 mS, at 3.85 GHz at ss, wcs, -40 C, 1.26 V, and it is lowest where the cell is cold, at 1.26 V and with wcs passives. Every point has its least between 3.76 GHz and 4.32 GHz, and none is negative.

We rank the points of the extracted half by their margin. A point's margin is the least, over the rows of the limits file that the y11 bench holds at every corner (L, Q and the self-resonance at 2.4 GHz, and the supply current), of the figure's distance inside its nearer limit as a share of that limit. `tclsh studies/crossing_margins.tcl` ranks them from the run's values.csv. The four crossings with the least margin are kept as corners of signoff/gyrator_wk4n.toml. The corners of the limits file and the crossings with their settings (ss_wcs_hot_low is slow, ff_bcs_cold_high is fast) are not counted, because `signoff run` already holds them.

| rank | point | margin | row that sets it |
|---|---|---|---|
| 1 | ss, bcs, 85 C, 1.14 V | 2.21 % | L at 2.4 GHz |
| 2 | sf, bcs, 85 C, 1.14 V | 2.60 % | L at 2.4 GHz |
| 3 | ff, wcs, -40 C, 1.26 V | 2.66 % | supply current |
| 4 | fast, and ff, bcs, -40 C, 1.26 V | 2.73 % | supply current |
| 5 | ff, wcs, 85 C, 1.26 V | 2.94 % | supply current |
| 6 | ff, typ, 85 C, 1.26 V | 2.98 % | supply current |
| 7 | ff, bcs, 85 C, 1.26 V | 3.03 % | supply current |
| 8 | fs, bcs, 85 C, 1.14 V | 3.25 % | L at 2.4 GHz |

On the hand-sized cell the fourth kept crossing was fs with bcs passives at 85 C and 1.14 V. On the generated sizes ff with wcs passives at 85 C and 1.26 V has less margin, so it replaces that crossing. The fourth kept crossing and the next one, ff with typical passives at 85 C and 1.26 V, differ by 0.04 % of margin, so the choice can move with a small change of the cell.

The headroom bench reads device saturation voltages through @-vectors, so it runs on the schematic only.
