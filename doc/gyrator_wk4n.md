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

We chose this polarity by the stack at ss, -40 C and 1.14 V. The PMOS-input form needs VSG1 > VGS2 for its follower's gate to stay below VDD, and its NMOS follower sits 0.5 V above the substrate, where the body effect raises VGS2 by about 0.2 V. In simulation that margin vanished at the fast and sf corners, so the follower's gate reached VDD and the loop lost control of X. The divider of the first plan also moves X by five times the NMOS-PMOS threshold skew. studies/divider_form.tcl reproduces that case: with ideal bias currents X is 0.51 V at sf and -0.29 V at fs, both at -40 C and 1.14 V.

The cascode gate vb3 comes from mb3, a replica of M3 at about the same current density, stacked on the rppd rb3. n then sits near the drop across rb3, and the body effect of M3 and mb3 cancels because both sources sit at about that voltage. An earlier version with a long, narrow diode for vb3 put M1 at the edge of saturation at -40 C, because that diode's VGS rose with temperature while VGS3 fell.

The bias enters as 25 uA at IBIAS into mn0. mn1 copies it into the PMOS diode mp0, whose mirror gives J1, J2, J3 and the 25 uA for vb3. Both mirror gates are decoupled by MIM capacitors (cpb to VDD, cb3 to VSS), because the mirror drains on P, X and n couple into them through Cgd.

## Sizes

The sizes are a Tcl dict in cells/gyrator_wk4n.sizes.tcl, which the netlist writer and the layout generator both read. They were worked by hand from the closed forms and refined with schematic runs over the corners and the sf and fs crossings.

| device | type | W / L (um) | fingers | current |
|---|---|---|---|---|
| M1 | nmos | 30 / 0.13 | 6 | J2 + J3, 0.88 mA |
| M3 | nmos | 16 / 0.13 | 4 | J2, 0.23 mA |
| M2 | pmos, well at P | 60 / 0.13 | 12 | J1, 0.40 mA |
| md | pmos diode | 3.4 / 0.18 | 2 | a few uA |
| mb3 | nmos diode | 1.8 / 0.13 | 1 | 25 uA |
| mirror units | pmos | 1.4 / 0.3 | J1 16, J2 9, J3 26, vb3 1 | 25 uA each |
| mn0, mn1 | nmos | 2 / 1 | 1 each | 25 uA |
| rls | rhigh | 0.5 / 4.25 | | |
| rb3 | rppd | 0.5 / 26 | | |
| cls | cmim | 18 x 18 | | |
| cb3, cpb | cmim | 12 x 12 | | |

The closed forms with the textbook capacitances do not predict L here, because the capacitance at X is far above Cgs2. studies/x_sensitivity.tcl measures it on the schematic at typ: 10 fF added at X raises L at 2.4 GHz from 3.80 nH to 4.31 nH, and replacing J2 by an ideal source of its 216 uA lowers L to 3.39 nH and doubles Q. Wiring on X and g must therefore stay short.

## Ports

| port | direction | description |
|---|---|---|
| P | inout | inductive port, DC about 0.63 V at typ, AC-coupled in use |
| VDD | supply | 1.2 V, 1.14 V to 1.26 V |
| VSS | ground | substrate |
| IBIAS | input | reference current in, 25 uA |

## Results
