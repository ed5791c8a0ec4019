* korbal stack: on-resistance and drain capacitance per half of the switch pair with its bank
.include spice/switch_pair.spice
.include spice/casc_bias.spice
.include spice/cap_bank.spice

* supplies
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd_pa}
ven en 0 {vdd}

* code bits, code 16 first
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 {vdd}

* lv gates off and drains at their mean level for the capacitance
vgate_p gate_p 0 0
vgate_n gate_n 0 0
vdrain_p sw_p 0 dc {vdd_pa} ac 0.5
vdrain_n sw_n 0 dc {vdd_pa} ac 0.5 180

* cascode gate forced to its on-phase level for the on-resistance only
vforce force 0 0
rforce force casc_p 1e12

xswitch sw_p sw_n gate_p gate_n casc_p casc_n 0 switch_pair
xcasc casc_p casc_n gate_p gate_n drain_p drain_n en vdd 0 casc_bias
xbank drain_p drain_n b0 b1 b2 b3 b4 vdd_pa 0 cap_bank

* drain wiring, as in korbal_pa
rdrain_p sw_p drain_p 0.1
rdrain_n sw_n drain_n 0.1
cdrain_p drain_p 0 150f
cdrain_n drain_n 0 150f

.control
set num_threads=1

* Each analysis opens a new plot, so results cross over in shell variables.
* The drains are driven in antiphase, so each sees its own half and the bank's
* differential units.
op
let core = v(vdd)
let pa = v(vdd_pa)
let on_level = v(xcasc.tap) + 0.6
set core = $&core
set pa = $&pa
set on_level = $&on_level

* drain capacitance per half, codes 16, 0 and 31
ac lin 1 2.44e9 2.44e9
let cd = 1e12*imag(-i(vdrain_p))/(0.5*2*pi*2.44e9)
set cd16 = $&cd
alter vb4 dc=0
op
ac lin 1 2.44e9 2.44e9
let cd = 1e12*imag(-i(vdrain_p))/(0.5*2*pi*2.44e9)
set cd0 = $&cd

* even mode at code 0, the drains in phase
alter vdrain_n acphase=0
ac lin 1 2.44e9 2.44e9
let cd = 1e12*imag(-i(vdrain_p))/(0.5*2*pi*2.44e9)
set cd0_even = $&cd
alter vdrain_n acphase=180

alter vb0 dc=$core
alter vb1 dc=$core
alter vb2 dc=$core
alter vb3 dc=$core
alter vb4 dc=$core
op
ac lin 1 2.44e9 2.44e9
let cd = 1e12*imag(-i(vdrain_p))/(0.5*2*pi*2.44e9)
set cd31 = $&cd
echo "cd0_pf = $cd0"
echo "cd0_even_pf = $cd0_even"
echo "cd16_pf = $cd16"
echo "cd31_pf = $cd31"
let down = 100*($cd16 - $cd0)/$cd16
let up = 100*($cd31 - $cd16)/$cd16
let range = (down + up - abs(down - up))/2
echo "range_pct = $&range"

* on-resistance per half at code 16, drain wire included
* lv gate at vdd_pa and cascode gate at the tap plus 0.6 V, the on-phase level
* that pa must show at ss_hot
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
alter vgate_p dc=$pa
alter vdrain_p dc=0.05
alter vforce dc=$on_level
alter rforce=1m
op
let ron = 0.05/(-i(vdrain_p))
echo "casc_on_v = $on_level"
echo "ron_ohm = $&ron"
.endc
.end
