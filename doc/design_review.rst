Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who had only the specification and the plan. They worked concrete cases by hand and ran no simulation. A second reading of the plan and the specification followed, with five more cases (R2-1 to R2-5). The table keeps each finding with its failing case, severity, the fix, and the test or run that covers it. Where a fix is not built yet, the case stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At ss_hot and ss_cold (vdd_pa 0.95 V, code 16) a stack of 3 ohm per half gives 15.1 to 15.9 dBm, and the balun's match holds only about 1.3 pF per drain, so a wider cascode cannot buy the resistance back.
     - serious
     - Budget from the matched network: at most 1.6 ohm all-in per half and 1.3 pF per drain at code 16. ``design/sizing.py`` prints the table, and the stack was characterised at the slow corners before any block was refined.
     - pa at ss_hot and ss_cold (rows pout, main_corners)
   * - DR-2
     - An unclamped boost on the cascode gate is centred on the divider tap, so at ff_hot the off-phase gate sits near 0.95 V, the cascode source near 0.3 V, and |Vds| reaches 3.62 to 3.9 V.
     - serious
     - Planned: a restore switch clamps each cascode gate to the tap while its half is off, with a tap ratio of at least 0.95. Built: a cross-coupled sg13_hv restore, which cannot clamp (its threshold rises to about 1 V with its source above the substrate), and 150 ohm from the tap, so the gate swings centred on the tap (ratio 0.98). The rating still holds because the drains peak at only about 2.9 V at ff_hot. A restore gated by its own half's drain is the next step.
     - stress at ff_hot, codes 0, 16 and 31 (row stress_hv, 2.61 V in run CI 6d23c9e)
   * - DR-3
     - At ss and -40 C, Vtn + abs(Vtp) exceeds vdd_pa of 0.95 V, so a resistive-feedback inverter biases both devices below threshold and the chain never squares up.
     - serious
     - Split-gate input stage: separately coupled gates, nmos self-biased through rppd, pmos biased by a replica beyond threshold.
     - inbias at every corner (rows startup and stability, and its printed gain); pa at ss_cold
   * - DR-4
     - With only the input stage switched off, 2 to 3 mm of sg13_lv in the taper and final stages leaks 4 to 15 uA at ff_hot.
     - serious
     - The taper and final stages sit on a gated rail. The rail switch is an sg13_lv pmos (see R2-2), and the switch gates are held low from the real vss.
     - sleep at ff_hot (row sleep)
   * - DR-5
     - sg13_lv devices on vdd next to RF exceed 1.32 V at ff_hot (bank line drivers, the cascode-gate pull-down, a detector gate touching vss).
     - serious
     - Every device on vdd that meets RF, and every switch facing the cascode gates or the bank lines, is sg13_hv. The detector's trough stays at or above 0.1 V.
     - stress at ff_hot (row stress_lv)
   * - DR-6
     - The drains' even-harmonic common mode drives an on unit's switch nodes negative and puts 3.1 to 3.6 V across an off switch.
     - serious
     - A cmim from each unit's middle node to vss, switch nodes biased from vdd_pa when off, 100 kohm gate resistors so that the gate rides its channel. The bank switches saw at most 2.48 V on any terminal pair in a block bench at ff_hot.
     - stress at ff_hot code 0 (row stress_hv)
   * - DR-7
     - Output power moves only about 0.03 dB a code near code 16, so a one-code hill-climb is decided by the comparator's offset.
     - serious
     - Coarse-to-fine search with steps of 8, 4, 2 and 1, each move decided twice with the comparator inputs swapped.
     - the model's cal row and the logic bench (both not built yet, listed in ``signoff/pending``)
   * - DR-8
     - A comparator offset budgeted at one sigma ends a climb 0.5 dB below the peak at three sigma.
     - serious
     - Offset sigma at most 0.7 mV before swapping. The model runs calibration at the three-sigma bound. The first-cut comparator reaches 2.1 mV sigma, so the row is pending.
     - strongarm bench with ten fixed-seed mismatch samples (row comparator_offset); the model's cal row (not built yet)
   * - DR-9
     - The switch gate is 3 to 4 pF, so the driver takes 45 to 65 mW at tt, not 30 mW.
     - minor
     - Budget 65 mW for the driver and take PAE from the pa bench. With the boost's load the driver takes about 160 mW at tt, so pdc (287 mW) and pae are pending.
     - pa at tt (rows pdc, pae)
   * - DR-10
     - The cmim corners and the specification's 10% tank spread exhaust a bank of 15% either way.
     - minor
     - A bank of at least 25% either way, with code 16 at the mean of the corners. The first cut spans 15 to 21% either way of the drain capacitance, which meets the specification's 15% but not the plan's 25%.
     - the model's cal row with the tank at 0.9 and 1.1 times nominal (not built yet)
   * - DR-11
     - With en dropped mid-calibration and cal_clk stopped the logic kept its state, a short cal_start pulse could be lost, and the outputs were unknown for two clock edges.
     - minor
     - en low resets every flop asynchronously, the release passes a synchroniser, cal_start is captured by an edge flop, cal_done is gated by the synchronised en.
     - the reset test in Icarus and the logic bench (not built yet)
   * - DR-12
     - The locked rows imply 140 to 200 CPU minutes, little headroom on the 30-minute aim.
     - minor
     - Count runs times minutes, run the second-harmonic samples at tt only, end the wake bench 300 ns after en.
     - each bench's CPU time and the wall time of ``.ci/run`` in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Enabled without RF, one switch gate rests high and shorts vdd_pa through half the primary and the stack. When RF starts or stops, the interrupted current rings the drain far above the cascode's rating. Benches that apply RF throughout cannot see it.
     - serious
     - Both switch gates now rest low without RF (a rest bias on the first taper stage). The turn-off when RF stops is not soft yet.
     - rfstart at ff_hot and ss_cold (rows rf_absent_gates_low, rf_start_stack_lv, rf_start_stack_hv)
   * - R2-2
     - An sg13_hv rail switch has about 0.1 V of overdrive at ss_cold, so any practical width starves the driver.
     - serious
     - The rail switch is an sg13_lv pmos, gate at vss when on and at vdd in power-down, which reverse-biases it at the sleep corner.
     - pa at ss_cold; sleep at ff_hot
   * - R2-3
     - The comparator, SR latch and sampling switch on vdd switch sg13_lv devices between 0 and 1.32 V during calibration, which a stress bench with the comparator idle never sees.
     - serious
     - They run from vdd_pa, with controls shifted down by sg13_hv inverters and the verdict shifted up through lv cascodes and hv loads. The stress bench clocks the comparator, the sample switch and swap inside its saved window.
     - stress at ff_hot, codes 0, 16 and 31 (row stress_lv)
   * - R2-4
     - A cal_start edge that arrives with en, or within 50 ns of it, reaches a capture flop still in reset, so calibration never starts.
     - serious
     - Not built yet. The capture flop must be released directly by en, calibration must also start if cal_start is already high when reset ends, and the first sample waits at least 200 ns after en.
     - listed in ``signoff/pending`` until the logic and its bench exist
   * - R2-5
     - Output power moves only about 0.4 dB over the bank, so a verdict of the wrong polarity still passes the 0.5 dB cal row.
     - serious
     - The verdict is defined for both swap states (1 when inp is above inn with swap low, and when inn is above inp with swap high) and checked on the transistor comparator. The model bench, when written, must also require calibrated power within 0.1 dB of the best code with optima on both sides of 16.
     - strongarm (row comparator_polarity) and calstep (row calstep_verdict) on transistors; the model part is listed in ``signoff/pending``

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms, its sign-off run was repeated on a clean clone, and the power stage was measured on its own with the kit's devices. The numbering continues from the first review. The figures that close each case are in the README's results table under the rows named here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - At ff_hot, code 16, en falls while RF runs. Both switch gates are briefly high together and are then cut, and a cascode sees 4.95 V.
     - serious
     - Built in part. When en falls the driver keeps switching for about 40 ns (a delayed enable, en_d, in drv_input and drv_taper) while casc_bias ramps the cascode gates and so the stage's current down from 0.34 A to 0.16 A, and only then stops and opens its rail; the chain bench at ff_hot reads 1.318 V lv and 2.391 V hv (run F-957df69). The last cut is still the final stage's own, not gated on an RF falling edge, and drv_final has no soft-discharge input (case_soft_shutdown). An earlier reworked driver with a stop latch (commit 54a6f27) was reverted because its duty cycle wandered at the slow corners.
     - chain, power-down with RF running, at ff_hot (rows chain_stress_lv and chain_stress_hv, both met in run F-957df69); the rfstart case of en falling with RF running is listed in ``signoff/pending`` (case_rfstart_extended, case_soft_shutdown) until drv_final's shutdown input is built
   * - DR-14
     - When RF stops with en high, the gate that stayed high is cut off abruptly and a cascode sees 5.44 V at ff_hot.
     - serious
     - Not built yet. Without RF the driver is to take the switch gates low through a soft path, never at full rate.
     - rfstart at ff_hot (row rf_start_stack_hv, pending at 5.44 V); the cases of RF stopping at two phases of the cycle are listed in ``signoff/pending`` (case_rfstart_extended)
   * - DR-15
     - The first taper stage's pull-down, which made the gates rest low without RF, skewed the duty cycle and cost 3.5 dB at ss_cold.
     - serious
     - Not built yet: the pull-down is still in the product. The fix is a rest state that does not bias the RF path, with the duty cycle at the switch gates held at 50 +- 3%; attempt 5 in the design notes shows that the DC-coupled taper skews at ss_hot even with an ideal supply, and attempt 6 (a duty-cycle loop, an RF detector and a split-gate final, tried on the drive bench) that the driver does not come to rest by itself after RF stops.
     - pa (printed duty_pct), drv_final's own row final_duty, drive (rows drive_duty_high and drive_duty_low, pending), rfstart (row rf_absent_gates_low, pending at ff_hot)
   * - DR-16
     - The driver took about 160 mW, 2.5 times the C x V^2 x f of its final load, so DC power was 287 mW at tt.
     - serious
     - The driver is budgeted from its loads: standing current only in the input stage, taper near 3, no crowbar current in the final stage.
     - pa at every corner (rows pdc and pae, printed drv_mw)
   * - DR-17
     - With ideal gate drive the output stage itself gave 15.4 to 15.8 dBm at ss_hot, because the cross-coupled restore could not clamp the cascode gate against its body effect.
     - serious
     - A restore gated by its own half's drain, which swings 2 to 4 V while the half is off, clamps the off-phase level to the tap. The boost cmim was doubled to 8 x 4.7 pF a half, lv 4.5 mm and hv 4 mm in 250 um units, and the output cmim was chosen for the drawn drain capacitance with the stage bench.
     - stack (rows stack_on_resistance and stack_even_mode_floor), the stage bench outside CI (``make stage``), pa at ss_hot (rows pout and main_corners, printed casc_on_v and casc_off_v)
   * - DR-18
     - vdd_pa reached the centre tap through 0.05 ohm from an ideal source, so every bench hid the ripple that 46 to 52 mA at 4.88 GHz makes on a bond wire.
     - serious
     - Every bench feeds vdd_pa and vdd through 1 nH and 0.1 ohm, and the decap block puts 147 pF at the centre tap, 117.6 pF of it behind 48 ohm rppd per cmim.
     - pa (printed ripple_mv), and every whole-PA bench through the shared harness
   * - DR-19
     - The pa settling guard compared windows 4.1 ns apart and passed a run still drifting by 0.03 dB in 10 ns.
     - moderate
     - The guard compares the last ten cycles with ten cycles 20 ns earlier, in pa and in wake, whose final power now comes from its own run.
     - the measurement's tests (test_pa_settling_window_is_twenty_ns_back, test_wake_still_rising_at_the_end_fails) and pa and wake at every corner
   * - DR-20
     - The loop-gain formula in inbias had the wrong sign on its current-injection term.
     - moderate
     - The sign is corrected, and the measurement is tested on a two-pole loop with a known phase margin.
     - the loop-gain test in tests/ and inbias at every corner (row stability)
   * - DR-21
     - Stress covered 2 ns of steady state only, and in power-down the rail switch sat at 1.3176 V against 1.32 V.
     - moderate
     - A chained run at ff_hot covers wake, a code move from 0 to 31 and back with RF running, and power-down, with the peak search over every sg13_lv and sg13_hv device.
     - chain at ff_hot (rows chain_stress_lv and chain_stress_hv); stress keeps codes 0, 16 and 31 in steady state
   * - DR-22
     - The stack's loss resistance and drain capacitance in the documents came from decks outside the project.
     - moderate
     - The stack bench is kept and run in CI.
     - stack at every corner (printed ron_ohm, cd0_pf, cd16_pf, cd31_pf)
   * - DR-23
     - verdict had no load in any whole-PA bench, inbias drove an ideal 4 pF in place of drv_final, and the comparator's decision time was measured from 100 ohm sources.
     - minor
     - The harness loads verdict with 15 fF, inbias instantiates drv_final, and the decision-time bench drives the comparator from source impedances like env's and held's.
     - stress, inbias and strongarm
   * - DR-24
     - Two size comments were wrong (rail decoupling, taper ratio).
     - minor
     - Corrected as the blocks were resized.
     - reading of the driver's netlists

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-25
     - With a 4 mm switch and the boost, each half switches about 13 pF, so the driver's final load alone takes 64 mW at tt, and even a lossless driver gives 24.7% PAE at ss_hot.
     - serious
     - The driver is budgeted from its loads, and recycling gate charge between the antiphase gates was attempted. Where the budget cannot be met, PAE and DC power stay pending with this analysis and the attempts in the design notes.
     - pa at every corner (rows pae and pdc, printed drv_mw)
   * - DR-26
     - About 1.9 pF stays on each drain whatever the code, so a range of 25% either way inside 2.5 pF leaves 1.83 pF at code 0, where the even-mode tank resonates on the second harmonic.
     - serious
     - About 3.4 pF per drain at code 16 on the schematic, more once drawn, with an LSB of 80 fF, so code 0 stays above 2.2 pF at bcs and the range is at least 25% either way. The bank switches' off-state capacitance is about 0.2 of their cmim.
     - stack at every corner (row stack_even_mode_floor, printed cd0_pf, cd16_pf, cd31_pf); cap_bank's own row bank_lsb; pa and stress at codes 0 and 31
   * - DR-27
     - With a gate held high after RF stops, the primary current ramps towards 0.35 A, and turning it off within one RF period adds 1.8 to 2.7 V to the drain.
     - serious
     - Not built yet. drv_final is to get a shutdown input that turns its pmos off and discharges the switch gate through a sized nmos over at least 0.5 ns, with en falling gated on an RF falling edge.
     - listed in ``signoff/pending`` (case_soft_shutdown, case_rfstart_extended) until drv_final has the input
   * - DR-28
     - An sg13_lv pmos rail header with its gate at vdd is forward-biased by 20 mV at vdd 1.08 V with vdd_pa 1.1 V and leaks 13 to 150 uA at ff and 85 C.
     - serious
     - Not built yet: the rail device is still the sg13_lv pmos header. The fix is a rail device that is reverse-biased at every supply combination; by analysis (not yet simulated), an sg13_hv nmos footer alone is not enough while the switch-gate hold-downs sit on the real vss, because the final pmos would then leak into them with its gate and source both near vdd_pa.
     - ``make crossings`` runs sleep at ff_hot with vdd 1.08 V and vdd_pa 1.1 V (corner ff_hot_cross, recorded in ``doc/crossings.rst``); the row of the project's own comes with the fix and is listed in ``signoff/pending`` (case_rail_reverse_bias)
   * - DR-29
     - The extended transients came to 215 to 250 CPU minutes at the first cut's rate.
     - moderate
     - New transients are budgeted in seconds per simulated ns, the ff_hot transients are chained after one settle, and device peaks are taken inside the run.
     - the README's run-time table and the wall time of ``.ci/run``

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Crossing tt_hot_min
     - tt, 85 C, both supplies at their minima: 15.72 dBm; no crossing held typical transistors.
     - moderate
     - 75 um restore, 12 boost cmims, 36 mm rail switch at L 0.2 um, bit 4's switch doubled.
     - crossing_pout_tt_hot_min in ``make crossings``
   * - Datasheet
     - A second-harmonic figure above the measured worst, an unsettled calibration step called working, the ground unstated.
     - minor
     - The worst measured figure, the step stated as not working, vss stated as ideal and down-bonded.
     - the results table
   * - Wake at ss_cold_max
     - 1.35 V on the taper's first-stage nmos at wake; no bench woke there.
     - minor
     - A 24 um rppd before the rail switch's gate driver brings the rail up before that stage's bias drains.
     - crossing_wake_stress_lv in ``make crossings``
