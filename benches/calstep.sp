* korbal calstep: one calibration step on transistors, code 16 to 24, decided with and without swap
.include spice/korbal_pa.spice
.include benches/harness.spice

* 16 to 24 is bit 3 rising after the sample is held
.param code_next=24
.param tcode=130n
.param tsample=120n
.param tfirst=230n
.param tsecond=260n

ven en_src 0 {vdd}
vsample sample_src 0 pwl(0 {vdd} {tsample} {vdd} {tsample+100p} 0)
vswap swap_src 0 pwl(0 0 {tfirst+20n} 0 {tfirst+20n+100p} {vdd})
vclk clk_src 0 pwl(0 0 {tfirst} 0 {tfirst+100p} {vdd} {tfirst+10n} {vdd} {tfirst+10n+100p} 0
+ {tsecond} 0 {tsecond+100p} {vdd} {tsecond+10n} {vdd} {tsecond+10n+100p} 0)

.save v(xdut.env) v(xdut.held) v(verdict) v(vdd)
.tran 2p 275n 0 5p

.control
run
meas tran env_new find v(xdut.env) at=229n
meas tran env_old find v(xdut.held) at=229n
meas tran straight find v(verdict) at=240n
meas tran swapped find v(verdict) at=270n
meas tran core find v(vdd) at=270n
let diff = 1000*(env_new - env_old)
let new_higher = env_new gt env_old
let straight_high = straight gt core/2
let swapped_high = swapped gt core/2
* right when the straight decision names the new code and the swapped one the old
let first_right = 1 - abs(straight_high - new_higher)
let second_right = 1 - abs(swapped_high - (1 - new_higher))
let verdict_ok = first_right * second_right
echo "env_diff_mv = $&diff"
echo "verdict_ok = $&verdict_ok"
.endc
.end
