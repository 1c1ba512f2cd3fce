.subckt selector TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16
+ WIN_START1 WIN_START2 WIN_START3 WIN_START4 WIN_START5 WIN_START6 WIN_START7 WIN_START8 WIN_START9 WIN_START10 WIN_START11 WIN_START12 WIN_START13 WIN_START14 WIN_START15 WIN_START16
+ WIN_STOP1 WIN_STOP2 WIN_STOP3 WIN_STOP4 WIN_STOP5 WIN_STOP6 WIN_STOP7 WIN_STOP8 WIN_STOP9 WIN_STOP10 WIN_STOP11 WIN_STOP12 WIN_STOP13 WIN_STOP14 WIN_STOP15 WIN_STOP16
+ ARM OUT_START OUT_STOP VDD VSS

* BRANCHES
* The end branches tie their spare grant high, so every select sets through the same stack.
xbranch0 TAP0 WIN_STOP1 VDD ARM stop0 VDD VSS select_branch
xbranch1 TAP1 WIN_START1 WIN_STOP2 ARM stop1 VDD VSS select_branch
xbranch2 TAP2 WIN_START2 WIN_STOP3 ARM stop2 VDD VSS select_branch
xbranch3 TAP3 WIN_START3 WIN_STOP4 ARM stop3 VDD VSS select_branch
xbranch4 TAP4 WIN_START4 WIN_STOP5 ARM stop4 VDD VSS select_branch
xbranch5 TAP5 WIN_START5 WIN_STOP6 ARM stop5 VDD VSS select_branch
xbranch6 TAP6 WIN_START6 WIN_STOP7 ARM stop6 VDD VSS select_branch
xbranch7 TAP7 WIN_START7 WIN_STOP8 ARM stop7 VDD VSS select_branch
xbranch8 TAP8 WIN_START8 WIN_STOP9 ARM stop8 VDD VSS select_branch
xbranch9 TAP9 WIN_START9 WIN_STOP10 ARM stop9 VDD VSS select_branch
xbranch10 TAP10 WIN_START10 WIN_STOP11 ARM stop10 VDD VSS select_branch
xbranch11 TAP11 WIN_START11 WIN_STOP12 ARM stop11 VDD VSS select_branch
xbranch12 TAP12 WIN_START12 WIN_STOP13 ARM stop12 VDD VSS select_branch
xbranch13 TAP13 WIN_START13 WIN_STOP14 ARM stop13 VDD VSS select_branch
xbranch14 TAP14 WIN_START14 WIN_STOP15 ARM stop14 VDD VSS select_branch
xbranch15 TAP15 WIN_START15 WIN_STOP16 ARM stop15 VDD VSS select_branch
xbranch16 TAP16 WIN_START16 VDD ARM stop16 VDD VSS select_branch

* START COPY
xcopy TAP0 VDD VDD ARM start0 VDD VSS select_branch

* TAP LOAD DUMMIES
* TAP0 feeds two branches, so every other tap also carries the gate of an open branch.
xdummy1 TAP1 VDD VSS branch_dummy
xdummy2 TAP2 VDD VSS branch_dummy
xdummy3 TAP3 VDD VSS branch_dummy
xdummy4 TAP4 VDD VSS branch_dummy
xdummy5 TAP5 VDD VSS branch_dummy
xdummy6 TAP6 VDD VSS branch_dummy
xdummy7 TAP7 VDD VSS branch_dummy
xdummy8 TAP8 VDD VSS branch_dummy
xdummy9 TAP9 VDD VSS branch_dummy
xdummy10 TAP10 VDD VSS branch_dummy
xdummy11 TAP11 VDD VSS branch_dummy
xdummy12 TAP12 VDD VSS branch_dummy
xdummy13 TAP13 VDD VSS branch_dummy
xdummy14 TAP14 VDD VSS branch_dummy
xdummy15 TAP15 VDD VSS branch_dummy
xdummy16 TAP16 VDD VSS branch_dummy

* STOP OR TREE
* Two levels of five-input gates, so that every input sees the same path and each
* dynamic node falls well within one tap interval. Spare inputs are tied low.
xorstop0 stop0 stop1 stop2 stop3 stop4 ARM stop_group0 VDD VSS or_gate5
xorstop1 stop5 stop6 stop7 stop8 stop9 ARM stop_group1 VDD VSS or_gate5
xorstop2 stop10 stop11 stop12 stop13 stop14 ARM stop_group2 VDD VSS or_gate5
xorstop3 stop15 stop16 VSS VSS VSS ARM stop_group3 VDD VSS or_gate5
xorstop stop_group0 stop_group1 stop_group2 stop_group3 VSS ARM stop_or VDD VSS or_gate5

* START OR PATH
xorstart0 start0 VSS VSS VSS VSS ARM start_group VDD VSS or_gate5
xorstart start_group VSS VSS VSS VSS ARM start_or VDD VSS or_gate5

* OUTPUT DRIVERS
xdrvstop stop_or OUT_STOP VDD VSS output_driver
xdrvstart start_or OUT_START VDD VSS output_driver

* WIRE ESTIMATES
* Branch k sits beside gain stage k at the core's stage pitch (10 um), and the copy one pitch
* before branch 0. A first-level gate sits under the middle branch of its group, the start gates
* beside the copy, and both second-level gates under branch 7 with the output drivers. Every
* input of a level is routed to the length of its longest (first level 20 um and a 3 um stub,
* second level 80 um and the stub), because 0.4 fF of difference between two branch outputs is
* a 1 ps level error. Each line gives the direct length.
cw_stop0 stop0 VSS 2.3f             $ 20 um direct, routed at 23 um
cw_stop1 stop1 VSS 2.3f             $ 10 um direct, routed at 23 um
cw_stop2 stop2 VSS 2.3f             $ 0 um direct, routed at 23 um
cw_stop3 stop3 VSS 2.3f             $ 10 um direct, routed at 23 um
cw_stop4 stop4 VSS 2.3f             $ 20 um direct, routed at 23 um
cw_stop5 stop5 VSS 2.3f             $ 20 um direct, routed at 23 um
cw_stop6 stop6 VSS 2.3f             $ 10 um direct, routed at 23 um
cw_stop7 stop7 VSS 2.3f             $ 0 um direct, routed at 23 um
cw_stop8 stop8 VSS 2.3f             $ 10 um direct, routed at 23 um
cw_stop9 stop9 VSS 2.3f             $ 20 um direct, routed at 23 um
cw_stop10 stop10 VSS 2.3f           $ 20 um direct, routed at 23 um
cw_stop11 stop11 VSS 2.3f           $ 10 um direct, routed at 23 um
cw_stop12 stop12 VSS 2.3f           $ 0 um direct, routed at 23 um
cw_stop13 stop13 VSS 2.3f           $ 10 um direct, routed at 23 um
cw_stop14 stop14 VSS 2.3f           $ 20 um direct, routed at 23 um
cw_stop15 stop15 VSS 2.3f           $ 0 um direct, routed at 23 um
cw_stop16 stop16 VSS 2.3f           $ 10 um direct, routed at 23 um
cw_start0 start0 VSS 2.3f           $ 0 um direct, routed at 23 um
cw_stop_group0 stop_group0 VSS 8.3f $ 50 um direct, routed at 83 um
cw_stop_group1 stop_group1 VSS 8.3f $ 0 um direct, routed at 83 um
cw_stop_group2 stop_group2 VSS 8.3f $ 50 um direct, routed at 83 um
cw_stop_group3 stop_group3 VSS 8.3f $ 80 um direct, routed at 83 um
cw_start_group start_group VSS 8.3f $ 80 um direct, routed at 83 um
cw_stop_or stop_or VSS 0.3f         $ 3 um to its driver
cw_start_or start_or VSS 0.3f       $ 3 um to its driver
cw_arm ARM VSS 19f                  $ 190 um along the selector, copy to branch 16
.ends selector
