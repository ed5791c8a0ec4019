korbal strongarm testbench: offset, decision time and polarity from the detector's and the hold's impedances
.include spice/sample_hold.spice
.include spice/strongarm.spice
.options method=gear reltol=1e-4

* env level at 16 dBm, typical corner
.param common=0.31

* timing of every run: held is taken at thold, env moves at tstep and tmove, clocks at tfirst and tsecond
* env settles from a 20 mV step with about 20 ns, and every figure reads env - held just before the clock.
.param thold=5n
.param tstep=10n
.param tfirst=70n
.param tmove=80n
.param tsecond=150n
.param tshift=110n
.param tswap=160n
.csparam common={common}
.csparam thold={thold}
.csparam tstep={tstep}
.csparam tfirst={tfirst}
.csparam tmove={tmove}
.csparam tsecond={tsecond}
.csparam tshift={tshift}
.csparam tswap={tswap}

vdd vdd 0 {vdd}
vdd_pa vdd_pa 0 {vdd_pa}

* env as the detector delivers it without RF: the lv follower with its peak capacitor and rppd load,
* then the 3 kohm / 1 pF low-pass and the wire
vfollow follow_gate 0 dc 0.8
xfollower vdd follow_gate follow_source 0 sg13_lv_nmos w=4u l=0.13u ng=2
xpeak follow_source 0 cap_cmim w=15u l=15u
xfollow_load follow_source 0 0 rppd w=0.5u l=77u
xfilter_r follow_source env 0 rppd w=0.5u l=5.8u
xfilter_c env 0 cap_cmim w=25.8u l=25.8u
cenv env 0 20f

* held from the sample-and-hold itself, tracking env until thold
vsample sample_source 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0)
rsample sample_source sample 2k
xhold env held sample vdd vdd_pa 0 sample_hold
cheld held 0 10f

* vdd-level controls through 2 kohm, 100 ps edges
vclock clock_source 0 pwl(0 0 {tfirst} 0 {tfirst+100p} {vdd} {tfirst+5n} {vdd} {tfirst+5.1n} 0
+ {tsecond} 0 {tsecond+100p} {vdd} {tsecond+5n} {vdd} {tsecond+5.1n} 0)
rclock clock_source clk 2k
vswap swap_source 0 dc 0
rswap swap_source swap 2k

xdut env held clk swap verdict vdd vdd_pa 0 strongarm
* logic input and wire
cgate verdict 0 5f
cwire verdict 0 10f

.control
save v(verdict) v(clk) v(vdd) v(env) v(held)

* follower gate for env at the common level, in four steps
* Each tran opens a new plot, so the loop state lives in const and crosses over through shell variables.
let gate = 0.8
let round = 0
while round < 4
  alter vfollow dc = $&gate
  destroy all
  tran 1n 30n
  let env_now = -1
  meas tran env_now find v(env) at=29n
  meas tran supply_now find v(vdd) at=29n
  set env_text = $&env_now
  set supply_text = $&supply_now
  setplot const
  let env_now = $env_text
  let supply = $supply_text
  if env_now < -0.5
    echo "follower calibration failed"
    quit 1
  end
  let gate = gate + common - env_now
  let round = round + 1
end
let half = supply/2
let tstep_end = tstep + 1e-9
let tmove_end = tmove + 1e-9
let tclock_rise = tfirst + 100e-12
let tclock_fall = tfirst + 5e-9
let tclock_end = tfirst + 5.1e-9

* offset: bisection on the follower gate over +-20 mV, ten steps
* Each run holds env, moves it at tstep and decides once at tfirst. The figure is the input that the
* comparator saw just before the clock, env - held, interpolated between the last runs on either side.
let low = -20e-3
let high = 20e-3
let seen_low = -1
let seen_high = 1
let step = 0
while step < 10
  let middle = (low + high)/2
  let drive = gate + middle
  alter @vfollow[pwl] = [ 0 $&gate $&tstep $&gate $&tstep_end $&drive ]
  destroy all
  tran 200p 78n
  let out = -1
  let input = 1
  meas tran out find v(verdict) at=77n
  let difference = v(env) - v(held)
  meas tran input find difference at=69.9n
  set out_text = $&out
  set input_text = $&input
  setplot const
  let out = $out_text
  let input = $input_text
  if out < -0.5
    echo "offset_mv search failed at step $&step"
    quit 1
  end
  if abs(input) > 0.1
    echo "offset_mv search failed at step $&step: no input read"
    quit 1
  end
  if out > half
    let high = middle
    let seen_high = input
  else
    let low = middle
    let seen_low = input
  end
  let step = step + 1
end
if seen_low > seen_high
  echo "offset_mv search failed: input not monotonic in the follower gate"
  quit 1
end
let offset = (seen_low + seen_high)/2
let trip = (low + high)/2
let offset_mv = 1000*offset
echo "offset_mv = $&offset_mv"

* env per follower gate volt, from two runs 10 mV apart
let gain = 0
let probe = 0
while probe < 2
  let drive = gate + trip + probe*10e-3
  alter @vfollow[pwl] = [ 0 $&gate $&tstep $&gate $&tstep_end $&drive ]
  destroy all
  tran 200p 70n
  let input = 1
  let difference = v(env) - v(held)
  meas tran input find difference at=69.9n
  set input_text = $&input
  setplot const
  let input = $input_text
  if probe = 0
    let first_input = input
  else
    let gain = (input - first_input)/10e-3
  end
  let probe = probe + 1
end
if gain < 0.5
  echo "follower gain $&gain is implausible"
  quit 1
end

* polarity at +-5 mV, swap 0 and 1
let good = 0
let case = 0
while case < 4
  let sign = 1
  if case = 1
    let sign = -1
  end
  if case = 3
    let sign = -1
  end
  let swapped = 0
  if case > 1
    let swapped = 1
  end
  let drive = gate + trip + sign*5e-3/gain
  let swap_level = swapped*supply
  alter @vfollow[pwl] = [ 0 $&gate $&tstep $&gate $&tstep_end $&drive ]
  alter vswap dc = $&swap_level
  destroy all
  tran 200p 78n
  let out = -1
  meas tran out find v(verdict) at=77n
  set out_text = $&out
  setplot const
  let out = $out_text
  let expected = 0
  if sign*(1 - 2*swapped) > 0
    let expected = 1
  end
  let got = 0
  if out > half
    let got = 1
  end
  if out > -0.5
    if got = expected
      let good = good + 1
    end
  end
  let case = case + 1
end
let polarity_ok = 0
if good = 4
  let polarity_ok = 1
end
echo "polarity_ok = $&polarity_ok"
alter vswap dc = 0

* decision time at 1 mV past the trip point, slower of the two edges
* The first clock decides 21 mV of the opposite sign, so verdict starts from the other state, and env
* moves to 1 mV past the trip point 70 ns before the timed clock. env is still settling from that step,
* so two more runs correct the drive by what the run before saw just before the timed clock.
let decide_ns = -1
let direction = 1
while direction > -2
  let preset = gate + trip - direction*21e-3/gain
  let drive = gate + trip + direction*1e-3/gain
  let attempt = 0
  while attempt < 3
    alter @vfollow[pwl] = [ 0 $&gate $&tstep $&gate $&tstep_end $&preset $&tmove $&preset $&tmove_end $&drive ]
    destroy all
    tran 50p 185n
    let input = 1
    let difference = v(env) - v(held)
    meas tran input find difference at=149.9n
    set input_text = $&input
    if attempt > 1
      let edge_s = -1
      if direction > 0
        meas tran edge_s trig v(clk) val=$&half rise=2 targ v(verdict) val=$&half td=149n rise=1
      else
        meas tran edge_s trig v(clk) val=$&half rise=2 targ v(verdict) val=$&half td=149n fall=1
      end
      set edge_text = $&edge_s
    end
    setplot const
    let input = $input_text
    let drive = drive + (offset + direction*1e-3 - input)/gain
    let attempt = attempt + 1
  end
  let edge_ns = 1e9*$edge_text
  if edge_ns < 0
    echo "decide_ns measurement failed"
    quit 1
  end
  if edge_ns > decide_ns
    let decide_ns = edge_ns
  end
  let overdrive_mv = 1000*direction*(input - offset)
  echo "overdrive_mv = $&overdrive_mv"
  let direction = direction - 2
end
echo "decide_ns = $&decide_ns"

* pedestal, kickback and the charge that toggling swap moves onto held
* env stays where held took it, one decision at tfirst, then env moves by +-20 mV at tshift and swap rises
* at tswap. The share is held's move per volt of env - held, and the part that does not scale with it is
* the swap switches' own charge.
let tshift_end = tshift + 1e-9
let tswap_end = tswap + 100e-12
alter @vclock[pwl] = [ 0 0 $&tfirst 0 $&tclock_rise $&supply $&tclock_fall $&supply $&tclock_end 0 ]
alter @vswap[pwl] = [ 0 0 $&tswap 0 $&tswap_end $&supply ]
let sign = 1
while sign > -2
  let drive = gate + sign*20e-3/gain
  alter @vfollow[pwl] = [ 0 $&gate $&tshift $&gate $&tshift_end $&drive ]
  destroy all
  tran 200p 200n
  let env_held = -1
  let held_held = -1
  let held_kick = -1
  let env_kick = -1
  let held_before = -1
  let held_after = -1
  let env_at = -1
  meas tran env_held find v(env) at=69.9n
  meas tran held_held find v(held) at=69.9n
  meas tran held_kick find v(held) at=100n
  meas tran env_kick find v(env) at=100n
  meas tran held_before find v(held) at=159n
  meas tran held_after find v(held) at=190n
  meas tran env_at find v(env) at=159n
  set pedestal_text = "$&held_held - $&env_held"
  set kick_held_text = "$&held_kick - $&held_held"
  set kick_env_text = "$&env_kick - $&env_held"
  set move_text = "$&held_after - $&held_before"
  set apart_text = "$&env_at - $&held_before"
  set check_text = $&env_held
  setplot const
  if $check_text < -0.5
    echo "pedestal, kickback and swap measurement failed"
    quit 1
  end
  if sign > 0
    let move_up = $move_text
    let apart_up = $apart_text
  else
    let move_down = $move_text
    let apart_down = $apart_text
  end
  let sign = sign - 2
end
let pedestal_mv = 1000*($pedestal_text)
let kick_held_mv = 1000*($kick_held_text)
let kick_env_mv = 1000*($kick_env_text)
let swap_share_pct = 100*(move_up - move_down)/(apart_up - apart_down)
let swap_step_mv = 1000*(move_up + move_down)/2
echo "pedestal_mv = $&pedestal_mv"
echo "kick_held_mv = $&kick_held_mv"
echo "kick_env_mv = $&kick_env_mv"
echo "swap_share_pct = $&swap_share_pct"
echo "swap_step_mv = $&swap_step_mv"
.endc
.end
