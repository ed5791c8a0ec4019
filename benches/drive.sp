* korbal drive: the whole gate driver from the RF pins to the switch gates
* The harness's RF source (antiphase legs of 25 ohm, 0 dBm available, 40 ps edges) drives
* drv_input, drv_taper and drv_final on their own, with vdd_pa and vdd through the 1 nH
* bond wires. Each switch gate drives the wire estimate of korbal_pa, the switch pair's
* 18 lv units and, through the boost cmims, its 16 cascode units, whose gate is held at
* the divider tap through 10 kohm in place of the restore. The drains sit on a resistive
* load near the class-E optimum, and the pin carries the decap block as in korbal_pa.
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

* link
rlink_p final_p gate_p 0.2
rlink_n final_n gate_n 0.2
clink_p gate_p 0 350f
clink_n gate_n 0 350f

* half p: switch units with their drains on a resistive load near the class-E optimum
rload_p vdd_pa drain_p 15
xlv_p0 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p1 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p2 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p3 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p4 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p5 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p6 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p7 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p8 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p9 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p10 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p11 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p12 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p13 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p14 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p15 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p16 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p17 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xhv_p0 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p1 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p2 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p3 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p4 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p5 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p6 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p7 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p8 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p9 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p10 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p11 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p12 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p13 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p14 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p15 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xboost_p0 casc_p gate_p cap_cmim w=56u l=56u
xboost_p1 casc_p gate_p cap_cmim w=56u l=56u
xboost_p2 casc_p gate_p cap_cmim w=56u l=56u
xboost_p3 casc_p gate_p cap_cmim w=56u l=56u
xboost_p4 casc_p gate_p cap_cmim w=56u l=56u
xboost_p5 casc_p gate_p cap_cmim w=56u l=56u
xboost_p6 casc_p gate_p cap_cmim w=56u l=56u
xboost_p7 casc_p gate_p cap_cmim w=56u l=56u
rtap_p tap casc_p 10k

* half n: switch units with their drains on a resistive load near the class-E optimum
rload_n vdd_pa drain_n 15
xlv_n0 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n1 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n2 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n3 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n4 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n5 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n6 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n7 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n8 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n9 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n10 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n11 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n12 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n13 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n14 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n15 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n16 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n17 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xhv_n0 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n1 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n2 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n3 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n4 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n5 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n6 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n7 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n8 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n9 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n10 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n11 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n12 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n13 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n14 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n15 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xboost_n0 casc_n gate_n cap_cmim w=56u l=56u
xboost_n1 casc_n gate_n cap_cmim w=56u l=56u
xboost_n2 casc_n gate_n cap_cmim w=56u l=56u
xboost_n3 casc_n gate_n cap_cmim w=56u l=56u
xboost_n4 casc_n gate_n cap_cmim w=56u l=56u
xboost_n5 casc_n gate_n cap_cmim w=56u l=56u
xboost_n6 casc_n gate_n cap_cmim w=56u l=56u
xboost_n7 casc_n gate_n cap_cmim w=56u l=56u
rtap_n tap casc_n 10k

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
