time amplifier linearity on the vernier core, transitions and the offset of mutex 1

.include header.spice
.include cells.spice
* The vernier core is the drawn one, from the sign-off netlist

* The time step sets most of the spread of neighbouring transition estimates against the
* bench's 0.1 ps rule. On the second drawing at ss_cold, range 0, trtol 0.25 spread them by
* 0.120 ps, 0.1 by 0.053 ps and 0.05 by 0.045 ps; 0.1 made the core deck about a sixth slower.
.option method=trap reltol=1e-4 trtol=0.1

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
.save v(ws1) v(ws2) v(ws3) v(ws4) v(ws5) v(ws6) v(ws7) v(ws8) v(ws9) v(ws10) v(ws11) v(ws12) v(ws13) v(ws14) v(ws15) v(ws16)
.save v(wp1) v(wp2) v(wp3) v(wp4) v(wp5) v(wp6) v(wp7) v(wp8) v(wp9) v(wp10) v(wp11) v(wp12) v(wp13) v(wp14) v(wp15) v(wp16)

* REST GUESS
* Every event's operating point starts from the rest levels of the named nodes, which takes
* about 2 s where gmin stepping from zero took about 10 s.
.include ../spice/rest_core.spice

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
let kind_now = 0
let tin_now = 0
let window = 12e-9
let tend = 0
let tstep = 0
let node = 0
let last = 0
let start_high = 0
let stop_high = 0
let t_tail = 0
let grant_level = 1.8 * vhalf
let est = vector(17) * 0
let ev_input = vector(17) * 0
let offset = 0
let half = 0
let flo = 0
let fhi = 0
let fdlo = 0
let fdhi = 0
let fphase = 0
let fruns = 0
let fdone = 0
let fneed = 0
let fnext = 0
let fwinner = 0
let g_start = 0
let g_stop = 0
* RANGE and STOP change by altering their sources, which keeps the parsed circuit; alterparam
* would need a reset, which loads it again (about 4 s a run on the core).
let range_volts = 0
let in_rise = 0
let in_top = 0

let bench = vector(3) * 0
let bench[1] = supply
let bench[2] = edge_now
print line bench > linearity.txt

while range_now lt 2
  let step_now = 3.75e-12 * (1 + range_now)
  let range_volts = range_now * supply
  alter @vrange[dc] = $&range_volts

  * EVENTS FROM REST
  * Event -1 (16.5 nominal steps) places the transitions of the range from its arrival
  * differences. Events 0 to 16 then sit at the middle of each code between those places,
  * below transition 1 and above transition 16, so that each bracketing event serves the
  * transitions on both sides of it. Every event runs until both edges have left stage 16
  * and then 1 ns more, so that all 16 grants are read after a slow decision has settled.
  let event = -1
  while event le 16
    if event lt 0
      let kind_now = 1
      let tin_now = 16.5 * step_now
    else
      let kind_now = 2
      let tin_now = ev_input[event]
    end
    let in_rise = t0_now + tin_now
    let in_top = in_rise + edge_now
    alter @vstop[pwl] = [ 0 0 $&in_rise 0 $&in_top $&supply ]
    stop when v(xcore.start16) > $&grant_level
    stop when v(xcore.stop16) > $&grant_level
    let tend = t0_now + window
    let tstep = tend / 50
    * The last run's plot goes before each run: what outlives a run is in the const plot,
    * and plots kept to the end grew a run's heap and slowed its later time points.
    destroy all
    tran $&tstep $&tend
    * The first stop is the earlier of the two edges. Its condition still holds, so it is
    * deleted before the run goes on to the later edge.
    let last = length(time) - 1
    let start_high = v(xcore.start16)[$&last] gt vhalf
    let stop_high = v(xcore.stop16)[$&last] gt vhalf
    delete all
    if start_high + stop_high = 1
      if start_high = 0
        stop when v(xcore.start16) > $&grant_level
      else
        stop when v(xcore.stop16) > $&grant_level
      end
      resume
      delete all
    end
    let last = length(time) - 1
    if time[last] lt tend - 1e-9
      let t_tail = time[last] + 1e-9
      stop when time > $&t_tail
      resume
      delete all
    end

    let last = length(time) - 1
    let ev = vector(100) * 0 - 1
    let ev[0] = kind_now
    let ev[1] = range_now
    let ev[2] = tin_now
    let ev[3] = 1
    let ev[4] = t0_now
    let ev[5] = 16
    let ev[40] = 0
    let ev[58] = 0
    let ev[63] = 0
    let ev[64] = 0
    let ev[65] = time[last]
    let node = 0
    while node le 16
      unlet tm
      meas tran tm when v(xcore.start$&node)=vhalf rise=1
      let ev[6 + node] = tm
      unlet tm
      meas tran tm when v(xcore.stop$&node)=vhalf rise=1
      let ev[23 + node] = tm
      let node = node + 1
    end
    * every grant at the end, and how many are high on each side
    let node = 1
    while node le 16
      let ev[67 + node] = v(ws$&node)[$&last]
      let ev[83 + node] = v(wp$&node)[$&last]
      let ev[63] = ev[63] + (ev[67 + node] gt vhalf)
      let ev[64] = ev[64] + (ev[83 + node] gt vhalf)
      let node = node + 1
    end
    print line ev >> linearity.txt

    if event lt 0
      * PLACES OF THE TRANSITIONS
      * Transition k lies at input - (stop k - start k) plus the decision offset. est holds
      * it without the offset.
      let node = 1
      while node le 16
        let est[node] = tin_now - ev[23 + node] + ev[6 + node]
        let node = node + 1
      end

      * DECISION OFFSET OF MUTEX 1
      * The bracket starts a quarter step either side of transition 1 as the full event
      * places it. Both ends are checked first and widened by half a step if needed (a widened
      * upper end keeps its old place as the lower end), then the bracket is halved to
      * 0.02 ps. Each run ends once mutex 1 has granted either side and both arrivals at it are
      * in. Both grants high is written as winner 2 and ends the search.
      let flo = est[1] - 0.25 * step_now
      let fhi = est[1] + 0.25 * step_now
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
        let in_rise = t0_now + fnext
        let in_top = in_rise + edge_now
        alter @vstop[pwl] = [ 0 0 $&in_rise 0 $&in_top $&supply ]
        stop when v(ws1) > $&grant_level
        stop when v(wp1) > $&grant_level
        let tend = t0_now + 3e-9
        let tstep = tend / 50
        destroy all
        tran $&tstep $&tend
        let fneed = 1
        while fneed gt 0.5
          let fneed = 0
          let last = length(time) - 1
          if time[last] lt tend - 1e-13
            let start_high = vecmax(v(xcore.start1))
            let stop_high = vecmax(v(xcore.stop1))
            if start_high le vhalf
              let fneed = 1
              delete all
              stop when v(xcore.start1) > $&grant_level
              resume
            else
              if stop_high le vhalf
                let fneed = 1
                delete all
                stop when v(xcore.stop1) > $&grant_level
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
        unlet tm
        meas tran tm when v(xcore.start1)=vhalf rise=1
        let flip[3] = tm
        unlet tm
        meas tran tm when v(xcore.stop1)=vhalf rise=1
        let flip[4] = tm
        let last = length(time) - 1
        let flip[6] = time[$&last]
        let g_start = v(ws1)[$&last] gt vhalf
        let g_stop = v(wp1)[$&last] gt vhalf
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
        print line flip >> linearity.txt
        if fphase = 0
          if fwinner = 0
            let fphase = 1
            let fdlo = flip[4] - flip[3]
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
              let fdhi = flip[4] - flip[3]
            else
              if fwinner = 0
                let flo = fhi
                let fdlo = flip[4] - flip[3]
                let fhi = fhi + 0.5 * step_now
              else
                let fdone = 1
              end
            end
          else
            if fwinner = 1
              let fhi = fnext
              let fdhi = flip[4] - flip[3]
            else
              if fwinner = 0
                let flo = fnext
                let fdlo = flip[4] - flip[3]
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

      * BRACKETING EVENTS
      * Half a step is half the mean code width of the range as the full event places it.
      let half = (est[16] - est[1]) / 30
      let ev_input[0] = est[1] + offset - half
      let node = 1
      while node lt 16
        let ev_input[node] = (est[node] + est[node + 1]) / 2 + offset
        let node = node + 1
      end
      let ev_input[16] = est[16] + offset + half
    end
    let event = event + 1
  end
  let range_now = range_now + 1
end
.endc

.end
