# Solvind

Solvind sizes CMOS gyrator active inductors on IHP SG13G2 from their closed-form equations, writes their SPICE netlists, draws their layouts with Magic and signs them off. It is a Tcl package run in tclsh, and its layout part runs inside Magic. The first cell is gyrator_wk4n, a Weng-Kuo active inductor of 4 nH at 2.4 GHz with a level shifter that lets it run from 1.2 V. The same sizer gives the load of the wideband LNA lna_wlan24, which `solvind size lna` sizes from its spec file. doc/gyrator_wk4n.md and doc/lna_wlan24.md describe the two blocks, and doc/design_review.rst keeps the review findings.

## Set-up

```
make
make test
```

`make` builds the device lookup tables into build/lut/ (doc/lut.md), sizes gyrator_wk4n from them into build/gyrator_wk4n/ with `solvind size gyrator` (sizes, netlist, schematic, bench and prediction report), draws its layout from those sizes with the layout's well report and the well diodes that the benches add, runs the crossings on the schematic and on the extraction, and runs its y11 bench at the typical corner. It then sizes lna_wlan24 into build/wlan24/ and runs every one of its benches on the schematic at the typical corner with `solvind bench build/wlan24 -corners typ`. `make test` builds the lookup tables, runs every test under tests/, resizes and redraws the cell from source, runs the crossings, which fail when a headroom margin or a y11 row is missed at any crossing, runs every sign-off run, resizes lna_wlan24, checks its active inductor's headroom (`make wlan24-headroom`), and runs its two sizes faults on the schematic (`make wlan24-faults`).

The project needs `signoff`, ngspice, magic, klayout, netgen and xschem on PATH, tclsh with tcllib, md5sum and nproc from coreutils, gnuplot with its pngcairo terminal (Debian's gnuplot-nox), and PDK_ROOT naming a folder that holds ihp-sg13g2. .ci/run installs the Debian packages and checks that the rest is there.

## Sign-off

`make test` runs `signoff run signoff/gyrator_wk4n.toml` and `signoff run signoff/lna_wlan24.toml` whole and fails when either fails. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason, and the design is not signed off until that list is empty.

## The gyrator_wk4n cell

| port | direction | description |
|---|---|---|
| P | inout | the inductive port |
| VDD | supply | 1.2 V, 1.14 V to 1.26 V |
| VSS | ground | |
| IBIAS | input | reference current in, 25 uA |

The sizes are a Tcl dict that `solvind size gyrator -topology wengkuo -L 4n -f 2.4G -Qmin 3` writes into build/gyrator_wk4n/sizes.tcl, and the layout generator reads it. doc/gyrator_sizing.md describes the sizer and its prediction report. The bench benches/gyrator_y11.sp prints L and Q at 1 GHz and 2.4 GHz, the self-resonance, the supply current, and the least Re Y11 over its sweep with the frequency where it lies. benches/gyrator_headroom.sp prints the saturation margins of J2, M3, M1 and J4 and runs on the schematic only. The scripts in studies/ reproduce the figures quoted in the design notes.

## The lna_wlan24 block

| port | direction | description |
|---|---|---|
| RFIN | input | RF input, AC-coupled outside the block by 100 pF |
| RFOUT | output | follower output, drives 1 pF, AC-coupled by 100 pF into the 50 ohm load |
| VDD | supply | 1.2 V, 1.14 V to 1.26 V |
| VSS | ground | |
| PD | input | power-down, active high, driven by a logic gate |
| TUNE | input | active-inductor bias trim, 0.3 V to 0.9 V |

`solvind size lna -spec specs/wlan24.spec -out build/wlan24` (`make wlan24`) writes sizes.tcl, the netlist and schematic of lna_wlan24 with its active inductor in build/wlan24/ai/, the benches filled from the spec file's band, and report.txt with the sizing steps. The active inductor is sized by `solvind size gyrator -topology wengkuo_replica`, the Weng-Kuo cell with its cascode gate from a replica stack and X placed for J2 at the highest bias that TUNE and the reference give (`-bias_high`, doc/lna_wlan24.md). Every LNA bench places M2's well diode on the AI's port and stops when that node is not at M1's VGS. `make wlan24-headroom` checks the AI's saturation margins inside the sized LNA at the worst cases of its bias, and `tclsh studies/lna_ai_headroom.tcl` prints them over 36 crossings, three TUNE settings and the reference's spread. `solvind views build/wlan24` (`make wlan24-views`) rebuilds the netlist and schematic from the sizes files alone. The block has no layout yet.

The benches are op, sp, noise, iip3, tune, wake and ai. iip3 finds the 1 dB compression point with one tone, then puts two tones 10 MHz apart 26 dB and 32 dB below it and prints IIP3 from each third-order product, refusing a product whose slope is not between 2.5 and 3.5. tune repeats the S-parameter sweep at seven TUNE settings and prints the span of the S21 peak against its centre, refusing a response whose peak stands less than 0.1 dB. ai runs the active inductor alone at its design bias, with M2's well, for its L, Q and self-resonance.

`solvind bench build/wlan24 -corners "typ slow fast" -mc 40` (`make wlan24-bench`) runs each bench at each corner through `signoff sim`, one call each, with the mismatch samples given to the benches that a mismatch row reads. It writes build/wlan24/bench/values.csv (signoff's values with the corner and bench in front), results.md with every row of the configuration at each corner, and the plots sparams.png, nf.png, ai.png, mc_s21.png and mc_supply.png. It judges nothing; the rows are judged by `signoff run`.

## Lookup tables

`bin/solvind lut build` simulates sg13_lv_nmos, sg13_lv_pmos and npn13G2 at the corners and temperatures it is given, one ngspice run for each corner and temperature, and `bin/solvind lut value` reads a figure back with interpolation. `make bench-lut` times a build of three corners of each kind at 27 C. doc/lut.md describes the tables and their cross-checks.
