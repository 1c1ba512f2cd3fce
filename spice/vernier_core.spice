.subckt vernier_core START STOP RANGE LAUNCH WIN_START1 WIN_START2 WIN_START3 WIN_START4 WIN_START5
+ WIN_START6 WIN_START7 WIN_START8 WIN_START9 WIN_START10 WIN_START11 WIN_START12 WIN_START13
+ WIN_START14 WIN_START15 WIN_START16 WIN_STOP1 WIN_STOP2 WIN_STOP3 WIN_STOP4 WIN_STOP5 WIN_STOP6
+ WIN_STOP7 WIN_STOP8 WIN_STOP9 WIN_STOP10 WIN_STOP11 WIN_STOP12 WIN_STOP13 WIN_STOP14 WIN_STOP15
+ WIN_STOP16 VDD VSS

* INPUT BUFFERS
xin_start START start_in_mid start0 VDD VSS input_buffer
xin_stop STOP stop_in_mid stop0 VDD VSS input_buffer
cw_start_in_mid start_in_mid VSS 6.1f  $ every cw_ value here is the drawn core's extracted wiring
cw_stop_in_mid stop_in_mid VSS 6.1f
cw_start0 start0 VSS 6.4f
cw_stop0 stop0 VSS 6.4f

* LAUNCH BUFFER AND ITS DUMMY
* The dummy gives stop0 the same load and Miller charge as start0.
xlaunch start0 launch_mid LAUNCH VDD VSS delay_buffer
xlaunch_dummy stop0 launch_dummy_mid launch_dummy VDD VSS delay_buffer
cw_launch_dummy launch_dummy VSS 2.2f  $ the same stub as LAUNCH's

* RANGE DRIVER
xrange RANGE enb en VDD VSS delay_buffer
cw_en en VSS 109f                      $ 232 um along the core beside three other tracks
cw_enb enb VSS 71f

* STAGES
xstage1 start0 stop0 start1 stop1 en enb WIN_START1 WIN_STOP1 VDD VSS vernier_stage
xstage2 start1 stop1 start2 stop2 en enb WIN_START2 WIN_STOP2 VDD VSS vernier_stage
xstage3 start2 stop2 start3 stop3 en enb WIN_START3 WIN_STOP3 VDD VSS vernier_stage
xstage4 start3 stop3 start4 stop4 en enb WIN_START4 WIN_STOP4 VDD VSS vernier_stage
xstage5 start4 stop4 start5 stop5 en enb WIN_START5 WIN_STOP5 VDD VSS vernier_stage
xstage6 start5 stop5 start6 stop6 en enb WIN_START6 WIN_STOP6 VDD VSS vernier_stage
xstage7 start6 stop6 start7 stop7 en enb WIN_START7 WIN_STOP7 VDD VSS vernier_stage
xstage8 start7 stop7 start8 stop8 en enb WIN_START8 WIN_STOP8 VDD VSS vernier_stage
xstage9 start8 stop8 start9 stop9 en enb WIN_START9 WIN_STOP9 VDD VSS vernier_stage
xstage10 start9 stop9 start10 stop10 en enb WIN_START10 WIN_STOP10 VDD VSS vernier_stage
xstage11 start10 stop10 start11 stop11 en enb WIN_START11 WIN_STOP11 VDD VSS vernier_stage
xstage12 start11 stop11 start12 stop12 en enb WIN_START12 WIN_STOP12 VDD VSS vernier_stage
xstage13 start12 stop12 start13 stop13 en enb WIN_START13 WIN_STOP13 VDD VSS vernier_stage
xstage14 start13 stop13 start14 stop14 en enb WIN_START14 WIN_STOP14 VDD VSS vernier_stage
xstage15 start14 stop14 start15 stop15 en enb WIN_START15 WIN_STOP15 VDD VSS vernier_stage
xstage16 start15 stop15 start16 stop16 en enb WIN_START16 WIN_STOP16 VDD VSS vernier_stage

* END DUMMIES
* Stage 16 sees the same next-stage load as every other stage.
xend_start start16 end_start_mid end_start VDD VSS line_buffer
xend_start_a end_start_mid end_start VDD VSS VDD VSS unit_load
xend_start_b end_start_mid end_start en enb VDD VSS unit_load
xend_stop stop16 end_stop_mid end_stop VDD VSS line_buffer
xend_stop_a end_stop_mid end_stop VSS VDD VDD VSS unit_load
xend_stop_b end_stop_mid end_stop VSS VDD VDD VSS unit_load
cw_end_start_mid end_start_mid VSS 2.4f
cw_end_stop_mid end_stop_mid VSS 2.4f

* DECOUPLING
* Gate capacitors between the rails in the free rows, on each side of the centre line: in the
* arbiter row eight under the front, six under the end dummies and four under the control ties,
* then eight in the front's switch row and four in the line row beside the control ties.
xdecap1 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap2 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap3 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap4 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap5 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap6 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap7 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap8 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap9 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap10 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap11 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap12 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap13 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap14 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap15 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap16 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap17 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap18 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap19 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap20 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap21 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap22 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap23 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap24 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap25 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap26 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap27 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap28 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap29 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap30 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap31 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap32 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap33 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap34 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap35 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap36 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
xdecap37 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap38 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap39 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap40 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap41 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap42 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap43 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap44 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap45 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap46 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap47 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap48 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap49 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap50 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap51 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap52 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap53 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap54 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap55 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap56 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap57 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap58 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap59 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
xdecap60 VSS VDD VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1

.ends vernier_core
