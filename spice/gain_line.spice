.subckt gain_line LAUNCH TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 VDD VSS
xdelay LAUNCH delayed VDD VSS fixed_delay
xline delayed TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 VDD VSS gain_stages
.ends gain_line

.subckt fixed_delay A Y VDD VSS

* FIXED DELAY
* 24 half-width buffers (fixed_buffer) and 2 full delay_buffers, which drive the rail splitter.
* The fixed delay only loads itself, so half width keeps the ratios and tracks the lines. The
* count covers the latest select at range 1 and ss_cold with the slow mutex decision of a near
* tie. On the extracted core, stage 16 of the start line comes 0.53 ns later at ss_cold and
* range 1 than on the schematic with its first wire estimates, so six half-width buffers (about
* 0.1 ns each at ss_cold) were added to the 20 that the schematic needed.
xdelay1 A delay_mid1 delay1 VDD VSS fixed_buffer
xdelay2 delay1 delay_mid2 delay2 VDD VSS fixed_buffer
xdelay3 delay2 delay_mid3 delay3 VDD VSS fixed_buffer
xdelay4 delay3 delay_mid4 delay4 VDD VSS fixed_buffer
xdelay5 delay4 delay_mid5 delay5 VDD VSS fixed_buffer
xdelay6 delay5 delay_mid6 delay6 VDD VSS fixed_buffer
xdelay7 delay6 delay_mid7 delay7 VDD VSS fixed_buffer
xdelay8 delay7 delay_mid8 delay8 VDD VSS fixed_buffer
xdelay9 delay8 delay_mid9 delay9 VDD VSS fixed_buffer
xdelay10 delay9 delay_mid10 delay10 VDD VSS fixed_buffer
xdelay11 delay10 delay_mid11 delay11 VDD VSS fixed_buffer
xdelay12 delay11 delay_mid12 delay12 VDD VSS fixed_buffer
xdelay13 delay12 delay_mid13 delay13 VDD VSS fixed_buffer
xdelay14 delay13 delay_mid14 delay14 VDD VSS fixed_buffer
xdelay15 delay14 delay_mid15 delay15 VDD VSS fixed_buffer
xdelay16 delay15 delay_mid16 delay16 VDD VSS fixed_buffer
xdelay17 delay16 delay_mid17 delay17 VDD VSS fixed_buffer
xdelay18 delay17 delay_mid18 delay18 VDD VSS fixed_buffer
xdelay19 delay18 delay_mid19 delay19 VDD VSS fixed_buffer
xdelay20 delay19 delay_mid20 delay20 VDD VSS fixed_buffer
xdelay21 delay20 delay_mid21 delay21 VDD VSS fixed_buffer
xdelay22 delay21 delay_mid22 delay22 VDD VSS fixed_buffer
xdelay23 delay22 delay_mid23 delay23 VDD VSS fixed_buffer
xdelay24 delay23 delay_mid24 delay24 VDD VSS fixed_buffer
xdelay25 delay24 delay_mid25 delay25 VDD VSS delay_buffer
xdelay26 delay25 delay_mid26 Y VDD VSS delay_buffer
.ends fixed_delay

.subckt gain_stages A TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 VDD VSS

* RAIL SPLITTER
* Launches rail a falling and rail b rising together. The splitter outputs carry a unit
* load like every gain-line node, so that stage 0 sees the usual edges.
xsplit A a_in b_in VDD VSS rail_splitter
xload_in a_in b_in VDD VSS VDD VSS unit_load

* GAIN STAGES
* Stage k drives tap k from the rail that rises there (a for even k, b for odd k). The tap
* buffer on the other rail is the matching dummy. Stages 17 and 18 are end dummies, two
* deep so that stage 16 sees the same edges and Miller load as every other stage.
* Each stage carries one unit load, MID on its falling rail and Y on its rising rail.
xstage0 a_in b_in a0 b0 TAP0 tap_dummy_b0 VDD VSS gain_stage
xload0 b0 a0 VDD VSS VDD VSS unit_load
xstage1 a0 b0 a1 b1 tap_dummy_a1 TAP1 VDD VSS gain_stage
xload1 a1 b1 VDD VSS VDD VSS unit_load
xstage2 a1 b1 a2 b2 TAP2 tap_dummy_b2 VDD VSS gain_stage
xload2 b2 a2 VDD VSS VDD VSS unit_load
xstage3 a2 b2 a3 b3 tap_dummy_a3 TAP3 VDD VSS gain_stage
xload3 a3 b3 VDD VSS VDD VSS unit_load
xstage4 a3 b3 a4 b4 TAP4 tap_dummy_b4 VDD VSS gain_stage
xload4 b4 a4 VDD VSS VDD VSS unit_load
xstage5 a4 b4 a5 b5 tap_dummy_a5 TAP5 VDD VSS gain_stage
xload5 a5 b5 VDD VSS VDD VSS unit_load
xstage6 a5 b5 a6 b6 TAP6 tap_dummy_b6 VDD VSS gain_stage
xload6 b6 a6 VDD VSS VDD VSS unit_load
xstage7 a6 b6 a7 b7 tap_dummy_a7 TAP7 VDD VSS gain_stage
xload7 a7 b7 VDD VSS VDD VSS unit_load
xstage8 a7 b7 a8 b8 TAP8 tap_dummy_b8 VDD VSS gain_stage
xload8 b8 a8 VDD VSS VDD VSS unit_load
xstage9 a8 b8 a9 b9 tap_dummy_a9 TAP9 VDD VSS gain_stage
xload9 a9 b9 VDD VSS VDD VSS unit_load
xstage10 a9 b9 a10 b10 TAP10 tap_dummy_b10 VDD VSS gain_stage
xload10 b10 a10 VDD VSS VDD VSS unit_load
xstage11 a10 b10 a11 b11 tap_dummy_a11 TAP11 VDD VSS gain_stage
xload11 a11 b11 VDD VSS VDD VSS unit_load
xstage12 a11 b11 a12 b12 TAP12 tap_dummy_b12 VDD VSS gain_stage
xload12 b12 a12 VDD VSS VDD VSS unit_load
xstage13 a12 b12 a13 b13 tap_dummy_a13 TAP13 VDD VSS gain_stage
xload13 a13 b13 VDD VSS VDD VSS unit_load
xstage14 a13 b13 a14 b14 TAP14 tap_dummy_b14 VDD VSS gain_stage
xload14 b14 a14 VDD VSS VDD VSS unit_load
xstage15 a14 b14 a15 b15 tap_dummy_a15 TAP15 VDD VSS gain_stage
xload15 a15 b15 VDD VSS VDD VSS unit_load
xstage16 a15 b15 a16 b16 TAP16 tap_dummy_b16 VDD VSS gain_stage
xload16 b16 a16 VDD VSS VDD VSS unit_load
xstage17 a16 b16 a17 b17 tap_dummy_a17 tap_dummy_b17 VDD VSS gain_stage
xload17 a17 b17 VDD VSS VDD VSS unit_load
xstage18 a17 b17 a18 b18 tap_dummy_a18 tap_dummy_b18 VDD VSS gain_stage
.ends gain_stages
