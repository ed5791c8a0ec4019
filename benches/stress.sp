* korbal stress: largest |Vds| and |Vgd| of every device in steady state at one code
.include spice/korbal_pa.spice
.include benches/harness.spice

ven en_src 0 {vdd}
* the calibration path switches inside the saved window, as it does at every start
vsample sample_src 0 pwl(0 {vdd} 100.6n {vdd} 100.7n 0)
vswap swap_src 0 pwl(0 0 100.8n 0 100.9n {vdd})
vclk clk_src 0 pwl(0 0 100.4n 0 100.5n {vdd} 101.4n {vdd} 101.5n 0)

* every node over the last five RF cycles, once the boosted cascode gates have settled
.save all
.tran 1p 102.1n 100n 2p

.control
run
set filetype=ascii
write stress.raw
.endc
.end
