* korbal drive: the whole gate driver from the RF pins to the switch gates
* The harness's RF source (antiphase legs of 25 ohm, 0 dBm available, 40 ps edges) drives
* drv_input, drv_taper and drv_final on their own, with vdd_pa and vdd through the 1 nH
* bond wires, into the same switch-gate loads as the final_duty bench (gate_load.spice),
* and the pin carries the decap block as in korbal_pa.
* RF runs from 2 ns to 42 ns; the duty cycle (time above vdd_pa/2) and the driver's power
* are read over the last 10 ns of RF, and the gates' highest level from 10 ns after RF stops.
* About 1.5 minutes of CPU a corner, against about 7 for the pa bench.
.param period={1/2.44e9}
.param edge=40p
.include spice/drv_input.spice
.include spice/drv_taper.spice
.include spice/drv_final.spice
.include spice/decap.spice

vpa pa_src 0 {vdd_pa}
lbond_pa pa_src pa_wire 1n
rbond_pa pa_wire vdd_pa 0.1
vcore core_src 0 {vdd}
lbond_core core_src core_wire 1n
rbond_core core_wire vdd 0.1
ven en 0 {vdd}
vtap tap 0 {0.98*vdd}
vrf_p rf_src_p 0 pulse(-0.25 0.25 2n {edge} {edge} {period/2-edge} {period} 98)
vrf_n rf_src_n 0 pulse(0.25 -0.25 2n {edge} {edge} {period/2-edge} {period} 98)
rrf_p rf_src_p rf_p 25
rrf_n rf_src_n rf_n 25

* the driver, joined as in korbal_pa
vdrv vdd_pa drv_supply 0
* the pin's decoupling, which korbal_pa places at the balun's centre tap
xdecap vdd_pa vdd 0 decap
xinput rf_p rf_n in_p in_n en vdd drv_supply 0 drv_input
xtaper in_p in_n taper_p taper_n rail en vdd drv_supply 0 drv_taper
xfinal taper_p taper_n final_p final_n rail en vdd 0 drv_final

.include benches/gate_load.spice

.control
set num_threads=1
tran 2p 60n 0 4p
* each gate's share of the period above half the PA supply
let half = 0.5*v(vdd_pa)
let hi_p = v(gate_p) gt half
let hi_n = v(gate_n) gt half
meas tran duty_p avg hi_p from=31.9n to=41.9n
meas tran duty_n avg hi_n from=31.9n to=41.9n
meas tran idrv avg i(vdrv) from=31.9n to=41.9n
meas tran vpa_avg avg v(vdd_pa) from=31.9n to=41.9n
meas tran rest_p max v(gate_p) from=52n to=60n
meas tran rest_n max v(gate_n) from=52n to=60n
let duty_pct = 100*(duty_p + duty_n + abs(duty_p - duty_n))/2
let duty_low_pct = 100*(duty_p + duty_n - abs(duty_p - duty_n))/2
let drv_mw = 1000*idrv*vpa_avg
let stop_rest_v = (rest_p + rest_n + abs(rest_p - rest_n))/2
echo "duty_pct = $&duty_pct"
echo "duty_low_pct = $&duty_low_pct"
echo "drv_mw = $&drv_mw"
echo "stop_rest_v = $&stop_rest_v"
set wr_singlescale
set wr_vecnames
* the switch gates, the taper's last nodes and the rail, for reading a run by eye
wrdata drive_wave.txt v(gate_p) v(gate_n) v(taper_p) v(taper_n) v(xtaper.mid4_p) v(xtaper.mid2_p) v(in_p) v(rail) v(vdd_pa)
.endc
.end
