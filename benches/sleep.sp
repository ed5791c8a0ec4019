* korbal sleep: power-down current from both supplies with RF drive present
.include spice/korbal_pa.spice
.include benches/harness.spice

ven en_src 0 0
vsample sample_src 0 0
vswap swap_src 0 0
vclk clk_src 0 0

.save v(vdd_pa) v(vdd) i(vpa) i(vcore)
.tran 2p 60n 0 5p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata sleep.txt v(vdd_pa) i(vpa) v(vdd) i(vcore)
.endc
.end
