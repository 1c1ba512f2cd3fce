time amplifier simulator tolerance study on one whole-circuit event

.include ../spice/vernier_stage.spice
.include ../spice/vernier_core.spice
.include ../spice/gain_line.spice
.include ../spice/selector.spice
.include ../spice/time_amplifier.spice

* EVENT
* Code 7 at gain 8 from rest, then the same event again after 4 ns of reset, so that a method
* that rings after the falling edges shows up in the second interval.
.param tedge=40p
.param t0=100p
.param tin={7.5*3.75p}
.param second={t0+4n+tedge+4n}
.param train=0
.param reference=1
.param series=0
.csparam reference_now={reference}
.csparam series_now={series}
.csparam vhalf={vdd/2}
.csparam t0_now={t0}
.csparam second_now={second}

* SUPPLY
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 2
cpins vdd 0 20p
vground gnd_pin 0 0
rground gnd_pin vss 2

* INPUTS
vrange range 0 0
vstart start_src 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd} {t0+4n} {vdd} {t0+4n+tedge} 0
+ {second} 0 {second+tedge} {vdd*train})
vstop stop_src 0 pwl(0 0 {t0+tin} 0 {t0+tin+tedge} {vdd} {t0+4n} {vdd} {t0+4n+tedge} 0
+ {second+tin} 0 {second+tin+tedge} {vdd*train})
rstart start_src start 500
rstop stop_src stop 500

* AMPLIFIER
xamp start stop range out_start out_stop vdd vss time_amplifier
cout_start out_start vss 30f
cout_stop out_stop vss 30f

.save v(out_start) v(out_stop) v(xamp.tap0)
.save v(xamp.xcore.start1) v(xamp.xcore.stop1) v(xamp.xcore.start4) v(xamp.xcore.stop4)
.save v(xamp.xcore.start8) v(xamp.xcore.stop8) v(xamp.xcore.start12) v(xamp.xcore.stop12)
.save v(xamp.xcore.start16) v(xamp.xcore.stop16)

.control
set width=10000
set numdgt=12
setplot const
let high = 1.8 * vhalf

* One setting a pass: method, reltol, trtol, largest step (0 lets truncation set it).
* Pass 0 is the forced-step reference.
let methods = vector(9) * 0
let reltols = vector(9) * 0 + 1e-4
let trtols = vector(9) * 0 + 0.5
let maxsteps = vector(9) * 0
let maxsteps[0] = 0.25e-12
let trtols[0] = 7
let methods[2] = 1
let methods[3] = 1
let trtols[3] = 1
let methods[4] = 1
let reltols[4] = 3e-4
let reltols[5] = 3e-4
let methods[6] = 1
let trtols[6] = 2
let methods[7] = 1
let reltols[7] = 1e-3
let trtols[8] = 1

* Second series: trapezoidal integration at tighter truncation tolerances
if series_now = 1
  let methods = vector(9) * 0 + 1
  let reltols = vector(9) * 0 + 1e-4
  let maxsteps = vector(9) * 0
  let trtols = vector(9) * 0 + 0.25
  let trtols[2] = 0.1
  let trtols[3] = 0.35
  let reltols[4] = 3e-5
  let reltols[5] = 3e-5
  let trtols[5] = 1
  let trtols[6] = 0.5
  let reltols[6] = 5e-5
  let trtols[7] = 0.25
  let reltols[7] = 5e-5
  let trtols[8] = 0.15
end
let pass = 1 - reference_now
while pass lt 9
  * options after reset, which restores the deck's own
  reset
  if methods[pass] = 1
    option method=trap
  else
    option method=gear
  end
  let value = reltols[pass]
  option reltol=$&value
  let value = trtols[pass]
  option trtol=$&value
  stop when v(out_stop) > $&high
  let tend = t0_now + 5e-9
  let tstep = tend / 50
  if maxsteps[pass] gt 0
    let value = maxsteps[pass]
    tran $&tstep $&tend 0 $&value
  else
    tran $&tstep $&tend
  end
  delete all
  meas tran t_start when v(out_start)=vhalf rise=1
  meas tran t_stop when v(out_stop)=vhalf rise=1
  meas tran t_tap0 when v(xamp.tap0)=vhalf rise=1
  meas tran a1 when v(xamp.xcore.start1)=vhalf rise=1
  meas tran b1 when v(xamp.xcore.stop1)=vhalf rise=1
  meas tran a4 when v(xamp.xcore.start4)=vhalf rise=1
  meas tran b4 when v(xamp.xcore.stop4)=vhalf rise=1
  meas tran a8 when v(xamp.xcore.start8)=vhalf rise=1
  meas tran b8 when v(xamp.xcore.stop8)=vhalf rise=1
  meas tran a12 when v(xamp.xcore.start12)=vhalf rise=1
  meas tran b12 when v(xamp.xcore.stop12)=vhalf rise=1
  meas tran a16 when v(xamp.xcore.start16)=vhalf rise=1
  meas tran b16 when v(xamp.xcore.stop16)=vhalf rise=1
  let points = length(time)
  let interval = (t_stop - t_start) * 1e12
  let tap0 = (t_tap0 - t0_now) * 1e12
  let lead1 = (a1 - b1) * 1e12
  let lead4 = (a4 - b4) * 1e12
  let lead8 = (a8 - b8) * 1e12
  let lead12 = (a12 - b12) * 1e12
  let lead16 = (a16 - b16) * 1e12
  echo "pass$&pass points = $&points"
  echo "pass$&pass interval_ps = $&interval"
  echo "pass$&pass tap0_ps = $&tap0"
  echo "pass$&pass lead_ps = $&lead1 $&lead4 $&lead8 $&lead12 $&lead16"
  rusage time
  destroy all
  let pass = pass + 1
end

* RESET AND A SECOND EVENT
* Gear and trap at reltol 1e-4 and trtol 0.5 over the whole train.
alterparam train=1
let pass = 0
while pass lt 2
  reset
  if pass = 1
    option method=trap
  else
    option method=gear
  end
  option reltol=1e-4
  option trtol=0.5
  let tend = second_now + 5e-9
  let tstep = tend / 50
  let after = second_now - 0.1e-9
  tran $&tstep $&tend
  meas tran t_start when v(out_start)=vhalf rise=1 from=$&after
  meas tran t_stop when v(out_stop)=vhalf rise=1 from=$&after
  meas tran t_tap0 when v(xamp.tap0)=vhalf rise=1 from=$&after
  let points = length(time)
  let interval = (t_stop - t_start) * 1e12
  let tap0 = (t_tap0 - second_now) * 1e12
  echo "train$&pass points = $&points"
  echo "train$&pass interval_ps = $&interval"
  echo "train$&pass tap0_ps = $&tap0"
  rusage time
  destroy all
  let pass = pass + 1
end
.endc

.end
