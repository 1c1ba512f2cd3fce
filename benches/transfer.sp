time amplifier transfer at one gain, events from rest and a pulse train

* The vernier core is the drawn one, from the sign-off netlist
.include ../spice/gain_line.spice
.include ../spice/selector.spice
.include ../spice/time_amplifier.spice

* Trapezoidal integration at trtol 0.5 keeps every transition within 0.05 ps and the output
* interval within 0.3 ps of a 0.25 ps forced-step reference, in 27% fewer points than gear.
.option method=trap reltol=1e-4 trtol=0.5

* EVENT PARAMETERS
* Inputs are 0 to 100 % ramps of 40 ps (32 ps from 10 to 90 %). tin is STOP rise minus START rise.
.param step={30p/gain}
.param range_level={gain == 4 ? 1 : 0}
.param tedge=40p
.param t0=100p
.param tin=0 stop_on=1 single=1

* STOP HOLD
* The port rule: STOP stays high this long after the later of the two rising edges. The pulse
* train takes it from here, and nothing else in the deck repeats its value.
.param thold=1.5n

* START HIGH TIME
* The port rule: START stays high at least this long, so that ARM holds the selects until
* OUT_STOP has risen at code 16 (latency about 4.7 ns at ss_cold and 4.9 ns at ss, 1.08 V and
* 85 C). Every START of the pulse train is high for exactly this time.
.param thigh=6n

* PULSE TRAIN
* Both inputs are low for exactly lowtime between events, from the later falling edge of one
* event to the earlier rising edge of the next (all edges alike, so ramp starts and 50 % points
* give the same times). Event 0 is the near tie (input tie_in, found in this run) with STOP
* falling at the hold limit; it starts at t0 from rest, as the events from rest do. Event 1 has
* STOP 100 ps early, falling 2 ns after START rises while START is high. Event 2 reads code 12
* (input c12_in, an input of an event from rest) with START falling 1 ns before STOP. Event 3
* has STOP 490 ps early, falling at the hold limit after START rises. In single events the train
* lies 1 us later, so that its corners set no time points.
.param lowtime=4n
.param tie_in=0 c12_in=0
.param a0={t0 + single*1u}
.param a1={a0 + max(thigh, max(tie_in, 0) + thold) + lowtime + 100p}
.param a2={a1 + max(thigh, max(2n, thold)) + lowtime}
.param a3={a2 + thigh + 1n + lowtime + 490p}

.csparam vhalf={vdd/2}
.csparam supply={vdd}
.csparam gain_now={gain}
.csparam step_now={30p/gain}
.csparam range_now={gain == 4 ? 1 : 0}
.csparam edge_now={tedge}
.csparam t0_now={t0}
.csparam hold_now={thold}
.csparam low_now={lowtime}
.csparam high_now={thigh}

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
* A single event and the pulse train come from two sources in series, one of them held at 0.
vstart start_src start_train pwl(0 0 {t0} 0 {t0+tedge} {vdd*single})
vstop stop_src stop_train pwl(0 0 {t0+tin} 0 {t0+tin+tedge} {vdd*single*stop_on})

vstart_train start_train vss pwl(0 0
+ {a0} 0 {a0+tedge} {vdd*(1-single)} {a0+thigh} {vdd*(1-single)} {a0+thigh+tedge} 0
+ {a1} 0 {a1+tedge} {vdd*(1-single)} {a1+thigh} {vdd*(1-single)} {a1+thigh+tedge} 0
+ {a2} 0 {a2+tedge} {vdd*(1-single)} {a2+thigh} {vdd*(1-single)} {a2+thigh+tedge} 0
+ {a3} 0 {a3+tedge} {vdd*(1-single)} {a3+thigh} {vdd*(1-single)} {a3+thigh+tedge} 0)
vstop_train stop_train vss pwl(0 0
+ {a0+tie_in} 0 {a0+tie_in+tedge} {vdd*(1-single)}
+ {a0+max(tie_in, 0)+thold} {vdd*(1-single)} {a0+max(tie_in, 0)+thold+tedge} 0
+ {a1-100p} 0 {a1-100p+tedge} {vdd*(1-single)}
+ {a1+max(2n, thold)} {vdd*(1-single)} {a1+max(2n, thold)+tedge} 0
+ {a2+c12_in} 0 {a2+c12_in+tedge} {vdd*(1-single)}
+ {a2+thigh+1n} {vdd*(1-single)} {a2+thigh+1n+tedge} 0
+ {a3-490p} 0 {a3-490p+tedge} {vdd*(1-single)} {a3+thold} {vdd*(1-single)} {a3+thold+tedge} 0)
rstart start_src start 500
rstop stop_src stop 500

* AMPLIFIER
xamp start stop range out_start out_stop vdd vss time_amplifier
cout_start out_start 0 30f
cout_stop out_stop 0 30f

* REST GUESS
* Every event's operating point starts from the rest levels of the named nodes, which takes
* about 2 s where gmin stepping from zero took about 10 s.
.include ../spice/rest_amplifier.spice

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

* The sources are referred to VSS, so their own voltages are taken against it
.save v(start_src) v(stop_src) v(vss)

.control
set width=10000
set numdgt=12

* Each run's print step is a fiftieth of its length, which is also ngspice's default largest
* step, so truncation error alone sets the time step.

* RECORDS
* bench: gain, supply, edge. ev: one event from rest (fields as staircase.tcl reads them).
* flip: one run of the offset search of mutex 1. target: the mutex whose transition an event
* was placed on, and its input. train: one pulse-train event. cost: the time points and end
* time of every simulation run, kept or not.

* RUN STATE
* Vectors made in the const plot outlive each run's own plot.
setplot const
let events = 24
let ev_kind = vector(24) * 0
let ev_input = vector(24) * 0
let ev_stop = vector(24) * 0 + 1
let ev_stage = vector(24) * 0
let ev_kind[0] = 6
let ev_stop[0] = 0
let ev_kind[1] = 3
let ev_kind[2] = 4
let ev_input[2] = -20e-12
* Twice the range lies beyond the last transition at every corner, and this event places the
* transitions
let ev_kind[3] = 5
let ev_input[3] = 32 * step_now
* The code centres and the transition events get their inputs once the event at twice the
* range and the offset search have run
let i = 4
while i le 20
  let ev_kind[i] = 1
  let i = i + 1
end
let ev_kind[21] = 2
let ev_stage[21] = 1
let ev_kind[22] = 2
let ev_stage[22] = 8
let ev_kind[23] = 2
let ev_stage[23] = 15
let pass_end = 4
let pass = 0
let event = 0
let attempt = 0
let window = 5e-9
let latency = 0
let node = 0
let grant_level = 1.8 * vhalf
let est = vector(17) * 0
let half = 0
let offset = 0
let tie_limit = 0.025e-12
let flo = 0
let fhi = 0
let fdlo = 0
let fdhi = 0
let fphase = 0
let fruns = 0
let fdone = 0
let fnext = 0
let fwinner = 0
let g_start = 0
let g_stop = 0
let t_last = 0
let t_tail = 0
let c12_input = 0
let tie_input = 0
* scalars of the loops below, made here so that every run's plot shares them
let tin_now = 0
let on_now = 0
let kind_now = 0
let tend = 0
let tstep = 0
let need = 0
let missing = 0
let last = 0
let before = 0
let out_a = 0
let out_b = 0
let interval = 0
let code_now = 0
let best = 0
let want = 0
let distance = 0
let keep = 0
let stage_now = 0
let miss = 0
let fdiff = 0
let kk = 0
let pulse = 0
let count = 0
let p_end = 0
let a_next = 0
let first_rise = 0
let last_fall = 0
let next_rise = 0
let w_low = 0
let w_high = 0
let held = 0
let settled = 0
let reset_at = 0
let r_node = 0
let at_next = 0
let tmax = 0
let fneed = 0
let tr_input = vector(4) * 0
* STOP moves by altering its source, which keeps the parsed circuit; alterparam would need a
* reset, which loads the whole amplifier again (about 13 s a run). Only the pulse train, whose
* sources are set by parameters, is loaded again.
let in_rise = 0
let in_top = 0
let top_now = 0
* arrival difference at every mutex in each code-centre event: index 17 * code + mutex
let centre_lead = vector(289) * 0
let centre_has = vector(289) * 0
let x_low = 0
let x_high = 0
let d_low = 0
let d_high = 0
let idx = 0
let retries = 4
let best_miss = 1
let best_input = 0
let best_ev = vector(100) * 0

let bench = vector(3) * 0
let bench[0] = gain_now
let bench[1] = supply
let bench[2] = edge_now
print line bench > transfer.txt

* EVENTS FROM REST
* Pass 0: the missing STOP, 0 ps, -20 ps and twice the range. Pass 1: the centres of the
* corner's own codes 0 to 16, placed from the arrival differences of the event at twice the
* range and the offset search of mutex 1 that runs between the passes. Each code centre
* brackets the transitions on both sides of it. Pass 2: the events at the corner's own
* transitions 1, 8 and 15, each placed where the arrival difference at its mutex, taken
* between the two code centres that bracket it, equals the decision offset.
* The first event, a missing STOP, has the latest output edge, and its latency bounds every
* later event. Each event ends once the last edge that its figures need has passed; an edge
* that never comes leaves the event at that bound, and the edge is written as -1. A transition
* event then runs 1 ns more, so that a select that drops or a late decision shows in the
* grants, rises and levels read at its end.
while pass lt 3
  while event lt pass_end
    let tin_now = ev_input[event]
    let on_now = ev_stop[event]
    let kind_now = ev_kind[event]
    let in_rise = t0_now + tin_now
    let in_top = in_rise + edge_now
    let top_now = supply * on_now
    alter @vstop[pwl] = [ 0 0 $&in_rise 0 $&in_top $&top_now ]
    delete all
    stop when v(out_stop) > $&grant_level
    let tend = t0_now + window
    let tstep = tend / 50
    * A transition event may run 1 ns past the latest edge. Its largest step stays that of the
    * other events, so that the pulse train's near tie follows the same time points.
    if kind_now = 2
      let tend = tend + 1e-9
    end
    * The last run's plot goes before each run: what outlives a run is in the const plot,
    * and plots kept to the end grew a run's heap and slowed its later time points.
    destroy all
    tran $&tstep $&tend

    * Resume until both outputs, stage 16 of each running line and the tap after the code
    * that the output reads have passed (every tap for the missing STOP and for the event at
    * 0 ps, whose unselected taps are the level references).
    let need = 1
    while need gt 0.5
      let last = length(time) - 1
      let tap_at = vector(17) * 0 - 1
      let node = 0
      while node le 16
        let high = vecmax(v(xamp.tap$&node))
        if high gt vhalf
          let tm = -1
          meas tran tm when v(xamp.tap$&node)=vhalf rise=1
          let tap_at[node] = tm
        end
        let node = node + 1
      end
      let missing = -1
      if on_now gt 0.5
        let high = vecmax(v(xamp.xcore.stop16))
        if high le vhalf
          let missing = 23
        end
      end
      let high = vecmax(v(xamp.xcore.start16))
      if high le vhalf
        let missing = 22
      end
      let high = vecmax(v(out_stop))
      if high le vhalf
        let missing = 21
      end
      let high = vecmax(v(out_start))
      if high le vhalf
        let missing = 20
      end
      if tap_at[0] lt 0
        let missing = 0
      end
      if missing lt 0
        let tm = -1
        meas tran tm when v(out_start)=vhalf rise=1
        let out_a = tm
        let tm = -1
        meas tran tm when v(out_stop)=vhalf rise=1
        let out_b = tm
        let interval = out_b - out_a
        let code_now = 0
        let best = 1
        let node = 0
        while node le 16
          if tap_at[node] ge 0
            let distance = abs(interval - tap_at[node] + tap_at[0])
            if distance lt best
              let best = distance
              let code_now = node
            end
          end
          let node = node + 1
        end
        let want = code_now + 1
        if want gt 16
          let want = 16
        end
        if kind_now = 6
          let want = 16
        end
        if kind_now = 3
          let want = 16
        end
        if tap_at[want] lt 0
          let missing = want
        end
      end
      let need = 0
      if missing ge 0
        if time[last] lt tend - 1e-13
          let need = 1
          delete all
          if missing = 20
            stop when v(out_start) > $&grant_level
          end
          if missing = 21
            stop when v(out_stop) > $&grant_level
          end
          if missing = 22
            stop when v(xamp.xcore.start16) > $&grant_level
          end
          if missing = 23
            stop when v(xamp.xcore.stop16) > $&grant_level
          end
          if missing le 16
            stop when v(xamp.tap$&missing) > $&grant_level
          end
          resume
        end
      end
    end
    delete all
    if kind_now = 2
      let last = length(time) - 1
      if time[last] lt tend - 1e-13
        let t_last = tap_at[want]
        let tm = -1
        meas tran tm when v(out_start)=vhalf rise=1
        if tm gt t_last
          let t_last = tm
        end
        let tm = -1
        meas tran tm when v(out_stop)=vhalf rise=1
        if tm gt t_last
          let t_last = tm
        end
        let tm = -1
        meas tran tm when v(xamp.xcore.start16)=vhalf rise=1
        if tm gt t_last
          let t_last = tm
        end
        let tm = -1
        meas tran tm when v(xamp.xcore.stop16)=vhalf rise=1
        if tm gt t_last
          let t_last = tm
        end
        let t_tail = t_last + 1e-9
        stop when time > $&t_tail
        resume
        delete all
      end
    end

    let ev = vector(100) * 0 - 1
    let ev[0] = kind_now
    let ev[1] = range_now
    let ev[2] = tin_now
    let ev[3] = on_now
    let ev[4] = t0_now
    let ev[5] = 16
    let ev[40] = 1
    let ev[58] = 1
    let last = length(time) - 1
    let ev[65] = time[last]
    let node = 0
    while node le 16
      let tm = -1
      meas tran tm when v(xamp.xcore.start$&node)=vhalf rise=1
      let ev[6 + node] = tm
      if on_now gt 0.5
        let tm = -1
        meas tran tm when v(xamp.xcore.stop$&node)=vhalf rise=1
        let ev[23 + node] = tm
      end
      let high = vecmax(v(xamp.tap$&node))
      if high gt vhalf
        let tm = -1
        meas tran tm when v(xamp.tap$&node)=vhalf rise=1
        let ev[41 + node] = tm
      end
      let node = node + 1
    end

    * rising crossings of each output, then the first of them
    let before = last - 1
    let high = v(out_start) gt vhalf
    let rises = high[1,$&last] * (1 - high[0,$&before])
    let ev[61] = mean(rises) * length(rises)
    let high = v(out_stop) gt vhalf
    let rises = high[1,$&last] * (1 - high[0,$&before])
    let ev[62] = mean(rises) * length(rises)
    if ev[61] gt 0.5
      let tm = -1
      meas tran tm when v(out_start)=vhalf rise=1
      let ev[59] = tm
    end
    if ev[62] gt 0.5
      let tm = -1
      meas tran tm when v(out_stop)=vhalf rise=1
      let ev[60] = tm
    end

    * outputs and grants held at the end of the event
    let ev[63] = 0
    let ev[64] = 0
    let ev[66] = v(out_start)[$&last]
    let ev[67] = v(out_stop)[$&last]
    let node = 1
    while node le 16
      let ev[67 + node] = v(xamp.win_start$&node)[$&last]
      let ev[83 + node] = v(xamp.win_stop$&node)[$&last]
      let ev[63] = ev[63] + (ev[67 + node] gt vhalf)
      let ev[64] = ev[64] + (ev[83 + node] gt vhalf)
      let node = node + 1
    end

    let cost = vector(4) * 0
    let cost[0] = kind_now
    let cost[1] = tin_now
    let cost[2] = length(time)
    let cost[3] = time[last]
    print line cost >> transfer.txt

    * A transition event whose own arrival difference at its mutex misses the decision
    * offset by more than tie_limit is run again at the input corrected by that miss, at most
    * four times. The attempt nearest its tie is kept: the arrival difference moves with the
    * time points by several hundredths of a picosecond from one input to the next (0.077 ps
    * left after two corrections at ss_cold), so a later attempt is not always the nearer.
    let keep = 1
    if kind_now = 2
      let stage_now = ev_stage[event]
      if ev[6 + stage_now] gt 0
        if ev[23 + stage_now] gt 0
          let miss = ev[23 + stage_now] - ev[6 + stage_now] - offset
          if abs(miss) lt best_miss
            let best_miss = abs(miss)
            let best_input = tin_now
            let best_ev = ev
          end
          if best_miss gt tie_limit
            if attempt lt retries
              let keep = 0
              let attempt = attempt + 1
              let ev_input[event] = tin_now - miss
            end
          end
          if keep gt 0.5
            let tin_now = best_input
            let ev_input[event] = best_input
            let ev = best_ev
          end
        end
      end
    end
    * the arrival differences of a code centre, for the transition events of pass 2
    if keep gt 0.5
      if kind_now = 1
        let node = 1
        while node le 16
          let idx = 17 * (event - 4) + node
          if ev[6 + node] gt 0
            if ev[23 + node] gt 0
              let centre_lead[idx] = ev[23 + node] - ev[6 + node]
              let centre_has[idx] = 1
            end
          end
          let node = node + 1
        end
      end
    end

    if keep gt 0.5
      print line ev >> transfer.txt
      if kind_now = 2
        let target = vector(2) * 0
        let target[0] = ev_stage[event]
        let target[1] = tin_now
        print line target >> transfer.txt
      end
      if kind_now = 5
        let node = 1
        while node le 16
          let est[node] = tin_now - ev[23 + node] + ev[6 + node]
          let node = node + 1
        end
      end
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
      let attempt = 0
      let best_miss = 1
      let event = event + 1
    end
  end

  if pass = 0
    * DECISION OFFSET OF MUTEX 1
    * The bracket starts a quarter step either side of transition 1 as the event at twice the
    * range places it. Both ends are checked first and widened by half a step if needed (a
    * widened upper end keeps its old place as the lower end), then the bracket is halved to
    * 0.02 ps. Each run ends once mutex 1 has granted either side. Both grants high is written
    * as winner 2 and ends the search.
    let flo = est[1] - 0.25 * step_now
    let fhi = est[1] + 0.25 * step_now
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
      let in_rise = t0_now + fnext
      let in_top = in_rise + edge_now
      alter @vstop[pwl] = [ 0 0 $&in_rise 0 $&in_top $&supply ]
      delete all
      stop when v(xamp.win_start1) > $&grant_level
      stop when v(xamp.win_stop1) > $&grant_level
      let tend = t0_now + latency
      let tstep = tend / 50
      destroy all
      tran $&tstep $&tend
      * both arrivals at mutex 1 are read too, should the grant come first
      let fneed = 1
      while fneed gt 0.5
        let fneed = 0
        let last = length(time) - 1
        if time[last] lt tend - 1e-13
          let high = vecmax(v(xamp.xcore.start1))
          if high le vhalf
            let fneed = 1
            delete all
            stop when v(xamp.xcore.start1) > $&grant_level
            resume
          else
            let high = vecmax(v(xamp.xcore.stop1))
            if high le vhalf
              let fneed = 1
              delete all
              stop when v(xamp.xcore.stop1) > $&grant_level
              resume
            end
          end
        end
      end
      delete all

      let flip = vector(7) * 0 - 1
      let flip[0] = range_now
      let flip[1] = fnext
      let flip[2] = t0_now
      let tm = -1
      meas tran tm when v(xamp.xcore.start1)=vhalf rise=1
      let flip[3] = tm
      let tm = -1
      meas tran tm when v(xamp.xcore.stop1)=vhalf rise=1
      let flip[4] = tm
      let last = length(time) - 1
      let flip[6] = time[last]
      let g_start = v(xamp.win_start1)[$&last] gt vhalf
      let g_stop = v(xamp.win_stop1)[$&last] gt vhalf
      let fwinner = -1
      if g_start + g_stop = 2
        let fwinner = 2
      else
        if g_start = 1
          let fwinner = 1
        end
        if g_stop = 1
          let fwinner = 0
        end
      end
      let flip[5] = fwinner
      print line flip >> transfer.txt
      let cost = vector(4) * 0
      let cost[0] = 8
      let cost[1] = fnext
      let cost[2] = length(time)
      let cost[3] = time[last]
      print line cost >> transfer.txt
      let fdiff = flip[4] - flip[3]

      if fphase = 0
        if fwinner = 0
          let fphase = 1
          let fdlo = fdiff
        else
          if fwinner = 1
            let flo = flo - 0.5 * step_now
          else
            let fdone = 1
          end
        end
      else
        if fphase = 1
          if fwinner = 1
            let fphase = 2
            let fdhi = fdiff
          else
            if fwinner = 0
              let flo = fhi
              let fdlo = fdiff
              let fhi = fhi + 0.5 * step_now
            else
              let fdone = 1
            end
          end
        else
          if fwinner = 1
            let fhi = fnext
            let fdhi = fdiff
          else
            if fwinner = 0
              let flo = fnext
              let fdlo = fdiff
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
    let offset = (fdlo + fdhi) / 2

    * The middle of each code between the places of its transitions, and half a mean code
    * width below transition 1 and above transition 16
    let half = (est[16] - est[1]) / 30
    let ev_input[4] = est[1] + offset - half
    let kk = 1
    while kk lt 16
      let ev_input[4 + kk] = (est[kk] + est[kk + 1]) / 2 + offset
      let kk = kk + 1
    end
    let ev_input[20] = est[16] + offset + half
    let pass_end = 21
  end
  if pass = 1
    * Each transition event lies where the arrival difference at its mutex, interpolated
    * between the code centres below and above the transition, equals the decision offset.
    * Without both arrivals in both centres it falls back on the event at twice the range.
    let kk = 21
    while kk le 23
      let stage_now = ev_stage[kk]
      let ev_input[kk] = est[stage_now] + offset
      if centre_has[17 * (stage_now - 1) + stage_now] gt 0.5
        if centre_has[17 * stage_now + stage_now] gt 0.5
          let x_low = ev_input[3 + stage_now]
          let x_high = ev_input[4 + stage_now]
          let d_low = centre_lead[17 * (stage_now - 1) + stage_now]
          let d_high = centre_lead[17 * stage_now + stage_now]
          if d_high - d_low gt 0
            let ev_input[kk] = x_low + (offset - d_low) * (x_high - x_low) / (d_high - d_low)
          end
        end
      end
      let kk = kk + 1
    end
    let pass_end = 24
  end
  let pass = pass + 1
end

* PULSE TRAIN
* Event 0 is the near tie at mutex 1: the input of the event at transition 1 from rest, so
* that the same input from rest and with STOP at the hold limit must give the same output.
* Both edges reach mutex 1 before STOP falls, and until then the train's sources set the same
* time points as the event from rest, so the tie is nearly the same. The train alone runs on
* a freshly loaded circuit, and its tie lay within 0.0005 ps of the event's at ss_cold. A
* STOP request at any mutex is high for the hold limit alone, since both of its edges run
* down the same line.
* Event 2 takes the input of the centre of the corner's own code 12.
let tie_input = ev_input[21]
let c12_input = ev_input[16]
let tr_input[0] = tie_input
let tr_input[1] = -100e-12
let tr_input[2] = c12_input
let tr_input[3] = -490e-12
alterparam tin = 0
alterparam stop_on = 1
alterparam single = 0
alterparam tie_in = $&tie_input
alterparam c12_in = $&c12_input
reset
delete all
* The run lasts until 4 ns after the last START falls, as the sources schedule it
let p_end = tie_input + hold_now
if p_end lt high_now
  let p_end = high_now
end
let a_next = t0_now + p_end + low_now + 100e-12
let p_end = high_now
if hold_now gt p_end
  let p_end = hold_now
end
let a_next = a_next + p_end + low_now
let a_next = a_next + high_now + 1e-9 + low_now + 490e-12
let p_end = high_now
if hold_now gt p_end
  let p_end = hold_now
end
let tend = a_next + p_end + edge_now / 2 + low_now + 0.1e-9
let tstep = tend / 50
* The largest step of the events from rest, so that the near tie takes the time points of the
* event at transition 1 until STOP falls
let tmax = (t0_now + window) / 50
destroy all
tran $&tstep $&tend 0 $&tmax

let last = length(time) - 1
let before = last - 1
let cost = vector(4) * 0
let cost[0] = 9
let cost[1] = 0
let cost[2] = length(time)
let cost[3] = time[last]
print line cost >> transfer.txt

* 50 % crossings of the sources: the k-th pulse of each input is its k-th rise and fall
let start_in = v(start_src) - v(vss)
let stop_in = v(stop_src) - v(vss)
let s_rise = vector(4) * 0 - 1
let s_fall = vector(4) * 0 - 1
let p_rise = vector(4) * 0 - 1
let p_fall = vector(4) * 0 - 1
let pulse = 0
while pulse lt 4
  let count = pulse + 1
  let tm = -1
  meas tran tm when start_in=vhalf rise=$&count
  let s_rise[pulse] = tm
  let tm = -1
  meas tran tm when start_in=vhalf fall=$&count
  let s_fall[pulse] = tm
  let tm = -1
  meas tran tm when stop_in=vhalf rise=$&count
  let p_rise[pulse] = tm
  let tm = -1
  meas tran tm when stop_in=vhalf fall=$&count
  let p_fall[pulse] = tm
  let pulse = pulse + 1
end

let pulse = 0
while pulse lt 4
  let first_rise = s_rise[pulse]
  if p_rise[pulse] lt first_rise
    let first_rise = p_rise[pulse]
  end
  let last_fall = s_fall[pulse]
  if p_fall[pulse] gt last_fall
    let last_fall = p_fall[pulse]
  end
  * the next event's earlier rising edge; after the last event, where it would come
  if pulse lt 3
    let next_rise = s_rise[pulse + 1]
    if p_rise[pulse + 1] lt next_rise
      let next_rise = p_rise[pulse + 1]
    end
  else
    let next_rise = last_fall + low_now
  end
  let w_low = first_rise - 0.05e-9
  let w_high = next_rise
  let train = vector(37) * 0 - 1
  let train[0] = pulse
  let train[1] = tr_input[pulse]
  let train[2] = s_rise[pulse]
  let train[3] = p_rise[pulse]
  let train[4] = s_fall[pulse]
  let train[5] = p_fall[pulse]
  let train[6] = next_rise
  let train[7] = hold_now
  let node = 0
  while node le 16
    let tm = -1
    meas tran tm when v(xamp.tap$&node)=vhalf rise=1 from=$&w_low to=$&w_high
    let train[8 + node] = tm
    let node = node + 1
  end
  let inside = (time ge w_low) and (time le w_high)
  let high = v(out_start) gt vhalf
  let rises = high[1,$&last] * (1 - high[0,$&before]) * inside[1,$&last]
  let train[27] = mean(rises) * length(rises)
  let high = v(out_stop) gt vhalf
  let rises = high[1,$&last] * (1 - high[0,$&before]) * inside[1,$&last]
  let train[28] = mean(rises) * length(rises)
  if train[27] gt 0.5
    let tm = -1
    meas tran tm when v(out_start)=vhalf rise=1 from=$&w_low to=$&w_high
    let train[25] = tm
  end
  if train[28] gt 0.5
    let tm = -1
    meas tran tm when v(out_stop)=vhalf rise=1 from=$&w_low to=$&w_high
    let train[26] = tm
  end

  * grants as START starts to fall, and the outputs 4 ns after it has fallen
  let held = s_fall[pulse] - edge_now / 2
  let train[29] = 0
  let train[30] = 0
  let node = 1
  while node le 16
    let tm = -1
    meas tran tm find v(xamp.win_start$&node) at=$&held
    let train[29] = train[29] + (tm gt vhalf)
    let tm = -1
    meas tran tm find v(xamp.win_stop$&node) at=$&held
    let train[30] = train[30] + (tm gt vhalf)
    let node = node + 1
  end
  let settled = s_fall[pulse] + 4e-9
  let tm = -1
  meas tran tm find v(out_start) at=$&settled
  let train[31] = tm
  let tm = -1
  meas tran tm find v(out_stop) at=$&settled
  let train[32] = tm

  * the near tie: both arrivals at its mutex
  let train[33] = 0
  if pulse = 0
    let train[33] = 1
    let tm = -1
    meas tran tm when v(xamp.xcore.start1)=vhalf rise=1 from=$&w_low to=$&w_high
    let train[34] = tm
    let tm = -1
    meas tran tm when v(xamp.xcore.stop1)=vhalf rise=1 from=$&w_low to=$&w_high
    let train[35] = tm
  end

  * Reset: the last fall of tap 0, tap 16 and stage 16 of both lines before the next event
  * rises; a node that never falls, or is high again when the next event rises, fails it.
  let reset_at = 0
  let r_node = 0
  while r_node lt 4
    let tm = -1
    let at_next = -1
    if r_node = 0
      meas tran tm when v(xamp.tap0)=vhalf fall=last from=$&w_low to=$&w_high
      meas tran at_next find v(xamp.tap0) at=$&w_high
    end
    if r_node = 1
      meas tran tm when v(xamp.tap16)=vhalf fall=last from=$&w_low to=$&w_high
      meas tran at_next find v(xamp.tap16) at=$&w_high
    end
    if r_node = 2
      meas tran tm when v(xamp.xcore.start16)=vhalf fall=last from=$&w_low to=$&w_high
      meas tran at_next find v(xamp.xcore.start16) at=$&w_high
    end
    if r_node = 3
      meas tran tm when v(xamp.xcore.stop16)=vhalf fall=last from=$&w_low to=$&w_high
      meas tran at_next find v(xamp.xcore.stop16) at=$&w_high
    end
    if tm lt 0
      let reset_at = -1
      let r_node = 4
    else
      if at_next gt vhalf
        let tm = w_high
      end
      if tm gt reset_at
        let reset_at = tm
      end
      let r_node = r_node + 1
    end
  end
  let train[36] = reset_at
  print line train >> transfer.txt
  let pulse = pulse + 1
end
.endc

.end
