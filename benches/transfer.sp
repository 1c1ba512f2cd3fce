time amplifier transfer at one gain, events from rest and a pulse train

.include ../spice/vernier_stage.spice
.include ../spice/vernier_core.spice
.include ../spice/gain_line.spice
.include ../spice/selector.spice
.include ../spice/time_amplifier.spice

.option method=gear reltol=1e-4
* The looser truncation tolerance halves the run time. Codes, reversals and the gain move far
* less than their rows allow, and the 0.1 ps transition spread is held in the linearity bench.
.option trtol=0.5

* EVENT PARAMETERS
* Inputs are 0 to 100 % ramps of 40 ps (32 ps from 10 to 90 %). tin is STOP rise minus START rise.
.param step={30p/gain}
.param range_level={gain == 4 ? 1 : 0}
.param tedge=40p
.param t0=100p
.param tin=0 stop_on=1 single=1
.param tr0=0.5n tr1=10.5n tr2=20.5n tr3=30.5n

.csparam vhalf={vdd/2}
.csparam supply={vdd}
.csparam gain_now={gain}
.csparam step_now={30p/gain}
.csparam range_now={gain == 4 ? 1 : 0}
.csparam edge_now={tedge}
.csparam t0_now={t0}
.csparam train_at={tr0}

* SUPPLY
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 2
cpins vdd 0 20p

* RANGE
vrange range_src 0 {range_level*vdd}
rrange range_src range 500

* INPUTS
* A single event and the pulse train come from two sources in series, one of them held at 0.
vstart start_src start_train pwl(0 0 {t0} 0 {t0+tedge} {vdd*single})
vstop stop_src stop_train pwl(0 0 {t0+tin} 0 {t0+tin+tedge} {vdd*single*stop_on})

* Pulse train, 10 ns apart, START high 4 ns: a 0.5 ns STOP at code 7, a STOP at -100 ps that
* falls while START is high, code 12 with START falling 1 ns before STOP, and a STOP that rises
* 490 ps early and falls 0.5 ns after START rises.
vstart_train start_train 0 pwl(0 0
+ {tr0} 0 {tr0+tedge} {vdd*(1-single)} {tr0+4n} {vdd*(1-single)} {tr0+4n+tedge} 0
+ {tr1} 0 {tr1+tedge} {vdd*(1-single)} {tr1+4n} {vdd*(1-single)} {tr1+4n+tedge} 0
+ {tr2} 0 {tr2+tedge} {vdd*(1-single)} {tr2+4n} {vdd*(1-single)} {tr2+4n+tedge} 0
+ {tr3} 0 {tr3+tedge} {vdd*(1-single)} {tr3+4n} {vdd*(1-single)} {tr3+4n+tedge} 0)
vstop_train stop_train 0 pwl(0 0
+ {tr0+7.5*step} 0 {tr0+7.5*step+tedge} {vdd*(1-single)}
+ {tr0+7.5*step+0.5n} {vdd*(1-single)} {tr0+7.5*step+0.5n+tedge} 0
+ {tr1-100p} 0 {tr1-100p+tedge} {vdd*(1-single)} {tr1+2n} {vdd*(1-single)} {tr1+2n+tedge} 0
+ {tr2+12.5*step} 0 {tr2+12.5*step+tedge} {vdd*(1-single)}
+ {tr2+5n} {vdd*(1-single)} {tr2+5n+tedge} 0
+ {tr3-490p} 0 {tr3-490p+tedge} {vdd*(1-single)} {tr3+0.5n} {vdd*(1-single)} {tr3+0.5n+tedge} 0)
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
let events = 23
let ev_kind = vector(23) * 0
let ev_input = vector(23) * 0
let ev_stop = vector(23) * 0 + 1
let ev_kind[0] = 6
let ev_stop[0] = 0
let i = 1
while i le 16
  let ev_kind[i] = 1
  let ev_input[i] = (i - 0.5) * step_now
  let i = i + 1
end
let ev_kind[17] = 2
let ev_input[17] = step_now
let ev_kind[18] = 2
let ev_input[18] = 8 * step_now
let ev_kind[19] = 2
let ev_input[19] = 15 * step_now
let ev_kind[20] = 3
let ev_kind[21] = 4
let ev_input[21] = -20e-12
let ev_kind[22] = 5
let ev_input[22] = 20 * step_now
let event = 0
let window = 5e-9
let latency = 0
let node = 0
let grant_level = 1.8 * vhalf
let flo = 0.5 * step_now
let fhi = 1.5 * step_now
let fphase = 0
let fruns = 0
let fdone = 0
let fnext = 0
let fwinner = 0

let bench = vector(3) * 0
let bench[0] = gain_now
let bench[1] = supply
let bench[2] = edge_now
print line bench > transfer.txt

* EVENTS FROM REST
* The first event, a missing STOP, has the latest output edge. It ends once OUT_STOP has
* risen, and its latency sizes the window of every later event.
while event lt events
  let tin_now = ev_input[event]
  let on_now = ev_stop[event]
  alterparam tin = $&tin_now
  alterparam stop_on = $&on_now
  alterparam single = 1
  reset
  if event = 0
    stop when v(out_stop) > $&grant_level
  end
  let tend = t0_now + window
  let tstep = tend / 50
  tran $&tstep $&tend
  delete all

  let ev = vector(66) * 0 - 1
  let ev[0] = ev_kind[event]
  let ev[1] = range_now
  let ev[2] = tin_now
  let ev[3] = on_now
  let ev[4] = t0_now
  let ev[5] = 16
  let ev[40] = 1
  let ev[58] = 1
  let ev[65] = time[length(time) - 1]
  let node = 0
  while node le 16
    unlet tm
    meas tran tm when v(xamp.xcore.start$&node)=vhalf rise=1
    let ev[6 + node] = tm
    if on_now gt 0.5
      unlet tm
      meas tran tm when v(xamp.xcore.stop$&node)=vhalf rise=1
      let ev[23 + node] = tm
    end
    unlet tm
    meas tran tm when v(xamp.tap$&node)=vhalf rise=1
    let ev[41 + node] = tm
    let node = node + 1
  end

  * rising crossings of each output, then the first of them
  let last = length(time) - 1
  let before = last - 1
  let high = v(out_start) gt vhalf
  let rises = high[1,$&last] * (1 - high[0,$&before])
  let ev[61] = mean(rises) * length(rises)
  let high = v(out_stop) gt vhalf
  let rises = high[1,$&last] * (1 - high[0,$&before])
  let ev[62] = mean(rises) * length(rises)
  if ev[61] gt 0.5
    unlet tm
    meas tran tm when v(out_start)=vhalf rise=1
    let ev[59] = tm
  end
  if ev[62] gt 0.5
    unlet tm
    meas tran tm when v(out_stop)=vhalf rise=1
    let ev[60] = tm
  end

  * grants held at the end of the event
  let ev[63] = 0
  let ev[64] = 0
  let node = 1
  while node le 16
    let ev[63] = ev[63] + (v(xamp.win_start$&node)[$&last] gt vhalf)
    let ev[64] = ev[64] + (v(xamp.win_stop$&node)[$&last] gt vhalf)
    let node = node + 1
  end
  print line ev >> transfer.txt

  if event = 0
    if ev[60] gt 0
      let latency = ev[60] - t0_now
    else
      if ev[57] gt 0
        let latency = ev[57] - t0_now
      else
        let latency = 8e-9
      end
    end
    let window = latency + 0.2e-9
  end
  let event = event + 1
end

* DECISION OFFSET OF MUTEX 1
* Both ends of the bracket are checked first and widened by a step if needed, then the
* bracket is halved to 0.02 ps. Each run ends once mutex 1 has granted either side.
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
  alterparam stop_on = 1
  alterparam single = 1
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
  print line flip >> transfer.txt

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

* PULSE TRAIN
delete all
alterparam tin = 0
alterparam stop_on = 1
alterparam single = 0
reset
let tend = train_at + 30e-9 + 9.4e-9
let tstep = tend / 50
tran $&tstep $&tend

let tr_input = vector(4)
let tr_input[0] = 7.5 * step_now
let tr_input[1] = -100e-12
let tr_input[2] = 12.5 * step_now
let tr_input[3] = -490e-12
let tr_stop_fall = vector(4)
let tr_stop_fall[0] = 7.5 * step_now + 0.5e-9
let tr_stop_fall[1] = 2e-9
let tr_stop_fall[2] = 5e-9
let tr_stop_fall[3] = 0.5e-9
let last = length(time) - 1
let before = last - 1
let pulse = 0
while pulse lt 4
  let t_at = train_at + pulse * 10e-9
  let w_low = t_at - 0.6e-9
  let w_high = t_at + 9.4e-9
  let train = vector(30) * 0 - 1
  let train[0] = pulse
  let train[1] = tr_input[pulse]
  let train[2] = t_at
  let train[3] = t_at + 4e-9
  let train[4] = t_at + tr_stop_fall[pulse]
  let node = 0
  while node le 16
    unlet tm
    meas tran tm when v(xamp.tap$&node)=vhalf rise=1 from=$&w_low to=$&w_high
    let train[5 + node] = tm
    let node = node + 1
  end
  let inside = (time ge w_low) and (time le w_high)
  let high = v(out_start) gt vhalf
  let rises = high[1,$&last] * (1 - high[0,$&before]) * inside[1,$&last]
  let train[24] = mean(rises) * length(rises)
  let high = v(out_stop) gt vhalf
  let rises = high[1,$&last] * (1 - high[0,$&before]) * inside[1,$&last]
  let train[25] = mean(rises) * length(rises)
  if train[24] gt 0.5
    unlet tm
    meas tran tm when v(out_start)=vhalf rise=1 from=$&w_low to=$&w_high
    let train[22] = tm
  end
  if train[25] gt 0.5
    unlet tm
    meas tran tm when v(out_stop)=vhalf rise=1 from=$&w_low to=$&w_high
    let train[23] = tm
  end

  * grants just before START falls, and the outputs 4 ns after it has fallen
  let held = t_at + 4e-9
  let train[26] = 0
  let train[27] = 0
  let node = 1
  while node le 16
    unlet tm
    meas tran tm find v(xamp.win_start$&node) at=$&held
    let train[26] = train[26] + (tm gt vhalf)
    unlet tm
    meas tran tm find v(xamp.win_stop$&node) at=$&held
    let train[27] = train[27] + (tm gt vhalf)
    let node = node + 1
  end
  let settled = t_at + 4e-9 + edge_now / 2 + 4e-9
  unlet tm
  meas tran tm find v(out_start) at=$&settled
  let train[28] = tm
  unlet tm
  meas tran tm find v(out_stop) at=$&settled
  let train[29] = tm
  print line train >> transfer.txt
  let pulse = pulse + 1
end
.endc

.end
