vernier core offset at gain 8, decision of mutex 1 against the input

* The vernier core is the drawn one, from the sign-off netlist

* Trapezoidal integration at trtol 0.5, the transfer bench's setting from the tolerance study
* (design notes). On the first drawing of the core a sample took about half the time of gear at
* trtol 0.1.
.option method=trap reltol=1e-4 trtol=0.5

* EVENT PARAMETERS
* Inputs are 0 to 100 % ramps of 40 ps (32 ps from 10 to 90 %). tin is STOP rise minus START rise.
.param range_level={gain == 4 ? 1 : 0}
.param tedge=40p
.param t0=200p
.param tin=0

.csparam vhalf={vdd/2}
.csparam supply={vdd}
.csparam gain_now={gain}
.csparam step_now={30p/gain}
.csparam range_now={gain == 4 ? 1 : 0}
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
* The drawn core, extracted in sign-off. Only mutex 1 decides here, and each run stops at its
* grant, so the later stages see no more than the first edges.
xcore start stop range launch
+ win_start1 win_start2 win_start3 win_start4 win_start5 win_start6 win_start7 win_start8
+ win_start9 win_start10 win_start11 win_start12 win_start13 win_start14 win_start15 win_start16
+ win_stop1 win_stop2 win_stop3 win_stop4 win_stop5 win_stop6 win_stop7 win_stop8
+ win_stop9 win_stop10 win_stop11 win_stop12 win_stop13 win_stop14 win_stop15 win_stop16
+ vdd vss vernier_core

* GRANT LOADS
* The three select branches that the first grants drive, with their wires. Later grants
* cannot reach mutex 1 and carry two latch gates and their wire.
xbranch0 vss win_stop1 vdd launch branch_out0 vdd vss select_branch
xbranch1 vss win_start1 win_stop2 launch branch_out1 vdd vss select_branch
xbranch2 vss win_start2 win_stop3 launch branch_out2 vdd vss select_branch
cws1 win_start1 vss 1.5f
cwp1 win_stop1 vss 1.5f
cws2 win_start2 vss 1.5f
cwp2 win_stop2 vss 1.5f
cws3 win_start3 vss 1.5f
cwp3 win_stop3 vss 1.5f
cg_start3 win_start3 vss 4f
cg_stop4 win_stop4 vss 4f
cg_start4 win_start4 vss 4f
cg_stop5 win_stop5 vss 4f
cg_start5 win_start5 vss 4f
cg_stop6 win_stop6 vss 4f
cg_start6 win_start6 vss 4f
cg_stop7 win_stop7 vss 4f
cg_start7 win_start7 vss 4f
cg_stop8 win_stop8 vss 4f
cg_start8 win_start8 vss 4f
cg_stop9 win_stop9 vss 4f
cg_start9 win_start9 vss 4f
cg_stop10 win_stop10 vss 4f
cg_start10 win_start10 vss 4f
cg_stop11 win_stop11 vss 4f
cg_start11 win_start11 vss 4f
cg_stop12 win_stop12 vss 4f
cg_start12 win_start12 vss 4f
cg_stop13 win_stop13 vss 4f
cg_start13 win_start13 vss 4f
cg_stop14 win_stop14 vss 4f
cg_start14 win_start14 vss 4f
cg_stop15 win_stop15 vss 4f
cg_start15 win_start15 vss 4f
cg_stop16 win_stop16 vss 4f
cg_start16 win_start16 vss 4f

* LAUNCH LOAD
* The first buffer of the fixed delay, 10 fF of LAUNCH and ARM wiring, and about 38 fF for
* the ARM inputs of the fifteen branches left out
xfixed launch fixed_mid fixed_out vdd vss fixed_buffer
cfixed fixed_out vss 2f
claunch launch vss 48f

.save v(xcore.start1) v(xcore.stop1) v(win_start1) v(win_stop1)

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
let grant_level = 1.8 * vhalf
let flo = 0.5 * step_now
let fhi = 1.5 * step_now
let fphase = 0
let fruns = 0
let fdone = 0
let fnext = 0
let fwinner = 0
let g_start = 0
let g_stop = 0

let bench = vector(3) * 0
let bench[0] = gain_now
let bench[1] = supply
let bench[2] = edge_now
print line bench > offset.txt

* Each run moves STOP by altering its source, which keeps the parsed circuit; alterparam would
* need a reset, which loads it again (about 4 s a run on the core).
let in_rise = 0
let in_top = 0

* DECISION OF MUTEX 1
* Both ends of the bracket are checked first and widened by a step if needed (a widened
* upper end keeps its old place as the lower end), then the bracket is halved to 0.1 ps. Each run ends once mutex 1 has granted either side, or
* after 3 ns if it never does. Both grants high is written as winner 2 and ends the search,
* as an undecided mutex does.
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
  stop when v(win_start1) > $&grant_level
  stop when v(win_stop1) > $&grant_level
  let tend = t0_now + 3e-9
  let tstep = tend / 50
  * The last run's plot goes before each run: what outlives a run is in the const plot,
  * and plots kept to the end grew a run's heap and slowed its later time points.
  destroy all
  tran $&tstep $&tend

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
  let g_start = v(win_start1)[$&last] gt vhalf
  let g_stop = v(win_stop1)[$&last] gt vhalf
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
  print line flip >> offset.txt

  if fphase = 0
    if fwinner = 0
      let fphase = 1
    else
      if fwinner = 1
        let flo = flo - step_now
      else
        let fdone = 1
      end
    end
  else
    if fphase = 1
      if fwinner = 1
        let fphase = 2
      else
        if fwinner = 0
          let flo = fhi
          let fhi = fhi + step_now
        else
          let fdone = 1
        end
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
    if fhi - flo lt 0.1001e-12
      let fdone = 1
    end
  end
  let fruns = fruns + 1
  if fruns ge 30
    let fdone = 1
  end
end
.endc

.end
