# lna_wlan24

lna_wlan24 is the wideband LNA for the 2.4 GHz WLAN receiver. Q1 is a common-emitter npn13G2 stage with shunt feedback through Rf, which sets the 50 ohm match and biases the base. Its collector load is Rdc, fed through the power-down switch, beside the PMOS source Mb, and a shunt-peaking branch of Cc, RL and an active inductor (AI). An NMOS follower with an AC-coupled gate drives RFOUT and the 1 pF load. Two reference cores bias the block, and PD shuts every branch off. The schematic meets every bound row of the specification at typ, slow, fast and the supply current's worst crossing, and over 20 mismatch samples. A power-on with PD held low misses the wake-time row at -40 C (Bias and power-down). No layout exists yet.

`solvind size lna -spec specs/wlan24.spec -out build/wlan24` writes every view from the spec file and the lookup tables. The spec file holds every band-specific figure (frequency, band edges, port impedance, load, operating range and the rows), and the sizer checks it against the locked limits file before it writes anything.

## Ports

| port | direction | description |
|---|---|---|
| RFIN | input | RF input, about 0.8 V DC, AC-coupled outside the block by 100 pF |
| RFOUT | output | follower output, 0.34 V DC at typ, drives 1 pF, AC-coupled by 100 pF into the 50 ohm load |
| VDD | supply | 1.2 V, 1.14 V to 1.26 V |
| VSS | ground | substrate and emitter ground |
| PD | input | power-down, active high, driven by a logic gate |
| TUNE | input | AI bias trim, 0.3 V to 0.9 V, 0.6 V nominal |

## Sizing

The sizer works from the shunt-feedback equations with figures read from the tables at typ (tt, 27 C, 1.2 V) and slow (ss, wcs, 85 C, 1.14 V). build/wlan24/report.txt prints each step.

1. The follower's width comes from its current at 22 uA/um, and its gain into 50 ohm in parallel with 1 pF from gm and gmb (0.462 at typ).
2. Rf gives the base-to-collector gain that the S21 row needs with 4 dB of margin over the follower's loss: Rf = Z0 (1 + Av), 592 ohm.
3. Rdc carries 1 mA at the collector voltage, which is Q1's VBE from the tables (0.806 V), and Mb the rest of Q1's 3.4 mA at VSG 0.7 V and L 0.3 um.
4. Q1 is the fewest devices of ten emitters whose terminal gm at the slow point matches Rf with a load under 0.6 of Rdc beside Mb's output resistance (DR1, DR17). Each device count is taken with its own collector voltage. One device gives 71.5 mS at slow and needs 210 ohm against a share of 160 ohm, and two give 85.3 mS and need 166 ohm against 175 ohm, so Q1 is two devices of ten emitters.
5. The collector capacitance counts Q1's Cbc and Ccs, Mb's Cdb and Cgd, and the follower's gate through Cf (DR4). RL and L then meet the matched load in parallel with Rdc and Mb, with L = m RL^2 C at m = 1.414.
6. Cc is a quarter of RL's reactance at the band's low edge, so the peaking branch holds down to 0.5 GHz.
7. `solvind size gyrator -topology wengkuo_replica` sizes the AI for that L at 1 mA, into build/wlan24/ai, with J2 held at the AI's highest bias: TUNE at 0.9 V and the reference 10 % high, 1.335 times the design bias by the tables at typ.

Resistors are drawn from their sheet resistance and the resistance of their two ends, both measured by the sizer at the point. On rppd the ends are 70 ohm um, which is a fifth of RL.

| figure | sizer | second simulation |
|---|---|---|
| follower gain at 2.4 GHz, typ | 0.462 | 0.459 |
| collector capacitance at 2.4 GHz, typ | 291.7 fF | 254.8 fF |

The second simulation is test lna-3.1 of tests/lna.test, which simulates the sized devices at their bias. The sizer's capacitance is 14 % high, because it counts Mb's Cgd in full.

### Sizes at typ

| part | size | note |
|---|---|---|
| Q1 | 2 x npn13G2, Nx = 10 | 1.7 mA each |
| Mb's mirror | NMOS 6.49 um in 3 fingers, L 1 um | 3.2 times its 2 um diode, on fingers near the diode's own |
| Rf | rppd 1 x 2.03 um | 592 ohm |
| Rdc | rppd 2 x 2.70 um | 381 ohm |
| mpd | PMOS 409 um, L 0.13 um | PD switch, 10 mV at twice Rdc's current |
| Mb | PMOS 185 um, L 0.3 um | 2.4 mA, gate decoupled by 0.94 pF |
| Cc | MIM 71.2 um square | 7.65 pF |
| RL | rppd 2 x 1.02 um | 166 ohm |
| AI | lna_wlan24_ai, 22 units of 25 uA | 11.4 nH target, 10.65 nH simulated at typ |
| Cf | MIM 26 um square | 1.02 pF |
| Mf | NMOS 100 um, L 0.13 um | 2.2 mA |
| Ms | NMOS 78.6 um, L 0.3 um | sink, gate from its own diode |

### The active inductor

The AI is wengkuo_replica, the Weng-Kuo signal path of gyrator_wk4n with a bias of its own (DR13, DR24):

- The cascode gate comes from a replica stack. M1d, a diode at M1's current density, drives the gate of M1r, which is 1.5 times wider and so sits in triode. The diode M3r, 0.7 um wide, stacks vb3 on M1r's drain. The stack's current comes from its own low-density mirror (mp4 and mpj4, 16 units of 1.4/0.3 um), so mpj4 keeps its margin under vb3. n then follows M1's saturation voltage and M3's overdrive as TUNE and the reference move the current, instead of following an IR drop.
- X is placed for J2. The loop sets X = VGS1 - VSG2 + VSGd, so vb3 hardly moves it. The mirror units are 2.8/0.3 um, twice the width of gyrator_wk4n's, which lowers every mirror's saturation voltage. The sizer takes the narrowest md of 2, 4, 6, 8 and 12 um for which J2 keeps 50 mV at sf, bcs, 85 C, 1.14 V with the bias 1.335 times high. It checks this first in the tables and then with one simulated operating point, against the model's own saturation voltage, because the tables' 2 ID / gm reads low.
- M3 runs at 6.25 uA/um, half the density of gyrator_wk4n's, to bring VGS3 and so vb3 down.

J2's capacitance at X is part of C1, so L carries it. The AI's one-port bench gives 10.65 nH and Q 4.42 at typ, 13.46 nH at slow and 8.22 nH at fast (build/wlan24/ai/prediction.txt). md is 2 um, and J2 keeps 76 mV at the sizer's point in simulation. The extra branch and the wider units add 25 uA to the AI's current.

## Bias and power-down

The PTAT core (an npn13G2 of one emitter against one of eight, 2.7 kohm of rppd at the eight's emitter) feeds Mb through an NMOS mirror, so Q1's gm holds over temperature. The flat core has the same drawing with 2.7 kohm of rsil, whose temperature coefficient of about 3000 ppm/K cancels most of VT's. Its 20 uA feeds the follower's bias and the AI (DR6). It moves with the rsil corner (+/-14 %) and by a few percent over temperature, so it rises by 20 % at bcs and 85 C (the AI's fixed feed is 25.0 uA there against 20.9 uA at typ), twice the 10 % of the plan. The supply current still holds 1.23 mA under its row there. Each core has a start-up that pulls the mirror gate while node a is low.

At -40 C a power-on with PD held low leaves node a above the start-up inverter's threshold, so the start-up does not fire and the cores start on their own subthreshold current. A PD that falls slowly (over microseconds) at -40 C leaves the start-ups unfired in the same way. In both cases the block stays off far longer than the wake-time row allows. The wake time holds for a PD edge from a logic gate, with PD held high while VDD rises and released after.

The follower's gate is biased by a replica: Mf at 1/100 stacked on an rppd that drops the 0.3 V of RFOUT, so fb sits one follower VGS above RFOUT. At typ fb is 0.94 V and RFOUT 0.34 V. The sink Ms takes its gate from a diode at 1/100.

TUNE adds (TUNE - VGS) over 40 kohm to a fixed 20 uA into the AI's IBIAS. At typ IBIAS is 21.4 uA at TUNE 0.3 V, 25.1 uA at 0.6 V and 29.3 uA at 0.9 V, 15 % under and 17 % over its nominal 25 uA (`tclsh studies/lna_operating_point.tcl`).

With PD high, mpd opens Rdc (DR14), the mirror gates go to VDD, the cores' node a and every NMOS mirror gate go to VSS, and the start-ups and the TUNE branch are cut. The block then draws 33 nA at typ and 1.8 uA at ff, bcs, 85 C, 1.26 V.

Supply current by branch with TUNE at 0.9 V, from `tclsh studies/lna_branches.tcl` (mA):

| branch | typ | ff, bcs, 85 C, 1.26 V | ss, bcs, 85 C, 1.26 V |
|---|---|---|---|
| Mb | 2.337 | 3.254 | 3.048 |
| Rdc through mpd | 1.008 | 1.422 | 1.420 |
| follower Mf | 2.469 | 2.841 | 2.902 |
| AI | 0.750 | 0.931 | 0.825 |
| references, mirrors, TUNE, replica feeds | 0.256 | 0.325 | 0.314 |
| total | 6.821 | 8.774 | 8.509 |

Q1's collector current is 3.34 mA at typ, against the 3.4 mA that the sizer sets, and 4.67 mA at the ff crossing. The total at ff, bcs, 85 C, 1.26 V is the largest of the crossings and stays 1.23 mA under the 10 mA row (DR18). That crossing is a corner of signoff/lna_wlan24.toml.

## Results on the schematic

From `signoff run signoff/lna_wlan24.toml` on the sizes of this commit, with the wengkuo_replica AI and the well diode in every deck (build/signoff/lna_wlan24/spec/values.csv). The verdict is SIGNOFF OPEN, because no layout exists and every row stands in signoff/pending until it does.

| row | limit | typ | slow | fast | ff, bcs, 85 C, 1.26 V |
|---|---|---|---|---|---|
| s21 (dB) | at least 10 | 12.44 | 11.78 | 13.03 | 12.39 |
| bandwidth (GHz) | at least 3 | 4.72 | 4.37 | 5.00 | 4.84 |
| s11 (dB) | at most -10 | -18.50 | -14.67 | -15.40 | -16.05 |
| nf (dB) | at most 5 | 2.18 | 2.84 | 1.54 | 2.28 |
| supply current at TUNE 0.3, 0.6, 0.9 V (mA) | at most 10 | 6.69, 6.81, 6.94 | 6.20, 6.29, 6.40 | 7.08, 7.23, 7.40 | 8.64, 8.77, 8.92 |
| stability (mu_min) | at least 1 | 1.050 | 1.045 | 1.057 | 1.051 |
| s21 cross-check (dB) | at most 0.2 | 4.7e-6 | 1.4e-5 | 9.6e-7 | 3.2e-6 |
| power-down current (uA) | at most 10 | 0.035 | 0.092 | 0.0068 | 1.960 |
| wake time (us) | at most 1 | 0.116 | 0.138 | 0.094 | 0.085 |
| s12 (dB), stretch | at most -30 | -46.47 | -45.16 | -48.09 | -47.53 |
| s22 (dB), measured | | -7.73 | -7.69 | -7.50 | -7.66 |

TUNE moves the AI's bias, so our configuration holds S21, bandwidth, S11 and stability at TUNE 0.3 V and 0.9 V as rows of its own (the limits file holds only the supply current over TUNE):

| row | TUNE | typ | slow | fast | ff, bcs, 85 C, 1.26 V |
|---|---|---|---|---|---|
| s21 (dB) | 0.3 V, 0.9 V | 12.76, 12.18 | 12.08, 11.48 | 13.27, 12.85 | 12.62, 12.19 |
| bandwidth (GHz) | 0.3 V, 0.9 V | 4.68, 4.70 | 4.32, 4.41 | 5.04, 4.80 | 4.84, 4.77 |
| s11 (dB) | 0.3 V, 0.9 V | -18.13, -18.82 | -14.88, -14.52 | -14.17, -16.64 | -15.20, -16.96 |
| stability | 0.3 V, 0.9 V | 1.050, 1.050 | 1.045, 1.045 | 1.057, 1.057 | 1.051, 1.051 |

Every deck places M2's n-well diode on the AI's P by its flattened name and stops when that node is not within 0.5 mV of M1's VGS, so a diode on a floating node cannot pass (DR16, `tclsh studies/well_node.tcl`). The diode raises S21 by 0.02 dB to 0.06 dB.

Over 20 mismatch samples at typ, S21 lies between 11.96 dB and 12.74 dB and the supply current between 6.17 mA and 7.17 mA. `tclsh studies/lna_mismatch.tcl` runs the same samples at the other corners: the least S21 is 11.37 dB at slow, the largest supply current 9.24 mA at ff, bcs, 85 C, 1.26 V, and the longest wake 0.30 us there. With the first AI (commit fe4b751) these were 11.34 dB and 9.10 mA.

The stability margin is small everywhere. At typ the least mu lies on the last point of the sweep, 20.18 GHz, where the output port is nearly lossless and mu tends to 1 (`tclsh studies/lna_operating_point.tcl`).

### Linearity, tuning and the active inductor

The iip3 bench finds the input 1 dB compression point with one tone at 2.40 GHz, stepping the available power by 2 dB from -40 dBm. It then applies two tones at 2.40 GHz and 2.41 GHz, each 26 dB below that point, and a second pair 6 dB lower. Each third-order product gives its own intercept against its neighbouring tone, and the lower of the two is iip3_dbm. A product whose slope between the two pairs lies outside 2.5 to 3.5 dB per dB voids the run. The window is one period of the 10 MHz spacing, so the tones and products fall on its bins, and the ramp between the window's end values is taken out before the transform. On closed-form cubics (tests/lna_iip3.test) the bench lands within 0.07 dB of the hand intercept and compression point. The tune bench repeats the sweep at seven TUNE settings from 0.3 V to 0.9 V and takes the largest local maximum of S21 inside the sweep as the peak, which must stand at least 0.1 dB above the lower ground on both sides. The ai bench runs the active inductor alone at its 25 uA design bias with M2's well on P.

| figure | typ | slow | fast | ff, bcs, 85 C, 1.26 V |
|---|---|---|---|---|
| iip3 (dBm), stretch, at least -10 | -20.69 | -20.84 | -19.34 | -18.66 |
| P1dB (dBm) | -20.77 | -22.21 | -19.89 | -18.54 |
| tuning (%), stretch, at least 20 | no peak at 0.8 V | 4.6 | no peak at 0.5 V | no peak at 0.7 V |
| S21 peak at TUNE 0.3 V and 0.9 V (GHz) | 2.625, 2.310 (0.03 dB) | 2.298, 2.393 | 2.901, none | 2.627, none |
| AI L at 2.4 GHz (nH) | 10.65 | 13.46 | 8.22 | 12.13 |
| AI Q at 2.4 GHz | 4.42 | 4.26 | 4.55 | 3.18 |
| AI self-resonance (GHz) | 5.93 | 5.42 | 6.53 | 5.71 |

These figures come from the same `signoff run` as the tables above, and the peaks from its tune logs (build/signoff/lna_wlan24/spec/tune/*/run.log). With the first AI (commit fe4b751) IIP3 was -21.19, -21.33, -19.98 and -19.17 dBm and the tuning 3.6 % at slow.

Both stretch rows are missed, and both stand in signoff/pending.

`tclsh studies/lna_linearity.tcl` splits IIP3 over the stages with two-tone sweeps from -50 dBm to -30 dBm, 10 MHz apart, at typ and slow. Each product is fitted over its longest run of 2.5 dB steps whose slope lies between 2.5 and 3.5, because the as-built product stops rising as a cube above about -40 dBm. The linear AI is a series R and L with C across both, fitted to the ai bench's Y11 at 2.4 GHz and its self-resonance. Input-referred intercepts add as 1/IIP3 = sum of 1/IIP3 over the stages, in mW.

| stage or run (dBm) | first AI, typ | first AI, slow | wengkuo_replica, typ | wengkuo_replica, slow |
|---|---|---|---|---|
| CE stage (collector, linear AI) | -8.89 | -9.10 | -8.98 | -9.18 |
| AI (collector as built, less the CE stage) | -21.66 | -21.67 | -21.06 | -21.19 |
| follower into 50 ohm and 1 pF (RFOUT less collector, linear AI) | -12.82 | -13.05 | -12.77 | -13.05 |
| sum of the stages | -22.39 | -22.43 | -21.89 | -22.04 |
| RFOUT as built | -21.43 | -21.60 | -20.87 | -21.16 |
| RFOUT with 1 pF only | -21.76 | -21.94 | -21.29 | -21.53 |

The first AI's columns come from the study on the schematic of commit fe4b751, without the well diode, and the others from this commit. The sum lies about 1 dB under the RFOUT figure because the stages' products do not add fully in phase. The AI sets the figure. P carries 63 % to 75 % of the collector swing, so M1's gate sees most of it, and at -30 dBm a tone's peak at P reaches M1's overdrive (about 180 mV). The CE stage alone leaves -3.5 dBm at typ for the AI and the follower together, which is 18 dB above the AI's share today, and the follower alone is already -12.8 dBm. A complementary follower does not fit the 1.14 V supply (DR27).

`tclsh studies/lna_attempts.tcl` sizes two variants of this design in copies of the tree:

| attempt | iip3 typ, slow (dBm) | tuning at slow | what it cost |
|---|---|---|---|
| first AI, wengkuo (fe4b751) | -21.19, -21.33 | 3.6 % | 71 headroom margins under 50 mV |
| wengkuo_replica, this design | -20.69, -20.84 | 4.6 % | |
| M1 at 35 uA/um in place of 25 | -20.00, -19.92 | no peak at typ from 0.8 V | Q 2.82 at ff, bcs, 85 C, 1.26 V, under the sizer's Qmin of 3, and the headroom study and the fast ai bench do not converge |
| peaking factor 1.2 in place of 1.414 | -19.98, -20.27 | 3.3 % | 0.06 GHz of bandwidth at slow, and no peak at typ from 0.7 V |

Neither variant is kept, because each gains under 1 dB against a 10 dB gap and costs margin elsewhere. The tuning row needs about 1.8:1 in the AI's current for 20 %, and TUNE gives about 1.35:1 with J2 held at its top, so TUNE is not widened (DR26). At typ, fast and ff, bcs, 85 C, 1.26 V the S21 bump falls under the tune bench's 0.1 dB towards the high TUNE end, and the upper band edge follows the AI's self-resonance rather than L (see gm1_half below).

S21 is highest at the bottom of the sweep, 13.9 dB at 0.1 GHz, and NF rises to 10.0 dB there, because the AI's L grows below 1 GHz and its Q falls to 0.3. S21 rises further below the sweep's 0.1 GHz start, because Cc cuts the peaking branch off and the collector sees Rdc and Mb alone. The bandwidth row takes the band around 2.4 GHz where S21 is within 3 dB of its peak. With couplings much larger than 100 pF at RFIN and RFOUT (such as the benches' 1 mF blocks), S21 below 0.1 GHz stands more than 3 dB above S21 at 2.4 GHz, so the bandwidth row fails.

### Mismatch over 40 samples

`solvind bench build/wlan24 -corners "typ slow fast" -mc 40` (`make wlan24-bench`) at commit 2b21c19 gives:

| figure | corner | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| S21 (dB) | typ | 11.96 | 12.37 | 0.231 | 12.81 |
| S21 (dB) | slow | 11.30 | 11.68 | 0.205 | 12.10 |
| S21 (dB) | fast | 12.53 | 12.97 | 0.244 | 13.40 |
| supply current (mA) | typ | 6.08 | 6.57 | 0.272 | 7.06 |
| supply current (mA) | fast | 6.42 | 6.97 | 0.314 | 7.52 |

The supply current at slow has no figure. The operating point of sample 35 does not converge with the configuration's options (gear, gmin of 1e-15 S): an npn13G2's self-heating node takes a NaN in the first Newton pass, and gmin and source stepping fail after it. The same deck converges with gmin at 1e-14 S or 1e-13 S or a 1e12 ohm shunt, and not with 1000 iterations (`tclsh studies/lna_op_convergence.tcl`), but a change of the configuration's options has to hold at every crossing and sample first. The sp bench converges at all 40 samples there. The 20 samples that the sign-off rows take converge at every corner.

### Crossings

`tclsh studies/lna_crossings.tcl` runs op, sp, noise and wake on the schematic at 68 crossings and at TUNE 0.3, 0.6 and 0.9 V, 816 runs in all: mos ss, ff, sf and fs against bcs and wcs passives with the HBT on either corner, at both supply ends and both temperatures, and tt with typical passives at the four ends. No bound row is missed. The worst crossing of each row over the three TUNE settings:

| row | limit | worst | crossing | TUNE | margin |
|---|---|---|---|---|---|
| s21 | at least 10 dB | 10.70 dB | fs, bcs passives, wcs HBT, 85 C, 1.14 V | 0.9 V | 0.70 dB |
| bandwidth | at least 3 GHz | 4.31 GHz | fs, wcs, 85 C, 1.14 V | 0.3 V | 1.31 GHz |
| s11 | at most -10 dB | -13.74 dB | sf, bcs, -40 C, 1.26 V | 0.3 V | 3.74 dB |
| nf | at most 5 dB | 2.91 dB | ss, bcs passives, wcs HBT, 85 C, 1.14 V | 0.9 V | 2.09 dB |
| supply current | at most 10 mA | 8.92 mA | ff, bcs, 85 C, 1.26 V | 0.9 V | 1.08 mA |
| stability | at least 1 | 1.043 | ff, wcs passives, bcs HBT, 85 C, 1.26 V | all | 0.043 |
| s21 cross-check | at most 0.2 dB | 2.0e-5 dB | ss, wcs, 85 C, 1.14 V | 0.3 V | |
| power-down current | at most 10 uA | 1.96 uA | ff, wcs passives, bcs HBT, 85 C, 1.26 V | 0.9 V | 8.04 uA |
| wake time | at most 1 us | 0.195 us | sf, wcs passives, bcs HBT, -40 C, 1.14 V | 0.3 V | 0.81 us |

S21's least margin is 0.70 dB at its worst crossing and TUNE 0.9 V, against 0.74 dB there with the first AI (DR26), and that is the room left for extraction. At TUNE 0.3 V and 0.6 V its worst is 11.13 dB and 10.89 dB at the same crossing. The sp bench did not converge at two runs, ss, bcs passives, wcs HBT, 85 C, 1.14 V at TUNE 0.9 V and fs, bcs, 85 C, 1.14 V at TUNE 0.6 V. Rerun alone with a neighbouring option set (gmin 1e-13 S or 1e-15 S), they give S21 of 10.80 dB and 11.62 dB and meet every sp row. The 816 runs took 551 s, two at a time.

### Convergence

The operating point of the LNA fails by a NaN in an npn13G2's self-heating node at a handful of crossings and mismatch samples, and which ones fail changes with every small change of the options. signoff/lna_wlan24.toml skips the first Newton pass and uses gear integration, gmin at 1e-14 S and a 1e12 ohm shunt on every node. With it every run of `signoff run`, `make wlan24-faults`, the headroom study and 40 mismatch samples at typ, slow, fast and ff, bcs, 85 C, 1.26 V converge, and two crossing runs do not.

| options | failed where |
|---|---|
| gear, gmin 1e-15 S (the earlier set) | sp at slow sample 5 |
| gear, gmin 1e-14 S | sp at sample 10 of the rf_doubled fault at slow |
| gear, gmin 1e-13 S | op at slow samples 16 and one other |
| gear, gmin 1e-12 S | sp at slow sample 5 |
| gear, gmin 1e-15 S, 1e12 ohm shunt | op at slow sample 19 |
| gear, gmin 1e-13 S, 1e12 ohm shunt | wake at fs, bcs passives, wcs HBT, 85 C, 1.14 V, TUNE 0.9 V |
| gear, gmin 1e-15 S, 1e11 ohm shunt | noise at ss, bcs passives, wcs HBT, 85 C, 1.14 V, TUNE 0.6 V, and the wake at fs, bcs, -40 C, 1.26 V, TUNE 0.3 V took 2.5 us |
| gear, gmin 1e-15 S, noopiter | op and sp at slow sample 10 |
| gear, gmin 1e-14 S, 1e12 ohm shunt, noopiter (kept) | sp at two crossings |

The sample rows come from `tclsh studies/lna_gmin.tcl`, the crossing rows from `tclsh studies/lna_crossings.tcl -options ...`, and the rf_doubled row from a run of the fault's copy by hand. The 2.5 us wake says that the reference's start-up has little margin against a leakage of about 10 pA on some node, which is not yet found. Against gmin 1e-15 S alone, the kept set moves the rows by under 1e-6 of their value but for the power-down current (0.11 nA more at fast, the shunts' own current), IIP3 (0.06 dB) and the wake time (0.1 %).

### Active inductor headroom

`tclsh studies/lna_ai_headroom.tcl` prints the saturation margin of every MOS of the AI and its bias inside the LNA, against the model's own saturation voltage. It runs 36 crossings (mos ss, ff, sf and fs against bcs and wcs passives at both supply and temperature ends, and tt with typical passives at the four ends), TUNE at 0.3, 0.6 and 0.9 V, and the reference at 0.9, 1.0 and 1.1 times, which is 324 points. The reference's spread is applied by scaling mai and mto, the two mirror outputs that feed IBIAS. Diodes are left out, and so are M1r and the older stack's mt, which work in triode by design.

| device | first AI (wengkuo, fe4b751) | where | wengkuo_replica | where |
|---|---|---|---|---|
| J2 (mpj2) | -40.7 mV | sf, bcs, 85 C, 1.14 V, TUNE 0.9 V, 1.1 times | 56.3 mV | the same |
| cascode-bias source (mpj4) | -26.4 mV | ss, bcs, 85 C, 1.14 V, TUNE 0.9 V, 1.1 times | 62.4 mV | the same |
| mn1 | -47.6 mV | ss, bcs, 85 C, 1.14 V, TUNE 0.9 V, 1.1 times | 74.4 mV | the same |
| M1 | 26.3 mV | fs, wcs, -40 C, 1.14 V, TUNE 0.3 V, 0.9 times | 69.6 mV | fs, wcs, -40 C, 1.14 V, TUNE 0.9 V, 1.1 times |
| M3 | 100.0 mV | fs, wcs, 85 C, 1.14 V, TUNE 0.9 V, 1.1 times | 77.7 mV | the same |
| mpj1 | 76.0 mV | ss, bcs, 85 C, 1.14 V, TUNE 0.9 V, 1.1 times | 146.3 mV | the same |
| mpjd | | | 140.2 mV | ss, bcs, 85 C, 1.14 V, TUNE 0.9 V, 1.1 times |
| margins under 50 mV | 71 of 324 points | | none | |

The first AI's column comes from the same study run on the schematic of commit fe4b751. The shifter's feed g is at least 25.9 mV with wengkuo_replica (fs, wcs, -40 C, 1.14 V, TUNE 0.3 V, 0.9 times), above the 20 mV that the crossings hold for gyrator_wk4n, and 39.3 mV with the first AI. vb3 sits 63 mV to 244 mV above X. That is lower than the 0.21 V to 0.26 V that DR24 gave for the first AI, because M3 now runs at half the density and X sits lower.

`make wlan24-headroom` runs tests/built/lna_headroom.test after `make wlan24`, with the DR13 and DR24 cases: fs, wcs, 85 C, 1.26 V with 1.1 times the reference, fs, bcs, 85 C, 1.14 V with 0.7 times, and sf, bcs, 85 C, 1.14 V at TUNE 0.9 V with 1.1 times. Every margin holds 50 mV in each case.

### L window of the active inductor

`tclsh studies/lna_l_window.tcl` replaces xai in a copy of the LNA netlist by an ideal lossy inductor and runs the sp bench at typ, slow and fast over 157 values of L from 1 nH to 2000 nH, each 1.05 times the last. The figures below come from that run on the schematic of commit fe4b751.

The element is R and L in series with C across both. At each corner it takes the AI's Q at 2.4 GHz and its self-resonance from the ai bench at that corner, so C falls as L rises. The swept L is the one the ai bench reads (l_f_nh), which is 1.18 to 1.26 times the element's own inductance, so the window compares directly with the AI's row. The ai bench run on the element at the AI's L reads the AI's figures back within 0.1 %. The inductor returns to a source at P's operating point (0.622 V to 0.639 V), so Cc and RL keep their bias and every node of the LNA that the study prints holds within 10 uV. The supply current falls by the AI's own 0.57 mA to 0.80 mA.

| corner | AI L (nH) | AI Q | AI self-resonance (GHz) | element read by the ai bench |
|---|---|---|---|---|
| typ | 10.99 | 4.94 | 6.17 | 10.99 nH, 4.94, 6.17 GHz |
| slow | 13.78 | 4.58 | 5.67 | 13.78 nH, 4.58, 5.66 GHz |
| fast | 8.67 | 5.18 | 6.75 | 8.68 nH, 5.18, 6.76 GHz |

Each edge is the last passing L, with the first failing L beyond it and the row that fails there:

| corner | low edge | fails below at | high edge | fails above at |
|---|---|---|---|---|
| typ | 2.29 nH | 2.18 nH, bandwidth 2.957 GHz | 2000 nH, the sweep end | |
| slow | 2.65 nH | 2.52 nH, bandwidth 2.993 GHz | 2000 nH, the sweep end | |
| fast | 1.98 nH | 1.88 nH, bandwidth 2.981 GHz | 592 nH | 621 nH, S11 -9.999 dB |
| all three | 2.65 nH | bandwidth at slow | 592 nH | S11 at fast |

The AI's L is 3.3 times the low edge at fast and 5.2 times at slow. S21 at slow falls close to its row near the bottom as well (10.10 dB at 2.65 nH, under 10 dB from 1.88 nH down). The low edge is held on the AI cell by the row ai_l_window of signoff/lna_wlan24.toml, with a min of 2.65 nH on ai.l_f_nh. `signoff sim signoff/lna_wlan24.toml ai --corner typ,slow,fast --schematic -j 1` meets it with 8.67 nH at fast.

The top is soft. At fast, S11 stays within 0.5 dB of its -10 dB row from 80 nH up (-10.52 dB at 80 nH, -9.87 dB at 2000 nH), so a small change of the design moves the top edge by hundreds of nH. It is not bound, because no fault of the AI reaches it (DR23). DR23 quotes a low end of about 3 nH (bandwidth 3.09 GHz at 3 nH at slow) for an element with 60 fF across it at every L. Here C follows L and the axis is l_f_nh, so the edges differ.

The three sweeps took 160 s, two signoff sim runs at a time.

## Faults on the schematic

`make wlan24-faults` (studies/lna_faults.tcl) applies each patch of tests/faults/ to a copy of the project, rebuilds the netlist from the patched sizes without the sizer, and runs the sp bench at the three corners.

| fault | corner | s11_max_db | bw_ghz | row it must fail | result |
|---|---|---|---|---|---|
| none | typ | -18.50 | 4.72 | | |
| none | slow | -14.67 | 4.38 | | |
| none | fast | -15.40 | 5.00 | | |
| rf_doubled | typ | -8.67 | 4.00 | s11 | caught |
| rf_doubled | slow | -6.82 | 3.82 | s11 | caught |
| rf_doubled | fast | -11.77 | 3.90 | s11 | missed |
| gm1_half | typ | -19.13 | 4.64 | bandwidth | missed |
| gm1_half | slow | -15.41 | 4.29 | bandwidth | missed |
| gm1_half | fast | -14.45 | 4.95 | bandwidth | missed |

rf_doubled doubles Rf's resistance. The match comes from the feedback, so Rin rises with Rf and S11 passes -10 dB at typ and slow. At fast, Rf is lowest and the gain highest, so S11 stays at -11.7 dB. The fault is therefore caught at typ and slow, one corner more than DR8 expected.

gm1_half halves M1's width, from 15.0 um to 7.5 um, and keeps its four fingers. J2 and J3 fix M1's current, so gm1 falls by 27.5 % to 29.2 % and the AI's L rises by 36 % to 43 %, to 19.2 nH at slow (the AI's own bench, `tclsh studies/lna_fault_probe.tcl`). The upper band edge follows the AI's self-resonance, which moves by 1.5 % to 4.4 %, and not L, so the bandwidth falls by 1.0 % to 1.9 % and stays 1.3 GHz above the row. The fault cannot be caught on this design, as DR7 expected, and the L window row guards only the low end of L (DR23), so it gets no second entry. It stays in signoff/pending with this analysis, and the design is not reshaped for it. The figures are those of wengkuo_replica; the first AI gave the same picture.

## Open items

- No layout. The area row, DRC, LVS, extraction and the five [[fault]] entries come with it, and so do the AI's own headroom and y11 benches in the sign-off at the TUNE ends and at 0.9 and 1.1 times the reference (DR19).
- The sp, noise and wake rows are not run at 0.9 and 1.1 times the reference. Only the AI's headroom is.
- In `signoff run`, NF, the power-down current and the wake time are judged at TUNE 0.6 V only. The crossings study runs them at the three TUNE settings.
- Two of the 816 crossing runs do not converge with the configuration's options (Convergence above).
- The ai bench stops when Im Y11 is exactly zero at a sweep point, because its L curve divides by it. This was seen at fast with M1 at 35 uA/um (studies/lna_attempts.tcl), not on the kept design.
- When the operating point itself fails, the well-diode check reports the node as not in the circuit, which hides the real cause.
- The well diode check proves that the diode sits on a node at M1's VGS, not that the node is P (cc1 sits at P's voltage through RL).
- A power-on with PD held low fails the wake-time row at -40 C, because the start-ups do not fire (Bias and power-down). The wake bench has no oscillation check at the TUNE ends.
- IIP3 and the tuning range miss their stretch rows by about 10 dB and a factor of four.
