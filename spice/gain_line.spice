.subckt gain_line LAUNCH TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 VDD VSS
xdelay LAUNCH delayed VDD VSS fixed_delay
xline delayed TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 VDD VSS gain_stages
.ends gain_line

.subckt fixed_delay A Y VDD VSS

* STAGES
* Five fixed_buffer stages, skewed into the rising edge, a balanced fixed_balanced stage, and a
* delay_buffer that gives the splitter a sharp edge. The count is set by the slowest decision at
* ss_cold on the drawn core. Single whole-amplifier events there (extracted core, the earlier
* seven balanced stages) put the requests of mutex 15 at range 0 about 1.38 ns after START and
* those of mutex 16 at range 1 about 1.55 ns after it, and a select about 0.14 ns after its
* grant. Its tap came about 3.09 ns (tap 14) and 3.13 ns (tap 15) after START, so a decision had
* about 1.54 ns (mutex 15, range 0) and 1.41 ns (mutex 16, range 1). A decision took 1.0 ns at
* 0.5 ps from the tie and grew by 145 ps for each factor of e closer, so ties nearer than about
* 0.012 and 0.017 ps came late, while the transition events of a run lie 0.001 to 0.03 ps from
* their ties. The skewed stages put tap 0 0.96 ns later at ss_cold (0.37 ns at tt), and a
* decision there may then take 2.42 to 2.56 ns (`make decision`), which ties down to about
* 1e-5 ps meet. Their event devices are stacks of short-channel devices, which slow at low
* supply and cold as the mutex does: long-channel devices slowed more at ss, 1.08 V and 85 C
* than at ss_cold (3.36 against 2.60 ns for five stages) and would have put the code-16 output
* past the fall of ARM there. The balanced stage hands the delay_buffer the edge of before:
* driven straight from a skewed stage, the rails of the gain line came out of the splitter
* skewed, and its odd and even stages differed by up to 1.2 ps at tt. START stays high 6 ns,
* because ARM falls with START.
xdelay1 A delay_mid1 delay1 VDD VSS fixed_buffer
xdelay2 delay1 delay_mid2 delay2 VDD VSS fixed_buffer
xdelay3 delay2 delay_mid3 delay3 VDD VSS fixed_buffer
xdelay4 delay3 delay_mid4 delay4 VDD VSS fixed_buffer
xdelay5 delay4 delay_mid5 delay5 VDD VSS fixed_buffer
xdelay6 delay5 delay_mid6 delay6 VDD VSS fixed_balanced
xsharpen delay6 sharpen_mid Y VDD VSS delay_buffer

* WIRE ESTIMATES
cw_delay_mid1 delay_mid1 VSS 0.3f   $ 3 um inside the stage
cw_delay1 delay1 VSS 0.5f           $ 5 um to the next stage
cw_delay_mid2 delay_mid2 VSS 0.3f   $ 3 um inside the stage
cw_delay2 delay2 VSS 0.5f           $ 5 um to the next stage
cw_delay_mid3 delay_mid3 VSS 0.3f   $ 3 um inside the stage
cw_delay3 delay3 VSS 0.5f           $ 5 um to the next stage
cw_delay_mid4 delay_mid4 VSS 0.3f   $ 3 um inside the stage
cw_delay4 delay4 VSS 0.5f           $ 5 um to the next stage
cw_delay_mid5 delay_mid5 VSS 0.3f   $ 3 um inside the stage
cw_delay5 delay5 VSS 0.5f           $ 5 um to the next stage
cw_delay_mid6 delay_mid6 VSS 0.3f   $ 3 um inside the stage
cw_delay6 delay6 VSS 0.5f           $ 5 um to the next stage
cw_y Y VSS 0.5f                     $ 5 um to the splitter
cw_sharpen_mid sharpen_mid VSS 0.3f $ 3 um inside the buffer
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

* WIRE ESTIMATES
* Each rail node runs one stage pitch to the next stage's gates, with stubs to the
* cross-coupling, the tap buffer and the unit load, about 25 um. A tap runs 15 um across the
* selector row to its branch. A dummy tap goes nowhere and keeps only its stub inside the stage.
cw_a_in a_in VSS 2.5f
cw_b_in b_in VSS 2.5f
cw_a0 a0 VSS 2.5f
cw_b0 b0 VSS 2.5f
cw_a1 a1 VSS 2.5f
cw_b1 b1 VSS 2.5f
cw_a2 a2 VSS 2.5f
cw_b2 b2 VSS 2.5f
cw_a3 a3 VSS 2.5f
cw_b3 b3 VSS 2.5f
cw_a4 a4 VSS 2.5f
cw_b4 b4 VSS 2.5f
cw_a5 a5 VSS 2.5f
cw_b5 b5 VSS 2.5f
cw_a6 a6 VSS 2.5f
cw_b6 b6 VSS 2.5f
cw_a7 a7 VSS 2.5f
cw_b7 b7 VSS 2.5f
cw_a8 a8 VSS 2.5f
cw_b8 b8 VSS 2.5f
cw_a9 a9 VSS 2.5f
cw_b9 b9 VSS 2.5f
cw_a10 a10 VSS 2.5f
cw_b10 b10 VSS 2.5f
cw_a11 a11 VSS 2.5f
cw_b11 b11 VSS 2.5f
cw_a12 a12 VSS 2.5f
cw_b12 b12 VSS 2.5f
cw_a13 a13 VSS 2.5f
cw_b13 b13 VSS 2.5f
cw_a14 a14 VSS 2.5f
cw_b14 b14 VSS 2.5f
cw_a15 a15 VSS 2.5f
cw_b15 b15 VSS 2.5f
cw_a16 a16 VSS 2.5f
cw_b16 b16 VSS 2.5f
cw_a17 a17 VSS 2.5f
cw_b17 b17 VSS 2.5f
cw_a18 a18 VSS 2.5f
cw_b18 b18 VSS 2.5f
cw_tap0 TAP0 VSS 1.5f
cw_tap1 TAP1 VSS 1.5f
cw_tap2 TAP2 VSS 1.5f
cw_tap3 TAP3 VSS 1.5f
cw_tap4 TAP4 VSS 1.5f
cw_tap5 TAP5 VSS 1.5f
cw_tap6 TAP6 VSS 1.5f
cw_tap7 TAP7 VSS 1.5f
cw_tap8 TAP8 VSS 1.5f
cw_tap9 TAP9 VSS 1.5f
cw_tap10 TAP10 VSS 1.5f
cw_tap11 TAP11 VSS 1.5f
cw_tap12 TAP12 VSS 1.5f
cw_tap13 TAP13 VSS 1.5f
cw_tap14 TAP14 VSS 1.5f
cw_tap15 TAP15 VSS 1.5f
cw_tap16 TAP16 VSS 1.5f
cw_tap_dummy_b0 tap_dummy_b0 VSS 0.2f
cw_tap_dummy_a1 tap_dummy_a1 VSS 0.2f
cw_tap_dummy_b2 tap_dummy_b2 VSS 0.2f
cw_tap_dummy_a3 tap_dummy_a3 VSS 0.2f
cw_tap_dummy_b4 tap_dummy_b4 VSS 0.2f
cw_tap_dummy_a5 tap_dummy_a5 VSS 0.2f
cw_tap_dummy_b6 tap_dummy_b6 VSS 0.2f
cw_tap_dummy_a7 tap_dummy_a7 VSS 0.2f
cw_tap_dummy_b8 tap_dummy_b8 VSS 0.2f
cw_tap_dummy_a9 tap_dummy_a9 VSS 0.2f
cw_tap_dummy_b10 tap_dummy_b10 VSS 0.2f
cw_tap_dummy_a11 tap_dummy_a11 VSS 0.2f
cw_tap_dummy_b12 tap_dummy_b12 VSS 0.2f
cw_tap_dummy_a13 tap_dummy_a13 VSS 0.2f
cw_tap_dummy_b14 tap_dummy_b14 VSS 0.2f
cw_tap_dummy_a15 tap_dummy_a15 VSS 0.2f
cw_tap_dummy_b16 tap_dummy_b16 VSS 0.2f
cw_tap_dummy_a17 tap_dummy_a17 VSS 0.2f
cw_tap_dummy_b17 tap_dummy_b17 VSS 0.2f
cw_tap_dummy_a18 tap_dummy_a18 VSS 0.2f
cw_tap_dummy_b18 tap_dummy_b18 VSS 0.2f
.ends gain_stages
