* korbal stress: largest |Vds| and |Vgd| of every device in steady state at one code
.include spice/korbal_pa.spice
.include benches/harness.spice

ven en_src 0 {vdd}
* the calibration path switches inside the saved window, as it does at every start
vsample sample_src 0 pwl(0 {vdd} 12.3n {vdd} 12.4n 0)
vswap swap_src 0 pwl(0 0 12.5n 0 12.6n {vdd})
vclk clk_src 0 pwl(0 0 12.1n 0 12.2n {vdd} 13.1n {vdd} 13.2n 0)

* every node over the last five RF cycles
.save all
.tran 1p 14n 11.9n 2p

.control
run
set filetype=ascii
write stress.raw
.endc
.end
