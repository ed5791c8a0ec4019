* korbal wake_stress: largest |Vds| and |Vgd| of every device through wake from power-down
.include spice/korbal_pa.spice
.include benches/harness.spice

* From power-down with RF running throughout and code 16 held: en rises at 1 ns with a
* 100 ps edge (through the harness's 2 kohm). The driver rail, the taper's self-biased first
* stage and the boosted cascode gates all start from rest here, which the stress bench (from an
* enabled operating point) and the chain bench (at ff_hot alone) leave out. 120 ns reaches
* past the settling of the output power at tt (wake bench) and the stress bench's window.
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
vsample sample_src 0 0
vswap swap_src 0 0
vclk clk_src 0 0

* every node, at 4 ps, written in binary for benches/measure.py peaks
.options interp
.save all
.tran 4p 120n 0 4p

.control
run
set filetype=binary
write wake_stress.raw
.endc
.end
