* korbal wake: output power after en rises from power-down, code held at 16
.include spice/korbal_pa.spice
.include benches/harness.spice

* estart 1 holds en high from the operating point; 0 wakes at 10 ns
.param estart=1
ven en_src 0 pwl(0 {vdd*estart} 10n {vdd*estart} 10.1n {vdd})
vsample sample_src 0 0
vswap swap_src 0 0
vclk clk_src 0 0

.save v(rf_out)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p 120n 100n 2p
wrdata steady.txt v(rf_out)
destroy all
alterparam estart=0
reset
tran 1p 310n 0 2p
wrdata wake.txt v(rf_out)
.endc
.end
