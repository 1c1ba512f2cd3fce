vernier core alone with its grant loads, one event a range through all 16 stages

.include ../build/xschem/select_branch.spice

.option method=gear reltol=1e-4 trtol=0.1

.param range_level=0
.param tedge=40p
.param t0=100p
.csparam vhalf={vdd/2}
.csparam t0_now={t0}

* SUPPLY
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 2
cpins vdd vss 20p
rground vss 0 2

* INPUTS
* Both edges start together, so the stop edge leads by one more step at every stage and every
* mutex decides well clear of a tie.
vrange range_src 0 {range_level*vdd}
rrange range_src range 500
vstart start_src 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd})
vstop stop_src 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd})
rstart start_src start 500
rstop stop_src stop 500

* CORE
xcore start stop range launch
+ ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 ws10 ws11 ws12 ws13 ws14 ws15 ws16
+ wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8 wp9 wp10 wp11 wp12 wp13 wp14 wp15 wp16
+ vdd vss vernier_core

* GRANT LOADS
* The selector's branches with their taps held low, and the grant wires of the floorplan
xbranch0 vss wp1 vdd launch open0 vdd vss select_branch
xbranch1 vss ws1 wp2 launch open1 vdd vss select_branch
xbranch2 vss ws2 wp3 launch open2 vdd vss select_branch
xbranch3 vss ws3 wp4 launch open3 vdd vss select_branch
xbranch4 vss ws4 wp5 launch open4 vdd vss select_branch
xbranch5 vss ws5 wp6 launch open5 vdd vss select_branch
xbranch6 vss ws6 wp7 launch open6 vdd vss select_branch
xbranch7 vss ws7 wp8 launch open7 vdd vss select_branch
xbranch8 vss ws8 wp9 launch open8 vdd vss select_branch
xbranch9 vss ws9 wp10 launch open9 vdd vss select_branch
xbranch10 vss ws10 wp11 launch open10 vdd vss select_branch
xbranch11 vss ws11 wp12 launch open11 vdd vss select_branch
xbranch12 vss ws12 wp13 launch open12 vdd vss select_branch
xbranch13 vss ws13 wp14 launch open13 vdd vss select_branch
xbranch14 vss ws14 wp15 launch open14 vdd vss select_branch
xbranch15 vss ws15 wp16 launch open15 vdd vss select_branch
xbranch16 vss ws16 vdd launch open16 vdd vss select_branch
xcopy vss vdd vdd launch open_copy vdd vss select_branch
cws1 ws1 vss 1.5f
cwp1 wp1 vss 1.5f
cws2 ws2 vss 1.5f
cwp2 wp2 vss 1.5f
cws3 ws3 vss 1.5f
cwp3 wp3 vss 1.5f
cws4 ws4 vss 1.5f
cwp4 wp4 vss 1.5f
cws5 ws5 vss 1.5f
cwp5 wp5 vss 1.5f
cws6 ws6 vss 1.5f
cwp6 wp6 vss 1.5f
cws7 ws7 vss 1.5f
cwp7 wp7 vss 1.5f
cws8 ws8 vss 1.5f
cwp8 wp8 vss 1.5f
cws9 ws9 vss 1.5f
cwp9 wp9 vss 1.5f
cws10 ws10 vss 1.5f
cwp10 wp10 vss 1.5f
cws11 ws11 vss 1.5f
cwp11 wp11 vss 1.5f
cws12 ws12 vss 1.5f
cwp12 wp12 vss 1.5f
cws13 ws13 vss 1.5f
cwp13 wp13 vss 1.5f
cws14 ws14 vss 1.5f
cwp14 wp14 vss 1.5f
cws15 ws15 vss 1.5f
cwp15 wp15 vss 1.5f
cws16 ws16 vss 1.5f
cwp16 wp16 vss 1.5f

* LAUNCH LOAD
* The input of the first fixed-delay buffer and the 10 fF LAUNCH and ARM route; the ARM
* gates are the branches above.
claunch launch vss 11f

.save v(xcore.start0) v(xcore.stop0) v(xcore.start16) v(xcore.stop16) v(ws16) v(wp16)

.control
set width=10000
set numdgt=12
setplot const
let high = 1.8 * vhalf
let steps = vector(2) * 0
let delays = vector(2) * 0
let range_now = 0
while range_now lt 2
  alterparam range_level = $&range_now
  reset
  stop when v(xcore.start16) > $&high
  let tend = t0_now + 6e-9
  let tstep = tend / 50
  tran $&tstep $&tend
  delete all
  meas tran a0 when v(xcore.start0)=vhalf rise=1
  meas tran b0 when v(xcore.stop0)=vhalf rise=1
  meas tran a16 when v(xcore.start16)=vhalf rise=1
  meas tran b16 when v(xcore.stop16)=vhalf rise=1
  let stop_delay = (b16 - b0) / 16 * 1e12
  let step = ((a16 - a0) - (b16 - b0)) / 16 * 1e12
  let steps[range_now] = step
  let delays[range_now] = stop_delay
  destroy all
  let range_now = range_now + 1
end
let ratio = steps[1] / steps[0]
let value = delays[0]
echo "stop_delay_ps = $&value"
let value = steps[0]
echo "step_a_ps = $&value"
let value = steps[1]
echo "step_ab_ps = $&value"
* Swapped lines make both steps negative and their ratio positive, so the ratio is given only
* where both steps are positive
let positive = (steps[0] gt 0) * (steps[1] gt 0)
if positive gt 0.5
  echo "step_ratio = $&ratio"
else
  echo "core: a unit-load step is not positive, so no step ratio is given"
end
.endc

.end
