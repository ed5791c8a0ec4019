* korbal analog top: the blocks joined, with estimated wire loads
.include drv_input.spice
.include drv_taper.spice
.include drv_final.spice
.include switch_pair.spice
.include casc_bias.spice
.include cap_bank.spice
.include decap.spice
.include balun.spice
.include env_det.spice
.include sample_hold.spice
.include strongarm.spice

.subckt korbal_pa rf_p rf_n rf_out en b0 b1 b2 b3 b4 sample swap cmp_clk verdict vdd vdd_pa vss

* PA return, joined to the quiet vss at the pin
rret vss_pa vss 0.02

* driver supply wire
* The whole driver takes vdd_pa through this wire, so benches can read its share.
rdrv_supply vdd_pa drv_supply 0.02

* driver chain
xinput rf_p rf_n in_p in_n en vdd drv_supply vss drv_input
xtaper in_p in_n taper_p taper_n rail en vdd drv_supply vss_pa drv_taper
xfinal taper_p taper_n final_p final_n rail en vdd vss_pa drv_final

* switch-gate wiring, final driver to the switch pair
rgate_p final_p gate_p 0.2
rgate_n final_n gate_n 0.2
cgate_p gate_p vss_pa 350f
cgate_n gate_n vss_pa 350f

* switch pair and cascode bias
xswitch sw_p sw_n gate_p gate_n casc_p casc_n vss_pa switch_pair
xcasc casc_p casc_n gate_p gate_n drain_p drain_n en vdd vss casc_bias
ccasc_p casc_p vss 100f
ccasc_n casc_n vss 100f

* drain wiring, switch pair to bank and balun
rdrain_p sw_p drain_p 0.1
rdrain_n sw_n drain_n 0.1
cdrain_p drain_p vss_pa 150f
cdrain_n drain_n vss_pa 150f

* tank
xbank drain_p drain_n b0 b1 b2 b3 b4 vdd_pa vss_pa cap_bank
rtap vdd_pa centre 0.02
xdecap centre vdd vss_pa decap
xbalun drain_p drain_n centre rf_out vss_pa balun
cout_wire rf_out vss 125f

* calibration sense path
xenv rf_out env en vdd vss env_det
xhold env held sample vdd vdd_pa vss sample_hold
xcompare env held cmp_clk swap verdict vdd vdd_pa vss strongarm
cenv env vss 20f
cheld held vss 10f
.ends korbal_pa
