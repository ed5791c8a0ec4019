* korbal wake: output power after en rises from power-down, code held at 16
* One run: en rises at 10 ns, and the last ten cycles give the final power once a
* window 20 ns earlier agrees within 0.05 dB (benches/measure.py wake). 230 ns after en
* leaves 30 ns beyond the 200 ns limit for that check. Steps of at most 4 ps (100 a cycle)
* are ample for a 1 dB window and a comparison of two windows of one run.
.include spice/korbal_pa.spice
.include benches/harness.spice

ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
vsample sample_src 0 0
vswap swap_src 0 0
vclk clk_src 0 0

.save v(rf_out)
.tran 2p 240n 0 4p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata wake.txt v(rf_out)
.endc
.end
