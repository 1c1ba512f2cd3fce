vernier stage in its array at both ranges

.include ../spice/vernier_stage.spice

.param range=0
.param tedge=40p
.csparam vhalf={vdd/2}

* The default truncation tolerance (trtol=7) puts crossing times up to 0.9 ps off, so it is
* tightened here. The step is still set by the truncation error.
.option trtol=0.1

* SUPPLY
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 2
csupply vdd 0 20p

* RANGE DRIVER
vrange range_pin 0 {range*vdd}
rrange range_pin range_in 500
xrange range_in enb en vdd 0 delay_buffer

* INPUTS AND INPUT BUFFERS
vstart start_pin 0 pwl(0 0 100p 0 {100p+tedge} {vdd} 900p {vdd} {900p+tedge} 0)
rstart start_pin start_in 500
xin_start start_in start_in_mid start0 vdd 0 input_buffer
vstop stop_pin 0 pwl(0 0 100p 0 {100p+tedge} {vdd} 900p {vdd} {900p+tedge} 0)
rstop stop_pin stop_in 500
xin_stop stop_in stop_in_mid stop0 vdd 0 input_buffer

* STAGES
* Stage 2 is measured. Stage 4 is the load of stage 3.
xstage1 start0 stop0 start1 stop1 en enb win_start1 win_stop1 vdd 0 vernier_stage
xstage2 start1 stop1 start2 stop2 en enb win_start2 win_stop2 vdd 0 vernier_stage
xstage3 start2 stop2 start3 stop3 en enb win_start3 win_stop3 vdd 0 vernier_stage
xstage4 start3 stop3 start4 stop4 en enb win_start4 win_stop4 vdd 0 vernier_stage

* GRANT LOADS
* Two select-latch gates and their wire.
cg_start1 win_start1 0 4f
cg_stop1 win_stop1 0 4f
cg_start2 win_start2 0 4f
cg_stop2 win_stop2 0 4f
cg_start3 win_start3 0 4f
cg_stop3 win_stop3 0 4f
cg_start4 win_start4 0 4f
cg_stop4 win_stop4 0 4f

.control
save start1 start2 stop1 stop2 xstage2.xstart_a.platen xstage2.xstart_a.platep i(vsupply)
let half = vhalf
let low = 0.2 * vhalf
let high = 1.8 * vhalf

* RANGE 0
* energy_pj is one rising and one falling event through both input buffers and four stages
* (range 0), with the RANGE driver idle: the block share of the amplifier's energy per event.
tran 10p 1.6n
meas tran t_start1 when v(start1)=$&half rise=1
meas tran t_start2 when v(start2)=$&half rise=1
meas tran t_stop1 when v(stop1)=$&half rise=1
meas tran t_stop2 when v(stop2)=$&half rise=1
meas tran t_low when v(start2)=$&low rise=1
meas tran t_high when v(start2)=$&high rise=1
meas tran f_stop1 when v(stop1)=$&half fall=1
meas tran f_stop2 when v(stop2)=$&half fall=1
meas tran charge integ i(vsupply) from=50p to=1.6n
meas tran plate_n max v(xstage2.xstart_a.platen) from=$&t_start1 to=$&t_high
meas tran plate_p min v(xstage2.xstart_a.platep) from=$&t_start1 to=$&t_high
let points = length(time)
let edge = (t_high - t_low) * 1e12
let bounce = 100 * max(plate_n, 2 * vhalf - plate_p) / (2 * vhalf)
let stop_delay = (t_stop2 - t_stop1) * 1e12
let start_delay_a = (t_start2 - t_start1) * 1e12
let stop_fall_delay = (f_stop2 - f_stop1) * 1e12
let fall_over_rise = stop_fall_delay / stop_delay
let step_a = start_delay_a - stop_delay
let energy = -charge * 2 * vhalf * 1e12
echo "stop_delay_ps = $&stop_delay"
echo "start_delay_a_ps = $&start_delay_a"
echo "step_a_ps = $&step_a"
echo "stop_fall_delay_ps = $&stop_fall_delay"
echo "fall_over_rise = $&fall_over_rise"
echo "energy_pj = $&energy"
echo "edge_ps = $&edge"
echo "plate_bounce_pct = $&bounce"
echo "time_points = $&points"
set step_a_value = "$&step_a"

* RANGE 1
alterparam range=1
reset
tran 10p 1.6n
meas tran t_start1 when v(start1)=$&half rise=1
meas tran t_start2 when v(start2)=$&half rise=1
meas tran t_stop1 when v(stop1)=$&half rise=1
meas tran t_stop2 when v(stop2)=$&half rise=1
let stop_delay_ab = (t_stop2 - t_stop1) * 1e12
let start_delay_ab = (t_start2 - t_start1) * 1e12
let step_ab = start_delay_ab - stop_delay_ab
let ratio = step_ab / $step_a_value
echo "stop_delay_ab_ps = $&stop_delay_ab"
echo "start_delay_ab_ps = $&start_delay_ab"
echo "step_ab_ps = $&step_ab"
echo "step_ratio = $&ratio"
.endc

.end
