* korbal chain: device peaks over wake, code moves with RF running, and power-down
.include spice/korbal_pa.spice
.include benches/harness.spice

* from power-down at code 0 with RF running: wake at 5 ns, code 31 at 90 ns, code 0 at
* 120 ns, power-down at 150 ns, and 60 ns of the cascode gates' ramp-down after it
.param code=0
.param code_next=31
.param tcode=90n
.param code_last=0
.param tlast=120n
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd} 150n {vdd} 150.1n 0)
vsample sample_src 0 0
vswap swap_src 0 0
vclk clk_src 0 0

* every node, at 4 ps, written in binary for benches/measure.py peaks
* About 1600 vectors over 210 ns come to about 0.7 GB; an ASCII file would be several.
.options interp
.save all
.tran 4p 210n 0 4p

.control
run
set filetype=binary
write chain.raw
.endc
.end
