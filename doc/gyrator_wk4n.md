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

The cascode gate vb3 comes from mb3, a replica of M3 at about the same current density, stacked on the rppd rb3. n then sits near the drop across rb3, and the body effect of M3 and mb3 cancels because both sources sit at about that voltage. In a probe of an earlier version, a long, narrow diode for vb3 put M1 at the edge of saturation at -40 C, because that diode's VGS rose with temperature while VGS3 fell.

The bias enters as 25 uA at IBIAS into mn0. mn1 copies three times that into the PMOS diode mp0, whose three units each carry 25 uA and give J1, J2, J3 and the 25 uA for vb3. Both mirror gates are decoupled by MIM capacitors (cpb to VDD, cb3 to VSS), because the mirror drains on P, X and n couple into them through Cgd.

## Sizes

The sizes are a Tcl dict in cells/gyrator_wk4n.sizes.tcl, which the netlist writer and the layout generator both read. They were worked by hand from the closed forms and refined with schematic runs over the corners and the sf and fs crossings.

| device | type | W / L (um) | fingers or units | current |
|---|---|---|---|---|
| M1 | nmos | 33 / 0.13 | 6 fingers | J2 + J3, 0.88 mA |
| M3 | nmos | 16 / 0.13 | 4 fingers | J2, 0.20 mA |
| M2 | pmos, well at P | 60 / 0.13 | 12 fingers | J1, 0.40 mA |
| md | pmos diode | 2.0 / 0.2 | 2 fingers | a few uA |
| mb3 | nmos diode | 1.8 / 0.13 | 1 finger | 25 uA |
| mp0, J1, J2, J3, J4 | pmos mirror units of 1.4 / 0.3 | | 3, 16, 8, 27, 1 units | 25 uA a unit |
| mn0, mn1 | nmos mirror units of 2 / 1 | | 1, 3 units | 25 uA a unit |
| rls | rhigh | 0.5 / 4.25 | | |
| rb3 | rppd | 0.5 / 26 | | |
| cls | cmim | 18 x 18 | | |
| cb3, cpb | cmim | 12 x 12 | | |

The closed forms with the textbook capacitances do not predict L here, because the capacitance at X is far above Cgs2. studies/x_sensitivity.tcl measures it on the schematic with M2's well diode at typ: 10 fF added at X raises L at 2.4 GHz from 3.75 nH to 4.27 nH, and replacing J2 by an ideal source of its 191 uA lowers L to 3.38 nH and doubles Q. Every femtofarad on X and g therefore counts, and the layout is drawn around that.

The corner spread of L is the hard part of the specification. With IBIAS fixed, gm1 gm2 falls by about two fifths from fast to slow, so the slow L is 1.72 times the fast L after extraction, against the 1.86 that the 2.8 nH to 5.2 nH window allows. The unit counts of J1 and J3 and the width of M1 centre the cell in that window, and the supply-current row bounds how far they can go. M1 cannot be made wider, because its lower VGS then takes X and the level-shift feed below their limits at the fs crossings.

## Layout

The layout is drawn by tcl/solvind/layout/ in Magic from the same sizes file, with the kit's device generators. Its bounding box is 2052 um2.

- The PMOS mirror is split into three common-centroid arrays, each with one unit of mp0 at its centre: J2 with eight units sits on M3's drain, J3 with 27 units beside the M1-M3 junction, and J1 with 16 units and J4 beside M1's gate. Each drain bus is then a few micrometres long. Every array has a dummy at both ends, tied to its rail.
- M2 sits in its own n-well tied to P. md, rls and cls sit next to M2's gate, and cls lies over substrate only, with its bottom plate on g.
- The junction of that well to the substrate (about 18 fF at 0.6 V) is in neither the schematic nor the extracted netlist, because the kit's PMOS has no substrate pin and Magic's extraction has no well diode. The layout step therefore writes build/gyrator_wk4n/gyrator_wk4n.wells, the area and perimeter of every n-well on a net other than VDD and VSS, and fails on a well that is floating or on an unlabelled net. `solvind wells` turns it into gyrator_wk4n_wells, one kit diode ddnwpsub for each well, which the y11 bench places beside the cell. The well measures 51.1 um2 and 29.5 um, and raises the extracted L at typ from 3.90 nH to 3.97 nH.
- cb3 and cpb sit at the left edge, over the ends of the Metal3 lines that carry the quiet nets, at least 5 um from cls.
- x, n, g, vb3 and pb are labelled in the top cell, and the ports on metal.

The wiring capacitors of the extraction at commit c55ec27 sum to 11.0 fF on x, 12.0 fF on g, 20.3 fF on n and 20.3 fF on P. Most of what x and g carry is inside the devices themselves, and by Magic's Metal5-to-substrate coefficients the 19.2 um bottom plate of cls alone puts about 4.7 fF on g. At typ the extracted L is 3.90 nH against 3.69 nH on the schematic.

## Ports

| port | direction | description |
|---|---|---|
| P | inout | inductive port, biased by the cell, AC-coupled in use |
| VDD | supply | 1.2 V, 1.14 V to 1.26 V |
| VSS | ground | substrate |
| IBIAS | input | reference current in, 25 uA |

## Results

The figures below are from `signoff run signoff/gyrator_wk4n.toml` at commit c55ec27, on the extracted netlist. The y11 bench drives P through a DC block and feeds IBIAS with 25 uA from VDD, so the supply current includes the bias.

| row | typ | slow | fast | limit |
|---|---|---|---|---|
| L at 2.4 GHz (nH) | 3.90 | 5.11 | 2.96 | 2.8 to 5.2 |
| Q at 2.4 GHz | 10.1 | 9.05 | 10.5 | at least 3 |
| self-resonance (GHz) | 6.63 | 5.94 | 7.31 | at least 4.8 |
| supply current (mA) | 1.374 | 1.304 | 1.453 | at most 1.5 |
| L at 1 GHz (nH) | 3.77 | 4.73 | 2.98 | measured only |
| Q at 1 GHz | 2.86 | 2.87 | 2.76 | measured only |

Over 20 mismatch samples at typ, L at 2.4 GHz lies between 3.71 nH and 4.22 nH and Q between 9.24 and 11.19. The area is 2051.6 um2 against 2500 um2. The thinnest margin is L at the slow corner, 1.8 % under its limit.

Q is high after extraction because the extra capacitance at n adds phase in the loop, which cancels part of the loss. studies/re_y11.tcl checks that the real part of Y11 stays positive from 10 MHz to 40 GHz on the extraction: its least values are 0.60 mS at typ, 0.73 mS at slow and 0.40 mS at fast, all near 4 GHz.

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

The y11 limits are read from the limits file at each run, and the headroom limits are our own. The run on the cell of this note misses, as the design review records under DR12. These are the worst values on the schematic.

| figure | worst | where | limit |
|---|---|---|---|
| J2 margin (mV) | 43.7 | sf, bcs, 85 C, 1.14 V | 50 |
| M3 margin (mV) | 15.7 | fs, wcs, 85 C, 1.26 V | 50 |
| M1 margin (mV) | 48.9 | fs, bcs, 85 C, 1.14 V | 50 |
| J4 margin (mV) | -86.0 | slow | 50 |
| level-shift feed (mV) | 24.4 | fs, wcs, -40 C, 1.26 V | 20 |
| L at 2.4 GHz (nH) | 2.800 | ff, wcs, -40 C, 1.26 V | 2.8 to 5.2 |
| Q at 2.4 GHz | 3.63 | sf, bcs, 85 C, 1.14 V | 3 |
| self-resonance (GHz) | 6.40 | ss, bcs, 85 C, 1.14 V | 4.8 |
| supply current (mA) | 1.454 | fast | 1.5 |

J4 is below 50 mV at 32 of the 46 corners, including typ at 10.3 mV, because vb3 sits at 0.88 V at typ. On the extraction L at 2.4 GHz rises above 5.2 nH at slow, at ss with wcs at 85 C and 1.14 V (both 5.22 nH), and at ss, sf and fs with bcs at 85 C and 1.14 V (5.56 nH, 5.39 nH and 5.20 nH). The other rows hold there, with Q of at least 5.01 and a self-resonance of at least 5.48 GHz.
