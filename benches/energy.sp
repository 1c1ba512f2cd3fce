time amplifier energy by block, the power deck's events with each block on its own supply

* The vernier core is the drawn one, from the sign-off netlist
.include ../spice/gain_line.spice
.include ../spice/selector.spice
.include ../spice/time_amplifier.spice

.option method=gear reltol=1e-4 trtol=0.5

* EVENTS
* Three events of the power deck: 6.5 and 10.5 steps at range 0, then 6.5 steps at range 1.
* START is high for 6 ns and STOP falls with it.
* RANGE changes at 21 ns, outside every event window, and the circuit is idle from 37 to 40 ns.
.param tedge=40p

.csparam supply={vdd}

* SUPPLIES
* One source a block, each through 2 ohm with 20 pF at its pins, and the common VSS through
* 2 ohm as in the power deck.
vcore core_pin 0 {vdd}
rcore core_pin vdd_core 2
ccore vdd_core vss 20p
vdelay delay_pin 0 {vdd}
rdelay delay_pin vdd_delay 2
cdelay vdd_delay vss 20p
vgain gain_pin 0 {vdd}
rgain gain_pin vdd_gain 2
cgain vdd_gain vss 20p
vsel sel_pin 0 {vdd}
rsel sel_pin vdd_sel 2
csel vdd_sel vss 20p
rground vss 0 2

* INPUTS
vrange range_src vss pwl(0 0 21n 0 {21n+tedge} {vdd})
rrange range_src range 500
vstart start_src vss pwl(0 0
+ 1n 0 {1n+tedge} {vdd} 7n {vdd} {7n+tedge} 0
+ 11n 0 {11n+tedge} {vdd} 17n {vdd} {17n+tedge} 0
+ 27n 0 {27n+tedge} {vdd} 33n {vdd} {33n+tedge} 0)
vstop stop_src vss pwl(0 0
+ {1n+6.5*3.75p} 0 {1n+6.5*3.75p+tedge} {vdd} 7n {vdd} {7n+tedge} 0
+ {11n+10.5*3.75p} 0 {11n+10.5*3.75p+tedge} {vdd} 17n {vdd} {17n+tedge} 0
+ {27n+6.5*7.5p} 0 {27n+6.5*7.5p+tedge} {vdd} 33n {vdd} {33n+tedge} 0)
rstart start_src start 500
rstop stop_src stop 500

* BLOCKS
* The blocks and wiring of time_amplifier, each block on its own supply
xcore start stop range launch
+ win_start1 win_start2 win_start3 win_start4 win_start5 win_start6 win_start7 win_start8 win_start9 win_start10 win_start11 win_start12 win_start13 win_start14 win_start15 win_start16
+ win_stop1 win_stop2 win_stop3 win_stop4 win_stop5 win_stop6 win_stop7 win_stop8 win_stop9 win_stop10 win_stop11 win_stop12 win_stop13 win_stop14 win_stop15 win_stop16
+ vdd_core vss vernier_core
xdelay launch delayed vdd_delay vss fixed_delay
xline delayed
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ vdd_gain vss gain_stages
xsel tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ win_start1 win_start2 win_start3 win_start4 win_start5 win_start6 win_start7 win_start8 win_start9 win_start10 win_start11 win_start12 win_start13 win_start14 win_start15 win_start16
+ win_stop1 win_stop2 win_stop3 win_stop4 win_stop5 win_stop6 win_stop7 win_stop8 win_stop9 win_stop10 win_stop11 win_stop12 win_stop13 win_stop14 win_stop15 win_stop16
+ launch out_start out_stop vdd_sel vss selector
xwires launch
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ win_start1 win_start2 win_start3 win_start4 win_start5 win_start6 win_start7 win_start8 win_start9 win_start10 win_start11 win_start12 win_start13 win_start14 win_start15 win_start16
+ win_stop1 win_stop2 win_stop3 win_stop4 win_stop5 win_stop6 win_stop7 win_stop8 win_stop9 win_stop10 win_stop11 win_stop12 win_stop13 win_stop14 win_stop15 win_stop16
+ vss amplifier_wires
cout_start out_start 0 30f
cout_stop out_stop 0 30f

.save v(out_start) v(out_stop) i(vcore) i(vdelay) i(vgain) i(vsel)

.control
set width=10000
tran 2n 40n

* ENERGY OF EACH EVENT
* Charge from each source over the power deck's window, 0.5 ns before START rises to 9.5 ns
* after, times the supply. The static power is read over the quiet tail.
let w_low = vector(3)
let w_high = vector(3)
let w_low[0] = 0.5e-9
let w_high[0] = 10.5e-9
let w_low[1] = 10.5e-9
let w_high[1] = 20.5e-9
let w_low[2] = 26.5e-9
let w_high[2] = 36.5e-9
let sum = vector(3) * 0

* CORE
let energy = vector(3) * 0
let event = 0
while event lt 3
  let low = w_low[event]
  let high = w_high[event]
  unlet charge
  meas tran charge integ i(vcore) from=$&low to=$&high
  let energy[event] = -charge * supply * 1e12
  let event = event + 1
end
let sum = sum + energy
let core_pj = mean(energy)
let value = energy[0]
echo "core_pj_1 = $&value"
let value = energy[1]
echo "core_pj_2 = $&value"
let value = energy[2]
echo "core_pj_3 = $&value"
echo "core_pj = $&core_pj"
unlet charge
meas tran charge integ i(vcore) from=37n to=40n
let core_static_uw = -charge * supply / 3e-9 * 1e6
echo "core_static_uw = $&core_static_uw"

* DELAY
let energy = vector(3) * 0
let event = 0
while event lt 3
  let low = w_low[event]
  let high = w_high[event]
  unlet charge
  meas tran charge integ i(vdelay) from=$&low to=$&high
  let energy[event] = -charge * supply * 1e12
  let event = event + 1
end
let sum = sum + energy
let delay_pj = mean(energy)
let value = energy[0]
echo "delay_pj_1 = $&value"
let value = energy[1]
echo "delay_pj_2 = $&value"
let value = energy[2]
echo "delay_pj_3 = $&value"
echo "delay_pj = $&delay_pj"
unlet charge
meas tran charge integ i(vdelay) from=37n to=40n
let delay_static_uw = -charge * supply / 3e-9 * 1e6
echo "delay_static_uw = $&delay_static_uw"

* GAIN
let energy = vector(3) * 0
let event = 0
while event lt 3
  let low = w_low[event]
  let high = w_high[event]
  unlet charge
  meas tran charge integ i(vgain) from=$&low to=$&high
  let energy[event] = -charge * supply * 1e12
  let event = event + 1
end
let sum = sum + energy
let gain_pj = mean(energy)
let value = energy[0]
echo "gain_pj_1 = $&value"
let value = energy[1]
echo "gain_pj_2 = $&value"
let value = energy[2]
echo "gain_pj_3 = $&value"
echo "gain_pj = $&gain_pj"
unlet charge
meas tran charge integ i(vgain) from=37n to=40n
let gain_static_uw = -charge * supply / 3e-9 * 1e6
echo "gain_static_uw = $&gain_static_uw"

* SEL
let energy = vector(3) * 0
let event = 0
while event lt 3
  let low = w_low[event]
  let high = w_high[event]
  unlet charge
  meas tran charge integ i(vsel) from=$&low to=$&high
  let energy[event] = -charge * supply * 1e12
  let event = event + 1
end
let sum = sum + energy
let sel_pj = mean(energy)
let value = energy[0]
echo "sel_pj_1 = $&value"
let value = energy[1]
echo "sel_pj_2 = $&value"
let value = energy[2]
echo "sel_pj_3 = $&value"
echo "sel_pj = $&sel_pj"
unlet charge
meas tran charge integ i(vsel) from=37n to=40n
let sel_static_uw = -charge * supply / 3e-9 * 1e6
echo "sel_static_uw = $&sel_static_uw"

* WHOLE AMPLIFIER
let total_pj = mean(sum)
let value = sum[0]
echo "total_pj_1 = $&value"
let value = sum[1]
echo "total_pj_2 = $&value"
let value = sum[2]
echo "total_pj_3 = $&value"
echo "total_pj = $&total_pj"
.endc

.end
