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
.ends
