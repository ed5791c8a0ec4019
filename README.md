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

RESULTS

## Running it

The project needs the machine's EDA tools: ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command, which judges every row of `signoff/korbal.limits.toml` (the locked specification) and the project's own rows in `signoff/korbal.toml`. Only a final line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is on the pending list `signoff/pending`.

On a fresh machine:

```
make sim     # pa at the typical corner, printing its figures
make test    # pytest, the whole sign-off run, then signoff/pending
```

`bash .ci/run` installs the packages that the project uses (Debian's python3 and make, then numpy and pytest in `build/venv`) and calls `make test`. `make sizing` prints the class-E and balun tables of `design/sizing.py`.

## Layout of the project

| path | contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE on the kit's devices; `korbal_pa.spice` joins them with estimated wire loads |
| `benches/` | plain ngspice decks, one a bench, with `harness.spice` (the bench conventions) and `measure.py` (Fourier power, settling, device peaks) |
| `design/sizing.py` | Sokal's equations and the balun's transformed load |
| `signoff/` | the sign-off configuration, the project's copy of the locked limits, and the pending list |
| `tests/` | pytest for the sizing and measurement scripts; `tests/cases/` holds the inputs that the project writes |
| `doc/` | design notes and the design review table |
