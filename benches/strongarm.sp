korbal strongarm testbench: offset, decision time and polarity
.include spice/strongarm.spice
.options method=gear reltol=1e-4

* env level at 16 dBm, typical corner
.param common=0.31

vdd vdd 0 {vdd}
vdd_pa vdd_pa 0 {vdd_pa}

* each input sees about 10 kohm and a 1 pF cmim, as env and held do
vplus plus_source 0 dc {common}
vplus_step plus_step plus_source dc 0
rplus plus_step inp 10k
xplus_cap inp 0 cap_cmim w=25.8u l=25.8u
vminus minus_source 0 dc {common}
rminus minus_source inn 10k
xminus_cap inn 0 cap_cmim w=25.8u l=25.8u

* vdd-level controls through 2 kohm
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 5n 29n)
rclock clock_source clk 2k
vswap swap_source 0 dc 0
rswap swap_source swap 2k

xdut inp inn clk swap verdict vdd vdd_pa 0 strongarm
* logic input and wire, estimate
cverdict verdict 0 10f

.control
save v(verdict) v(clk) v(vdd) v(inn)

* supply and common mode as numbers
* Each tran opens a new plot, so the loop state lives in const and crosses over through shell variables.
tran 50p 7n
let supply_first = v(vdd)[0]
let common_first = v(inn)[0]
set supply_text = $&supply_first
set common_text = $&common_first
setplot const
let supply = $supply_text
let common = $common_text

* offset, binary search over +-20 mV in 10 steps (39 uV)
let low = -20e-3
let high = 20e-3
let step = 0
while step < 10
  let middle = (low + high)/2
  let drive = common + middle
  alter vplus dc = $&drive
  destroy all
  tran 50p 7n
  let out = -1
  meas tran out find v(verdict) at=6.8n
  set out_text = $&out
  setplot const
  let out = $out_text
  if out < 0
    echo "offset_mv search failed at step $&step"
    quit 1
  end
  if out > supply/2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset = (low + high)/2
let offset_mv = 1000*offset
echo "offset_mv = $&offset_mv"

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
  let drive = common + sign*5e-3
  let swap_level = swapped*supply
  alter vplus dc = $&drive
  alter vswap dc = $&swap_level
  destroy all
  tran 50p 7n
  let out = -1
  meas tran out find v(verdict) at=6.8n
  set out_text = $&out
  setplot const
  let out = $out_text
  let expected = 0
  if sign*(1 - 2*swapped) > 0
    let expected = 1
  end
  let got = 0
  if out > supply/2
    let got = 1
  end
  if out >= 0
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

* decision time at 1 mV past the trip point, slower of the two edges
* The first clock decides a 21 mV input of the opposite sign so that verdict starts from the other state.
* The sources drop to 100 ohm for these runs only, so the step settles before the timed clock edge.
let half = supply/2
let decide_ns = -1
alter vswap dc = 0
alter rplus = 100
alter rminus = 100
let direction = 1
while direction > -2
  let drive = common + offset + direction*1e-3
  let kick = -direction*21e-3
  alter vplus dc = $&drive
  alter @vplus_step[pulse] = [ $&kick 0 10n 100p 100p 1 2 ]
  destroy all
  tran 20p 36n
  let edge_s = -1
  if direction > 0
    meas tran edge_s trig v(clk) val=$&half rise=2 targ v(verdict) val=$&half rise=1
  else
    meas tran edge_s trig v(clk) val=$&half rise=2 targ v(verdict) val=$&half fall=1
  end
  set edge_text = $&edge_s
  setplot const
  let edge_ns = 1e9*$edge_text
  if edge_ns < 0
    echo "decide_ns measurement failed"
    quit 1
  end
  if edge_ns > decide_ns
    let decide_ns = edge_ns
  end
  let direction = direction - 2
end
echo "decide_ns = $&decide_ns"
.endc
.end
