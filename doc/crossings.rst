Crossings
=========

The specification's ranges allow corners that the locked four do not hold: the slow process at -40 C with both supplies at their maxima, the fast and typical processes at 85 C with both supplies at their minima, vdd at 1.08 V with vdd_pa at 1.1 V on the fast process at 85 C, and the passives' corners against the transistors' (res, cap and hbt wcs with ff, bcs with ss). ``make crossings`` runs each block's shortest bench and the wake_stress bench once at those corners, outside CI; its configuration is ``design/crossings.toml``, which adds the seven corners below to ``signoff/korbal.toml`` and holds rows of its own: output power at tt_hot_min (crossing_pout_tt_hot_min, at least 16 dBm) and every device's peaks through wake from power-down (crossing_wake_stress_lv and crossing_wake_stress_hv, at most 1.32 and 3.63 V, at all seven crossings).

Run crossings-77428d8 is the command of ``make crossings`` with ``-j 7`` on the design of commit 77428d8 (switch_pair, cap_bank and drv_final from their extracted layouts, the rest from schematics), 2026-12-25 from 03:58 to 04:31 UTC on 8 cores, without mismatch samples. It exits non-zero because rows miss; every figure below is from that run's ``build/crossings`` (its ``spec/table.md`` and the bench lines it printed). signoff reports the pa rows, crossing_pout_tt_hot_min among them, as not measured over the seven corners because ss_hot_bcs and ss_cold_bcs gave no settled output; the pa figures at the other five are printed below.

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

.. list-table:: Rows at the crossings (run crossings-77428d8)
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
     - Range over the seven corners
     - Status
   * - pout (pa)
     - at least 16 dBm
     - 16.01 dBm
     - tt_hot_min
     - 16.01 to 18.02 dBm where settled; ss_hot_bcs and ss_cold_bcs gave no settled output
     - met where settled (crossing_pout_tt_hot_min by 0.01 dB)
   * - pae (pa)
     - at least 25%
     - 14.20%
     - ff_hot_wcs
     - 14.20 to 17.23% where settled
     - missed
   * - pdc (pa)
     - at most 200 mW (judged at tt; printed here)
     - 404.19 mW
     - ff_hot_wcs
     - 251.80 to 404.19 mW where settled
     - over 200 mW everywhere
   * - stress_lv (steady state)
     - at most 1.32 V
     - 1.285 V
     - ss_cold_max, code 0
     - 1.054 to 1.285 V
     - met
   * - stress_hv (steady state)
     - at most 3.63 V
     - 3.460 V
     - ss_cold_bcs, code 0
     - 1.820 to 3.460 V
     - met
   * - crossing_wake_stress_lv
     - at most 1.32 V
     - 1.317 V
     - ff_hot_wcs
     - 1.070 to 1.317 V
     - met
   * - crossing_wake_stress_hv
     - at most 3.63 V
     - 3.129 V
     - ss_cold_bcs
     - 1.971 to 3.129 V
     - met
   * - sleep
     - at most 5 uA
     - 39.143 uA
     - ff_hot_cross
     - 0.004 to 39.143 uA (2.315 uA at ff_hot_min, 1.549 uA at ff_hot_wcs)
     - missed at ff_hot_cross
   * - startup
     - at most 100 ns
     - 56.97 ns
     - ff_hot_wcs
     - 42.62 to 56.97 ns
     - met
   * - stability
     - at least 45 deg
     - 84.90 deg
     - ss_cold_max
     - 84.90 to 88.21 deg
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
     - 15.38%
     - ss_hot_bcs
     - 15.38 to 19.86%
     - met
   * - stack_even_mode_floor
     - at least 2.2 pF
     - 2.345 pF
     - ff_hot_cross
     - 2.345 to 2.401 pF
     - met

The pa bench's printed figures where it settled: ss_cold_max 18.02 dBm, 362.3 mW, 17.23% PAE, 55.9% duty, 173 mW in the driver; ff_hot_min 16.13 dBm, 262.9 mW, 15.21%; tt_hot_min 16.01 dBm, 251.8 mW, 15.44%, 57.4% duty; ff_hot_cross 17.66 dBm, 359.1 mW, 15.96%; ff_hot_wcs 17.66 dBm, 404.2 mW, 14.20%. At ss_hot_bcs and ss_cold_bcs, measure.py refused the run because the last ten cycles and those 20 ns earlier differ by more than 0.05 dB, as at the locked ss_hot and ss_cold corners.

What the crossings show
-----------------------

- **Sleep at vdd 1.08 V with vdd_pa 1.1 V: 39.1 uA against 5 uA.** This is DR-28 as the review predicted: the driver rail's sg13_lv pmos header has its gate at vdd in power-down, 20 mV below its source, and leaks. It is not mended; the rail device is listed in ``signoff/pending`` (case_rail_reverse_bias), with the crossing as its own entry.
- **No settled output at ss_hot_bcs and ss_cold_bcs**, the same failure as at the locked slow corners (the driver's duty cycle, design notes, attempt 5); listed in ``signoff/pending``.
- **Output power at tt_hot_min is 16.01 dBm**, 0.01 dB above the limit, and 16.13 dBm at ff_hot_min.
- Every steady-state stress row and both wake_stress rows, and every start-up, stability, comparator and stack row, hold at all seven crossings. The largest steady-state hv figure, 3.460 V, is at ss_cold_bcs, where the output does not settle and the smaller bcs drain capacitance lets the drains swing further. The largest lv figure through wake, 1.317 V at ff_hot_wcs, is the driver rail switch's gate at vdd over its discharged rail.

Wake from power-down
--------------------

The stress bench starts from an enabled operating point, and the chain bench runs at ff_hot alone; the wake_stress bench (``benches/wake_stress.sp``) starts in power-down with RF running and code 16, raises en at 1 ns with a 100 ps edge, and takes every device's peak |Vds| and |Vgd| over 120 ns.

.. list-table:: Peaks through wake (run crossings-77428d8)
   :header-rows: 1

   * - Corner
     - lv peak, device
     - hv peak
   * - ss_cold_max
     - 1.253 V, drv_taper's fifth-stage nmos
     - 2.930 V
   * - ff_hot_min
     - 1.073 V
     - 2.057 V
   * - tt_hot_min
     - 1.070 V
     - 2.029 V
   * - ff_hot_cross
     - 1.187 V
     - 2.467 V
   * - ff_hot_wcs
     - 1.317 V, the rail switch's gate at vdd over its discharged rail
     - 2.369 V
   * - ss_hot_bcs
     - 1.090 V
     - 1.971 V
   * - ss_cold_bcs
     - 1.212 V
     - 3.129 V

At the four locked corners the same bench gives 1.186, 1.090, 1.126 and 1.317 V lv and 2.349, 1.905, 3.008 and 2.455 V hv at tt, ss_hot, ss_cold and ff_hot (run W-67bd5dd, ``signoff sim design/crossings.toml wake_stress --corner tt,ss_hot,ss_cold,ff_hot --samples 0`` in the working tree of commit 67bd5dd, whose circuit is that of commit 77428d8).

The second command of ``make crossings`` runs the same bench on the tt, ss_cold and ff_hot corners' processes and passives at every crossing of -40 and 85 C, vdd 1.08 and 1.32 V and vdd_pa 0.95 and 1.1 V. Run wake-sweep-4f939c4 is that command with ``-j 8`` in the working tree of commit 4f939c4 (whose circuit is that of commit 77428d8), 2026-12-25 from 04:38 to 04:58 UTC. Every one of the 24 runs holds both ratings: at most 1.318 V lv, the rail switch's gate at vdd (1.32 V) over its discharged rail on fast transistors at 85 C, and at most 3.258 V hv.

.. list-table:: Peaks through wake at every crossing of temperature and both supplies (run wake-sweep-4f939c4)
   :header-rows: 1

   * - Process, passives
     - Temperature
     - vdd
     - vdd_pa
     - lv peak
     - hv peak
   * - tt, typical
     - -40 C
     - 1.08 V
     - 0.95 V
     - 1.098 V
     - 2.434 V
   * - tt, typical
     - -40 C
     - 1.08 V
     - 1.1 V
     - 1.222 V
     - 2.751 V
   * - tt, typical
     - -40 C
     - 1.32 V
     - 0.95 V
     - 1.226 V
     - 2.793 V
   * - tt, typical
     - -40 C
     - 1.32 V
     - 1.1 V
     - 1.229 V
     - 3.151 V
   * - tt, typical
     - 85 C
     - 1.08 V
     - 0.95 V
     - 1.070 V
     - 2.029 V
   * - tt, typical
     - 85 C
     - 1.08 V
     - 1.1 V
     - 1.192 V
     - 2.363 V
   * - tt, typical
     - 85 C
     - 1.32 V
     - 0.95 V
     - 1.312 V
     - 2.100 V
   * - tt, typical
     - 85 C
     - 1.32 V
     - 1.1 V
     - 1.310 V
     - 2.440 V
   * - ss, wcs
     - -40 C
     - 1.08 V
     - 0.95 V
     - 1.126 V
     - 3.008 V
   * - ss, wcs
     - -40 C
     - 1.08 V
     - 1.1 V
     - 1.242 V
     - 2.588 V
   * - ss, wcs
     - -40 C
     - 1.32 V
     - 0.95 V
     - 1.226 V
     - 3.258 V
   * - ss, wcs
     - -40 C
     - 1.32 V
     - 1.1 V
     - 1.253 V
     - 2.930 V
   * - ss, wcs
     - 85 C
     - 1.08 V
     - 0.95 V
     - 1.090 V
     - 1.905 V
   * - ss, wcs
     - 85 C
     - 1.08 V
     - 1.1 V
     - 1.218 V
     - 2.456 V
   * - ss, wcs
     - 85 C
     - 1.32 V
     - 0.95 V
     - 1.270 V
     - 1.955 V
   * - ss, wcs
     - 85 C
     - 1.32 V
     - 1.1 V
     - 1.265 V
     - 2.626 V
   * - ff, bcs
     - -40 C
     - 1.08 V
     - 0.95 V
     - 1.072 V
     - 2.232 V
   * - ff, bcs
     - -40 C
     - 1.08 V
     - 1.1 V
     - 1.191 V
     - 2.650 V
   * - ff, bcs
     - -40 C
     - 1.32 V
     - 0.95 V
     - 1.259 V
     - 2.409 V
   * - ff, bcs
     - -40 C
     - 1.32 V
     - 1.1 V
     - 1.259 V
     - 3.005 V
   * - ff, bcs
     - 85 C
     - 1.08 V
     - 0.95 V
     - 1.073 V
     - 2.057 V
   * - ff, bcs
     - 85 C
     - 1.08 V
     - 1.1 V
     - 1.187 V
     - 2.467 V
   * - ff, bcs
     - 85 C
     - 1.32 V
     - 0.95 V
     - 1.318 V
     - 2.070 V
   * - ff, bcs
     - 85 C
     - 1.32 V
     - 1.1 V
     - 1.317 V
     - 2.455 V

On the design of commit 9b05957 the bench read 1.350 V at ss_cold_max on drv_taper's first-stage nmos (run W-9b05957), where the rail arrived about 32 ns after en; the cause and the fix are in the design notes (a late driver rail).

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
