* korbal pa: output power, DC power, PAE and second harmonic at code 16
.include spice/korbal_pa.spice
.include benches/harness.spice

* enabled from the operating point, calibration idle
ven en_src 0 {vdd}
vsample sample_src 0 0
vswap swap_src 0 0
vclk clk_src 0 0

.save v(rf_out) v(vdd_pa) v(vdd) i(vpa) i(vcore) v(xdut.drain_p) v(xdut.drain_n) v(xdut.drv_supply)
+ v(xdut.gate_p) v(xdut.gate_n) v(xdut.casc_p) v(xdut.xcasc.tap) v(xdut.centre)
* measure.py compares the last ten cycles with ten cycles 20 ns earlier
.tran 1p 70n 45n 2p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata pa.txt v(rf_out) v(vdd_pa) i(vpa) v(vdd) i(vcore) v(xdut.drain_p) v(xdut.drain_n) v(xdut.drv_supply) v(xdut.gate_p) v(xdut.gate_n) v(xdut.casc_p) v(xdut.xcasc.tap) v(xdut.centre)
.endc
.end
