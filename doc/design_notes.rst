Design notes
============

These notes keep each design failure met on korbal, with its cause and the fix, in the order in which they were found. The first cut's notes come first in each section. Its figures came from scratch block benches unless a sign-off bench is named. Later figures name their bench and the view it simulated (schematic, or the drawn switch pair and bank as extracted).

Switch pair and output network
------------------------------

**The plan's stack sizes give 14.0 dBm at ss_hot.** With 2 mm of sg13_lv under 2.5 mm of sg13_hv and the 1.0 pF output cmim, a block bench with an ideal 2 ohm gate drive gave 13.97 dBm at ss_hot. The hv cascode at L 0.45 um has too high an on-resistance per unit of capacitance, so 1.6 ohm and 1.3 pF per drain cannot both be met. We moved to 3 mm under 4.5 mm with a 1.84 pF output cmim, which matches the larger drain capacitance (about 2.9 pF per half at code 16). The balun then circulates more current, and loses about 31 mW of the 108 mW drawn at ss_hot.

**One wide cascode switches too slowly.** The kit's MOS subcircuit puts a fixed gate resistance in every instance, so a single 4.5 mm device took about 200 ps to turn on and the PA gave 11 to 12 dBm. The cascode is now built from separate 250 um instances, repeated rather than multiplied.

**The cross-coupled restore could not clamp the cascode gate.** An sg13_hv nmos between the divider tap and one cascode gate, gated by the other half's cascode gate, sits about 1 V above the substrate, which lifts its threshold to about 1 V, above the 0.7 V boost that drives it. The resting level then depended on how the PA started (12.4 dBm at ss_hot from grounded gates, 15.9 dBm from the tap). A 150 ohm path from the tap made the level repeatable but centres the boost on the tap, which costs about 0.5 dB at the slow corners.

**The boost made the driver too expensive.** Each final driver output drove 4.7 pF of switch gate plus 44 pF of boost cmim in series with about 10 pF of cascode gate, about 13 pF in all. The first integrated pa run at tt drew 201 mW against the 200 mW limit and gave 14.59 dBm, because the driver sized for 4 pF could not swing the gates fully.

**The divider's enable switch belonged at the top.** With the switch at the bottom, power-down left the tap at vdd, and 0.62 mA flowed through the DC resistors into the pull-downs. The switch is now an sg13_hv pmos at the top of the divider.

**A static, pumped cascode gate gave less power than the boost.** To remove the boost's load on the driver, the cascode gate was fed from a charge pump (a cross-coupled doubler on the driver rail, clocked by the switch gates, with an rppd divider to about 0.9 of twice the rail). The static gate is cheap (about 1 mW), settles in 72 ns and holds every rating, but each cycle the off half's cascode source charges to the gate less a threshold (0.8 V at ss_hot, 1.2 V at ff_hot), and the lv switch dumps that charge when it turns on. With an ideal 0.5 ohm gate drive and a 3 mm cascode it gave 15.71 dBm at tt, 14.10 at ss_hot and 14.86 at ss_cold, against 16.80, 15.36 and 15.87 for the boost with a 2 ohm drive, so the main function at tt would have been lost. The boost stays, and its cost to the driver is recorded with the pa figures below. The pump version is kept as a record in these notes only.

**The cross-coupled restore gave way to a drain-gated one.** Each cascode gate is now returned to the divider tap by an sg13_hv nmos whose gate is its own half's drain. While the half is off, the drain is at 2 to 4 V, far above the restore's threshold with its source 1 V above the substrate, so the restore clamps the off-phase level. While the half conducts, the drain is near vss and the restore is off. The restore's 200 um add about 0.45 pF to each drain, which the 0.2 dB it gains at ss_hot pays for. A wake from grounded cascode gates reaches 1 dB of its final power in about 25 ns, because the restore conducts from the first cycles.

**A 10 kohm path from the tap fought the restore.** It centred the boost on the tap and took over 100 ns to settle against the 50 pF on each cascode gate, and the pa window was still drifting 0.07 dB in 20 ns. 100 kohm leaves the restore in charge and settles with it. The divider's top resistor went from 150 to 50 ohm, because the restores draw their charge from the tap, which sagged 28 mV with the doubled boost.

**The bank's 100 kohm bias settled over 200 ns.** The drains' even-harmonic common mode pumps the on bits' switch nodes about 20 mV below vss, and 100 kohm against the bit-4 middle cmim (2.2 pF) recovers in about 220 ns, so output power crept 0.26 dB between 33 and 200 ns. The gate and node resistors are now 20 kohm, still over 200 times the switches' gate reactance at 2.44 GHz.

**The boost was too small for 16 dBm at ss_hot.** With 4 x 4.7 pF a half, the cascode gate reached the tap plus 0.5 V in the on phase, and the stage bench gave 15.63 dBm at ss_hot. With the cascode gates driven from ideal sources, 1.66, 1.86 and 2.06 V in the on phase gave 15.84, 16.28 and 16.61 dBm, so the on-phase level is worth about 0.2 dB per 100 mV there. 8 x 4.7 pF lifts it to 1.72 V and gives 16.04 dBm, at the cost of about 1.6 pF more load on each switch gate. A narrower cascode (3 mm) with the larger boost lost 0.3 dB, and a shorter on-time (46% and 42% duty) raised the stage's efficiency by only 1 to 2 points while losing 0.15 to 0.4 dB.

**The drawn switch pair added 0.52 pF to each drain.** Extracted with 5 um fingers, the switch pair's drain carried 157 fF to the cascode gate, 378 fF to the middle node and 101 fF to vss more than the schematic, mostly sidewall capacitance between the fingers' stripes, and the stage bench lost 0.13 dB at ss_hot (15.88 dBm). The units now have 10 um fingers, which halves the stripes, and the bank's floor cmims went, because the drawn drains keep code 0 far above 2.2 pF.

**Magic's finger devices made the whole-PA benches unusable.** Magic extracts each gate finger as a device, so the switch pair came out as 3400 devices and a 2 ns transient took 195 s instead of 3 s. ``tools/fold_extracted.py`` folds the fingers that share a model, a length and their nets back into the schematic's units, each with its share of the fingers' junction areas, and keeps every capacitor Magic found. signoff matches the folded netlist against the schematic like Magic's own.

**A wide bank range cost output power at every corner.** The stage bench on the drawn switch pair and bank gives 0.56 dB more at code 0 than at code 16 at ss_hot (16.51 against 15.95 dBm), and code 0 also gives the most at ss_cold and ff_hot, so output power falls with drain capacitance over the whole bank and the best fixed code sits at its bottom. A range of 25% either way (80 fF LSB) put 3.7 pF on each drawn drain at code 16. The LSB is now 44 fF, about 17% either way of 3.0 pF at code 16 (above the specification's 15%, row bank_range), which gave 0.34 dB more at ss_hot (16.29 dBm with the stage bench's stiff drive). Code 0 keeps 2.37 pF at ff_hot, above the even-mode floor of 2.2 pF. The bank's own row bank_lsb was written for the 25% range and stays as a listed miss.

**Drawing the core.** The first layouts failed DRC on Via2 clashes where device stripes reached into the buses, Metal1 and Metal2 pads below minimum area, ThickGateOx spacing between neighbouring bank inverters, a Metal2 endcap at the resistor ends, a TopMetal1 width of 1.6 um against 1.64 um, off-grid shapes from an unsnapped row pitch, and Via3 cuts past a Metal4 pad; each was mended in ``layout/core.py``. LVS first failed where the bank's line-inverter nmos reached vss only through the substrate and where drv_final's two rail buses were separate nets. A first floorplan of the bank put about 200 um of bias wiring on each switch node and gave 39 fF per LSB against 55 fF on the schematic; the resistors now sit beside each switch.

**Rules that the sign-off's DRC run does not report.** The kit's KLayout deck, which the sign-off runs, does not report every case of its spaces beside wide lines (M1.e and Mn.e, and M1.f and Mn.f for lines over 10 um) and of its latch-up tie distances (LU.a and LU.b): run here on small cases of ``tests/cases/rule_layouts.py``, it passed two 0.44 um Metal2 lines 0.22 um apart, a 0.22 um notch between two 0.4 um arms, and a 30 um nmos Activ with a tie at one end only, whose far 10.5 um lie over 20 um from it. ``make rules`` (``tools/layout_rules.py``, part of ``make test``) checks them on every part of each shape of the three drawn blocks. The Metal2 and Metal3 gate bar of the split fingers (the cascode units and the bank switches) is 0.44 um wide, a wide line, so the stripe beside it keeps 0.24 um (``BAR_SPACE``). Bit 4's bank switch has a 75 um Activ, so each bank switch has a substrate tie along its node stripe, joined on Metal1 to its column's tie, which holds every part of its Activ within 20 um of a tie; the tie's pSD keeps 0.44 um from the column tie's (pSD.b).

Gate driver
-----------

**A plain taper lost the pulse at the slow corners.** At ss, Vtn + abs(Vtp) is about vdd_pa, so each inverter copies the slope of the one before and any rise and fall imbalance grows along the chain. A taper of ratio 3 left both outputs stuck at ss_cold and ss_hot. The first taper stage is now AC-coupled and self-biased so that it slices at its own trip point, the later stages step by about 2.2, and their pmos are 2.5 times the nmos.

**RF into a powered-down input stage rectified 20 uA.** With en low and RF running, the clamped gates were driven past the rails at ff_hot. A 60 um sg13_lv nmos now shorts in_p to in_n in power-down, and a pmos header over the stage cuts its leakage from 0.40 to 0.18 uA.

**lv devices that take en directly sat exactly at 1.32 V.** The hold-downs, the en inverters and the rail switch's gate driver are sg13_hv. A fast en edge still lifted the rail switch's gate 5 mV above vdd (1.322 V gate-drain at ff_hot), so an rppd of about 30 kohm slows the driver's input. The rail recovers in 20.5 ns at ss_cold, against 20 ns planned.

**Without RF one switch gate could rest high.** With en high and no RF, the cross-coupled input halves settle apart, and at ss_cold the first two taper stages' trip points differ by only about 2 mV, so both switch gates rested at 0.95 V. That shorts vdd_pa through half the primary and the stack. A 270 um rppd from the rail to the first taper stage's bias node holds that stage about 55 mV below its trip point without RF, so both gates rest at 0 V at every corner, and widening that stage's pmos to 3.5 times restores the duty cycle (49.6 to 52.7%).

**The driver sized for 4 pF could not swing the boosted gates.** The first integrated pa run at tt reached only 0.73 V on the switch gates. A fifth taper stage (the first cut's final inverter) now drives a final stage three times wider (1.5 mm nmos, 3 mm pmos), and the rail switch and its decoupling were doubled. Simply scaling every stage by three broke the chain at ss_cold (-50.7 dBm), because the self-biased first stage's coupling ratio fell.

**The extra taper stage turned the rest state over.** With five inversions in the taper, the first stage's pull-up made both switch gates rest high, and the rfstart bench caught it at ff_hot (1.10 V) and ss_cold (0.95 V), with a 4.8 V cascode peak when RF started. The first stage now has a pull-down instead, which rests its output high so that both gates rest low again (0.5 mV at ff_hot and ss_cold), and its nmos is widened to 56 um to win back duty cycle. The first stage's nmos width trades output power at ss_cold against the rest state at ff_hot. In pa runs at ss_cold and ss_hot, 40 um gave -4.1 and 14.6 dBm, 48 um 6.7 and 15.0 dBm, 56 um 12.3 and 15.1 dBm, and 80 um 15.5 and 14.3 dBm, but from 64 um up both gates rest high at ff_hot. We kept 56 um, because a resting gate shorts vdd_pa through half the primary. A rest state that does not lean on the taper's trip points is the proper fix.

**When RF stops, a cascode sees more than 5 V at ff_hot.** The gates rest low, but the half whose gate is high when RF stops keeps conducting until the AC-coupled stages relax, and its primary current is then cut abruptly. The rfstart bench reads 5.4 V on a cascode at ff_hot (3.3 V at ss_cold). The turn-off is not soft yet, and the row stays pending.

**With the bond wires, the first-cut driver loses the 2.44 GHz rhythm at the slow corners.** The pa bench at ss_hot and ss_cold (``signoff sim signoff/korbal.toml pa --samples 0``, at commit 3aa3901) reads 6.8 to 11.1 dBm from one 2.5 ns window to the next: the switch gates toggle near 1 GHz and are high together for part of each cycle, and vdd_pa at the pin swings 0.70 to 1.19 V at about 0.7 GHz. measure.py refuses those runs as unsettled, which is correct. At tt the same run gives 16.64 dBm, 281 mW, 57.4% duty and 141 mW in the driver. The chain is seven inverting stages at 0.95 V, and each stage's unequal rise and fall at ss adds to the skew; the driver's current follows the supply, so the bond wire's resonance with the decoupling is sustained.

**A reworked driver (attempt 4 at the slow corners) works at tt and ff_hot only.** It had a DC-coupled taper of five stages with cross-coupled keepers between the halves, its first stage AC coupled and biased from its own last output through 40 kohm so that the mean of that output sits at the first stage's trip point (a duty loop), split-gate predrivers (NAND with run, NOR with shut) ahead of a 4 mm pmos and 2 mm nmos final, an hv soft-discharge nmos per gate, a missing-pulse RF detector per half, a stop latch that waits for the gate's low phase, and an hv nmos footer on the gated ground. On an exploratory chain deck with lumped gate loads (not kept) the gates' duty was 46 to 48% at tt and 48 to 49.5% at ff_hot, and at ss_hot it drifted down to 41% with the gates reaching only 0.87 V; at ss_cold it wandered between 36 and 58%. Keepers of a third of each stage latched at ss_cold and would not start; keepers of a fifth left the halves apart. In the whole PA (pa bench at commit 54a6f27) ff_hot gave 17.20 dBm, 46.1% duty and 266 mW in the driver, the slow corners wandered between 4 and 12.8 dBm, and the operating point at tt did not converge (ngspice: timestep too small), so that commit was reverted. The drawn split-gate drv_final passed DRC, LVS and its duty row (50.8 to 51.6% on the extracted layout) before the revert. What is left: a driver whose stages keep their rise and fall equal at 0.95 V and -40 to 85 C, fewer stages between the input and the final, a predriver sized for the final pmos at ss_hot, and an operating point that converges (for example a defined rest state for the duty loop).

**With an ideal supply the first-cut driver still fails at ss_hot (attempt 5 at the slow corners).** To separate the driver from the bond wires, the pa deck of commit 4997c56 was rerun at ss_hot from the operating point with the bond wires shorted (1 pH) and every driver node saved (exploratory runs, not kept). The rail then stays at 0.88 to 0.92 V, yet the switch gates leave the 2.44 GHz rhythm: gate_p sits high from about 12 ns and gate_n stays low until about 20 ns. In a run of 150 ns the output recovers only slowly, to 14.1 dBm at 140 ns, with both switch gates swinging between 0.48 and 0.92 V, so neither switch turns fully off. The drv_input outputs and the first taper stage swing rail to rail with duty cycles of 0.47 to 0.55; the skew grows along the DC-coupled stages (0.53 at mid2 to 0.60 at mid4 of the p half at 50 ns), and the fifth stage's output no longer reaches the rail in a half period, so the final stage slices a partial swing. Six variants were run for 40 ns on the same deck, and none kept the rhythm: the last two taper stages 1.5 times wider (gate_p held high from 12 ns), the third to fifth stages 1.5 times wider (the same), the fifth stage's pmos 2.5 times its nmos like the others (no better), the first taper stage with the second stage's pmos-to-nmos ratio and its rest offset cut from about 45 to about 16 mV (the p half toggles at 40 to 90% duty but gate_n stays low), that change with half the boost cmim (the same), and a taper of three stages stepping by four (both gates held apart from 8 to 30 ns). So neither the taper's strength nor the final load is the cause: the DC-coupled taper's duty cycle is set by the trip points of seven stages and by the slowly moving input and rest biases, and at 0.95 V and 85 C nothing restores it. A driver whose duty cycle is restored next to the switch gates (AC-coupled, self-biased final inputs, or a duty-cycle loop from the switch gates) with a rest state that does not rely on a bias offset is the fix that remains. It is not built, so main_corners, pout, pae and pdc stay pending.

**The drive bench reproduces the first-cut driver's failure in 1.5 minutes a corner.** ``benches/drive.sp`` runs drv_input, drv_taper and drv_final from the harness's RF source into the switch pair's units and the boost cmims, with the bond wires and the pin's decap block, and prints each switch gate's share of the period above vdd_pa/2 and the driver's power. In run drive-4618da3 (``signoff sim signoff/korbal.toml drive`` at each of the four corners in a clean worktree of commit 4618da3, drv_final extracted) the gates spend 57.6 and 59.0% of the period high at tt with 135 mW in the driver (the pa bench gives 56.3% and 136 mW), 54.6 and 55.8% at ff_hot with 182 mW, 57.1% and 100% at ss_hot (gate_p held high) and 21.4 and 95.1% at ss_cold. Node by node at ss_hot (the same bench before the pin's decap block was added) the p half's duty goes from 52.9% at drv_input's output to 55.7% at mid2 and 62.9% at mid4, the fifth stage's output reaches only 0.74 V, and gate_p never falls below 0.55 V: the fifth stage and the final add most of the skew. Ten nanoseconds after RF stops the gates still sit at 0.97 to 1.13 V at every corner. The review's budget of 50 +- 3% is now two rows on this bench (drive_duty_high, drive_duty_low), both pending.

**A duty-cycle loop, an RF detector and a split-gate final (attempt 6 at the slow corners) were not kept.** The variants ran on the drive bench in scratch worktrees (exploratory, not kept). (a) Each switch gate's mean, filtered over 2 to 40 ns, drove one small inverter as the error amplifier, whose output on 2 to 4 pF biased the AC-coupled first stage, with the rest pull-down removed. At tt and ff_hot the loop settled at 54 to 58%, because it regulates the gate's mean rather than its crossing of vdd_pa/2. At ss_hot and ss_cold it limit-cycled with a period of about 10 ns or stalled with both gates high for several nanoseconds: there the taper swallows narrow pulses, and with the first stage's bias fixed at 0.39 and 0.46 V ss_hot gave 25% and 63% duty, a gain of about 5 per volt, and with channels of 0.5 and 1 um the amplifier had not brought the slow corners up within 40 ns. (b) A detector that pumps det through cmims and pmos switches from drv_input's outputs reached only 0.2 to 0.46 V at ss; edge pulses from the buffered legs charged det to 0.7 to 0.9 V at every corner and raised shut about 3 ns after RF stopped, but at ff_hot, after RF stopped, the driver kept toggling by itself (below) and the detector took that for RF, so shut released again and both gates rose to 1.1 V. Skewed-inverter and latch front ends that would ignore small swings did not follow the legs at ss. (c) drv_final with separate pmos and nmos gates (NAND with run, NOR with shut) and a 40 um soft-discharge nmos discharged a gate from about 1 V to 0.3 V in about 2 ns at tt, since the boost cmims' cascode side recharges through the tap; a 10 um pull-up took about 2 ns to turn the final pmos off at ss_hot, and 100 um was sized to do it within about 0.3 ns (by analysis). With the first-cut taper the split predrivers gave 61.8 and 64.7% at tt. (d) Sizing alone: the fifth stage's pmos at 1400 um (2.8 times its nmos) and the rest pull-down at about 75 kohm bring the gates to 49.9 to 51.8% at tt and 50.5 to 51.7% at ff_hot on the drive bench, but not the slow corners (29.2 and 63.0% at ss_hot, 0 and 49.2% at ss_cold), and in the whole PA (pa bench, ``signoff sim`` in a worktree of commit 9d9c94a with that change) tt gave 16.41 dBm, 15.86% PAE and 143 mW in the driver against 16.66 dBm, 16.37% and 136 mW, and ff_hot 17.43 dBm and 14.92% against 17.45 dBm and 14.78%. A 50% duty cycle costs 0.25 dB at tt, as the stage bench's shorter on-times did, so that sizing was not kept, and the duty rows stay pending. (e) A faster first-stage self-bias (5 and 10 kohm with the pull-down scaled alike), damping half of the rail's cmims with 32 ohm each, and an RC filter on drv_input's supply each left the gates high after RF stopped.

**Without RF the first-cut driver does not come to rest by itself.** From the enabled operating point with no RF it rests with both gates low at ff_hot (mid1 at 0.58 V, 30 mV above half the rail), but after RF stops drv_input's self-biased outputs drift back to their trip points over about 15 ns, and at tt the taper then toggles rail to rail again with the gates following, while vdd_pa swings 0.95 to 1.10 V through the bond wire. The rest state therefore needs more than a detector downstream of drv_input: the self-biased stages must leave their high-gain point when RF stops, or the final must be held off by something that the driver's own ringing cannot release. This is the cause behind rf_absent_gates_low at ff_hot and the gate held high when RF stops in rfstart.

Output power at the slow corners
--------------------------------

Output power at ss_hot and ss_cold is the design's principal risk. The three attempts on the power stage are in the table below (schematic runs with estimated wire loads at code 16); the fourth and fifth, on the driver, are under Gate driver above. In run W-080f56e (the whole sign-off run of the working tree of commit 080f56e, with switch_pair, cap_bank and drv_final extracted and the 1 nH bond wires) the stack bench gives 1.138 ohm per half at ss_hot and 2.98 to 3.05 pF per drain at code 16, and the pa bench gives 16.66 dBm at tt and 17.45 dBm at ff_hot but no settled output at ss_hot and ss_cold.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Stack and bias
     - ss_hot
     - ss_cold
     - Run
   * - 1
     - 2 mm lv under 2.5 mm hv, boost, 1.0 pF output cmim
     - 13.97 dBm
     -
     - block bench, ideal 2 ohm gate drive
   * - 2
     - 3 mm lv under 4.5 mm hv, boost, 1.84 pF output cmim
     - 15.36 dBm (15.06 whole PA)
     - 15.87 dBm (12.31 whole PA)
     - block bench with ideal drive; whole PA from the pa bench in ``signoff sim``
   * - 3
     - 3 mm lv under 3 mm hv, pumped static cascode gate
     - 14.10 dBm (12.22 whole PA)
     - 14.86 dBm (13.61 whole PA)
     - block bench with ideal 0.5 ohm drive; whole PA from the pa bench

The stack's loss resistance at ss_hot is 1.46 ohm per half in attempt 2 (2.01 ohm in attempt 3), and the drains carry about 2.9 pF per half at code 16, against 1.3 pF in the plan. The whole PA falls short of the block bench mainly through the driver's edges and duty cycle at the slow corners. ``design/sizing.py --cout-pf 1.0 1.5 1.84 2.2`` shows why the drains swing so little. With the lumped balun, a class-E match needs 1.30 pF per drain at a 1.0 pF output cmim and only 0.15 pF at the 1.84 pF that the block bench found best, so with 2.9 pF on each drain no output cmim gives a class-E load. The drains then peak at 2.3 to 2.9 V instead of about 3.6 times vdd_pa, and the balun circulates current to resonate out the excess. Less drain capacitance for the same loss resistance is therefore worth more than any other change. The next levers are a cascode-gate restore that clamps (an nmos gated by its own half's drain gave 0.25 dB more at ss_hot in a block bench), and a rest state for the driver that leaves its trip points free for duty cycle.

**Typical transistors at 85 C with both supplies at their minima gave 15.72 dBm.** The locked tt corner sits at 27 C with vdd_pa at 1.0 V, and the crossings held no typical corner, so the miss showed only when the crossing tt_hot_min (tt, 85 C, vdd 1.08 V, vdd_pa 0.95 V) was added to ``design/crossings.toml`` with a pa row of its own, crossing_pout_tt_hot_min. The pa bench there (``signoff sim design/crossings.toml pa --corner tt_hot_min --samples 0``, commit b23240b) gave 15.72 dBm, 237.2 mW and 57.2% duty. The stage bench with its stiff drive gave 16.48 dBm at the same crossing, so the whole PA lost 0.76 dB in the drive. With the stage bench's edges, swing and duty made parameters in a scratch copy (not kept), 70 ps edges cost 0.31 dB there, a swing of 0.91 V against 0.95 V 0.08 dB, and 57% duty 0.03 dB. The pa run's waveforms show why the rising edge is slow. The switch turns on while its drain is still near its 2.2 V peak, and the drain-gated restore, still on, pulls the rising cascode gate back to the tap, so the switch gate sees much of the boost cmims' 38 pF and creeps from 0.6 to 0.87 V over about 100 ps. The cascode gate then swung only between 0.90 and 1.47 V, against a tap of 1.08 V.

About 45 variants were run on the pa bench at this crossing in scratch worktrees (not kept), each also at tt where it looked useful, against two limits of this work: DC power at tt may not rise past 304.6 mW (a tenth over 276.9 mW), and no listed miss may worsen by more than a tenth. The restore at 100 and 50 um gave +0.09 and +0.12 dB, and 12 and 16 boost cmims a half +0.09 and +0.1 dB more. A final stage of 2 mm and 4.5 mm with a fifth taper stage 1.5 times wider gave only +0.08 dB for 25 mW more at tt. Twice the rail decoupling gave nothing, but a rail switch of twice or three times the width gave +0.07 to +0.09 dB, because its drop under the driver's current came off the switch gates' swing. Bit 4's bank switch at twice its binary width gave +0.03 to +0.05 dB, and an output cmim of 38 um +0.01 dB, which was not kept. Three combinations reached 16 dBm and were left out. A 36 mm rail switch at L 0.13 um would leak three times the 47.1 uA already listed at ff_hot_cross. A 50 um restore put 4.98 V on a cascode when RF starts and stops at ff_hot, against the listed 4.45 V. 16 boost cmims took DC power at tt to 308 mW.

The kept design has a 75 um restore, 12 boost cmims a half, a 36 mm rail switch at L 0.2 um (39.1 uA at ff_hot_cross, 1.55 uA at ff_hot) and bit 4's switch at twice its binary width. Its first chain run at ff_hot, with the boost grown but the cascode pull-downs still 32 um, read 1.356 V on a comparator device across vdd_pa: the larger boost slowed the cascode gates' ramp in power-down, so the stage still drew current when the driver stopped about 43 ns after en fell, and the pin rang. The pull-downs are now 64 um. In run V-f1d9d0e (``signoff sim`` in the working tree of commit f1d9d0e, without mismatch samples) the pa bench gives 16.01 dBm at tt_hot_min, 16.86 dBm, 292.3 mW and 16.28% PAE at tt, 17.59 dBm and 14.64% at ff_hot, and 16.13 dBm at ff_hot_min, where 15.90 dBm was listed; rfstart at ff_hot reads 4.862 V on a cascode and 1.218 V on an lv switch, chain at ff_hot 1.317 V lv and 2.548 V hv, and wake at tt 55.74 ns (39.34 ns in run CI a7de738; the cause of the slower wake was not traced). The first clean-clone CI run of this design (run CI 607c5f7) then found both switch gates resting at 0.92 V at ss_cold without RF in rfstart, against 0.55 mV before: the 36 mm rail switch's gate, pulled down by the 60 um hv nmos that served 12 mm, came on slowly at wake, and the cross-coupled input halves settled into the wrong state. That pull-down is now 240 um, and run CI 5484ac7 gives 1.3 mV there, 4.752 V on a cascode at ff_hot in rfstart, 16.86 dBm, 292.3 mW and 16.27% at tt, and 1.317 / 2.592 V over the chain. The rail switch's gate pull-up was left at 60 um, so in power-down the 36 mm switch turns off slowly: on that chain run its gate has reached only 0.12 V 55 ns after en falls, and how long the rail takes to open was not measured. At 0.01 dB above the limit the crossing has no margin, and the drive's edges are still its largest loss.

Supplies and shutdown
---------------------

**The vdd_pa pin rings to 1.62 V after power-down.** In run W-080f56e the chain bench at ff_hot reads 1.622 V on an lv pmos of the comparator, which sits across vdd_pa. Reading the run's raw file shows that the pin itself peaks at 1.622 V 45.6 ns after en falls, and falls to 0.70 V at other moments of the run. The PA draws about 0.3 A through the 1 nH bond wire; when that current stops within a few nanoseconds, the wire's current charges the decoupling, and a step of 0.3 A into sqrt(1 nH / 400 pF), about 1.6 ohm, is about 0.5 V on top of 1.1 V (by analysis). Every lv device across vdd_pa then sees more than 1.32 V.

**A sequenced power-down keeps the vdd_pa pin at 1.22 V.** A scratch power-down deck at ff_hot (the pa circuit enabled from its operating point, en falling at 25 ns with RF running; not kept) showed the mechanism: en reached drv_input at once, so the driver lost its input while its rail was still up, a switch gate stayed at up to 1.44 V, the supply current rose to 0.54 A, and when the rail switch finally opened about 15 ns later the current stopped at once and the pin rang to 1.62 V. Opening the rail switch more slowly and holding the cascode gates longer made it worse (1.66 V, and 3.71 V on a cascode). drv_input and drv_taper now take a delayed enable, en_d, which rises within a few ns of en but falls through a weak hv nmos into 1.5 pF, so the driver keeps switching for about 40 ns after en falls, while casc_bias ramps its tap and the cascode gates to vss within about 25 ns (enb now rises within about 2 ns, and the pull-downs are 32 um on each cascode gate and 40 um on the tap). On the chain bench at ff_hot (run F-957df69: ``signoff sim signoff/korbal.toml chain --corner ff_hot`` in a worktree of commit 957df69, switch_pair, cap_bank and drv_final extracted) the PA's current falls from 0.34 A to 0.16 A between 15 and 40 ns after en falls, the driver stops at about 42 ns, and the pin peaks at 1.217 V, against 1.622 V in run CI 960296f. chain_stress_lv reads 1.318 V and chain_stress_hv 2.391 V (1.624 and 3.288 V before); the lv figure is now the rail switch's gate-drain voltage in power-down, its gate at vdd (1.32 V) and its drain on the discharged rail, which the design holds at vdd by construction. The chain bench ends 18 ns after the driver stops. The delayed enable first had a 4 um pull-up, and at ss_cold the input stage was still settling 150 ns after en on the inbias bench; with 20 um it settles in 58.6 ns (against 46.3 ns before the change). A gate left high when RF stops with en high is still cut by the final stage itself (DR-14, rf_start_stack_hv).

**A late driver rail overstressed the taper's first stage at wake.** The stress bench starts from an enabled operating point and the chain bench runs at ff_hot alone, so wake from power-down at the slow, cold end had no bench. The wake_stress bench (every device's peaks over 120 ns from power-down with code 16 and RF running, rows at the crossings in ``design/crossings.toml``) read 1.350 V on drv_taper's first-stage nmos at ss, -40 C, vdd 1.32 V and vdd_pa 1.1 V (ss_cold_max) in run W-9b05957 (``signoff sim design/crossings.toml wake_stress`` at the seven crossings in the working tree of commit 9b05957). That stage is AC coupled and biased from its own output, which sits at vss while the rail is off. drv_input starts switching about 12 ns after en, and its rising output lifts the bias to about 0.6 V through the coupling cmim, but the lift then drains towards the dead output over about 15 ns. The 240 um pull-down of the rail switch's gate (above) had grown its driver's input capacitance 2.5 times behind the same 31 kohm rppd, so the rail reached 90% of its level only about 32 ns after en, when the bias swung from -0.46 to 0.54 V, and the nmos then had its drain at the rail and its gate below vss. The same slower enable was the untraced cause of the slower wake at tt (55.74 ns against 39.34 ns). Four variants ran on wake_stress at ss_cold_max and ff_hot_wcs in scratch worktrees: the rppd at 24 um gave 1.253 V (the fifth taper stage on the rail's overshoot), 24 um with a 480 um pull-down 1.281 V, 8 um 1.256 V (with 3.084 V hv against 2.93 V), and drv_input woken by the rail switch's gate instead of its own delayed enable 1.287 V but 3.87 V on a cascode. The rppd is now 24 um, which keeps the RC that served the 60 um pull-down, and the rail reaches 90% of its level about 21 ns after en at ss_cold_max and at tt, 15 ns at ff_hot, 34 ns at ss_hot and 39 ns at ss_cold (run W-67bd5dd). In run W-67bd5dd (``signoff sim`` of the benches named here, in the working tree of commit 67bd5dd, without mismatch samples) wake_stress reads 1.070 to 1.317 V lv and at most 3.129 V hv over the seven crossings and the four locked corners, where 1.317 V is the rail switch's gate at vdd over its discharged rail at ff_hot and ff_hot_wcs, and 1.253 V at ss_cold_max; chain at ff_hot 1.317 / 2.548 V; rfstart 0.57 mV at ss_cold, and 1.247 V at rest and 4.729 V on a cascode at ff_hot; wake 45.08 ns at tt and 22.95 ns at ff_hot; the inbias start-up at most 59.43 ns (ss_hot); and pa 16.86 dBm and 292.34 mW at tt and 16.01 dBm at tt_hot_min, as before, since the steady state does not see the rppd. Over the 24 crossings of -40 and 85 C and both supplies' limits on the tt, ss and ff processes (run wake-sweep-4f939c4, ``doc/crossings.rst``) wake_stress reads at most 1.318 V lv, again the rail switch's gate at vdd, and 3.258 V hv. Run CI 7e9e3bd (``bash .ci/run`` on a clean clone of commit 7e9e3bd) gives the same chain, rfstart, wake, inbias and pa figures at the locked corners.

Calibration sense path
----------------------

**An nmos comparator input cannot see the envelope.** env sits between 0.2 and 0.45 V at 16 dBm, too low for an nmos pair on vdd_pa, so the StrongARM has a pmos input pair. The comparator, its SR latch and the sampling switch run from vdd_pa, and each vdd-level control passes one sg13_hv inverter on vdd_pa first. The verdict returns to vdd through an up-shifter with lv cascodes (gates on vdd_pa) and hv loads, so no lv device sees vdd.

**Each decision kicked env and held by about 90 mV.** The input pair's channel charge reached the detector, which the peak detector restores only slowly downwards, so the next decision was wrong. The comparator now samples its inputs onto its own 1 pF capacitors and opens the input switches during evaluation, and a reset switch empties the tail. held now moves about 4 uV a decision.

**Swapping while holding shares charge.** With the input switches closed between decisions, toggling swap connects held to the sampling capacitor that last tracked env, and held moves 50 to 58% of the way towards env. The sign of the difference is kept, so both decisions still agree, but the margin halves. Moving the swap behind the sampling capacitors would remove this; until then the logic should toggle swap while sample is high, or accept the halved margin.

**The detector settles more slowly with its loads.** With the sample-and-hold and the comparator attached, env settles with a 38 ns time constant and held with 48 ns at tt. The plan's two clock periods (100 ns) after a code move leave about 7% of a step; about 200 ns is needed for full settling. The calibration logic, when written, must wait that long.

**The comparator's offset is 1.86 mV sigma, against 0.7 mV.** On 0.95 to 1.1 V the StrongARM has a gain of only about 3 before the latch fires, so the latch's mismatch reaches the input, and the kit draws a 2 nm length mismatch for each instance that width does not average out. Changing the tail, latch and switch sizes, or splitting devices into separate instances, did not go below about 1 mV. A preamplifier or a much larger input pair with a larger hold capacitor is needed. The decision time is also 3.97 ns at ss_cold and 2.95 ns at ss_hot against 2 ns, because Vtn + abs(Vtp) is close to vdd_pa at ss. Both rows are pending.

**The comparator's offset came down to 1.37 mV sigma, not 0.7 mV.** The comparator is now an integrating pmos preamplifier (16 instances of 10/0.5 um a side) ahead of a StrongARM latch with no tail, with 0.29 pF per gate to cancel the input pair's channel charge and the swap moved behind the 1 pF sampling capacitors. Its decision at 1 mV takes 1.96 ns at ss_cold, 1.84 at ss_hot, 1.19 at tt and 0.79 at ff_hot, and the sampling pedestal is under 0.04 mV. Three attempts are recorded: a double-tail latch that decided before its preamplifier (5.7 mV sigma, scratch deck), a preamplifier ahead of a StrongARM with a tail (about 1.2 mV, 2.2 ns at ss_cold, scratch deck), and the present design (1.37 mV over 10 samples at tt, 1.14 mV at ss_cold and 2.40 mV at ff_hot, strongarm bench). One integrating stage on 0.95 V reaches a gain of only about 5 before the latch engages, so the latch's nmos (0.75 mV of the sigma on their own) still reach the input. A second stage or offset storage would close it at about 0.4 ns more at ss_cold, which the 41 ps of decision margin there does not have.

**The swap shorted env to held.** The straight and crossed switches conducted together for an instant and moved held 37% of the way to env. Break-before-make gates on vdd bring the share to about 22%, and the swap gates moved to vdd because switches gated at vdd_pa were too resistive at ss_cold.

**clk_b rose for 7 ns at ss_cold.** The hv level shifter's pull-up is weak there, so the sampling switches closed again before the latch had reset and kicked env by 2.5 mV. A skewed inverter behind clk_b now times the resets, and the kick is 0.14 mV.

Benches
-------

**The enabled operating point is not the steady state.** The boosted cascode gates take about 100 ns to settle from the operating point, and a 14 ns pa run read about 0.5 dB high at ss_hot. The pa, stress and wake benches now run 100 ns before they measure, and ``benches/measure.py`` refuses a pa window whose power differs from the window before it by more than 0.05 dB.

**The wake bench took more than its 20 minutes at tt.** It ran a 120 ns steady run for the final power and then a 310 ns wake run, 430 ns of the whole PA with the bond wires, which did not finish within the bench's 20-minute time-out at tt in the last CI run whose report was read (before commit 3aa3901). The bench is now one run of 240 ns from power-down with en rising at 10 ns and steps of at most 4 ps, and ``benches/measure.py wake`` takes the final power from that run's last ten cycles, refusing it unless a window 20 ns earlier agrees within 0.05 dB (DR-19). In a whole run signoff was seen to start the runs in the order of the rows that need them, so the chain rows, the longest run, come first among the project's own rows in ``signoff/korbal.toml``.

**Long runs came close to their time-outs, and CI took 62 minutes.** In run W-080f56e calstep took 1782 s and chain 1807 s against time-outs of about 30 and 40 minutes, and the former wake deck did not finish at tt and ff_hot. With the bond wires and the extracted core the whole PA costs 6 to 8 s of CPU per simulated ns, and signoff starts runs in the order of the rows, so the project's own chain and calstep start last. The time-outs now follow the measured times (calstep and chain 60, wake 45 minutes), and the drawn blocks' configurations run beside the whole PA's. Run CI 960296f still took 3717 s against the aim of 45 minutes, and run CI a7de738, with the drive bench added and the wake run at ff_hot taking 2407 s, took 4131 s; it is listed in ``signoff/pending`` (ci_wall_time).

**make sim failed on a fresh clone.** It ran ``signoff sim`` on the whole PA, which takes switch_pair, cap_bank and drv_final from ``build/folded``, and only ``make signoff`` extracted the core first, so a fresh clone had no folded netlists. ``make sim``, ``make stage``, ``make crossings`` and ``make mismatch`` now depend on ``make extracted``; ``make sim`` on a fresh clone of commit fd82865 extracted the core and gave 16.86 dBm at tt.

**ngspice printed two points at one breakpoint.** With eight digits, two time points of one mismatch sample printed equal, and the measurement refused the file, so the second-harmonic row lost a sample. The decks now print twelve digits, and the measurement keeps the later of two equal times while still refusing time that goes backwards.
