* korbal switch_pair: DC on-resistance of each half of the stack
* Both lv gates sit at vdd_pa and both cascode gates at 1.7 V, near the
* boosted on-phase level, with 50 mV on the drains.

vpa gate 0 {vdd_pa}
vcasc casc 0 1.7
vdrain_p drain_p 0 0.05
vdrain_n drain_n 0 0.05

xdut drain_p drain_n gate gate casc casc 0 switch_pair

.control
set num_threads=1
op
let ron_p = 0.05/(-i(vdrain_p))
let ron_n = 0.05/(-i(vdrain_n))
echo "ron_ohm = $&ron_p"
echo "ron_ohm = $&ron_n"
.endc
.end
