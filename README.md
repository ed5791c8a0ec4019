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

The first cut has been carried through the corners, the bond wires, the drawn core and the crossings, and it does not yet meet its specification. switch_pair, cap_bank and drv_final are drawn by `layout/core.py` from the kit's PCells; each passes DRC, LVS and its own row in its kind-analog configuration (cap_bank's bank_lsb excepted) and the kit's rules that `make rules` checks beyond the sign-off's DRC, and the whole-PA benches simulate all three from their extracted netlists. The rest is simulated as schematics with estimated wire loads. At tt the PA gives 16.86 dBm into 50 ohm, and 16.01 dBm at typical transistors, 85 C and both supply minima, but at ss_hot and ss_cold the driver's duty cycle leaves the 2.44 GHz rhythm and the output never settles (the drive bench shows it in 1.5 minutes a corner), PAE is 16% against 25%, DC power is 292 mW against 200 mW, the driver's rail leaks 39 uA at the supply crossing, and a gate left high when RF stops is still cut by the final stage itself (4.73 V on a cascode). Power-down is now sequenced: the driver keeps switching for about 40 ns after en falls while the cascode gates ramp the current down, and the vdd_pa pin no longer rings past the lv rating. The real-number model, the calibration logic and its flow are not written. Every miss, with its best figure and reason, stands in `signoff/pending`; the attempts are in `doc/design_notes.rst` and the review's findings with their status in `doc/design_review.rst`.

Run CI 4ad7b1c is `bash .ci/run` on a clean clone of commit 4ad7b1c, 2026-12-26 from 01:53 UTC (2569 s, as .ci/run printed it), on 8 cores with an empty HOME. pytest passed 59 tests, and `make rules` read no miss of the kit's layout rules that it checks on switch_pair, cap_bank or drv_final; switch_pair and drv_final ended in SIGNOFF PASS, cap_bank and korbal in SIGNOFF OPEN, with every failing item on `signoff/pending`; the circuit fault (sleep), the layout fault (LVS) and the bank's missing switch ties (layout rules, in pytest) were all caught. The pa bench gives 16.86 dBm at tt (292.3 mW, 16.27% PAE, 143 mW in the driver, 56.3% duty cycle at the switch gates) and 17.59 dBm at ff_hot (384.9 mW, 14.64%, 189 mW, 54.3%); at ss_hot and ss_cold it gives no settled output, so main_corners, pout and pae have no value there. wake gives 45.08 ns at tt and 22.95 ns at ff_hot and no settled output at the slow corners. The chain's peaks, 1.317 V lv (the rail switch's gate-drain voltage in power-down, its gate at vdd) and 2.547 V hv, meet their rows, and both switch gates rest low without RF at ss_cold (0.57 mV). The rail switch's gate driver has a 24 um rppd ahead of it, so that the driver rail is up before the taper's first-stage bias drains at wake, which holds the first-stage nmos within its rating through wake at ss, -40 C and both supply maxima (`doc/crossings.rst`). signoff reads the three out_of_reach records of the locked pae row as file paths and reports the row as an error; it stays pending with a reason that starts with 'tool:'.

| row | figure | worst | at | limit | status | from | run |
|---|---|---|---|---|---|---|---|
| main_typ | pa.pout_dbm | 16.86 dBm | tt | at least 16 dBm | met | schematic | CI 4ad7b1c |
| main_corners | pa.pout_dbm | | | at least 16 dBm | pending, no value at one or more corners | | |
| pout | pa.pout_dbm | | | at least 16 dBm | pending, no value at one or more corners | | |
| pae | pa.pae_pct | | | at least 25 % | pending, no value at one or more corners | | |
| pdc | pa.pdc_mw | 292.31 mW | tt | at most 200 mW | pending | schematic | CI 4ad7b1c |
| stress_lv | stress.lv_peak_v | 1.221 V | ff_hot code=0 | at most 1.32 V | met | schematic | CI 4ad7b1c |
| stress_hv | stress.hv_peak_v | 2.486 V | ff_hot code=0 | at most 3.63 V | met | schematic | CI 4ad7b1c |
| wake | wake.wake_ns | | | at most 200 ns | pending, no value at one or more corners | | |
| sleep | sleep.ipd_ua | 1.547 uA | ff_hot | at most 5 uA | met | schematic | CI 4ad7b1c |
| cal | model.cal_err_db | | | at most 0.5 dB | pending, not built | | |
| startup | inbias.settle_ns | 59.43 ns | ss_hot | at most 100 ns | met | schematic | CI 4ad7b1c |
| stability | inbias.pm_deg | 85.6218 deg | ss_cold | at least 45 deg | met | schematic | CI 4ad7b1c |
| model_match | model.model_err_db | | | at most 0.5 dB | pending, not built | | |
| logic_bench | logic.failures | | | at most 0  | pending, not built | | |
| logic_reset | logic.reset_unknowns | | | at most 0  | pending, not built | | |
| flow_route | flow.route_violations | | | at most 0  | pending, not built | | |
| flow_derate | flow.derate_pct | | | at least 5 % | pending, not built | | |
| flow_slow_setup | flow.slow_setup_slack_ns | | | at least 0 ns | pending, not built | | |
| flow_slow_hold | flow.slow_hold_slack_ns | | | at least 0 ns | pending, not built | | |
| flow_fast_setup | flow.fast_setup_slack_ns | | | at least 0 ns | pending, not built | | |
| flow_fast_hold | flow.fast_hold_slack_ns | | | at least 0 ns | pending, not built | | |
| h2 | pa.h2_supp_db | 33.04 dBc | tt sample 2 | at least 30 dBc | met (stretch) | schematic | CI 4ad7b1c |
| cal_time | model.done_us | | | at most 10 us | pending, not built (stretch) | | |
| chain_stress_lv | chain.lv_peak_v | 1.317 V | ff_hot | at most 1.32 V | met | schematic | CI 4ad7b1c |
| chain_stress_hv | chain.hv_peak_v | 2.547 V | ff_hot | at most 3.63 V | met | schematic | CI 4ad7b1c |
| comparator_offset | strongarm.offset_mv | 1.36581 mV | tt, sigma of 10 samples | at most 0.7 mV | pending | schematic | CI 4ad7b1c |
| comparator_polarity | strongarm.polarity_ok | 1  | tt | at least 1  | met | schematic | CI 4ad7b1c |
| comparator_decision | strongarm.decide_ns | 1.95934 ns | ss_cold | at most 2 ns | met | schematic | CI 4ad7b1c |
| calstep_verdict | calstep.verdict_ok | 1  | tt | at least 1  | met | schematic | CI 4ad7b1c |
| drive_duty_high | drive.duty_pct | 91.53 % | ss_hot | at most 53 % | pending | schematic | CI 4ad7b1c |
| drive_duty_low | drive.duty_low_pct | 26.3995 % | ss_cold | at least 47 % | pending | schematic | CI 4ad7b1c |
| rf_absent_gates_low | rfstart.gate_rest_v | 1.24687 V | ff_hot | at most 0.1 V | pending | schematic | CI 4ad7b1c |
| rf_start_stack_lv | rfstart.stack_lv_v | 1.21134 V | ff_hot | at most 1.32 V | met | schematic | CI 4ad7b1c |
| rf_start_stack_hv | rfstart.stack_hv_v | 4.72368 V | ff_hot | at most 3.63 V | pending | schematic | CI 4ad7b1c |
| stack_on_resistance | stack.ron_ohm | 1.1382 ohm | ss_hot | at most 1.3 ohm | met | schematic | CI 4ad7b1c |
| bank_range | stack.range_pct | 16.2849 % | ff_hot | at least 15 % | met | schematic | CI 4ad7b1c |
| stack_even_mode_floor | stack.cd0_even_pf | 2.36641 pF | ff_hot | at least 2.2 pF | met | schematic | CI 4ad7b1c |

The table was generated by `tools/results_table.py` from run CI 4ad7b1c's `build/signoff/korbal/spec/values.csv`. Worst means the value furthest towards the row's limit over every corner, code and mismatch sample that the row covers; the comparator_offset row is judged by signoff on the sigma of its ten samples. The from column is signoff's own word, which reads schematic whenever any block of a run is simulated from its schematic; in every whole-PA run here switch_pair, cap_bank and drv_final were simulated from their extracted netlists and the other blocks from their schematics (signoff's notes in the run name the blocks taken from SPICE). Rows of the project's own follow the locked ones.

## Output power at the slow corners

Output power at ss_hot and ss_cold (vdd_pa 0.95 V, code 16) is the design's principal risk. The stack bench, kept in the project and run in CI, gives 1.138 ohm per half at ss_hot (0.765 to 1.138 ohm over the corners) and 2.84 to 3.01 pF per drain at code 16, with 2.37 pF or more at code 0 (run CI 4ad7b1c). Those figures meet the stack's own rows, yet the whole PA gives no settled output at the slow corners: with the 1 nH bond wires the switch gates toggle near 0.6 GHz in common, and even with an ideal supply the first-cut driver's DC-coupled taper skews its duty cycle until neither switch turns fully off (attempt 5 in `doc/design_notes.rst`, with six variants of the taper and load, none of which held the rhythm). The drive bench (`benches/drive.sp`, rows drive_duty_high and drive_duty_low) runs the whole driver alone in about 1.5 minutes a corner and shows the skew growing in the fifth taper stage and the final; attempt 6 (a duty-cycle loop, an RF detector, a split-gate final, and sizing for 50% at tt and ff_hot, which cost 0.25 dB at tt in the whole PA) is recorded there too, none kept. A driver that restores its duty cycle next to the switch gates, with a rest state that the driver's own ringing cannot release, is the fix that remains.

## Crossings and mismatch

`make crossings` runs each block's shortest bench and a wake from power-down at the seven crossings of the specification's ranges, then the wake alone at all 24 crossings of temperature and both supplies on the three processes, and `make mismatch` runs the comparator's ten samples at ss_cold and ff_hot; runs crossings-77428d8, wake-sweep-4f939c4 and mismatch-ae0c109 are recorded in `doc/crossings.rst`. At the crossings every steady-state stress row and every device's peaks through wake (rows crossing_wake_stress_lv and _hv of `design/crossings.toml`: at most 1.318 V lv and 3.258 V hv over both runs), and every start-up, stability, comparator and stack row, hold. Output power is 16.01 dBm at typical transistors, 85 C and both supply minima (its own row, crossing_pout_tt_hot_min, met by 0.01 dB) and 16.13 dBm at the fast corner there; power-down current is 39.1 uA at vdd 1.08 V with vdd_pa 1.1 V (the rail header of DR-28), and the ss bcs corners do not settle. The comparator's offset sigma is 1.14 mV at ss_cold and 2.40 mV at ff_hot.

## Known issues

The kit's layout rules that the sign-off's DRC run does not report (`make rules`, `tools/layout_rules.py`: M1.e, M1.f, Mn.e and Mn.f on Metal2 to Metal5, LU.a and LU.b) are kept here, by name, when the drawn core misses one, and not in `signoff/pending`. None is missed: in run CI 4ad7b1c `make rules` read no miss on switch_pair, cap_bank or drv_final, so cap_bank:drc:cap_bank/M2.e, cap_bank:drc:cap_bank/M3.e, cap_bank:drc:cap_bank/LU.b, switch_pair:drc:switch_pair/M2.e and switch_pair:drc:switch_pair/M3.e are met.

## Planted faults

Two faults are planted by signoff in a copy of the project: `tests/faults/divider_enable_on_en.patch`, the cascode divider's enable pmos wired to en instead of its inverse, which the sleep row catches (`signoff/korbal.toml`), and `tests/faults/bank_bits_swapped.patch`, bank bits 0 and 1 wired to each other's code tracks in the layout script, which LVS of cap_bank catches (`signoff/cap_bank.toml`). A third, `tests/faults/bank_switch_ties_removed.patch`, takes the substrate ties away from along the bank switches in a copy of the layout script; pytest draws that copy's cap_bank and `tools/layout_rules.py` must report LU.b at the middle of bit 4's switch in each half. The faults on the model's figures and on the logic wait for those parts.

## Run time

The whole of `.ci/run` took 2569 s (43 minutes, as it printed) of wall time on 8 cores in run CI 4ad7b1c, of which the korbal configuration's spec check took 2386 s; the drawn blocks' configurations ran beside it. Run CI 7e9e3bd, with the same benches, took 2049 s (spec check 1923 s); the cause of the difference was not traced. Both are under the plan's aim of 45 minutes (DR-29) but over the specification's aim of 30 minutes (listed in `signoff/pending` as ci_wall_time). Run CI a7de738 took 4131 s on the same kind of machine. Each ngspice run uses one thread; the figures below are the elapsed times of each run folder in run CI 7e9e3bd (run.sp written to run.log closed), with up to eight runs sharing the machine, so they are CPU times.

| bench | runs in CI | seconds a run | CPU minutes in all |
|---|---|---|---|
| pa | 4 corners and 10 mismatch samples at tt, 70 ns each | 174 to 248 | 51 |
| wake | 4 corners, 240 ns each from power-down | 471 to 1051 | 44 |
| stress | ff_hot, codes 0, 16 and 31, 102 ns each | 359 to 370 | 18 |
| calstep | tt, 275 ns | 927 | 15 |
| chain | ff_hot, 210 ns with every node saved | 880 | 14 |
| strongarm | 4 corners and 10 mismatch samples at tt | 47 to 56 | 11 |
| rfstart | ff_hot and ss_cold, 130 ns each | 292 at ff_hot, 125 at ss_cold | 6 |
| inbias | 4 corners | 43 to 79 | 3 |
| drive | 4 corners, 60 ns of the driver alone | 39 to 71 | 3 |
| sleep | ff_hot (the planted fault's rerun is not in this folder) | 65 | 1 |
| stack | 4 corners, operating point and AC | 0 to 1 | 0 |

At these rates the whole PA costs about 2 to 4.4 s of CPU per simulated ns (2.7 at tt and 4.4 at ff_hot on the wake bench, 4.2 on the chain bench) with the bond wires and the extracted core.

## Running it

The project needs the machine's EDA tools: ngspice 45 with the kit's OSDI models, KLayout (which draws the core and checks its rules), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command, which judges every row of `signoff/korbal.limits.toml` (the locked specification) and the project's own rows in `signoff/korbal.toml`. Only a final line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is on the pending list `signoff/pending`.

On a fresh machine:

```
make sim     # extracts the core, then pa at tt with its mismatch samples, printing its figures (make reports an error while pae and pdc miss)
make test    # pytest, the whole sign-off run, then signoff/pending
```

`bash .ci/run` installs the packages that the project uses (Debian's python3, make and patch, then numpy and pytest in `build/venv`) and calls `make test`, which draws the core (`make layout`), checks the kit's layout rules that the sign-off's DRC does not report (`make rules`), extracts the core (`make extracted`), runs the drawn blocks' configurations beside the whole PA's, and prints `signoff/pending`. Outside CI, `make crossings` and `make mismatch` run the crossings (with the wake from power-down at every crossing of temperature and both supplies) and the comparator's mismatch at the slow and fast corners, `make stage` runs the output stage against the output cmim, and `make layout-plot` redraws `doc/layout.png`. `make sizing` prints the class-E and balun tables of `design/sizing.py`. After a whole run, `make results` prints the results table below and `make plots` redraws the datasheet's plots (`doc/pa_waveforms.png`, `doc/wake.png`, generated by `doc/plots.py`, which needs matplotlib).

## Layout of the project

| path | contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE on the kit's devices; `korbal_pa.spice` joins them with estimated wire loads |
| `benches/` | plain ngspice decks, one a bench, with `harness.spice` (the bench conventions) and `measure.py` (Fourier power, settling, device peaks) |
| `design/` | `sizing.py` (Sokal's equations and the balun's transformed load), and the configurations run outside CI: `crossings.toml` and `stage.toml` |
| `layout/` | `core.py`, which draws switch_pair, cap_bank and drv_final from the kit's PCells, and `plot.py`, which draws `doc/layout.png` |
| `tools/layout_rules.py` | the kit's spaces beside wide lines (M1.e, M1.f, Mn.e, Mn.f) and latch-up tie distances (LU.a, LU.b) on every part of the drawn core (`make rules`) |
| `tools/fold_extracted.py` | folds Magic's extracted fingers back into the schematic's units for simulation |
| `signoff/` | the sign-off configuration, the project's copy of the locked limits, and the pending list |
| `tests/` | pytest for the sizing, measurement, loop-gain, folding and layout-rule scripts; `tests/cases/` holds the inputs that the project writes, `tests/faults/` the planted faults |
| `tools/results_table.py` | the README's results table from a run's `values.csv` |
| `doc/` | datasheet, design notes, design review table, crossings and mismatch record, and the datasheet's plots with their generators |

The analog top `korbal_pa` has the pins rf_p, rf_n, rf_out, en, b0 to b4 (code[4:0]), sample, swap, cmp_clk, verdict, vdd, vdd_pa and vss. sample, swap and cmp_clk are the calibration logic's controls, and verdict is the comparator's output to it; until the logic is written the benches drive them as a small standard cell would (100 ps edges through 2 kohm).
