Crossings
=========

The specification's ranges allow corners that the locked four do not hold: the slow process at -40 C with both supplies at their maxima, the fast and typical processes at 85 C with both supplies at their minima, vdd at 1.08 V with vdd_pa at 1.1 V on the fast process at 85 C, and the passives' corners against the transistors' (res, cap and hbt wcs with ff, bcs with ss). ``make crossings`` runs each block's shortest bench once at those corners, outside CI; its configuration is ``design/crossings.toml``, which adds the seven corners below to ``signoff/korbal.toml``, and holds output power at tt_hot_min as a row of its own (crossing_pout_tt_hot_min, at least 16 dBm).

Run crossings-9ea3b1d is ``make crossings`` on the design of commit 9ea3b1d (switch_pair, cap_bank and drv_final from their extracted layouts, the rest from schematics), 2026-12-23 from about 17:06 to 17:47 UTC on 8 cores, without mismatch samples. The make target exits non-zero because rows miss; every figure below is from that run's ``build/crossings`` (its ``spec/table.md`` and the bench lines it printed).

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - vdd
     - vdd_pa
     - res, cap, hbt
   * - ss_cold_max
     - ss
     - -40 C
     - 1.32 V
     - 1.1 V
     - wcs
   * - ff_hot_min
     - ff
     - 85 C
     - 1.08 V
     - 0.95 V
     - bcs
   * - tt_hot_min
     - tt
     - 85 C
     - 1.08 V
     - 0.95 V
     - typical
   * - ff_hot_cross
     - ff
     - 85 C
     - 1.08 V
     - 1.1 V
     - bcs
   * - ff_hot_wcs
     - ff
     - 85 C
     - 1.32 V
     - 1.1 V
     - wcs
   * - ss_hot_bcs
     - ss
     - 85 C
     - 1.08 V
     - 0.95 V
     - bcs
   * - ss_cold_bcs
     - ss
     - -40 C
     - 1.08 V
     - 0.95 V
     - bcs

Results
-------

.. list-table:: Rows at the crossings (run crossings-9ea3b1d)
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
     - Range over the six corners
     - Status
   * - pout (pa)
     - at least 16 dBm
     - 15.90 dBm
     - ff_hot_min
     - 15.90 to 17.83 dBm where settled; ss_hot_bcs and ss_cold_bcs gave no settled output
     - missed
   * - pae (pa)
     - at least 25%
     - 14.42%
     - ff_hot_wcs
     - 14.42 to 17.34% where settled
     - missed
   * - pdc (pa)
     - at most 200 mW (judged at tt; printed here)
     - 388.31 mW
     - ff_hot_wcs
     - 250.75 to 388.31 mW where settled
     - over 200 mW everywhere
   * - stress_lv
     - at most 1.32 V
     - 1.291 V
     - ss_cold_max, code 0
     - 1.054 to 1.291 V
     - met
   * - stress_hv
     - at most 3.63 V
     - 3.228 V
     - ss_cold_bcs, code 0
     - 1.88 to 3.228 V
     - met
   * - sleep
     - at most 5 uA
     - 47.101 uA
     - ff_hot_cross
     - 0.001 to 47.101 uA (2.689 uA at ff_hot_min, 1.336 uA at ff_hot_wcs)
     - missed at ff_hot_cross
   * - startup
     - at most 100 ns
     - 52.87 ns
     - ff_hot_wcs
     - 31.15 to 52.87 ns
     - met
   * - stability
     - at least 45 deg
     - 84.89 deg
     - ss_cold_max
     - 84.89 to 88.18 deg
     - met
   * - comparator_decision
     - at most 2 ns
     - 1.924 ns
     - ss_cold_bcs
     - 0.791 to 1.924 ns
     - met
   * - comparator_polarity
     - at least 1
     - 1
     - every corner
     - 1
     - met
   * - stack_on_resistance
     - at most 1.3 ohm
     - 1.140 ohm
     - ss_hot_bcs
     - 0.603 to 1.140 ohm
     - met
   * - bank_range
     - at least 15%
     - 15.21%
     - ss_hot_bcs
     - 15.21 to 19.58%
     - met
   * - stack_even_mode_floor
     - at least 2.2 pF
     - 2.354 pF
     - ff_hot_cross
     - 2.354 to 2.403 pF
     - met

The pa bench's printed figures where it settled: ss_cold_max 17.83 dBm, 344.4 mW, 55.5% duty, 165 mW in the driver; ff_hot_min 15.90 dBm, 250.8 mW, 56.0% duty; ff_hot_cross 17.41 dBm, 345.3 mW, 54.3% duty; ff_hot_wcs 17.56 dBm, 388.3 mW, 54.7% duty. At ss_hot_bcs and ss_cold_bcs, measure.py refused the run because the last ten cycles and those 20 ns earlier differ by more than 0.05 dB, as at the locked ss_hot and ss_cold corners.

What the crossings show
-----------------------

- **Sleep at vdd 1.08 V with vdd_pa 1.1 V: 47.1 uA against 5 uA (39.1 uA in run V-f1d9d0e).** This is DR-28 as the review predicted: the driver rail's sg13_lv pmos header has its gate at vdd in power-down, 20 mV below its source, and leaks. It is not mended; the rail device is listed in ``signoff/pending`` (case_rail_reverse_bias), with the crossing as its own entry.
- **Output power at ff_hot_min: 15.90 dBm.** With vdd_pa at its minimum the fast process gave 0.1 dB less than the limit. The design of commit f1d9d0e gives 16.13 dBm there (run V-f1d9d0e, below).
- **No settled output at ss_hot_bcs and ss_cold_bcs**, the same failure as at the locked slow corners (the driver's duty cycle, design notes, attempt 5); listed in ``signoff/pending``.
- Every stress, start-up, stability, comparator and stack row holds at all six crossings. The largest hv stress, 3.228 V, is at ss_cold_bcs, where the smaller bcs drain capacitance lets the drains swing further.

Typical transistors at 85 C
---------------------------

The corner tt_hot_min came after run crossings-9ea3b1d, and the whole of ``make crossings`` has not been run with it. Its pa row was run alone: ``signoff sim design/crossings.toml pa --corner tt_hot_min --samples 0`` gave 15.72 dBm, 237.2 mW and 57.2% duty on commit b23240b, below the limit. The design was then changed (design notes, output power at the slow corners), and run V-f1d9d0e (``signoff sim`` in the working tree of commit f1d9d0e, without mismatch samples) gives:

.. list-table:: Crossing figures of run V-f1d9d0e
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - Status
   * - pa
     - tt_hot_min
     - 16.01 dBm, 251.8 mW, 15.44% PAE, 57.4% duty
     - crossing_pout_tt_hot_min met by 0.01 dB; PAE and DC power missed as at every corner
   * - pa
     - ff_hot_min
     - 16.13 dBm, 263.0 mW, 15.21% PAE
     - output power met (15.90 dBm in run crossings-9ea3b1d)
   * - sleep
     - ff_hot_cross, ff_hot_min
     - 39.1 uA, 2.31 uA
     - missed at ff_hot_cross (47.1 uA in run crossings-9ea3b1d)
   * - stack
     - ss_hot_bcs, ff_hot_cross
     - range 15.38% and 16.34%, even-mode floor 2.397 and 2.345 pF, 1.140 and 0.903 ohm
     - met

The other benches and corners of the table above have not been rerun on this design.

Wake from power-down
--------------------

The stress and chain benches leave out one transient: wake from power-down at the slow, cold end. The stress bench starts from an enabled operating point, and the chain bench runs at ff_hot alone. The wake_stress bench (``benches/wake_stress.sp``) starts in power-down with RF running and code 16, raises en at 1 ns with a 100 ps edge, and takes every device's peak |Vds| and |Vgd| over 120 ns; ``design/crossings.toml`` holds its rows crossing_wake_stress_lv (at most 1.32 V) and crossing_wake_stress_hv (at most 3.63 V) at all seven crossings, and ``make crossings`` runs it.

Run W-9b05957 is ``signoff sim design/crossings.toml wake_stress`` at the seven crossings without mismatch samples, in the working tree of commit 9b05957 (switch_pair, cap_bank and drv_final extracted), 2026-12-25 about 03:25 to 03:33 UTC.

.. list-table:: Peaks through wake (run W-9b05957)
   :header-rows: 1

   * - Corner
     - lv peak, device
     - hv peak
   * - ss_cold_max
     - 1.350 V, drv_taper's first-stage nmos
     - 2.689 V
   * - ff_hot_min
     - 1.088 V
     - 2.058 V
   * - tt_hot_min
     - 1.130 V
     - 1.944 V
   * - ff_hot_cross
     - 1.187 V
     - 2.467 V
   * - ff_hot_wcs
     - 1.317 V, the rail switch's gate at vdd over its discharged rail
     - 2.427 V
   * - ss_hot_bcs
     - 1.090 V
     - 1.960 V
   * - ss_cold_bcs
     - 1.194 V
     - 3.089 V

At ss_cold_max the lv row is missed (listed in ``signoff/pending`` as crossing_wake_stress_ss_cold_max). drv_taper's first stage is AC coupled and biased from its own output, which sits at vss while the rail is off. drv_input starts switching about 12 ns after en and its rising output lifts that bias to about 0.6 V through the coupling cmim, but the lift then drains towards the dead output, and the rail switch's gate, behind a 31 kohm rppd into 300 um of hv gate, brings the rail up only about 30 ns after en. By then the bias swings from -0.46 to 0.54 V, and when the rail arrives the nmos has its drain near the rail and its gate below vss.

Comparator offset at the slow and fast corners
----------------------------------------------

``make mismatch`` runs the strongarm bench with its ten fixed-seed mismatch samples at ss_cold and at ff_hot, outside CI. Run mismatch-ae0c109 is that target on the design of commit ae0c109 (the comparator, sample-and-hold and detector are unchanged since commit 163c36b), 2026-12-23 from 17:52 to 18:04 UTC.

.. list-table:: Comparator offset over ten samples (run mismatch-ae0c109)
   :header-rows: 1

   * - Corner
     - Offset sigma
     - Offset range
     - Decision at 1 mV (nominal run)
     - Polarity
   * - ss_cold
     - 1.14 mV
     - -1.953 to 1.219 mV
     - 1.959 ns
     - right in every sample
   * - ff_hot
     - 2.40 mV
     - -4.189 to 2.614 mV
     - 0.789 ns
     - right in every sample

Both miss the project's own limit of 0.7 mV, as the typical corner does in CI (comparator_offset, pending after three recorded attempts; see the design notes, calibration sense path). The swap cancels the offset in the logic's two decisions, so the verdict's polarity holds in every sample.
