time amplifier linearity on the vernier core, transitions and the offset of mutex 1

.include header.spice
.include cells.spice
* The vernier core is the drawn one, from the sign-off netlist

* On the extracted core trtol 0.5 spread the transition estimates of neighbouring events by
* 0.146 ps at tt against the bench's 0.1 ps rule, and trtol 0.25 by 0.057 ps (range 0).
.option method=trap reltol=1e-4 trtol=0.25

* EVENT PARAMETERS
* Inputs are 0 to 100 % ramps of 40 ps (32 ps from 10 to 90 %). tin is STOP rise minus START rise.
.param range_level=0
.param tedge=40p
.param t0=200p
.param tin=0

.csparam vhalf={vdd/2}
.csparam supply={vdd}
.csparam edge_now={tedge}
.csparam t0_now={t0}

* SUPPLY
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 2
cpins vdd vss 20p
rground vss 0 2

* RANGE
* RANGE, START and STOP are referred to the amplifier's VSS, as on chip, where the stage that
* drives them shares its ground. The 2 ohm then moves the rails without moving the inputs
* against the input buffers' thresholds.
vrange range_src vss {range_level*vdd}
rrange range_src range 500

* INPUTS
vstart start_src vss pwl(0 0 {t0} 0 {t0+tedge} {vdd})
vstop stop_src vss pwl(0 0 {t0+tin} 0 {t0+tin+tedge} {vdd})
rstart start_src start 500
rstop stop_src stop 500

* CORE
* Every event here ends before the fixed delay has launched the gain line, so the gain line
* and the OR tree are left out. The selector's branches stay as the grant and ARM loads.
xcore start stop range launch
+ ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 ws10 ws11 ws12 ws13 ws14 ws15 ws16
+ wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8 wp9 wp10 wp11 wp12 wp13 wp14 wp15 wp16
+ vdd vss vernier_core

* GRANT LOADS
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
* The first fixed-delay buffer's input and the 10 fF LAUNCH and ARM route
claunch launch vss 11f

.save v(xcore.start0) v(xcore.start1) v(xcore.start2) v(xcore.start3) v(xcore.start4) v(xcore.start5) v(xcore.start6) v(xcore.start7) v(xcore.start8) v(xcore.start9) v(xcore.start10) v(xcore.start11) v(xcore.start12) v(xcore.start13) v(xcore.start14) v(xcore.start15) v(xcore.start16)
.save v(xcore.stop0) v(xcore.stop1) v(xcore.stop2) v(xcore.stop3) v(xcore.stop4) v(xcore.stop5) v(xcore.stop6) v(xcore.stop7) v(xcore.stop8) v(xcore.stop9) v(xcore.stop10) v(xcore.stop11) v(xcore.stop12) v(xcore.stop13) v(xcore.stop14) v(xcore.stop15) v(xcore.stop16)
.save v(ws1) v(wp1)

.control
set width=10000
set numdgt=12

* Each run's print step is a fiftieth of its length, which is also ngspice's default largest
* step, so truncation error alone sets the time step.

* RUN STATE
* Vectors made in the const plot outlive each run's own plot.
setplot const
let range_now = 0
let step_now = 3.75e-12
let event = 0
let stages = 16
let window = 12e-9
let node = 0
let reach = 0
let start_lag = vector(17) * 0
let stop_lag = vector(17) * 0
let grant_level = 1.8 * vhalf
let flo = 0
let fhi = 0
let fphase = 0
let fruns = 0
let fdone = 0
let fnext = 0
let fwinner = 0
let crossed = 0

let bench = vector(3) * 0
let bench[1] = supply
let bench[2] = edge_now
print line bench > linearity.txt

while range_now lt 2
  let step_now = 3.75e-12 * (1 + range_now)
  alterparam range_level = $&range_now

  * EVENTS FROM REST
  * Event 16 (16.5 steps) comes first and runs until both edges have left stage 16: it gives
  * the arrival time of every stage. Event k then runs only until both edges have reached
  * stage k + 1, the last stage whose transition it measures.
  let event = 16
  while event ge 0
    let tin_now = (event + 0.5) * step_now
    alterparam tin = $&tin_now
    reset
    if event = 16
      stop when v(xcore.start16) > $&grant_level
      stop when v(xcore.stop16) > $&grant_level
      let tend = t0_now + window
      let stages = 16
    else
      let stages = event + 1
      let reach = start_lag[stages]
      if tin_now + stop_lag[stages] gt reach
        let reach = tin_now + stop_lag[stages]
      end
      let tend = t0_now + 1.1 * reach + 0.1e-9
    end
    let tstep = tend / 50
    tran $&tstep $&tend
    if event = 16
      * The first stop is the earlier of the two edges. Its condition still holds, so it is
      * deleted before the run goes on to the later edge.
      let start_high = v(xcore.start16)[length(time) - 1] gt vhalf
      let stop_high = v(xcore.stop16)[length(time) - 1] gt vhalf
      delete all
      if start_high + stop_high = 1
        if start_high = 0
          stop when v(xcore.start16) > $&grant_level
        else
          stop when v(xcore.stop16) > $&grant_level
        end
        resume
      end
    end
    delete all

    let ev = vector(66) * 0 - 1
    let ev[0] = 1
    let ev[1] = range_now
    let ev[2] = tin_now
    let ev[3] = 1
    let ev[4] = t0_now
    let ev[5] = stages
    let ev[40] = 0
    let ev[58] = 0
    let ev[65] = time[length(time) - 1]
    let node = 0
    while node le stages
      unlet tm
      meas tran tm when v(xcore.start$&node)=vhalf rise=1
      let ev[6 + node] = tm
      unlet tm
      meas tran tm when v(xcore.stop$&node)=vhalf rise=1
      let ev[23 + node] = tm
      let node = node + 1
    end
    if event = 16
      let node = 0
      while node le 16
        let start_lag[node] = ev[6 + node] - t0_now
        let stop_lag[node] = ev[23 + node] - t0_now - tin_now
        let node = node + 1
      end
    end
    print line ev >> linearity.txt
    let event = event - 1
  end

  * DECISION OFFSET OF MUTEX 1
  * Both ends of the bracket are checked first and widened by a step if needed, then the
  * bracket is halved to 0.02 ps. Each run ends once mutex 1 has granted either side.
  let flo = 0.5 * step_now
  let fhi = 1.5 * step_now
  let fphase = 0
  let fruns = 0
  let fdone = 0
  while fdone = 0
    if fphase = 0
      let fnext = flo
    else
      if fphase = 1
        let fnext = fhi
      else
        let fnext = (flo + fhi) / 2
      end
    end
    alterparam tin = $&fnext
    reset
    stop when v(ws1) > $&grant_level
    stop when v(wp1) > $&grant_level
    let tend = t0_now + 3e-9
    let tstep = tend / 50
    tran $&tstep $&tend
    delete all

    let flip = vector(7) * 0 - 1
    let flip[0] = range_now
    let flip[1] = fnext
    let flip[2] = t0_now
    unlet tm
    meas tran tm when v(xcore.start1)=vhalf rise=1
    let flip[3] = tm
    unlet tm
    meas tran tm when v(xcore.stop1)=vhalf rise=1
    let flip[4] = tm
    let last = length(time) - 1
    let flip[6] = time[$&last]
    let fwinner = -1
    if v(ws1)[$&last] gt vhalf
      let fwinner = 1
    end
    if v(wp1)[$&last] gt vhalf
      let fwinner = 0
    end
    let flip[5] = fwinner
    print line flip >> linearity.txt
    if fphase = 0
      if fwinner = 0
        let fphase = 1
      else
        let flo = flo - step_now
      end
    else
      if fphase = 1
        if fwinner = 1
          let fphase = 2
        else
          let fhi = fhi + step_now
        end
      else
        if fwinner = 1
          let fhi = fnext
        else
          if fwinner = 0
            let flo = fnext
          else
            let fdone = 1
          end
        end
      end
    end
    if fphase = 2
      if fhi - flo lt 0.0201e-12
        let fdone = 1
      end
    end
    let fruns = fruns + 1
    if fruns ge 30
      let fdone = 1
    end
  end
  let range_now = range_now + 1
end
.endc

.end
