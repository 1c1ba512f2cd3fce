Gain stage in its line: stage delay, rail skew and the first tap intervals

.include ../spice/gain_line.spice

* The default truncation tolerance (trtol=7) puts crossing times up to 0.9 ps off, so it is
* tightened here. The step is still set by the truncation error.
.option trtol=0.1

* SUPPLIES
* The tap loads have their own supply, so that the line's energy is read alone.
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 2
cpin vdd 0 20p
vload vload_src 0 {vdd}
rload vload_src vdd_load 2
cload vdd_load 0 20p

* LAUNCH
vlaunch launch_src 0 PWL(0 0 0.2n 0 0.24n {vdd} 6.2n {vdd} 6.24n 0)
rlaunch launch_src launch 500
claunch launch 0 10f

* The loads arm before the launch, as ARM does in the amplifier. ARM falls at 6 ns, as START
* does after its 6 ns high time, after tap 16 at every corner: at 2.8 ns it cleared the selects
* while taps 10 to 16 were still on their way at ss_cold, and the tap loads changed under the
* measured gain-stage delay.
varm arm_src 0 PWL(0 0 0.1n 0 0.14n {vdd} 6.0n {vdd} 6.04n 0)
rarm arm_src arm 500

* LINE
xgain launch tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vdd 0 gain_line

* TAP LOADS
* Every tap carries what the selected tap carries: a closed branch with its output wire into an
* OR gate input, and the dummy of an open branch. The tap wires are in the gain line.
xclosed0 tap0 vdd_load vdd_load arm pass0 vdd_load 0 select_branch
xor0 pass0 0 0 0 0 arm or0 vdd_load 0 or_gate5
cpass0 pass0 0 2.3f
xopen0 tap0 vdd_load 0 branch_dummy
xclosed1 tap1 vdd_load vdd_load arm pass1 vdd_load 0 select_branch
xor1 pass1 0 0 0 0 arm or1 vdd_load 0 or_gate5
cpass1 pass1 0 2.3f
xopen1 tap1 vdd_load 0 branch_dummy
xclosed2 tap2 vdd_load vdd_load arm pass2 vdd_load 0 select_branch
xor2 pass2 0 0 0 0 arm or2 vdd_load 0 or_gate5
cpass2 pass2 0 2.3f
xopen2 tap2 vdd_load 0 branch_dummy
xclosed3 tap3 vdd_load vdd_load arm pass3 vdd_load 0 select_branch
xor3 pass3 0 0 0 0 arm or3 vdd_load 0 or_gate5
cpass3 pass3 0 2.3f
xopen3 tap3 vdd_load 0 branch_dummy
xclosed4 tap4 vdd_load vdd_load arm pass4 vdd_load 0 select_branch
xor4 pass4 0 0 0 0 arm or4 vdd_load 0 or_gate5
cpass4 pass4 0 2.3f
xopen4 tap4 vdd_load 0 branch_dummy
xclosed5 tap5 vdd_load vdd_load arm pass5 vdd_load 0 select_branch
xor5 pass5 0 0 0 0 arm or5 vdd_load 0 or_gate5
cpass5 pass5 0 2.3f
xopen5 tap5 vdd_load 0 branch_dummy
xclosed6 tap6 vdd_load vdd_load arm pass6 vdd_load 0 select_branch
xor6 pass6 0 0 0 0 arm or6 vdd_load 0 or_gate5
cpass6 pass6 0 2.3f
xopen6 tap6 vdd_load 0 branch_dummy
xclosed7 tap7 vdd_load vdd_load arm pass7 vdd_load 0 select_branch
xor7 pass7 0 0 0 0 arm or7 vdd_load 0 or_gate5
cpass7 pass7 0 2.3f
xopen7 tap7 vdd_load 0 branch_dummy
xclosed8 tap8 vdd_load vdd_load arm pass8 vdd_load 0 select_branch
xor8 pass8 0 0 0 0 arm or8 vdd_load 0 or_gate5
cpass8 pass8 0 2.3f
xopen8 tap8 vdd_load 0 branch_dummy
xclosed9 tap9 vdd_load vdd_load arm pass9 vdd_load 0 select_branch
xor9 pass9 0 0 0 0 arm or9 vdd_load 0 or_gate5
cpass9 pass9 0 2.3f
xopen9 tap9 vdd_load 0 branch_dummy
xclosed10 tap10 vdd_load vdd_load arm pass10 vdd_load 0 select_branch
xor10 pass10 0 0 0 0 arm or10 vdd_load 0 or_gate5
cpass10 pass10 0 2.3f
xopen10 tap10 vdd_load 0 branch_dummy
xclosed11 tap11 vdd_load vdd_load arm pass11 vdd_load 0 select_branch
xor11 pass11 0 0 0 0 arm or11 vdd_load 0 or_gate5
cpass11 pass11 0 2.3f
xopen11 tap11 vdd_load 0 branch_dummy
xclosed12 tap12 vdd_load vdd_load arm pass12 vdd_load 0 select_branch
xor12 pass12 0 0 0 0 arm or12 vdd_load 0 or_gate5
cpass12 pass12 0 2.3f
xopen12 tap12 vdd_load 0 branch_dummy
xclosed13 tap13 vdd_load vdd_load arm pass13 vdd_load 0 select_branch
xor13 pass13 0 0 0 0 arm or13 vdd_load 0 or_gate5
cpass13 pass13 0 2.3f
xopen13 tap13 vdd_load 0 branch_dummy
xclosed14 tap14 vdd_load vdd_load arm pass14 vdd_load 0 select_branch
xor14 pass14 0 0 0 0 arm or14 vdd_load 0 or_gate5
cpass14 pass14 0 2.3f
xopen14 tap14 vdd_load 0 branch_dummy
xclosed15 tap15 vdd_load vdd_load arm pass15 vdd_load 0 select_branch
xor15 pass15 0 0 0 0 arm or15 vdd_load 0 or_gate5
cpass15 pass15 0 2.3f
xopen15 tap15 vdd_load 0 branch_dummy
xclosed16 tap16 vdd_load vdd_load arm pass16 vdd_load 0 select_branch
xor16 pass16 0 0 0 0 arm or16 vdd_load 0 or_gate5
cpass16 pass16 0 2.3f
xopen16 tap16 vdd_load 0 branch_dummy

.csparam half = {vdd/2}
.csparam supply = {vdd}

.control
save v(launch) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16)
+ v(xgain.xline.a0) v(xgain.xline.a1) v(xgain.xline.a2) v(xgain.xline.a3) v(xgain.xline.a4) v(xgain.xline.a5) v(xgain.xline.a6) v(xgain.xline.a7) v(xgain.xline.a8) v(xgain.xline.a9) v(xgain.xline.a10) v(xgain.xline.a11) v(xgain.xline.a12) v(xgain.xline.a13) v(xgain.xline.a14) v(xgain.xline.a15) v(xgain.xline.a16)
+ v(xgain.xline.b0) v(xgain.xline.b1) v(xgain.xline.b2) v(xgain.xline.b3) v(xgain.xline.b4) v(xgain.xline.b5) v(xgain.xline.b6) v(xgain.xline.b7) v(xgain.xline.b8) v(xgain.xline.b9) v(xgain.xline.b10) v(xgain.xline.b11) v(xgain.xline.b12) v(xgain.xline.b13) v(xgain.xline.b14) v(xgain.xline.b15) v(xgain.xline.b16) v(xgain.xline.a_in) v(xgain.xline.b_in) i(vsupply)
tran 50p 9.5n
let points = length(time)

* CROSSINGS
meas tran launch_at when v(launch)=$&half rise=1
meas tran tap0_at when v(tap0)=$&half rise=1
meas tran tap1_at when v(tap1)=$&half rise=1
meas tran tap2_at when v(tap2)=$&half rise=1
meas tran tap3_at when v(tap3)=$&half rise=1
meas tran tap4_at when v(tap4)=$&half rise=1
meas tran tap5_at when v(tap5)=$&half rise=1
meas tran tap6_at when v(tap6)=$&half rise=1
meas tran tap7_at when v(tap7)=$&half rise=1
meas tran tap8_at when v(tap8)=$&half rise=1
meas tran tap9_at when v(tap9)=$&half rise=1
meas tran tap10_at when v(tap10)=$&half rise=1
meas tran tap11_at when v(tap11)=$&half rise=1
meas tran tap12_at when v(tap12)=$&half rise=1
meas tran tap13_at when v(tap13)=$&half rise=1
meas tran tap14_at when v(tap14)=$&half rise=1
meas tran tap15_at when v(tap15)=$&half rise=1
meas tran tap16_at when v(tap16)=$&half rise=1
meas tran a0_at when v(xgain.xline.a0)=$&half rise=1
meas tran b0_at when v(xgain.xline.b0)=$&half fall=1
meas tran a1_at when v(xgain.xline.a1)=$&half fall=1
meas tran b1_at when v(xgain.xline.b1)=$&half rise=1
meas tran a2_at when v(xgain.xline.a2)=$&half rise=1
meas tran b2_at when v(xgain.xline.b2)=$&half fall=1
meas tran a3_at when v(xgain.xline.a3)=$&half fall=1
meas tran b3_at when v(xgain.xline.b3)=$&half rise=1
meas tran a4_at when v(xgain.xline.a4)=$&half rise=1
meas tran b4_at when v(xgain.xline.b4)=$&half fall=1
meas tran a5_at when v(xgain.xline.a5)=$&half fall=1
meas tran b5_at when v(xgain.xline.b5)=$&half rise=1
meas tran a6_at when v(xgain.xline.a6)=$&half rise=1
meas tran b6_at when v(xgain.xline.b6)=$&half fall=1
meas tran a7_at when v(xgain.xline.a7)=$&half fall=1
meas tran b7_at when v(xgain.xline.b7)=$&half rise=1
meas tran a8_at when v(xgain.xline.a8)=$&half rise=1
meas tran b8_at when v(xgain.xline.b8)=$&half fall=1
meas tran a9_at when v(xgain.xline.a9)=$&half fall=1
meas tran b9_at when v(xgain.xline.b9)=$&half rise=1
meas tran a10_at when v(xgain.xline.a10)=$&half rise=1
meas tran b10_at when v(xgain.xline.b10)=$&half fall=1
meas tran a11_at when v(xgain.xline.a11)=$&half fall=1
meas tran b11_at when v(xgain.xline.b11)=$&half rise=1
meas tran a12_at when v(xgain.xline.a12)=$&half rise=1
meas tran b12_at when v(xgain.xline.b12)=$&half fall=1
meas tran a13_at when v(xgain.xline.a13)=$&half fall=1
meas tran b13_at when v(xgain.xline.b13)=$&half rise=1
meas tran a14_at when v(xgain.xline.a14)=$&half rise=1
meas tran b14_at when v(xgain.xline.b14)=$&half fall=1
meas tran a15_at when v(xgain.xline.a15)=$&half fall=1
meas tran b15_at when v(xgain.xline.b15)=$&half rise=1
meas tran a16_at when v(xgain.xline.a16)=$&half rise=1
meas tran b16_at when v(xgain.xline.b16)=$&half fall=1
meas tran a_in_at when v(xgain.xline.a_in)=$&half fall=1
meas tran b_in_at when v(xgain.xline.b_in)=$&half rise=1
meas tran charge integ i(vsupply) from=0.1n to=9.5n

* FIGURES
let gain_delay_ps = (tap14_at - tap2_at) / 12 * 1e12
let step_alternation_ps = ((tap15_at - tap14_at) + (tap13_at - tap12_at) + (tap11_at - tap10_at) + (tap9_at - tap8_at) + (tap7_at - tap6_at) + (tap5_at - tap4_at) + (tap3_at - tap2_at) - (tap14_at - tap13_at) - (tap12_at - tap11_at) - (tap10_at - tap9_at) - (tap8_at - tap7_at) - (tap6_at - tap5_at) - (tap4_at - tap3_at) - (tap2_at - tap1_at)) / 7 * 1e12
let tap1_minus_tap0_ps = (tap1_at - tap0_at) * 1e12
let tap2_minus_tap1_ps = (tap2_at - tap1_at) * 1e12
let tap16_minus_tap0_ps = (tap16_at - tap0_at) * 1e12
let fixed_delay_ps = (tap0_at - launch_at) * 1e12
let splitter_skew_ps = (b_in_at - a_in_at) * 1e12
let skew = 0
let widest = 0
let narrowest = 1
let s = abs(a0_at - b0_at)
if s > skew
  let skew = s
end
let s = abs(a1_at - b1_at)
if s > skew
  let skew = s
end
let s = abs(a2_at - b2_at)
if s > skew
  let skew = s
end
let s = abs(a3_at - b3_at)
if s > skew
  let skew = s
end
let s = abs(a4_at - b4_at)
if s > skew
  let skew = s
end
let s = abs(a5_at - b5_at)
if s > skew
  let skew = s
end
let s = abs(a6_at - b6_at)
if s > skew
  let skew = s
end
let s = abs(a7_at - b7_at)
if s > skew
  let skew = s
end
let s = abs(a8_at - b8_at)
if s > skew
  let skew = s
end
let s = abs(a9_at - b9_at)
if s > skew
  let skew = s
end
let s = abs(a10_at - b10_at)
if s > skew
  let skew = s
end
let s = abs(a11_at - b11_at)
if s > skew
  let skew = s
end
let s = abs(a12_at - b12_at)
if s > skew
  let skew = s
end
let s = abs(a13_at - b13_at)
if s > skew
  let skew = s
end
let s = abs(a14_at - b14_at)
if s > skew
  let skew = s
end
let s = abs(a15_at - b15_at)
if s > skew
  let skew = s
end
let s = abs(a16_at - b16_at)
if s > skew
  let skew = s
end
let w = tap1_at - tap0_at
if w > widest
  let widest = w
end
if w < narrowest
  let narrowest = w
end
let w = tap2_at - tap1_at
if w > widest
  let widest = w
end
if w < narrowest
  let narrowest = w
end
let w = tap3_at - tap2_at
if w > widest
  let widest = w
end
if w < narrowest
  let narrowest = w
end
let w = tap4_at - tap3_at
if w > widest
  let widest = w
end
if w < narrowest
  let narrowest = w
end
let w = tap5_at - tap4_at
if w > widest
  let widest = w
end
if w < narrowest
  let narrowest = w
end
let w = tap6_at - tap5_at
if w > widest
  let widest = w
end
if w < narrowest
  let narrowest = w
end
let w = tap7_at - tap6_at
if w > widest
  let widest = w
end
if w < narrowest
  let narrowest = w
end
let w = tap8_at - tap7_at
if w > widest
  let widest = w
end
if w < narrowest
  let narrowest = w
end
let w = tap9_at - tap8_at
if w > widest
  let widest = w
end
if w < narrowest
  let narrowest = w
end
let w = tap10_at - tap9_at
if w > widest
  let widest = w
end
if w < narrowest
  let narrowest = w
end
let w = tap11_at - tap10_at
if w > widest
  let widest = w
end
if w < narrowest
  let narrowest = w
end
let w = tap12_at - tap11_at
if w > widest
  let widest = w
end
if w < narrowest
  let narrowest = w
end
let w = tap13_at - tap12_at
if w > widest
  let widest = w
end
if w < narrowest
  let narrowest = w
end
let w = tap14_at - tap13_at
if w > widest
  let widest = w
end
if w < narrowest
  let narrowest = w
end
let w = tap15_at - tap14_at
if w > widest
  let widest = w
end
if w < narrowest
  let narrowest = w
end
let w = tap16_at - tap15_at
if w > widest
  let widest = w
end
if w < narrowest
  let narrowest = w
end
let rail_skew_ps = skew * 1e12
let rail_skew8_ps = (a8_at - b8_at) * 1e12
let widest_tap_step_ps = widest * 1e12
let narrowest_tap_step_ps = narrowest * 1e12
let energy_pj = -charge * supply * 1e12
echo "gain_delay_ps = $&gain_delay_ps"
echo "step_alternation_ps = $&step_alternation_ps"
echo "tap1_minus_tap0_ps = $&tap1_minus_tap0_ps"
echo "tap2_minus_tap1_ps = $&tap2_minus_tap1_ps"
echo "tap16_minus_tap0_ps = $&tap16_minus_tap0_ps"
echo "widest_tap_step_ps = $&widest_tap_step_ps"
echo "narrowest_tap_step_ps = $&narrowest_tap_step_ps"
echo "rail_skew_ps = $&rail_skew_ps"
echo "rail_skew8_ps = $&rail_skew8_ps"
echo "splitter_skew_ps = $&splitter_skew_ps"
echo "fixed_delay_ps = $&fixed_delay_ps"
echo "energy_pj = $&energy_pj"
echo "points = $&points"
.endc
.end
