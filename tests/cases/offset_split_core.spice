* two-stage vernier core, flat as Magic extracts it, written by hand for the offset_split tests
.subckt vernier_core START STOP RANGE LAUNCH WIN_START1 WIN_START2 WIN_STOP1 WIN_STOP2 VDD VSS
* INPUT BUFFERS
X0 start_in_mid START VSS VSS sg13_lv_nmos w=8u l=0.13u
X1 VDD START start_in_mid VDD sg13_lv_pmos w=12u l=0.13u
X2 VSS start_in_mid start0 VSS sg13_lv_nmos w=8u l=0.13u
X3 start0 start_in_mid VDD VDD sg13_lv_pmos
+ w=12.8u l=0.13u
X4 stop_in_mid STOP VSS VSS sg13_lv_nmos w=8u l=0.13u
X5 stop_in_mid STOP VDD VDD sg13_lv_pmos w=12u l=0.13u
X6 stop0 stop_in_mid VSS VSS sg13_lv_nmos w=8u l=0.13u
X7 VDD stop_in_mid stop0 VDD sg13_lv_pmos w=12.8u l=0.13u
* LAUNCH BUFFER AND DUMMY
X8 launch_mid start0 VSS VSS sg13_lv_nmos w=1.6u l=0.13u
X9 launch_mid start0 VDD VDD sg13_lv_pmos w=2.6u l=0.13u
X10 LAUNCH launch_mid VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X11 VDD launch_mid LAUNCH VDD sg13_lv_pmos w=4.2u l=0.13u
X12 launch_dummy_mid stop0 VSS VSS sg13_lv_nmos w=1.6u l=0.13u
X13 launch_dummy_mid stop0 VDD VDD sg13_lv_pmos w=2.6u l=0.13u
X14 launch_dummy launch_dummy_mid VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X15 launch_dummy launch_dummy_mid VDD VDD sg13_lv_pmos w=4.2u l=0.13u
* RANGE DRIVER
X16 enb RANGE VSS VSS sg13_lv_nmos w=1.6u l=0.13u
X17 enb RANGE VDD VDD sg13_lv_pmos w=2.6u l=0.13u
X18 en enb VSS VSS sg13_lv_nmos w=2.6u l=0.13u
X19 en enb VDD VDD sg13_lv_pmos w=4.2u l=0.13u
* STAGE 1 LINES
X20 xstage1_start_mid start0 VSS VSS sg13_lv_nmos w=1.6u l=0.13u
X21 xstage1_start_mid start0 VDD VDD sg13_lv_pmos w=1.86u l=0.13u
X22 start1 xstage1_start_mid VSS VSS sg13_lv_nmos w=1.86u l=0.13u mm_ok=0
X23 start1 xstage1_start_mid VDD VDD sg13_lv_pmos w=4.2u l=0.13u
X24 VSS stop0 xstage1_stop_mid VSS sg13_lv_nmos w=1.6u l=0.13u
X25 xstage1_stop_mid stop0 VDD VDD sg13_lv_pmos w=1.86u l=0.13u
X26 stop1 xstage1_stop_mid VSS VSS sg13_lv_nmos w=1.86u l=0.13u $ output of the stop line
X27 stop1 xstage1_stop_mid VDD VDD sg13_lv_pmos w=4.2u l=0.13u
X28 xstage1_xstart_b_platen start1 xstage1_xstart_b_platen VSS sg13_lv_nmos w=0.29u l=1u
X29 xstage1_xstart_b_platen en VSS VSS sg13_lv_nmos w=1.6u l=0.13u
X30 xstage1_xstart_b_platen en VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X31 xstage1_xstart_b_platep xstage1_start_mid xstage1_xstart_b_platep VDD sg13_lv_pmos w=0.15u l=0.62u
X32 xstage1_xstart_b_platep enb VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X33 xstage1_xstart_b_platep enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X34 net_25_79_n11_105 stop1 net_25_79_n11_105 VSS sg13_lv_nmos w=0.29u l=1u
X35 net_25_79_n11_105 VSS VSS VSS sg13_lv_nmos w=1.6u l=0.13u
X36 net_25_79_n11_105 VSS VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X37 net_22_55_n13_205 xstage1_stop_mid net_22_55_n13_205 VDD sg13_lv_pmos w=0.15u l=0.62u
X38 net_22_55_n13_205 VDD VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X39 net_22_55_n13_205 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* MUTEX 1
X40 xstage1_xmutex_rb1 start1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
X41 xstage1_xmutex_rb1 start1 VDD VDD sg13_lv_pmos w=0.2u l=0.13u
X42 xstage1_xmutex_rb2 stop1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
X43 xstage1_xmutex_rb2 stop1 VDD VDD sg13_lv_pmos w=0.2u l=0.13u
X44 xstage1_xmutex_p1 xstage1_xmutex_rb1 VDD VDD sg13_lv_pmos w=3u l=0.13u
X45 xstage1_xmutex_n1 xstage1_xmutex_n2 xstage1_xmutex_p1 VDD sg13_lv_pmos w=3u l=0.13u
X46 xstage1_xmutex_n1 xstage1_xmutex_n2 VSS VSS sg13_lv_nmos w=3u l=0.13u
X47 xstage1_xmutex_n1 xstage1_xmutex_rb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X48 xstage1_xmutex_p2 xstage1_xmutex_rb2 VDD VDD sg13_lv_pmos w=3u l=0.13u
X49 xstage1_xmutex_n2 xstage1_xmutex_n1 xstage1_xmutex_p2 VDD sg13_lv_pmos w=3u l=0.13u
X50 xstage1_xmutex_n2 xstage1_xmutex_n1 VSS VSS sg13_lv_nmos w=3u l=0.13u
X51 xstage1_xmutex_n2 xstage1_xmutex_rb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X52 xstage1_xmutex_g1b xstage1_xmutex_n1 xstage1_xmutex_n2 VSS sg13_lv_nmos w=0.2u l=0.13u
X53 xstage1_xmutex_g1b xstage1_xmutex_n1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X54 xstage1_xmutex_g2b xstage1_xmutex_n2 xstage1_xmutex_n1 VSS sg13_lv_nmos w=0.2u l=0.13u
X55 xstage1_xmutex_g2b xstage1_xmutex_n2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X56 WIN_START1 xstage1_xmutex_g1b VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X57 WIN_START1 xstage1_xmutex_g1b VDD VDD sg13_lv_pmos w=0.8u l=0.13u
X58 WIN_STOP1 xstage1_xmutex_g2b VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X59 WIN_STOP1 xstage1_xmutex_g2b VDD VDD sg13_lv_pmos w=0.8u l=0.13u
* STAGE 2, IN PART
X60 xstage2_start_mid start1 VSS VSS sg13_lv_nmos w=1.6u l=0.13u
X61 xstage2_start_mid start1 VDD VDD sg13_lv_pmos w=1.86u l=0.13u
X62 start2 xstage2_start_mid VSS VSS sg13_lv_nmos w=1.86u l=0.13u
X63 start2 xstage2_start_mid VDD VDD sg13_lv_pmos w=4.2u l=0.13u
X64 xstage2_stop_mid stop1 VSS VSS sg13_lv_nmos w=1.6u l=0.13u
X65 xstage2_stop_mid stop1 VDD VDD sg13_lv_pmos w=1.86u l=0.13u
X66 stop2 xstage2_stop_mid VSS VSS sg13_lv_nmos w=1.86u l=0.13u
X67 stop2 xstage2_stop_mid VDD VDD sg13_lv_pmos w=4.2u l=0.13u
X68 net_51_79_n11_105 stop2 net_51_79_n11_105 VSS sg13_lv_nmos w=0.29u l=1u
X69 net_51_79_n11_105 VSS VSS VSS sg13_lv_nmos w=1.6u l=0.13u
X70 net_51_79_n11_105 VSS VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X71 xstage2_xmutex_rb1 start2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
X72 xstage2_xmutex_rb2 stop2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
X73 xstage2_xmutex_n1 xstage2_xmutex_rb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X74 xstage2_xmutex_n2 xstage2_xmutex_rb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* DECOUPLING
X75 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u
C0 start1 VSS 4.3f
C1 stop1 xstage1_xmutex_rb2 0.03f
.ends vernier_core

.subckt select_branch TAP GRANT_A GRANT_B ARM OUT VDD VSS
XMNT OUT SEL TAP VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMPT OUT SELN TAP VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends select_branch
