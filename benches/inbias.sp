* drv_input bias start-up, self-bias loop margin and small-signal gain
.include spice/drv_input.spice
.include spice/drv_taper.spice
.include spice/drv_final.spice
.options method=gear reltol=1e-4
.param period={1/2.44e9}

* supplies
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd_pa}

* RF legs, 25 ohm each
vleg_p leg_p 0 dc 0 ac 0.5 pulse(-0.25 0.25 0 40p 40p {period/2-40p} {period})
vleg_n leg_n 0 dc 0 ac 0.5 180 pulse(0.25 -0.25 0 40p 40p {period/2-40p} {period})
rleg_p leg_p rf_p 25
rleg_n leg_n rf_n 25

* enable, rising at 5 ns
* the DC value is the enabled level, used by the op and ac runs
ven en_drive 0 dc {vdd} pulse(0 {vdd} 5n 100p 100p 1 2)
ren en_drive en 2k

xin rf_p rf_n stage_p stage_n en vdd vdd_pa 0 drv_input
* the taper and drv_final running on the rail, each switch gate loaded by its
* estimated 13 pF
xtaper stage_p stage_n taper_p taper_n rail en vdd vdd_pa 0 drv_taper
xfinal taper_p taper_n gate_p gate_n rail en vdd 0 drv_final
cgate_p gate_p 0 13p
cgate_n gate_n 0 13p

* loop injection across the feedback resistor and into the stage output
* A current i across Rf is the Norton form of a series voltage Rf*i, so the loop stays closed
* and only the two node voltages are needed.
iseries stage_p xin.gate_n_p dc 0 ac 0
ishunt 0 stage_p dc 0 ac 0

* copy of the feedback resistor, for its value at this corner
* keep its geometry equal to XRFP in drv_input
vref ref 0 dc 0.01
xrref ref 0 0 rppd w=0.5u l=80u b=0

.save v(xin.gate_n_p) v(stage_p) v(stage_n) v(rf_p) v(rf_n) i(vref)

.control
* start-up from power-down with RF running
* the gate node goes to benches/measure.py settle (start 5 ns, 10 mV)
tran 5p 150n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata inbias_gate.txt v(xin.gate_n_p)

* small-signal gain at the enabled point
op
let rf = abs(0.01/i(vref))
set rfeed = $&rf
ac lin 1 2.44e9 2.44e9
let gain_vv = abs(v(stage_p)-v(stage_n))/abs(v(rf_p)-v(rf_n))
echo "gain_vv = $&gain_vv"

* self-bias loop, double injection
alter vleg_p acmag=0
alter vleg_n acmag=0
alter @iseries[acmag]=1
ac dec 20 1e4 1e10
let vx1 = v(stage_p) + $rfeed*1
let vy1 = v(stage_p)
let tv = -vy1/vx1
set seriesplot = $curplot
alter @iseries[acmag]=0
alter @ishunt[acmag]=1
ac dec 20 1e4 1e10
let ix2 = (v(stage_p) - v(xin.gate_n_p))/$rfeed
let iy2 = 1 - ix2
let ti = iy2/ix2
let loop = ({$seriesplot}.tv*ti - 1)/({$seriesplot}.tv + ti + 2)
let loop_mag = abs(loop)
let loop_ph = 180*cph(loop)/pi
* a failed measure leaves pm_deg at zero
let f_cross = 0
let ph_cross = -180
meas ac f_cross when loop_mag=1 fall=1
meas ac ph_cross find loop_ph at=f_cross
let pm_deg = 180 + ph_cross
echo "pm_deg = $&pm_deg"
let dc_loop_gain = loop_mag[0]
echo "loop_dc_gain = $&dc_loop_gain"
let crossover_mhz = f_cross/1e6
echo "crossover_mhz = $&crossover_mhz"
.endc
.end
