time amplifier: decision time of mutex 16 near its tie, and the decision time that the fixed delay allows

* The vernier core is the drawn one, from the sign-off netlist
.include ../spice/gain_line.spice
.include ../spice/selector.spice
.include ../spice/time_amplifier.spice

* As the transfer bench, whose transition events this bench explains
.option method=trap reltol=1e-4 trtol=0.5

* EVENT PARAMETERS
* Inputs are 0 to 100 % ramps of 40 ps, tin is STOP rise minus START rise. START and STOP stay
* high, as in the events from rest of the transfer bench, so no decision is cut short.
.param tedge=40p
.param t0=100p
.param tin=0
.csparam vhalf={vdd/2}
.csparam supply={vdd}
.csparam t0_now={t0}
.csparam edge_now={tedge}

* SUPPLY
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 2
cpins vdd vss 20p
rground vss 0 2

* RANGE, START AND STOP, referred to the amplifier's VSS as in the transfer bench
vrange range_src vss 0
rrange range_src range 500
vstart start_src vss pwl(0 0 {t0} 0 {t0+tedge} {vdd})
vstop stop_src vss pwl(0 0 {t0+tin} 0 {t0+tin+tedge} {vdd})
rstart start_src start 500
rstop stop_src stop 500

* AMPLIFIER
xamp start stop range out_start out_stop vdd vss time_amplifier
cout_start out_start 0 30f
cout_stop out_stop 0 30f

* REST GUESS
.include ../spice/rest_amplifier.spice

.save v(out_start) v(out_stop) v(start_src) v(stop_src) v(vss)
.save v(xamp.xcore.start16) v(xamp.xcore.stop16) v(xamp.win_start16) v(xamp.win_stop16)
.save v(xamp.xsel.xbranch15.sel) v(xamp.xsel.xbranch16.sel) v(xamp.tap15) v(xamp.tap16)

.control
set width=10000
set numdgt=12

* METHOD
* At each range, fourteen events that end at the first grant of mutex 16 find its tie by
* bisection, from 8 to 32 nominal steps of input (0.008 ps at the end at ss_cold, range 0).
* Then six whole events lie 1, 0.3 and 0.1 ps from the tie on either side. In each, the
* decision time is the grant's rise less the later request's (both at half the supply), the
* select time is the select's rise less the grant's, and the allowed decision time is the
* rise of the tap that the select passes less the select time, 20 ps of margin for the branch
* to pass a settled tap, and the later request. The decision time grows by tau for each
* factor of e nearer the tie, so the nearest tie that decides in time is
* d * exp(-(allowed - decision) / tau), taken from the events 1 ps away with tau from the
* events 1 and 0.1 ps away on the same side.
setplot const
set rlabels = ( r0 r1 )
set slabels = ( stop start )
let ri = 1
let si = 1
let grant_level = 1.8 * vhalf
let r = 0
let tin_now = 0
let lo = 0
let hi = 0
let k = 0
let tend = 0
let tstep = 0
let in_rise = 0
let in_top = 0
let last = 0
let won = 0
let g_start = 0
let g_stop = 0
let side = 0
let di = 0
let dist = vector(3)
let dist[0] = 1e-12
let dist[1] = 0.3e-12
let dist[2] = 0.1e-12
let dec = vector(6) * 0
let allowed = vector(6) * 0
let chosen = vector(6) * 0
let tie = 0
let tm = 0
let req = 0
let grant = 0
let sel = 0
let tap = 0
let level = 0
while r lt 2
  let level = r * supply
  alter vrange = $&level
  let step = 3.75e-12 * (1 + r)
  let lo = 8 * step
  let hi = 32 * step
  * BISECTION
  let k = 0
  while k lt 14
    let tin_now = (lo + hi) / 2
    let in_rise = t0_now + tin_now
    let in_top = in_rise + edge_now
    alter @vstop[pwl] = [ 0 0 $&in_rise 0 $&in_top $&supply ]
    delete all
    destroy all
    stop when v(xamp.win_start16) > $&grant_level
    stop when v(xamp.win_stop16) > $&grant_level
    let tend = t0_now + 6e-9
    let tstep = tend / 50
    tran $&tstep $&tend
    let last = length(time) - 1
    * A run in which neither grant rose, or both, has no side, so the search stops
    let g_start = v(xamp.win_start16)[last] gt vhalf
    let g_stop = v(xamp.win_stop16)[last] gt vhalf
    if g_start + g_stop ne 1
      echo "decision: mutex 16 granted $&g_start START and $&g_stop STOP at an input of $&tin_now s"
      quit 1
    end
    if g_start gt 0
      let hi = tin_now
    else
      let lo = tin_now
    end
    let k = k + 1
  end
  let tie = (lo + hi) / 2
  * EVENTS NEAR THE TIE, STOP side (side 0) and START side (side 1)
  let side = 0
  while side lt 2
    let di = 0
    while di lt 3
      let tin_now = tie + (2 * side - 1) * dist[di]
      let in_rise = t0_now + tin_now
      let in_top = in_rise + edge_now
      alter @vstop[pwl] = [ 0 0 $&in_rise 0 $&in_top $&supply ]
      delete all
      destroy all
      let tend = t0_now + 7e-9
      let tstep = tend / 50
      tran $&tstep $&tend
      let tm = -1
      meas tran tm when v(xamp.xcore.start16)=vhalf rise=1
      let req = tm
      let tm = -1
      meas tran tm when v(xamp.xcore.stop16)=vhalf rise=1
      if tm gt req
        let req = tm
      end
      let last = length(time) - 1
      let won = v(xamp.win_start16)[last] - v(xamp.win_stop16)[last]
      let grant = -1
      let sel = -1
      let tap = -1
      let tm = -1
      if won gt 0
        meas tran tm when v(xamp.win_start16)=vhalf rise=1
        let grant = tm
        let tm = -1
        meas tran tm when v(xamp.xsel.xbranch16.sel)=vhalf rise=1
        let sel = tm
        let tm = -1
        meas tran tm when v(xamp.tap16)=vhalf rise=1
        let tap = tm
      else
        meas tran tm when v(xamp.win_stop16)=vhalf rise=1
        let grant = tm
        let tm = -1
        meas tran tm when v(xamp.xsel.xbranch15.sel)=vhalf rise=1
        let sel = tm
        let tm = -1
        meas tran tm when v(xamp.tap15)=vhalf rise=1
        let tap = tm
      end
      if req le 0 or grant le 0 or sel le 0 or tap le 0
        echo "decision: an edge of the event at $&tin_now s was not found"
        quit 1
      end
      let slot = 3 * side + di
      let chosen[slot] = (won gt 0)
      let dec[slot] = grant - req
      let allowed[slot] = tap - (sel - grant) - 20e-12 - req
      let di = di + 1
    end
    let side = side + 1
  end
  * FIGURES OF THE RANGE
  let ri = r + 1
  let value = tie * 1e12
  echo "tie_$rlabels[$&ri]_ps = $&value"
  let side = 0
  while side lt 2
    let slot = 3 * side
    let si = side + 1
    let expect = side
    if chosen[slot] ne expect or chosen[slot + 1] ne expect or chosen[slot + 2] ne expect
      echo "decision: an event on side $&side of the tie at range $&r was granted to the other side"
      quit 1
    end
    let tau = (dec[slot + 2] - dec[slot]) / ln(10)
    if tau le 0
      echo "decision: the decision time does not grow towards the tie at range $&r"
      quit 1
    end
    let covered = 1e-12 * exp(-(allowed[slot] - dec[slot]) / tau)
    let value = dec[slot] * 1e12
    echo "decision_1ps_$rlabels[$&ri]_$slabels[$&si]_ps = $&value"
    let value = dec[slot + 1] * 1e12
    echo "decision_0p3ps_$rlabels[$&ri]_$slabels[$&si]_ps = $&value"
    let value = dec[slot + 2] * 1e12
    echo "decision_0p1ps_$rlabels[$&ri]_$slabels[$&si]_ps = $&value"
    let value = tau * 1e12
    echo "tau_$rlabels[$&ri]_$slabels[$&si]_ps = $&value"
    let value = allowed[slot] * 1e12
    echo "allowed_$rlabels[$&ri]_$slabels[$&si]_ps = $&value"
    let value = covered * 1e12
    echo "covered_tie_$rlabels[$&ri]_$slabels[$&si]_ps = $&value"
    let side = side + 1
  end
  let r = r + 1
end
.endc

.end
