* korbal cap_bank: capacitance step of the LSB at each drain
* The drains sit at vdd_pa, their mean level in use, and are driven in antiphase
* at 2.44 GHz, so each sees its own units in series with the other side's.

vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd_pa}
vdrain_p drain_p 0 dc {vdd_pa} ac 0.5
vdrain_n drain_n 0 dc {vdd_pa} ac 0.5 180
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0

xdut drain_p drain_n b0 b1 b2 b3 b4 vdd_pa 0 cap_bank

.control
set num_threads=1
op
let core = v(vdd)
set core = $&core
ac lin 1 2.44e9 2.44e9
let off_p = imag(-i(vdrain_p)/v(drain_p))/(2*pi*2.44e9)
let off_n = imag(-i(vdrain_n)/v(drain_n))/(2*pi*2.44e9)
set off_p = $&off_p
set off_n = $&off_n
alter vb0 dc=$core
op
ac lin 1 2.44e9 2.44e9
let lsb_p = 1e15*(imag(-i(vdrain_p)/v(drain_p))/(2*pi*2.44e9) - $off_p)
let lsb_n = 1e15*(imag(-i(vdrain_n)/v(drain_n))/(2*pi*2.44e9) - $off_n)
echo "lsb_ff = $&lsb_p"
echo "lsb_ff = $&lsb_n"
.endc
.end
