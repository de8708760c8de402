Design review findings
======================

The design review of the architecture raised ten findings before design work started, a second set of cases came later from reading the plan and the specification, a review of the built cell raised DR11 to DR14, a review of the layout plan raised DR15 to DR22, and a review of the LNA's own active inductor and its linearity raised DR23 to DR27. This table keeps each finding with its failing case, its severity, what was done about it, and the test or run that covers it. A finding is marked open where the part it concerns is not built yet, and the matching rows stand in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The npn13G2 model has an emitter resistance of 28.5 ohm over Nx, so at one emitter and 1 mA the terminal gm is 19 mS against 41 mS for IC/VT. The first plan gave S21 of 5.7 dB to 9.6 dB and S11 of -9.3 dB.
     - critical
     - Q1 gets 10 to 20 emitters, as one device of ten or several equal devices (DR17), and the LUT stores the terminal gm, rb and re from a small-signal run.
     - The data is covered by tests lut-3.1 to lut-3.3 of tests/lut.test. They check the terminal gm against an isothermal finite difference of IC at 1 and 10 emitters, and rb and re against the DC drop. At one emitter and 0.97 mA the table gives 15.6 mS against 36 mS for IC/VT (doc/lut.md). `solvind size lna` picks Q1's device count from the terminal gm at the slow point: one device of ten emitters gives 71.5 mS there and two give 85.3 mS, so Q1 is two devices (test lna-2.1 of tests/lna.test). The LNA schematic meets S21, S11 and NF at typ, slow, fast and ff, bcs, 85 C, 1.26 V in `signoff run signoff/lna_wlan24.toml` (doc/lna_wlan24.md). Its rows after extraction are open.
   * - DR2
     - The node X that drives the follower's gate sits at VDD less two gate-source voltages, so at ss, -40 C and 1.14 V the current source J2 leaves saturation and Q falls below 1.
     - critical
     - The cell uses NMOS input devices and a PMOS follower in its own well tied to the port, so the follower has no body effect. X is set one PMOS diode drop above the follower's gate, and the level-shift diode's drop cancels the follower's, so X tracks only the NMOS input device. At ss, -40 C, 1.14 V X sits at 0.700 V with 174 mV over J2's saturation voltage (`make crossings`). See doc/gyrator_wk4n.md.
     - The headroom study (`make crossings`, benches/gyrator_headroom.sp) at ss, -40 C, 1.14 V and the other 42 crossings of signoff/gyrator_wk4n_crossings.toml, which fails below 50 mV of saturation margin for J2, M3, M1 and mpj4. It runs in `make test`. `solvind size gyrator` refuses a design with X less than 50 mV above J2's saturation voltage (taken as 2 ID / gm from the tables) at ss, -40 C, 1.14 V. Test headroom-refused of tests/gyrator.test moves that point to 1.0 V and checks the refusal. The sizer also refuses a design whose tables put the shifter's feed g under 45 mV at fs, bcs, 85 C, 1.26 V, the crossing where g is least, because the tables read g 19 mV to 23 mV above the schematic (`tclsh studies/shifter_feed.tcl`) and the crossings hold 20 mV. Test e2e-past-reach refuses a target on that limit. For gyrator_wk4n the sizer predicts X at 0.724 V with 67 mV over the estimate (build/gyrator_wk4n/prediction.txt).
   * - DR3
     - J2's drain capacitance and the other devices on X are two to four times Cgs2, so the simulated L is far above the textbook closed form.
     - major
     - The LUT has a VSB axis and stores Cgs, Cgd, Cgg, Cdb and Csb with their overlap and junction parts. `solvind size gyrator` puts the full capacitance of X (C1) and of the port (C2, with M2's well) into the closed forms, with the cascode's current division, the level shifter and the bias nodes pb and vb3, and prints the textbook Cgs2 and Cgs1 beside them. For gyrator_wk4n C1 is 87.3 fF against a Cgs2 of 49.9 fF, and C2 is 128 fF against a Cgs1 of 30.0 fF.
     - The data is covered by tests lut-2.1 and lut-2.2 of tests/lut.test. Every stored capacitance of both MOS devices lies within 0.4 % of the terminal currents of an .ac run. The prediction report of `solvind size gyrator` compares L and Q at 1 GHz and 2.4 GHz with the one-port bench, and tests e2e-* of tests/gyrator.test fail on a miss over 30 % that signoff/pending does not list. For gyrator_wk4n L agrees within 3.3 % and Q within 25 % (doc/gyrator_sizing.md).
   * - DR4
     - Mb and a follower tied to the collector put 0.46 pF to 0.59 pF on the collector, so S11 reaches -9.6 dB.
     - major
     - AC-coupled follower gate biased near 1 V, and a capacitance breakdown from the sizer.
     - The follower's gate is AC-coupled through Cf and biased at 0.94 V by a replica. `solvind size lna` prints the collector capacitance by device (291.7 fF at typ: Q1 52.4 fF, Mb 153 fF, the follower's gate through Cf 86.4 fF), and test lna-3.1 holds the total within 25 % of a simulation of the sized devices (254.8 fF). S11 on the schematic is -18.5 dB at typ, -14.7 dB at slow and -15.4 dB at fast, and at most -13.7 dB over 68 crossings at TUNE 0.3, 0.6 and 0.9 V, at sf, bcs, -40 C, 1.26 V, TUNE 0.3 V (`tclsh studies/lna_crossings.tcl`). The row after extraction is open.
   * - DR5
     - Below the band the load climbs towards Mb's output resistance, so S21 at 0.1 GHz exceeds the in-band gain and the band can start above 1.5 GHz. A measure on a missing edge voids the run.
     - major
     - Rdc bounds the load below the band. bw_ghz is computed in the control block with clamped edges, always printed, and 0 when 2.4 GHz lies outside the band.
     - The bandwidth tests of tests/lna_bench.test run the sp bench on ideal two-ports: a band touching each sweep end, 2.4 GHz outside the band (0), S21 at 2.4 GHz 3.10 dB and 2.91 dB under the peak, and a low-frequency peak above the in-band gain. On the LNA schematic the S21 peak lies at the sweep's low end, so the low edge is clamped, and bw_ghz is 4.43 GHz at slow.
   * - DR6
     - A constant-gm reference scales as 1/(mu R^2), so at 85 C with bcs rppd the supply current reaches 12.4 mA to 13.6 mA. The locked slow corner hides it.
     - critical
     - Q1 is fed from a PTAT current and the MOS branches from a current that moves about 10 %. The standalone AI cell takes its bias as a reference current at IBIAS (25 uA from the bench fixture).
     - Q1's Mb is fed from a PTAT core (rppd), and the MOS branches from a core of the same drawing on rsil, whose temperature coefficient cancels most of VT's, so its current moves with the rsil corner alone. The supply current is 6.82 mA at typ and 8.77 mA at ff, bcs, 85 C, 1.26 V with TUNE at 0.9 V, the largest over 68 schematic crossings (`tclsh studies/lna_crossings.tcl`, `tclsh studies/lna_branches.tcl`). That crossing is a corner of signoff/lna_wlan24.toml. The row after extraction is open.
   * - DR7
     - J2 and J3 fix M1's current, so halving M1's width cuts gm1 by only 20 % to 30 %, and in a shunt-peaked load the larger L widens the band.
     - critical for the flow
     - None to the design. The fault stays in the configuration, and if it is not caught it stays listed with this analysis. It gets no second entry against the L window row (DR23).
     - `make wlan24-faults` runs tests/faults/gm1_half.patch on the schematic at typ, slow and fast. Not caught with either AI, and listed in signoff/pending with the analysis (doc/lna_wlan24.md, Faults on the schematic). The [[fault]] entry comes with the layout.
   * - DR8
     - Doubled Rf gives Rin of 88 ohm to 92 ohm, so S11 fails only at the slow corner.
     - minor
     - None to the design. The single-corner catch is recorded.
     - `make wlan24-faults` runs tests/faults/rf_doubled.patch on the schematic. S11 is -8.63 dB at typ, -6.80 dB at slow and -11.67 dB at fast, so typ and slow catch it, one corner more than the review expected. The [[fault]] entry comes with the layout.
   * - DR9
     - The plan used -1.8 mV/K for VBE, while the model gives about -0.9 mV/K.
     - minor
     - The plan was corrected. Mb's headroom is still checked at -40 C and 1.14 V. The HBT tables move their VBE axis by -1.5 mV/K only to keep a similar current span at each temperature (doc/lut.md). That figure is not a temperature coefficient.
     - Q1's VBE is 0.806 V at typ in the sizer, and the collector sits at 0.808 V. The op, sp, noise and wake benches run at 68 crossings on the schematic with no row missed (`tclsh studies/lna_crossings.tcl`). Mb's headroom is not printed by any bench.
   * - DR10
     - The CI budget equalled the 60-minute limit on two cores, with no items.
     - major
     - The budget is itemised and measured each time CI changes, on eight cores and pinned to two.
     - The CI time in each closing note that changes CI.

Second review
-------------

These cases came from reading the plan and the specification. Each was checked by the shortest simulation that shows it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Rule or fix
     - Status
   * - 1
     - The wake bench takes its settled current from the end of its own run, so an LNA whose reference never starts meets the wake-time row, and VDD rising with PD low is never simulated.
     - The wake bench takes its settled value from the healthy enabled operating point, prints a failing t_on unless the run ends within 5 % of it, and adds a run with VDD ramping while PD is low.
     - Failing. A power-on with PD held low misses the wake-time row at -40 C, because the start-ups do not fire, and is listed under that row in signoff/pending. The wake bench settles on the enabled operating point and has no ramp run.
   * - 2
     - The stability row is computed only at TUNE = 0.6 V, while the user may set 0.3 V to 0.9 V.
     - mu_min is the least over TUNE of 0.3 V, 0.6 V and 0.9 V, and the wake transient runs at the same values and fails on sustained oscillation at RFOUT or the AI port.
     - Not built yet. Listed in signoff/pending under the stability row.
   * - 3
     - At ff, 85 C, 1.26 V and rppd 10 % low the supply current sums to about 10.1 mA at TUNE = 0.6 V, and no corner or listed crossing runs that point.
     - The nominal currents are set so that the sum stays under 10 mA there with TUNE at 0.9 V, and that crossing is added and run on the schematic.
     - Not built yet. Listed in signoff/pending under the supply-current row.
   * - 4
     - With a PMOS input device, an NMOS follower and a divider that moves the follower's gate by a fifth of X's swing, X moves by five times the NMOS-PMOS threshold skew. The sf and fs corners were to run only after layout.
     - The divider form was simulated with ideal bias: X ranged from -0.29 V to 0.51 V over sf and fs at -40 C, which confirmed the case. The cell now closes its DC loop through a PMOS diode level shifter of unit DC transfer, whose drop cancels the follower's, and sf and fs run on the cell at both temperatures and both supply ends.
     - Fixed. The headroom study in `make test` runs the ten crossings with limits for J2, M3 and M1.

Review of the changed active inductor
-------------------------------------

The cell as built changed the plan's active inductor, and a second review looked for faults that the change brings, in the cell and in its reuse inside the LNA.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - M2's n-well is tied to P, and its junction to the substrate (about 18 fF) is in neither the schematic nor the extraction, because the PMOS model has no substrate pin and Magic's extraction of this kit carries no well diode. Added to the bench, it took the extracted slow L of the first cell from 5.11 nH to 5.22 nH, over the 5.2 nH row, while `signoff run` passed.
     - major
     - The layout step reports the area and perimeter of every n-well tied to a signal net (KLayout connectivity on the finished GDS), and `solvind wells` turns the report into the kit's ddnwpsub diode from that net to the substrate. The y11 bench instantiates it on schematic and extracted runs through the configuration's spice include. L was re-centred with the diode in the bench. The sizer estimates the well from M2's fingers before any layout exists, counts its capacitance in C2, and places the same diode in its own bench. For gyrator_wk4n the estimate is 54.1 um2 against 53.9 um2 in the layout's report.
     - tests/wells.test: the diode's capacitance from an .ac run at 0.6 V against the hand value from its area, perimeter and corner terms, a layout with no well on a signal net, and garbled and missing reports. `signoff run` and `make crossings` run the y11 bench with the diode, and studies/re_y11.tcl runs on the extraction with it.
   * - DR12
     - n was an IR drop on rppd while X follows the level shifter, so the two moved apart at the resistor corners. M3 had 15.7 mV at fs, wcs, 85 C, 1.26 V, J2 43.7 mV at sf, bcs, 85 C, 1.14 V and M1 48.9 mV at fs, bcs, 85 C, 1.14 V, against 50 mV. mpj4 sat 86 mV below its saturation voltage at the slow corner. The extracted L reached 5.56 nH at ss, bcs, 85 C, 1.14 V. The crossing list ran typical passives only.
     - major
     - vb3 comes from mb3 on a diode-connected NMOS mr in parallel with mt, an NMOS in triode whose gate is on vb3, so n follows the NMOS threshold like X does and no resistor sets it. mpj4 is fed by its own low-density PMOS mirror (mp4, 16 units, from mn2), so it stays in saturation. `make crossings` runs 43 crossings and the three corners, with mos {ss, ff, sf, fs} against res and cap {bcs, wcs} at both supply and temperature ends, judges the headroom margins (mpj4 among them) and every y11 row with the limits read from the limits file, and runs the same crossings on the extraction through `signoff sim`.
     - `make crossings` in `make test`, tests/crossings.test, and the [[corner]] entries of signoff/gyrator_wk4n.toml for the crossings with the least margin, which studies/crossing_margins.tcl ranks from the extracted run (tests/values.test). The crossings also fail any point where the least Re Y11 from 0.1 GHz to 20 GHz is negative (tests/y11.test). studies/cascode_bias.tcl compares the three vb3 generators.
   * - DR13
     - In the LNA, vb3 as an IR drop of the tuned current moves n by about 30 mV for each 10 % of bias while X moves 3 mV, so M3 and M1 leave saturation at the fs crossings and L spreads by about 2.2 times.
     - major
     - The LNA's AI is a topology of its own, wengkuo_replica (`solvind size gyrator -topology wengkuo_replica`). Its cascode gate comes from a replica stack: M1d at M1's density drives M1r in triode, and the diode M3r stacks vb3 on it, fed by its own low-density mirror. n then follows the density of the stack that TUNE and the reference move. The standalone gyrator_wk4n keeps its own stack and stays byte for byte.
     - `tclsh studies/lna_ai_headroom.tcl` over 36 crossings, TUNE 0.3, 0.6 and 0.9 V and the reference at 0.9, 1.0 and 1.1 times: no margin under 50 mV, M1 at least 69.6 mV and M3 at least 77.7 mV, against 71 margins under 50 mV with the first AI (doc/lna_wlan24.md). `make wlan24-headroom` (tests/built/lna_headroom.test, in `make test`) holds every margin at 50 mV at fs, wcs, 85 C, 1.26 V with 1.1 times the reference and at fs, bcs, 85 C, 1.14 V with 0.7 times. The LNA's rows at the TUNE ends run in `signoff run signoff/lna_wlan24.toml`. The sp rows at 0.9 and 1.1 times the reference are not run.
   * - DR14
     - With PD high, Rf and Rdc keep Q1 on as a diode: 1.13 mA at typ, 1.59 mA at bcs, 1.26 V, 85 C, against the 10 uA power-down row.
     - critical
     - A PMOS switch between VDD and Rdc, opened by PD, and the follower's gate bias cut in power-down.
     - The PD switch mpd (409 um, sized for 10 mV at twice Rdc's current) opens Rdc, and the follower's replica and sink feeds, the mirror gates and the start-ups are cut. The op bench gives 33 nA at typ and 1.84 uA at ff, bcs, 85 C, 1.26 V, the largest over 68 crossings. The row after extraction is open.

Review of the layout plan
-------------------------

The layout plan changed to one generator that reads a floorplan for each topology, and a review of it and of the LNA's sign-off after extraction raised DR15 to DR22. Rows are added here as their parts are built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR16
     - With the AI as a sub-cell, the well report reads labels in the top cell only and the well netlist is written for the top cell's ports, and no LNA bench carries M2's well diode.
     - major
     - Partly done. Every LNA deck (op, sp, noise, iip3, tune, wake) places the AI's well subcircuit on the AI's P by its flattened name (xdut.ai), filled from sizes.tcl, so the LNA's netlist that LVS compares holds no diode. Each deck stops with an error when that node is not within 0.5 mV of M1's VGS. The well report by instance path belongs to the layout (issue 16).
     - `tclsh studies/well_node.tcl` shows the top-level line joins the inner node, and a misspelt node floats at 0 V. Tests of tests/lna_bench.test fail every deck on a floating P, on a missing node and on P 0.51 mV from VGS, and pass at 0.49 mV. The extracted naming is open.
   * - DR17
     - The kit's npn13G2 device generator draws 1 to 10 emitters, and its model card gives Nx = 1 to 10 and IC under 3 mA per emitter as the valid range. The plan gave Q1 10 to 20 emitters, and the HBT tables held points at 12, 16 and 20 emitters. The model's substrate capacitance is 23 fF less 1.5 fF per emitter, so it is -1 fF at 16 emitters, and ngspice takes it without a warning.
     - major
     - The HBT tables draw every emitter count from 1 to 10. The table reader, and with it `solvind lut value`, refuses an emitter count outside 1 to 10 and every point whose interpolated IC is not under 3 mA per emitter, and names the limit and the model card. The rows over 3 mA per emitter stay in the tables as neighbours for interpolation. A Q1 of more emitters is several equal devices, and `::solvind::lut::emitter_split` gives the fewest equal devices of 5 to 10 emitters for a total, or refuses it and names the nearest totals that split (Lookup tables, Model range). `solvind size lna` builds Q1 of two devices of ten emitters, and sizes.tcl refuses a device outside the kit's range. The LNA layout is not built yet.
     - A table test that refuses Nx over 10: lut-4.9a of `tclsh tests/lut.test` refuses 11 emitters in the reader and on the command line and reads 10. lut-1.5 reads the emitter counts 1 to 10 back from a built table, lut-4.9b refuses a count of 0, a negative, a fraction and a word, lut-4.9c and lut-4.9d read just under 3 mA per emitter and refuse just over at one and at ten emitters (on a case table and on a built -40 C table), lut-6.6a and lut-6.6b fail a build whose kit entry draws 0 or 11 emitters or lacks the current limit, and lut-7.1 to lut-7.4 check the split. LVS of the LNA with Q1 as drawn is open.
   * - DR18
     - At ff, bcs, 85 C, 1.26 V a PTAT Mb and a low-resistance Rdc carry Q1 to 4.7 mA to 4.9 mA, and with the MOS branches up by 10 % and TUNE at 0.9 V the plan's block draws 10.0 mA to 10.2 mA against the 10 mA row.
     - major
     - The budget is closed at that crossing. Q1's current is 3.4 mA at typ, with 1 mA through Rdc, and the follower runs at 2.2 mA. The crossing is a corner of signoff/lna_wlan24.toml (ff_bcs_hot_high).
     - The op bench at ff_bcs_hot_high in `signoff run signoff/lna_wlan24.toml`: 8.77 mA with TUNE at 0.9 V on the schematic, with Q1's collector at 4.67 mA (`tclsh studies/lna_branches.tcl`). The row after extraction is open.
   * - DR19
     - The LNA's AI is the X-referenced topology in the plan, but the built floorplan and the LNA's benches (op, sp, noise, iip3, tune, wake) measure none of its own figures, so the AI inside the LNA is never held to L, Q or headroom, and its area line was borrowed from the 4 nH cell.
     - major
     - Partly done. The AI is wengkuo_replica, sized by `size gyrator` by topology name, and a second cell of signoff/lna_wlan24.toml (lna_wlan24_ai, no layout yet). Its ai bench runs it alone at its design bias with M2's well on P, prints L, Q and the self-resonance, and holds L to the L window's low end (DR23). The headroom is held inside the LNA by a study and a test after `make wlan24`. The AI's own headroom and y11 benches at the TUNE ends and at 0.9 and 1.1 times the reference, its floorplan and its layout come with issues 16 and 17.
     - The ai bench in `signoff run signoff/lna_wlan24.toml` on the schematic: 10.65 nH and Q of 4.42 at typ, L from 8.22 nH to 13.46 nH over the four corners. The headroom as under DR13. Test e2e-replica-8n of tests/gyrator.test sizes the topology at 8 nH with both corners in its window, and e2e-replica-past-reach refuses 7 nH.

Review of the LNA's active inductor and its linearity
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR23
     - An ideal lossy inductor in place of the AI keeps S21, bandwidth and S11 from about 3 nH to several hundred nH, while gm1_half raises L by 36 % to 43 %, so a window row cannot catch that fault.
     - major, for the flow
     - The L window's low end is a row of our own on the lna_wlan24_ai cell (ai_l_window, ai.l_f_nh at least 2.65 nH), and `solvind size lna` refuses an AI whose simulated fast L is under it. gm1_half gets no second entry.
     - `tclsh studies/lna_l_window.tcl` sweeps an ideal L with the AI's Q and self-resonance at typ, slow and fast: 2.65 nH (bandwidth at slow) to 592 nH (S11 at fast). tests/lna_window.test checks the finder on a made-up window in three orders and refuses a response with no window. Test lna-6.3 of tests/lna.test holds the sizer's figure to the row. The AI meets the row at every corner (8.22 nH at fast).
   * - DR24
     - At sf, bcs, 85 C, 1.14 V and TUNE 0.9 V, J2 has -25 mV, and forcing vb3 moves X by only 37 mV, because the loop sets X = VGS1 - VSG2 + VSGd.
     - major
     - X is placed for J2. The mirror units are twice as wide (2.8/0.3 um), so every mirror's saturation voltage falls, and the sizer takes the narrowest md for which J2 keeps 50 mV at sf, bcs, 85 C, 1.14 V with the bias 1.335 times high (TUNE at 0.9 V by the tables, and the reference 10 % high), first in the tables and then in one simulated operating point. vb3 comes from the replica stack (DR13).
     - J2 keeps 56.3 mV at that crossing with TUNE at 0.9 V and 1.1 times the reference (`tclsh studies/lna_ai_headroom.tcl`), and test headroom-1.3 of tests/built/lna_headroom.test holds it at 50 mV. vb3 sits 63 mV to 244 mV above X, lower than the 0.21 V to 0.26 V that the first AI needed, because M3 runs at half the density. The sizer's simulated J2 check is exercised by e2e-replica-8n of tests/gyrator.test.
   * - DR25
     - Magic renames clock, and the process pool calls `clock milliseconds`, so `lut build` and `bench` fail inside Magic. The package defines no `solvind` command.
     - major
     - Open. The Tcl commands in tclsh, xschem and Magic are issue 23.
     - None yet.
   * - DR26
     - 20 % of tuning needs about 1.8:1 in the AI's current, and J2 fails at 1.4:1, and S21 loses margin at the TUNE high end.
     - minor, stretch row
     - TUNE is not widened. The AI's highest bias is TUNE's high end with the reference 10 % high, and J2 is held there, which caps TUNE where J2 keeps 50 mV. The tuning row stays printed and unmet.
     - The tune bench at the four corners in `signoff run signoff/lna_wlan24.toml`: 4.6 % at slow (2.298 GHz to 2.393 GHz), and no peak of 0.1 dB at the high end at typ, fast and ff, bcs, 85 C, 1.26 V. S21 at TUNE 0.9 V is 11.48 dB at slow. `tclsh studies/lna_crossings.tcl` runs op, sp, noise and wake at TUNE 0.3, 0.6 and 0.9 V at the 68 crossings: no row missed, and S21's least margin is 0.70 dB at fs, bcs passives, wcs HBT, 85 C, 1.14 V, TUNE 0.9 V (10.70 dB). Two of the 816 runs do not converge and are listed (doc/lna_wlan24.md, Convergence).
   * - DR27
     - Input intercepts add as 1/IIP3 = sum over the stages. With the CE stage alone at -9 dBm, -10 dBm leaves the AI and the follower -3.1 dBm together, the follower alone is about -12.6 dBm, and a complementary follower needs 1.17 V to 1.35 V, above the 1.14 V supply.
     - minor, stretch row
     - The budget is stated over the stages and the complementary follower is dropped. The AI's share was cut by holding its headroom (wengkuo_replica), and two further variants were tried and not kept. The IIP3 row stays printed and unmet with this analysis.
     - `tclsh studies/lna_linearity.tcl` at typ and slow: CE stage -8.98 dBm, AI -21.06 dBm, follower -12.77 dBm, sum -21.89 dBm, RFOUT -20.87 dBm at typ (the first AI's AI share was -21.66 dBm). Test lna-linearity-1.1 of tests/lna_linearity.test holds the collector intercept of a known cubic to its hand figure of -10.00 dBm within 0.2 dB, and 4.1 and 4.2 hold the budget sum to a hand sum in both orders. The attempts are `tclsh studies/lna_attempts.tcl` (doc/lna_wlan24.md).

Found while building the lookup tables
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Rule or fix
     - Status
   * - 1
     - In one ngspice deck, an npn13G2 instance with selft=0 takes the self-heated result when an instance with selft=1 follows it: 0.973 mA instead of 0.840 mA at 0.875 V and one emitter.
     - Every deck keeps one selft setting, or puts its self-heated devices first. The LUT check deck puts its heated device first.
     - Shown by studies/selft_mixing.tcl. The LNA decks use the kit's default throughout.
   * - 2
     - The MOS fT stored as gm / (2 pi Cgg) lies about 11 % under the unity point of h21 at 0.13 um, because of the Cgd feedthrough.
     - The tables keep the plan's definition, and doc/lut.md gives the difference.
     - tests/lut.test lut-2.3 holds the two within 15 % and prints both.
