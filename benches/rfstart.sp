* korbal rfstart: enabled without RF, then RF starting and stopping; stack peaks and resting switch gates
.include spice/korbal_pa.spice
.include benches/harness.spice

* en at 5 ns from power-down, RF from 100 ns for 40 cycles
.param rf_delay=100n
.param rf_cycles=40
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
vsample sample_src 0 0
vswap swap_src 0 0
vclk clk_src 0 0

.save v(xdut.gate_p) v(xdut.gate_n) v(xdut.sw_p) v(xdut.sw_n) v(xdut.casc_p) v(xdut.casc_n)
+ v(xdut.xswitch.mid_p) v(xdut.xswitch.mid_n)
.tran 2p 130n 0 5p

.control
run
* Only the stack's nodes are saved over 130 ns; saving every node for benches/measure.py peaks
* would write a raw file of about a gigabyte, so the peaks are taken here.
* elementwise larger of two vectors is (a + b + |a - b|) / 2
let lv_vds_p = abs(v(xdut.xswitch.mid_p))
let lv_vgd_p = abs(v(xdut.xswitch.mid_p) - v(xdut.gate_p))
let lv_vds_n = abs(v(xdut.xswitch.mid_n))
let lv_vgd_n = abs(v(xdut.xswitch.mid_n) - v(xdut.gate_n))
let hv_vds_p = abs(v(xdut.sw_p) - v(xdut.xswitch.mid_p))
let hv_vgd_p = abs(v(xdut.sw_p) - v(xdut.casc_p))
let hv_vds_n = abs(v(xdut.sw_n) - v(xdut.xswitch.mid_n))
let hv_vgd_n = abs(v(xdut.sw_n) - v(xdut.casc_n))
let lv_p = (lv_vds_p + lv_vgd_p + abs(lv_vds_p - lv_vgd_p))/2
let lv_n = (lv_vds_n + lv_vgd_n + abs(lv_vds_n - lv_vgd_n))/2
let hv_p = (hv_vds_p + hv_vgd_p + abs(hv_vds_p - hv_vgd_p))/2
let hv_n = (hv_vds_n + hv_vgd_n + abs(hv_vds_n - hv_vgd_n))/2
meas tran rest_p max v(xdut.gate_p) from=60n to=100n
meas tran rest_n max v(xdut.gate_n) from=60n to=100n
let gate_rest_v = (rest_p + rest_n + abs(rest_p - rest_n))/2
let lv_worst = vecmax(lv_p)
let lv_other = vecmax(lv_n)
let hv_worst = vecmax(hv_p)
let hv_other = vecmax(hv_n)
let stack_lv_v = (lv_worst + lv_other + abs(lv_worst - lv_other))/2
let stack_hv_v = (hv_worst + hv_other + abs(hv_worst - hv_other))/2
echo "gate_rest_v = $&gate_rest_v"
echo "stack_lv_v = $&stack_lv_v"
echo "stack_hv_v = $&stack_hv_v"
.endc
.end
