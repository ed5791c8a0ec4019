* korbal drv_final: duty cycle at the switch gates, loaded as in the PA
* A 2.44 GHz antiphase square with 40 ps edges through 2 ohm stands in for the
* taper's last inverter, and the rail switch is 0.1 ohm. Each gate drives the wire
* estimate of korbal_pa, the switch pair's 18 lv units and, through the boost
* cmims, its 16 cascode units, whose gate is held at the divider tap through
* 10 kohm in place of the restore.

vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd_pa}
ven en 0 {vdd}
vtap tap 0 {0.98*vdd}
vin_p src_p 0 pulse(0 {vdd_pa} 0 40p 40p 164.9p 409.8p)
vin_n src_n 0 pulse({vdd_pa} 0 0 40p 40p 164.9p 409.8p)
rsrc_p src_p in_p 2
rsrc_n src_n in_n 2
rrail vdd_pa rail 0.1

xfinal in_p in_n final_p final_n rail en vdd 0 drv_final

.include benches/gate_load.spice

.control
set num_threads=1
tran 1p 1.6n
let half = 0.5*v(vdd_pa)[0]
meas tran up_p when v(gate_p)=$&half rise=1 td=0.8n
meas tran down_p when v(gate_p)=$&half fall=1 td=up_p
meas tran next_p when v(gate_p)=$&half rise=1 td=down_p
meas tran up_n when v(gate_n)=$&half rise=1 td=0.8n
meas tran down_n when v(gate_n)=$&half fall=1 td=up_n
meas tran next_n when v(gate_n)=$&half rise=1 td=down_n
let duty_p = 100*(down_p - up_p)/(next_p - up_p)
let duty_n = 100*(down_n - up_n)/(next_n - up_n)
echo "duty_pct = $&duty_p"
echo "duty_pct = $&duty_n"
.endc
.end
