Selector branch: select set time, tap to output delay, branch against start copy

.include ../spice/selector.spice

* The default truncation tolerance (trtol=7) puts crossing times up to 0.9 ps off, so it is
* tightened here. The step is still set by the truncation error.
.option trtol=0.1

* SUPPLY
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 2
cpin vdd 0 20p

* ARM
varm arm_src 0 PWL(0 0 0.300n 0 0.340n {vdd} 3.000n {vdd} 3.040n 0 4.600n 0 4.640n {vdd} 7.000n {vdd} 7.040n 0 8.300n 0 8.340n {vdd} 11.000n {vdd} 11.040n 0)
rarm arm_src arm 500

* GRANTS
* Event 1 is code 8 with the grants after ARM. In event 2, code 0, WIN_STOP1 is high before ARM
* and is handed over 80 ps after ARM starts, as when STOP falls just after START, and
* mutex 2 follows 40 ps later. Event 3 is code 16.
vstart1 win_start1_src 0 PWL(0 0 0.600n 0 0.640n {vdd} 3.300n {vdd} 3.340n 0 4.680n 0 4.720n {vdd} 7.300n {vdd} 7.340n 0 8.600n 0 8.640n {vdd} 11.300n {vdd} 11.340n 0)
rstart1 win_start1_src win_start1 500
cstart1 win_start1 0 1.5f
vstart2 win_start2_src 0 PWL(0 0 0.600n 0 0.640n {vdd} 3.300n {vdd} 3.340n 0 4.720n 0 4.760n {vdd} 7.300n {vdd} 7.340n 0 8.600n 0 8.640n {vdd} 11.300n {vdd} 11.340n 0)
rstart2 win_start2_src win_start2 500
cstart2 win_start2 0 1.5f
vstart3 win_start3_src 0 PWL(0 0 0.600n 0 0.640n {vdd} 3.300n {vdd} 3.340n 0 8.600n 0 8.640n {vdd} 11.300n {vdd} 11.340n 0)
rstart3 win_start3_src win_start3 500
cstart3 win_start3 0 1.5f
vstart4 win_start4_src 0 PWL(0 0 0.600n 0 0.640n {vdd} 3.300n {vdd} 3.340n 0 8.600n 0 8.640n {vdd} 11.300n {vdd} 11.340n 0)
rstart4 win_start4_src win_start4 500
cstart4 win_start4 0 1.5f
vstart5 win_start5_src 0 PWL(0 0 0.600n 0 0.640n {vdd} 3.300n {vdd} 3.340n 0 8.600n 0 8.640n {vdd} 11.300n {vdd} 11.340n 0)
rstart5 win_start5_src win_start5 500
cstart5 win_start5 0 1.5f
vstart6 win_start6_src 0 PWL(0 0 0.600n 0 0.640n {vdd} 3.300n {vdd} 3.340n 0 8.600n 0 8.640n {vdd} 11.300n {vdd} 11.340n 0)
rstart6 win_start6_src win_start6 500
cstart6 win_start6 0 1.5f
vstart7 win_start7_src 0 PWL(0 0 0.600n 0 0.640n {vdd} 3.300n {vdd} 3.340n 0 8.600n 0 8.640n {vdd} 11.300n {vdd} 11.340n 0)
rstart7 win_start7_src win_start7 500
cstart7 win_start7 0 1.5f
vstart8 win_start8_src 0 PWL(0 0 0.600n 0 0.640n {vdd} 3.300n {vdd} 3.340n 0 8.600n 0 8.640n {vdd} 11.300n {vdd} 11.340n 0)
rstart8 win_start8_src win_start8 500
cstart8 win_start8 0 1.5f
vstart9 win_start9_src 0 PWL(0 0 8.600n 0 8.640n {vdd} 11.300n {vdd} 11.340n 0)
rstart9 win_start9_src win_start9 500
cstart9 win_start9 0 1.5f
vstart10 win_start10_src 0 PWL(0 0 8.600n 0 8.640n {vdd} 11.300n {vdd} 11.340n 0)
rstart10 win_start10_src win_start10 500
cstart10 win_start10 0 1.5f
vstart11 win_start11_src 0 PWL(0 0 8.600n 0 8.640n {vdd} 11.300n {vdd} 11.340n 0)
rstart11 win_start11_src win_start11 500
cstart11 win_start11 0 1.5f
vstart12 win_start12_src 0 PWL(0 0 8.600n 0 8.640n {vdd} 11.300n {vdd} 11.340n 0)
rstart12 win_start12_src win_start12 500
cstart12 win_start12 0 1.5f
vstart13 win_start13_src 0 PWL(0 0 8.600n 0 8.640n {vdd} 11.300n {vdd} 11.340n 0)
rstart13 win_start13_src win_start13 500
cstart13 win_start13 0 1.5f
vstart14 win_start14_src 0 PWL(0 0 8.600n 0 8.640n {vdd} 11.300n {vdd} 11.340n 0)
rstart14 win_start14_src win_start14 500
cstart14 win_start14 0 1.5f
vstart15 win_start15_src 0 PWL(0 0 8.600n 0 8.640n {vdd} 11.300n {vdd} 11.340n 0)
rstart15 win_start15_src win_start15 500
cstart15 win_start15 0 1.5f
vstart16 win_start16_src 0 PWL(0 0 8.600n 0 8.640n {vdd} 11.300n {vdd} 11.340n 0)
rstart16 win_start16_src win_start16 500
cstart16 win_start16 0 1.5f
vstop1 win_stop1_src 0 PWL(0 0 4.100n 0 4.140n {vdd} 4.680n {vdd} 4.720n 0)
rstop1 win_stop1_src win_stop1 500
cstop1 win_stop1 0 1.5f
vstop2 win_stop2_src 0 PWL(0 0 4.100n 0 4.140n {vdd} 4.720n {vdd} 4.760n 0)
rstop2 win_stop2_src win_stop2 500
cstop2 win_stop2 0 1.5f
vstop3 win_stop3_src 0 PWL(0 0 4.100n 0 4.140n {vdd} 7.300n {vdd} 7.340n 0)
rstop3 win_stop3_src win_stop3 500
cstop3 win_stop3 0 1.5f
vstop4 win_stop4_src 0 PWL(0 0 4.100n 0 4.140n {vdd} 7.300n {vdd} 7.340n 0)
rstop4 win_stop4_src win_stop4 500
cstop4 win_stop4 0 1.5f
vstop5 win_stop5_src 0 PWL(0 0 4.100n 0 4.140n {vdd} 7.300n {vdd} 7.340n 0)
rstop5 win_stop5_src win_stop5 500
cstop5 win_stop5 0 1.5f
vstop6 win_stop6_src 0 PWL(0 0 4.100n 0 4.140n {vdd} 7.300n {vdd} 7.340n 0)
rstop6 win_stop6_src win_stop6 500
cstop6 win_stop6 0 1.5f
vstop7 win_stop7_src 0 PWL(0 0 4.100n 0 4.140n {vdd} 7.300n {vdd} 7.340n 0)
rstop7 win_stop7_src win_stop7 500
cstop7 win_stop7 0 1.5f
vstop8 win_stop8_src 0 PWL(0 0 4.100n 0 4.140n {vdd} 7.300n {vdd} 7.340n 0)
rstop8 win_stop8_src win_stop8 500
cstop8 win_stop8 0 1.5f
vstop9 win_stop9_src 0 PWL(0 0 0.600n 0 0.640n {vdd} 3.300n {vdd} 3.340n 0 4.100n 0 4.140n {vdd} 7.300n {vdd} 7.340n 0)
rstop9 win_stop9_src win_stop9 500
cstop9 win_stop9 0 1.5f
vstop10 win_stop10_src 0 PWL(0 0 0.600n 0 0.640n {vdd} 3.300n {vdd} 3.340n 0 4.100n 0 4.140n {vdd} 7.300n {vdd} 7.340n 0)
rstop10 win_stop10_src win_stop10 500
cstop10 win_stop10 0 1.5f
vstop11 win_stop11_src 0 PWL(0 0 0.600n 0 0.640n {vdd} 3.300n {vdd} 3.340n 0 4.100n 0 4.140n {vdd} 7.300n {vdd} 7.340n 0)
rstop11 win_stop11_src win_stop11 500
cstop11 win_stop11 0 1.5f
vstop12 win_stop12_src 0 PWL(0 0 0.600n 0 0.640n {vdd} 3.300n {vdd} 3.340n 0 4.100n 0 4.140n {vdd} 7.300n {vdd} 7.340n 0)
rstop12 win_stop12_src win_stop12 500
cstop12 win_stop12 0 1.5f
vstop13 win_stop13_src 0 PWL(0 0 0.600n 0 0.640n {vdd} 3.300n {vdd} 3.340n 0 4.100n 0 4.140n {vdd} 7.300n {vdd} 7.340n 0)
rstop13 win_stop13_src win_stop13 500
cstop13 win_stop13 0 1.5f
vstop14 win_stop14_src 0 PWL(0 0 0.600n 0 0.640n {vdd} 3.300n {vdd} 3.340n 0 4.100n 0 4.140n {vdd} 7.300n {vdd} 7.340n 0)
rstop14 win_stop14_src win_stop14 500
cstop14 win_stop14 0 1.5f
vstop15 win_stop15_src 0 PWL(0 0 0.600n 0 0.640n {vdd} 3.300n {vdd} 3.340n 0 4.100n 0 4.140n {vdd} 7.300n {vdd} 7.340n 0)
rstop15 win_stop15_src win_stop15 500
cstop15 win_stop15 0 1.5f
vstop16 win_stop16_src 0 PWL(0 0 0.600n 0 0.640n {vdd} 3.300n {vdd} 3.340n 0 4.100n 0 4.140n {vdd} 7.300n {vdd} 7.340n 0)
rstop16 win_stop16_src win_stop16 500
cstop16 win_stop16 0 1.5f

* TAPS
* Tap k rises 30 ps after tap k-1, so the output tells which tap went through.
vtap0 tap0_src 0 PWL(0 0 1.500n 0 1.540n {vdd} 3.500n {vdd} 3.540n 0 5.500n 0 5.540n {vdd} 7.500n {vdd} 7.540n 0 9.500n 0 9.540n {vdd} 11.500n {vdd} 11.540n 0)
rtap0 tap0_src tap0 500
ctap0 tap0 0 1.5f
vtap1 tap1_src 0 PWL(0 0 1.530n 0 1.570n {vdd} 3.500n {vdd} 3.540n 0 5.530n 0 5.570n {vdd} 7.500n {vdd} 7.540n 0 9.530n 0 9.570n {vdd} 11.500n {vdd} 11.540n 0)
rtap1 tap1_src tap1 500
ctap1 tap1 0 1.5f
vtap2 tap2_src 0 PWL(0 0 1.560n 0 1.600n {vdd} 3.500n {vdd} 3.540n 0 5.560n 0 5.600n {vdd} 7.500n {vdd} 7.540n 0 9.560n 0 9.600n {vdd} 11.500n {vdd} 11.540n 0)
rtap2 tap2_src tap2 500
ctap2 tap2 0 1.5f
vtap3 tap3_src 0 PWL(0 0 1.590n 0 1.630n {vdd} 3.500n {vdd} 3.540n 0 5.590n 0 5.630n {vdd} 7.500n {vdd} 7.540n 0 9.590n 0 9.630n {vdd} 11.500n {vdd} 11.540n 0)
rtap3 tap3_src tap3 500
ctap3 tap3 0 1.5f
vtap4 tap4_src 0 PWL(0 0 1.620n 0 1.660n {vdd} 3.500n {vdd} 3.540n 0 5.620n 0 5.660n {vdd} 7.500n {vdd} 7.540n 0 9.620n 0 9.660n {vdd} 11.500n {vdd} 11.540n 0)
rtap4 tap4_src tap4 500
ctap4 tap4 0 1.5f
vtap5 tap5_src 0 PWL(0 0 1.650n 0 1.690n {vdd} 3.500n {vdd} 3.540n 0 5.650n 0 5.690n {vdd} 7.500n {vdd} 7.540n 0 9.650n 0 9.690n {vdd} 11.500n {vdd} 11.540n 0)
rtap5 tap5_src tap5 500
ctap5 tap5 0 1.5f
vtap6 tap6_src 0 PWL(0 0 1.680n 0 1.720n {vdd} 3.500n {vdd} 3.540n 0 5.680n 0 5.720n {vdd} 7.500n {vdd} 7.540n 0 9.680n 0 9.720n {vdd} 11.500n {vdd} 11.540n 0)
rtap6 tap6_src tap6 500
ctap6 tap6 0 1.5f
vtap7 tap7_src 0 PWL(0 0 1.710n 0 1.750n {vdd} 3.500n {vdd} 3.540n 0 5.710n 0 5.750n {vdd} 7.500n {vdd} 7.540n 0 9.710n 0 9.750n {vdd} 11.500n {vdd} 11.540n 0)
rtap7 tap7_src tap7 500
ctap7 tap7 0 1.5f
vtap8 tap8_src 0 PWL(0 0 1.740n 0 1.780n {vdd} 3.500n {vdd} 3.540n 0 5.740n 0 5.780n {vdd} 7.500n {vdd} 7.540n 0 9.740n 0 9.780n {vdd} 11.500n {vdd} 11.540n 0)
rtap8 tap8_src tap8 500
ctap8 tap8 0 1.5f
vtap9 tap9_src 0 PWL(0 0 1.770n 0 1.810n {vdd} 3.500n {vdd} 3.540n 0 5.770n 0 5.810n {vdd} 7.500n {vdd} 7.540n 0 9.770n 0 9.810n {vdd} 11.500n {vdd} 11.540n 0)
rtap9 tap9_src tap9 500
ctap9 tap9 0 1.5f
vtap10 tap10_src 0 PWL(0 0 1.800n 0 1.840n {vdd} 3.500n {vdd} 3.540n 0 5.800n 0 5.840n {vdd} 7.500n {vdd} 7.540n 0 9.800n 0 9.840n {vdd} 11.500n {vdd} 11.540n 0)
rtap10 tap10_src tap10 500
ctap10 tap10 0 1.5f
vtap11 tap11_src 0 PWL(0 0 1.830n 0 1.870n {vdd} 3.500n {vdd} 3.540n 0 5.830n 0 5.870n {vdd} 7.500n {vdd} 7.540n 0 9.830n 0 9.870n {vdd} 11.500n {vdd} 11.540n 0)
rtap11 tap11_src tap11 500
ctap11 tap11 0 1.5f
vtap12 tap12_src 0 PWL(0 0 1.860n 0 1.900n {vdd} 3.500n {vdd} 3.540n 0 5.860n 0 5.900n {vdd} 7.500n {vdd} 7.540n 0 9.860n 0 9.900n {vdd} 11.500n {vdd} 11.540n 0)
rtap12 tap12_src tap12 500
ctap12 tap12 0 1.5f
vtap13 tap13_src 0 PWL(0 0 1.890n 0 1.930n {vdd} 3.500n {vdd} 3.540n 0 5.890n 0 5.930n {vdd} 7.500n {vdd} 7.540n 0 9.890n 0 9.930n {vdd} 11.500n {vdd} 11.540n 0)
rtap13 tap13_src tap13 500
ctap13 tap13 0 1.5f
vtap14 tap14_src 0 PWL(0 0 1.920n 0 1.960n {vdd} 3.500n {vdd} 3.540n 0 5.920n 0 5.960n {vdd} 7.500n {vdd} 7.540n 0 9.920n 0 9.960n {vdd} 11.500n {vdd} 11.540n 0)
rtap14 tap14_src tap14 500
ctap14 tap14 0 1.5f
vtap15 tap15_src 0 PWL(0 0 1.950n 0 1.990n {vdd} 3.500n {vdd} 3.540n 0 5.950n 0 5.990n {vdd} 7.500n {vdd} 7.540n 0 9.950n 0 9.990n {vdd} 11.500n {vdd} 11.540n 0)
rtap15 tap15_src tap15 500
ctap15 tap15 0 1.5f
vtap16 tap16_src 0 PWL(0 0 1.980n 0 2.020n {vdd} 3.500n {vdd} 3.540n 0 5.980n 0 6.020n {vdd} 7.500n {vdd} 7.540n 0 9.980n 0 10.020n {vdd} 11.500n {vdd} 11.540n 0)
rtap16 tap16_src tap16 500
ctap16 tap16 0 1.5f

* SELECTOR AND OUTPUT LOADS
xsel tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ win_start1 win_start2 win_start3 win_start4 win_start5 win_start6 win_start7 win_start8 win_start9 win_start10 win_start11 win_start12 win_start13 win_start14 win_start15 win_start16
+ win_stop1 win_stop2 win_stop3 win_stop4 win_stop5 win_stop6 win_stop7 win_stop8 win_stop9 win_stop10 win_stop11 win_stop12 win_stop13 win_stop14 win_stop15 win_stop16
+ arm out_start out_stop vdd 0 selector
cout_start out_start 0 30f
cout_stop out_stop 0 30f

.csparam half = {vdd/2}
.csparam supply = {vdd}

.control
save i(vsupply) v(arm) v(win_start8) v(win_stop1) v(tap0) v(tap8) v(tap16) v(out_start) v(out_stop)
+ v(xsel.xbranch0.sel) v(xsel.xbranch8.sel) v(xsel.xcopy.sel)
tran 50p 12n
let points = length(time)

* EVENT 1, CODE 8
meas tran arm_1 when v(arm)=$&half rise=1
meas tran grant_1 when v(win_start8)=$&half rise=1
meas tran sel_1 when v(xsel.xbranch8.sel)=$&half rise=1
meas tran tap0_1 when v(tap0)=$&half rise=1
meas tran tap8_1 when v(tap8)=$&half rise=1
meas tran start_1 when v(out_start)=$&half rise=1
meas tran stop_1 when v(out_stop)=$&half rise=1
meas tran arm_fall_1 when v(arm)=$&half fall=1
meas tran clear_1 when v(xsel.xbranch8.sel)=$&half fall=1
meas tran stop_fall_1 when v(out_stop)=$&half fall=1
meas tran charge_1 integ i(vsupply) from=0.1n to=4.1n

* EVENT 2, CODE 0 WITH A SHORT OVERLAP
meas tran arm_2 when v(arm)=$&half rise=2
meas tran grant_2 when v(win_stop1)=$&half rise=1
meas tran grant_end_2 when v(win_stop1)=$&half fall=1
meas tran sel_2 when v(xsel.xbranch0.sel)=$&half rise=1
meas tran start_2 when v(out_start)=$&half rise=2
meas tran stop_2 when v(out_stop)=$&half rise=2

* EVENT 3, CODE 16
meas tran tap0_3 when v(tap0)=$&half rise=3
meas tran tap16_3 when v(tap16)=$&half rise=3
meas tran start_3 when v(out_start)=$&half rise=3
meas tran stop_3 when v(out_stop)=$&half rise=3

* FIGURES
let later_1 = (arm_1 + grant_1 + abs(arm_1 - grant_1)) / 2
let later_2 = (arm_2 + grant_2 + abs(arm_2 - grant_2)) / 2
let set_after_grant_ps = (sel_1 - later_1) * 1e12
let set_after_arm_ps = (sel_2 - later_2) * 1e12
let overlap_ps = (grant_end_2 - arm_2) * 1e12
let clear_ps = (clear_1 - arm_fall_1) * 1e12
let out_fall_ps = (stop_fall_1 - arm_fall_1) * 1e12
let tap_to_out_ps = (stop_1 - tap8_1) * 1e12
let copy_path_ps = (start_1 - tap0_1) * 1e12
let path_difference_ps = tap_to_out_ps - copy_path_ps
let path16_difference_ps = ((stop_3 - tap16_3) - (start_3 - tap0_3)) * 1e12
let code0_interval_ps = (stop_2 - start_2) * 1e12
let energy_pj = -charge_1 * supply * 1e12
echo "set_after_grant_ps = $&set_after_grant_ps"
echo "set_after_arm_ps = $&set_after_arm_ps"
echo "overlap_ps = $&overlap_ps"
echo "clear_ps = $&clear_ps"
echo "out_fall_ps = $&out_fall_ps"
echo "tap_to_out_ps = $&tap_to_out_ps"
echo "copy_path_ps = $&copy_path_ps"
echo "path_difference_ps = $&path_difference_ps"
echo "path16_difference_ps = $&path16_difference_ps"
echo "code0_interval_ps = $&code0_interval_ps"
echo "energy_pj = $&energy_pj"
echo "points = $&points"
.endc
.end
