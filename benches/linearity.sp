time amplifier linearity at both ranges, events from rest

.include ../spice/vernier_stage.spice
.include ../spice/vernier_core.spice
.include ../spice/gain_line.spice
.include ../spice/selector.spice
.include ../spice/time_amplifier.spice

.option method=gear reltol=1e-4 trtol=0.5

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
cpins vdd 0 20p

* RANGE
vrange range_src 0 {range_level*vdd}
rrange range_src range 500

* INPUTS
vstart start_src 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd})
vstop stop_src 0 pwl(0 0 {t0+tin} 0 {t0+tin+tedge} {vdd})
rstart start_src start 500
rstop stop_src stop 500

* AMPLIFIER
xamp start stop range out_start out_stop vdd 0 time_amplifier
cout_start out_start 0 30f
cout_stop out_stop 0 30f

.save v(out_start) v(out_stop)
.save v(xamp.xcore.start0) v(xamp.xcore.start1) v(xamp.xcore.start2) v(xamp.xcore.start3)
.save v(xamp.xcore.start4) v(xamp.xcore.start5) v(xamp.xcore.start6) v(xamp.xcore.start7)
.save v(xamp.xcore.start8) v(xamp.xcore.start9) v(xamp.xcore.start10) v(xamp.xcore.start11)
.save v(xamp.xcore.start12) v(xamp.xcore.start13) v(xamp.xcore.start14) v(xamp.xcore.start15)
.save v(xamp.xcore.start16)
.save v(xamp.xcore.stop0) v(xamp.xcore.stop1) v(xamp.xcore.stop2) v(xamp.xcore.stop3)
.save v(xamp.xcore.stop4) v(xamp.xcore.stop5) v(xamp.xcore.stop6) v(xamp.xcore.stop7)
.save v(xamp.xcore.stop8) v(xamp.xcore.stop9) v(xamp.xcore.stop10) v(xamp.xcore.stop11)
.save v(xamp.xcore.stop12) v(xamp.xcore.stop13) v(xamp.xcore.stop14) v(xamp.xcore.stop15)
.save v(xamp.xcore.stop16)
.save v(xamp.tap0) v(xamp.tap1) v(xamp.tap2) v(xamp.tap3) v(xamp.tap4) v(xamp.tap5)
.save v(xamp.tap6) v(xamp.tap7) v(xamp.tap8) v(xamp.tap9) v(xamp.tap10) v(xamp.tap11)
.save v(xamp.tap12) v(xamp.tap13) v(xamp.tap14) v(xamp.tap15) v(xamp.tap16)
.save v(xamp.win_start1) v(xamp.win_start2) v(xamp.win_start3) v(xamp.win_start4)
.save v(xamp.win_start5) v(xamp.win_start6) v(xamp.win_start7) v(xamp.win_start8)
.save v(xamp.win_start9) v(xamp.win_start10) v(xamp.win_start11) v(xamp.win_start12)
.save v(xamp.win_start13) v(xamp.win_start14) v(xamp.win_start15) v(xamp.win_start16)
.save v(xamp.win_stop1) v(xamp.win_stop2) v(xamp.win_stop3) v(xamp.win_stop4)
.save v(xamp.win_stop5) v(xamp.win_stop6) v(xamp.win_stop7) v(xamp.win_stop8)
.save v(xamp.win_stop9) v(xamp.win_stop10) v(xamp.win_stop11) v(xamp.win_stop12)
.save v(xamp.win_stop13) v(xamp.win_stop14) v(xamp.win_stop15) v(xamp.win_stop16)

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
let latency = 0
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

let bench = vector(3) * 0
let bench[1] = supply
let bench[2] = edge_now
print line bench > linearity.txt

while range_now lt 2
  let step_now = 3.75e-12 * (1 + range_now)
  alterparam range_level = $&range_now

  * EVENTS FROM REST
  * Event 16 (16.5 steps) comes first and runs until tap 16 has risen: it gives the tap
  * intervals and the arrival time of every stage. Event k then runs only until both
  * edges have reached stage k + 1, the last stage whose transition it measures.
  let event = 16
  while event ge 0
    let tin_now = (event + 0.5) * step_now
    alterparam tin = $&tin_now
    reset
    if event = 16
      stop when v(xamp.tap16) > $&grant_level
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
      meas tran tm when v(xamp.xcore.start$&node)=vhalf rise=1
      let ev[6 + node] = tm
      unlet tm
      meas tran tm when v(xamp.xcore.stop$&node)=vhalf rise=1
      let ev[23 + node] = tm
      let node = node + 1
    end
    if event = 16
      let ev[0] = 7
      let ev[40] = 1
      let node = 0
      while node le 16
        unlet tm
        meas tran tm when v(xamp.tap$&node)=vhalf rise=1
        let ev[41 + node] = tm
        let start_lag[node] = ev[6 + node] - t0_now
        let stop_lag[node] = ev[23 + node] - t0_now - tin_now
        let node = node + 1
      end
      let latency = 8e-9
      if ev[57] gt 0
        let latency = ev[57] - t0_now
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
    stop when v(xamp.win_start1) > $&grant_level
    stop when v(xamp.win_stop1) > $&grant_level
    let tend = t0_now + latency
    let tstep = tend / 50
    tran $&tstep $&tend

    let flip = vector(7) * 0 - 1
    let flip[0] = range_now
    let flip[1] = fnext
    let flip[2] = t0_now
    unlet tm
    meas tran tm when v(xamp.xcore.start1)=vhalf rise=1
    let flip[3] = tm
    unlet tm
    meas tran tm when v(xamp.xcore.stop1)=vhalf rise=1
    let flip[4] = tm
    let last = length(time) - 1
    let flip[6] = time[$&last]
    let fwinner = -1
    if v(xamp.win_start1)[$&last] gt vhalf
      let fwinner = 1
    end
    if v(xamp.win_stop1)[$&last] gt vhalf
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
