vernier core offset at gain 8, decision of mutex 1 against the input

.include ../spice/vernier_stage.spice

.option method=gear reltol=1e-4 trtol=0.1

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
vrange range_src 0 {range_level*vdd}
rrange range_src range 500

* INPUTS
vstart start_src 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd})
vstop stop_src 0 pwl(0 0 {t0+tin} 0 {t0+tin+tedge} {vdd})
rstart start_src start 500
rstop stop_src stop 500

* FRONT OF THE CORE AND ITS LOADS
* Only mutex 1 decides here, so the deck carries the core's front end as vernier_core has it:
* input buffers, launch buffer and its dummy, RANGE driver, stages 1 and 2 and a dummy stage
* as their load. Later stages cannot reach mutex 1, and leaving them out makes each sample
* about seven times shorter. Keep this in step with vernier_core.
xin_start start start_in_mid start0 vdd vss input_buffer
xin_stop stop stop_in_mid stop0 vdd vss input_buffer
cw_start_in_mid start_in_mid vss 1f
cw_stop_in_mid stop_in_mid vss 1f
cw_start0 start0 vss 2.5f
cw_stop0 stop0 vss 2.5f
xlaunch start0 launch_mid launch vdd vss delay_buffer
xlaunch_dummy stop0 launch_dummy_mid launch_dummy vdd vss delay_buffer
cw_launch_dummy launch_dummy vss 2f
xrange range enb en vdd vss delay_buffer
cw_en en vss 35f
cw_enb enb vss 35f
xstage1 start0 stop0 start1 stop1 en enb win_start1 win_stop1 vdd vss vernier_stage
xstage2 start1 stop1 start2 stop2 en enb win_start2 win_stop2 vdd vss vernier_stage
xstage3 start2 stop2 start3 stop3 en enb win_start3 win_stop3 vdd vss vernier_stage

* Grant loads: the three select branches that the first grants drive, with their wires
xbranch0 vss win_stop1 vdd launch branch_out0 vdd vss select_branch
xbranch1 vss win_start1 win_stop2 launch branch_out1 vdd vss select_branch
xbranch2 vss win_start2 win_stop3 launch branch_out2 vdd vss select_branch
cws1 win_start1 vss 1.5f
cwp1 win_stop1 vss 1.5f
cws2 win_start2 vss 1.5f
cwp2 win_stop2 vss 1.5f
cws3 win_start3 vss 1.5f
cwp3 win_stop3 vss 1.5f

* LAUNCH load: the first buffer of the fixed delay, 10 fF of LAUNCH and ARM wiring, and about
* 38 fF for the ARM inputs of the fifteen branches left out
xfixed launch fixed_mid fixed_out vdd vss fixed_buffer
cfixed fixed_out vss 2f
claunch launch vss 48f

.save v(start1) v(stop1) v(win_start1) v(win_stop1)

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

let bench = vector(3) * 0
let bench[0] = gain_now
let bench[1] = supply
let bench[2] = edge_now
print line bench > offset.txt

* DECISION OF MUTEX 1
* Both ends of the bracket are checked first and widened by a step if needed, then the
* bracket is halved to 0.02 ps. Each run ends once mutex 1 has granted either side, or
* after 3 ns if it never does.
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
  stop when v(win_start1) > $&grant_level
  stop when v(win_stop1) > $&grant_level
  let tend = t0_now + 3e-9
  let tstep = tend / 50
  tran $&tstep $&tend

  let flip = vector(7) * 0 - 1
  let flip[0] = range_now
  let flip[1] = fnext
  let flip[2] = t0_now
  unlet tm
  meas tran tm when v(start1)=vhalf rise=1
  let flip[3] = tm
  unlet tm
  meas tran tm when v(stop1)=vhalf rise=1
  let flip[4] = tm
  let last = length(time) - 1
  let flip[6] = time[$&last]
  let fwinner = -1
  if v(win_start1)[$&last] gt vhalf
    let fwinner = 1
  end
  if v(win_stop1)[$&last] gt vhalf
    let fwinner = 0
  end
  let flip[5] = fwinner
  print line flip >> offset.txt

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
.endc

.end
