# korbal

korbal is a 2.44 GHz differential class-E power amplifier hard IP in IHP SG13G2 for the Bluetooth transmitter of a duty-cycled sensor chip. Two switching halves drive the primary of a 1:1 transformer balun, whose secondary gives at least 16 dBm into a single-ended 50 ohm load. A 5-bit capacitor bank across the drains tunes the output tank, and each time the PA starts a small loop (envelope detector, sample-and-hold, StrongARM comparator and a hill-climbing search in SystemVerilog) looks for the code with the highest output power. The PA wakes within 200 ns of enable.

```
 rf_p -||- drv_input - drv_taper - drv_final -+------------------+
 rf_n -||- drv_input - drv_taper - drv_final -+---------------+  |
                                              | gates          |  | boost (cmim)
                           casc_bias ---------+--> switch_pair <--+
                 (rppd divider, restore, en)        | drain_p, drain_n
                                   code[4:0] --> cap_bank (across the drains)
                                                    |
                                  vdd_pa --> balun (centre tap) --> rf_out --> 50 ohm
                                                                      |
                                  env_det (cmim tap, follower, RC) <--+
                                       | env
                              sample_hold --> held
                                       | env, held (swappable)
                                  strongarm --> verdict
                                       |
 en, cal_start, cal_clk --> korbal_cal (SystemVerilog) --> code[4:0], cal_done, sample, swap, cmp_clk
```

## Results

switch_pair, cap_bank and drv_final are drawn by `layout/core.py` from the kit's PCells; each passes DRC, LVS and its own row in its kind-analog configuration, and the whole-PA benches simulate the extracted switch pair and bank (drv_final is drawn from the first-cut driver's schematic). The rest is simulated as schematics. The model and the calibration logic are not written yet. With the 1 nH bond wires now in the harness, the pa bench at commit 3aa3901 gives 16.64 dBm at tt (281 mW, 16.0% PAE, 57.4% duty at the switch gates), and the first-cut driver gives no settled output at ss_hot and ss_cold; a reworked driver was tried and reverted (see `doc/design_notes.rst`). The table below is from the last whole run, CI 6d23c9e, of the first cut; it has not been repeated on the present design. What is still missed stands in `signoff/pending` with its reason.

Run CI 6d23c9e is `bash .ci/run` on a clean clone of commit 6d23c9e, 2026-12-23 from 00:13 to 00:34 UTC, on 8 cores with an empty HOME. It ended in SIGNOFF OPEN. A second clean-clone run of commit 3e5ef1d (00:39 to 01:00 UTC, 1280 s) gave the same figures to the printed digit. Every figure comes from the schematics with estimated wire loads (none from the model or an extracted layout).

| row | figure | worst | at | limit | status | from | run |
|---|---|---|---|---|---|---|---|
| main_typ | pa.pout_dbm | 16.85 dBm | tt | at least 16 dBm | met | schematic | CI 6d23c9e |
| main_corners | pa.pout_dbm | 12.31 dBm | ss_cold | at least 16 dBm | pending | schematic | CI 6d23c9e |
| pout | pa.pout_dbm | 12.31 dBm | ss_cold | at least 16 dBm | pending | schematic | CI 6d23c9e |
| pae | pa.pae_pct | 10.56 % | ss_cold | at least 25 % | pending | schematic | CI 6d23c9e |
| pdc | pa.pdc_mw | 287.14 mW | tt | at most 200 mW | pending | schematic | CI 6d23c9e |
| stress_lv | stress.lv_peak_v | 1.286 V | ff_hot code=0 | at most 1.32 V | met | schematic | CI 6d23c9e |
| stress_hv | stress.hv_peak_v | 2.61 V | ff_hot code=0 | at most 3.63 V | met | schematic | CI 6d23c9e |
| wake | wake.wake_ns | 73.77 ns | ss_cold | at most 200 ns | met | schematic | CI 6d23c9e |
| sleep | sleep.ipd_ua | 0.874 uA | ff_hot | at most 5 uA | met | schematic | CI 6d23c9e |
| cal | model.cal_err_db | | | at most 0.5 dB | pending, not built | | |
| startup | inbias.settle_ns | 46.72 ns | ss_hot | at most 100 ns | met | schematic | CI 6d23c9e |
| stability | inbias.pm_deg | 87.0516 deg | ss_cold | at least 45 deg | met | schematic | CI 6d23c9e |
| model_match | model.model_err_db | | | at most 0.5 dB | pending, not built | | |
| logic_bench | logic.failures | | | at most 0  | pending, not built | | |
| logic_reset | logic.reset_unknowns | | | at most 0  | pending, not built | | |
| flow_route | flow.route_violations | | | at most 0  | pending, not built | | |
| flow_derate | flow.derate_pct | | | at least 5 % | pending, not built | | |
| flow_slow_setup | flow.slow_setup_slack_ns | | | at least 0 ns | pending, not built | | |
| flow_slow_hold | flow.slow_hold_slack_ns | | | at least 0 ns | pending, not built | | |
| flow_fast_setup | flow.fast_setup_slack_ns | | | at least 0 ns | pending, not built | | |
| flow_fast_hold | flow.fast_hold_slack_ns | | | at least 0 ns | pending, not built | | |
| h2 | pa.h2_supp_db | 30.32 dBc | tt sample 10 | at least 30 dBc | met (stretch) | schematic | CI 6d23c9e |
| cal_time | model.done_us | | | at most 10 us | pending, not built (stretch) | | |
| comparator_offset | strongarm.offset_mv | 2.10931 mV | tt, sigma of 10 samples | at most 0.7 mV | pending | schematic | CI 6d23c9e |
| comparator_polarity | strongarm.polarity_ok | 1  | tt | at least 1  | met | schematic | CI 6d23c9e |
| comparator_decision | strongarm.decide_ns | 3.96667 ns | ss_cold | at most 2 ns | pending | schematic | CI 6d23c9e |
| calstep_verdict | calstep.verdict_ok | 1  | tt | at least 1  | met | schematic | CI 6d23c9e |
| rf_absent_gates_low | rfstart.gate_rest_v | 0.000527504 V | ss_cold | at most 0.1 V | met | schematic | CI 6d23c9e |
| rf_start_stack_lv | rfstart.stack_lv_v | 1.1038 V | ff_hot | at most 1.32 V | met | schematic | CI 6d23c9e |
| rf_start_stack_hv | rfstart.stack_hv_v | 5.44124 V | ff_hot | at most 3.63 V | pending | schematic | CI 6d23c9e |

The table was generated by `tools/results_table.py` from that run's `build/signoff/korbal/spec/values.csv`. Worst means the value furthest towards the row's limit over every corner, code and mismatch sample that the row covers; the comparator_offset row is judged by signoff on the sigma of its ten samples, which is given in its line. Rows of the project's own (comparator, calstep, rfstart) follow the locked ones.

## Output power at the slow corners

Output power at ss_hot and ss_cold (vdd_pa 0.95 V, code 16) is the design's principal risk, and it was measured before any block was refined. In run CI 6d23c9e the whole circuit gives 15.06 dBm at ss_hot and 12.31 dBm at ss_cold, against 16 dBm. A block bench of the switch pair, cascode bias, bank and balun with an ideal 2 ohm gate drive (a scratch deck of 2026-12-22, not kept in the project) gave 15.36 and 15.87 dBm, a stack loss resistance of 1.46 ohm per half at ss_hot (DC, lv gate at vdd_pa, cascode gate at its boosted level), and a drain capacitance of 2.97 pF per half at code 16 with the bank (2.89 pF at tt, AC at the drain's mean voltage). The plan's budget was 1.6 ohm and 1.3 pF. The rows stay pending; the three attempts so far and what limits them are in `doc/design_notes.rst`.

## Run time

The whole of `.ci/run` took 1272 s (21 minutes) of wall time on 8 cores in run CI 6d23c9e, of which the sign-off's spec check took 1261 s. Each ngspice run uses one thread, so the CPU time of a run equals its elapsed time when no more runs than cores are active; the figures below are the elapsed times of each run folder in that run (run.sp written to run.log closed), with eight runs sharing eight cores.

| bench | runs in CI | seconds a run at tt | CPU minutes in all |
|---|---|---|---|
| pa | 4 corners and 10 mismatch samples at tt | 201 | 47 |
| wake | 4 corners, each a 120 ns steady run and a 310 ns wake run | 717 | 48 |
| stress | ff_hot, codes 0, 16 and 31 | 195 (ff_hot) | 10 |
| calstep | tt | 531 | 9 |
| rfstart | ff_hot and ss_cold | 85 (ff_hot) | 3 |
| inbias | 4 corners | 40 | 3 |
| strongarm | 4 corners and 10 mismatch samples at tt | 7 | 2 |
| sleep | ff_hot | 38 (ff_hot) | 1 |

The pa, stress and wake benches run for 100 ns or more before they measure, because the boosted cascode gates settle over about 100 ns from the enabled operating point; `benches/measure.py` refuses a pa window whose power differs from the window before it by more than 0.05 dB.

## Running it

The project needs the machine's EDA tools: ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command, which judges every row of `signoff/korbal.limits.toml` (the locked specification) and the project's own rows in `signoff/korbal.toml`. Only a final line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is on the pending list `signoff/pending`.

On a fresh machine:

```
make sim     # pa at the typical corner, printing its figures
make test    # pytest, the whole sign-off run, then signoff/pending
```

`bash .ci/run` installs the packages that the project uses (Debian's python3 and make, then numpy and pytest in `build/venv`) and calls `make test`. `make sizing` prints the class-E and balun tables of `design/sizing.py`. After a whole run, `make results` prints the results table below and `make plots` redraws the datasheet's plots (`doc/pa_waveforms.png`, `doc/wake.png`, generated by `doc/plots.py`, which needs matplotlib).

## Layout of the project

| path | contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE on the kit's devices; `korbal_pa.spice` joins them with estimated wire loads |
| `benches/` | plain ngspice decks, one a bench, with `harness.spice` (the bench conventions) and `measure.py` (Fourier power, settling, device peaks) |
| `design/sizing.py` | Sokal's equations and the balun's transformed load |
| `signoff/` | the sign-off configuration, the project's copy of the locked limits, and the pending list |
| `tests/` | pytest for the sizing and measurement scripts; `tests/cases/` holds the inputs that the project writes |
| `tools/results_table.py` | the README's results table from a run's `values.csv` |
| `doc/` | datasheet, design notes, design review table, and the datasheet's plots with their generator |

The analog top `korbal_pa` has the pins rf_p, rf_n, rf_out, en, b0 to b4 (code[4:0]), sample, swap, cmp_clk, verdict, vdd, vdd_pa and vss. sample, swap and cmp_clk are the calibration logic's controls, and verdict is the comparator's output to it; until the logic is written the benches drive them as a small standard cell would (100 ps edges through 2 kohm).
