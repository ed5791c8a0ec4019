* korbal stage: the output stage alone, driven from a stiff bench source, for sizing the output cmim
.include spice/switch_pair.spice
.include spice/casc_bias.spice
.include spice/cap_bank.spice
.include spice/decap.spice
.include spice/balun.spice

.param period={1/2.44e9}
.param wout=36u
.param code=16
.param drive_ohm=0.5

* supplies through the bond wires
vpa pa_src 0 {vdd_pa}
lbond_pa pa_src pa_wire 1n
rbond_pa pa_wire vdd_pa 0.1
vcore vdd 0 {vdd}
ven en 0 {vdd}

* code bits
vb4 b4 0 {vdd*floor(code/16)}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}

* gate drive, 0 to vdd_pa with 25 ps edges
* Stiffer than any driver that can be built, so the bench shows the output stage's own limit.
vgate_p drive_p 0 pulse(0 {vdd_pa} 0 25p 25p {period/2-25p} {period})
vgate_n drive_n 0 pulse({vdd_pa} 0 0 25p 25p {period/2-25p} {period})
rgate_p drive_p gate_p {drive_ohm}
rgate_n drive_n gate_n {drive_ohm}

xswitch sw_p sw_n gate_p gate_n casc_p casc_n 0 switch_pair
xcasc casc_p casc_n gate_p gate_n drain_p drain_n en vdd 0 casc_bias
xbank drain_p drain_n b0 b1 b2 b3 b4 vdd_pa 0 cap_bank
xdecap centre vdd 0 decap
xbalun drain_p drain_n centre rf_out 0 balun wout={wout}

* wiring, as in korbal_pa
rdrain_p sw_p drain_p 0.1
rdrain_n sw_n drain_n 0.1
cdrain_p drain_p 0 150f
cdrain_n drain_n 0 150f
ccasc_p casc_p 0 100f
ccasc_n casc_n 0 100f
rtap vdd_pa centre 0.02
cout_wire rf_out 0 125f
rload rf_out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rf_out) v(vdd_pa) i(vpa) v(casc_p) v(xcasc.tap) v(drain_p) v(gate_p)
tran 1p 100n 75n 2p
wrdata stage.txt v(rf_out) v(vdd_pa) i(vpa) v(casc_p) v(xcasc.tap) v(drain_p) v(gate_p)
.endc
.end
