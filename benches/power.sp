time amplifier power at a 10 MHz event rate, events with reset at both ranges

* The vernier core is the drawn one, from the sign-off netlist
.include ../spice/gain_line.spice
.include ../spice/selector.spice
.include ../spice/time_amplifier.spice

.option method=gear reltol=1e-4 trtol=0.5

* EVENT PARAMETERS
* Inputs are 0 to 100 % ramps of 40 ps (32 ps from 10 to 90 %). Four events a range at
* 2.5, 6.5, 10.5 and 14.5 steps, 10 ns apart. START is high for 6 ns, the START high time of
* the port rule, and STOP falls with it, so both are low for 4 ns before the next event. RANGE
* changes at 41 ns, outside every event window, and the circuit is idle from 88 to 98 ns.
.param tedge=40p

.csparam vhalf={vdd/2}
.csparam supply={vdd}
.csparam edge_now={tedge}

* SUPPLY
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 2
cpins vdd vss 20p
rground vss 0 2

* RANGE
* RANGE, START and STOP are referred to the amplifier's VSS, as on chip, where the stage that
* drives them shares its ground. The 2 ohm then moves the rails without moving the inputs
* against the input buffers' thresholds.
vrange range_src vss pwl(0 0 41n 0 {41n+tedge} {vdd})
rrange range_src range 500

* INPUTS
vstart start_src vss pwl(0 0
+ 1n 0 {1n+tedge} {vdd} 7n {vdd} {7n+tedge} 0
+ 11n 0 {11n+tedge} {vdd} 17n {vdd} {17n+tedge} 0
+ 21n 0 {21n+tedge} {vdd} 27n {vdd} {27n+tedge} 0
+ 31n 0 {31n+tedge} {vdd} 37n {vdd} {37n+tedge} 0
+ 47n 0 {47n+tedge} {vdd} 53n {vdd} {53n+tedge} 0
+ 57n 0 {57n+tedge} {vdd} 63n {vdd} {63n+tedge} 0
+ 67n 0 {67n+tedge} {vdd} 73n {vdd} {73n+tedge} 0
+ 77n 0 {77n+tedge} {vdd} 83n {vdd} {83n+tedge} 0)
vstop stop_src vss pwl(0 0
+ {1n+2.5*3.75p} 0 {1n+2.5*3.75p+tedge} {vdd} 7n {vdd} {7n+tedge} 0
+ {11n+6.5*3.75p} 0 {11n+6.5*3.75p+tedge} {vdd} 17n {vdd} {17n+tedge} 0
+ {21n+10.5*3.75p} 0 {21n+10.5*3.75p+tedge} {vdd} 27n {vdd} {27n+tedge} 0
+ {31n+14.5*3.75p} 0 {31n+14.5*3.75p+tedge} {vdd} 37n {vdd} {37n+tedge} 0
+ {47n+2.5*7.5p} 0 {47n+2.5*7.5p+tedge} {vdd} 53n {vdd} {53n+tedge} 0
+ {57n+6.5*7.5p} 0 {57n+6.5*7.5p+tedge} {vdd} 63n {vdd} {63n+tedge} 0
+ {67n+10.5*7.5p} 0 {67n+10.5*7.5p+tedge} {vdd} 73n {vdd} {73n+tedge} 0
+ {77n+14.5*7.5p} 0 {77n+14.5*7.5p+tedge} {vdd} 83n {vdd} {83n+tedge} 0)
rstart start_src start 500
rstop stop_src stop 500

* AMPLIFIER
xamp start stop range out_start out_stop vdd vss time_amplifier
cout_start out_start 0 30f
cout_stop out_stop 0 30f

.save v(out_start) v(out_stop) i(vsupply)

.control
set width=10000
set numdgt=12

let bench = vector(3) * 0
let bench[1] = supply
let bench[2] = edge_now
print line bench > power.txt

tran 2n 98n

* ENERGY OF EACH EVENT
* Charge drawn from the supply source over the window from 0.5 ns before START rises to
* 9.5 ns after.
let starts = vector(8) * 0
let inputs = vector(8) * 0
let ranges = vector(8) * 0
let starts[0] = 1e-9
let inputs[0] = 2.5 * 3.75e-12 * 1
let ranges[0] = 0
let starts[1] = 11e-9
let inputs[1] = 6.5 * 3.75e-12 * 1
let ranges[1] = 0
let starts[2] = 21e-9
let inputs[2] = 10.5 * 3.75e-12 * 1
let ranges[2] = 0
let starts[3] = 31e-9
let inputs[3] = 14.5 * 3.75e-12 * 1
let ranges[3] = 0
let starts[4] = 47e-9
let inputs[4] = 2.5 * 3.75e-12 * 2
let ranges[4] = 1
let starts[5] = 57e-9
let inputs[5] = 6.5 * 3.75e-12 * 2
let ranges[5] = 1
let starts[6] = 67e-9
let inputs[6] = 10.5 * 3.75e-12 * 2
let ranges[6] = 1
let starts[7] = 77e-9
let inputs[7] = 14.5 * 3.75e-12 * 2
let ranges[7] = 1
let last = length(time) - 1
let before = last - 1
let event = 0
while event lt 8
  let w_low = starts[event] - 0.5e-9
  let w_high = starts[event] + 9.5e-9
  let energy = vector(8) * 0 - 1
  let energy[0] = event
  let energy[1] = ranges[event]
  let energy[2] = inputs[event]
  let energy[3] = w_low
  let energy[4] = w_high
  unlet tm
  meas tran tm integ i(vsupply) from=$&w_low to=$&w_high
  let energy[5] = -tm
  let inside = (time ge w_low) and (time le w_high)
  let high = v(out_start) gt vhalf
  let rises = high[1,$&last] * (1 - high[0,$&before]) * inside[1,$&last]
  let energy[6] = mean(rises) * length(rises)
  let high = v(out_stop) gt vhalf
  let rises = high[1,$&last] * (1 - high[0,$&before]) * inside[1,$&last]
  let energy[7] = mean(rises) * length(rises)
  print line energy >> power.txt
  let event = event + 1
end

* QUIET TAIL
let tail = vector(3) * 0
let tail[0] = 88e-9
let tail[1] = 98e-9
unlet tm
meas tran tm integ i(vsupply) from=88n to=98n
let tail[2] = -tm
print line tail >> power.txt
.endc

.end
