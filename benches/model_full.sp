time amplifier model comparison, whole-amplifier events from rest

.include header.spice
.include cells.spice
* The vernier core is the drawn one, from the sign-off netlist
.include ../spice/gain_line.spice
.include ../spice/selector.spice
.include ../spice/time_amplifier.spice

* The events of this run, written by the model bench: events, and for each event n its input
* event_input<n>, range event_range<n> and whether STOP comes, event_stop<n>
.include model_events.spice

* The transfer bench's setting from the tolerance study
.option method=trap reltol=1e-4 trtol=0.5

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

.control
set width=10000
set numdgt=12

* RECORDS
* ev: one event from rest (fields as staircase.tcl reads them). cost: time points and end time
* of every simulation run.

* Each run's print step is a fiftieth of its length, which is also ngspice's default largest
* step, so truncation error alone sets the time step.

setplot const
let grant_level = 1.8 * vhalf
let event = 1
let node = 0
let window = 6e-9
let tin_now = 0
let range_now = 0
let on_now = 0
let top_now = 0
let tend = 0
let tstep = 0
let last = 0
let before = 0
let high = 0
let range_volts = 0
let in_rise = 0
let in_top = 0

* EVENTS FROM REST
* RANGE and STOP change by altering their sources, which keeps the parsed circuit; alterparam
* would need a reset, which loads the whole amplifier again (about 13 s a run). Each event ends
* once OUT_STOP has risen, after every line edge and every tap of its code.
while event le events
  let tin_now = event_input$&event
  let range_now = event_range$&event
  let on_now = event_stop$&event
  let range_volts = range_now * supply
  alter @vrange[dc] = $&range_volts
  let in_rise = t0_now + tin_now
  let in_top = in_rise + edge_now
  let top_now = supply * on_now
  alter @vstop[pwl] = [ 0 0 $&in_rise 0 $&in_top $&top_now ]
  stop when v(out_stop) > $&grant_level
  let tend = t0_now + window
  let tstep = tend / 50
  * The last run's plot goes before each run: what outlives a run is in the const plot,
  * and plots kept to the end grew a run's heap and slowed its later time points.
  destroy all
  tran $&tstep $&tend
  delete all

  let ev = vector(100) * 0 - 1
  let ev[0] = 1 + 5 * (1 - on_now)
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

  * rising crossings of each output, and the outputs and grants held at the end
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
  print line ev >> model_full.txt
  let cost = vector(4) * 0
  let cost[0] = ev[0]
  let cost[1] = tin_now
  let cost[2] = length(time)
  let cost[3] = time[last]
  print line cost >> model_full.txt
  let event = event + 1
end
.endc

.end
