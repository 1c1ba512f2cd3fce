v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=R1}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=R2}
C {opin.sym} -400 -320 0 0 {name=p3 lab=G1}
C {opin.sym} -400 -280 0 0 {name=p4 lab=G2}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -380 0 0 {name=MNT1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -170 -380 0 0 {name=l0_g sig_type=std_logic lab=R1}
C {lab_pin.sym} -130 -410 0 1 {name=l0_d sig_type=std_logic lab=RB1}
C {lab_pin.sym} -130 -350 0 1 {name=l0_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 -380 0 1 {name=l0_b sig_type=std_logic lab=VSS}
T {widest tap that kept the stage under 60 ps on the schematic} -210 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 -380 0 0 {name=MPT1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 90 -380 0 0 {name=l1_g sig_type=std_logic lab=R1}
C {lab_pin.sym} 130 -350 0 1 {name=l1_d sig_type=std_logic lab=RB1}
C {lab_pin.sym} 130 -410 0 1 {name=l1_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 -380 0 1 {name=l1_b sig_type=std_logic lab=VDD}
T {resets the request only} 50 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 -380 0 0 {name=MNT2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 350 -380 0 0 {name=l2_g sig_type=std_logic lab=R2}
C {lab_pin.sym} 390 -410 0 1 {name=l2_d sig_type=std_logic lab=RB2}
C {lab_pin.sym} 390 -350 0 1 {name=l2_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 390 -380 0 1 {name=l2_b sig_type=std_logic lab=VSS}
T {widest tap that kept the stage under 60 ps on the schematic} 310 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 -380 0 0 {name=MPT2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 610 -380 0 0 {name=l3_g sig_type=std_logic lab=R2}
C {lab_pin.sym} 650 -350 0 1 {name=l3_d sig_type=std_logic lab=RB2}
C {lab_pin.sym} 650 -410 0 1 {name=l3_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 -380 0 1 {name=l3_b sig_type=std_logic lab=VDD}
T {resets the request only} 570 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -200 0 0 {name=MPR1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -170 -200 0 0 {name=l4_g sig_type=std_logic lab=RB1}
C {lab_pin.sym} -130 -170 0 1 {name=l4_d sig_type=std_logic lab=P1}
C {lab_pin.sym} -130 -230 0 1 {name=l4_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 -200 0 1 {name=l4_b sig_type=std_logic lab=VDD}
T {request switch, as wide as the cross device} -210 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 -200 0 0 {name=MPX1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 90 -200 0 0 {name=l5_g sig_type=std_logic lab=N2}
C {lab_pin.sym} 130 -170 0 1 {name=l5_d sig_type=std_logic lab=N1}
C {lab_pin.sym} 130 -230 0 1 {name=l5_s sig_type=std_logic lab=P1}
C {lab_pin.sym} 130 -200 0 1 {name=l5_b sig_type=std_logic lab=VDD}
T {cross-coupled pull-up} 50 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 -200 0 0 {name=MNX1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 350 -200 0 0 {name=l6_g sig_type=std_logic lab=N2}
C {lab_pin.sym} 390 -230 0 1 {name=l6_d sig_type=std_logic lab=N1}
C {lab_pin.sym} 390 -170 0 1 {name=l6_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 390 -200 0 1 {name=l6_b sig_type=std_logic lab=VSS}
T {cross-coupled NMOS sets the regeneration rate} 310 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 -200 0 0 {name=MNR1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 610 -200 0 0 {name=l7_g sig_type=std_logic lab=RB1}
C {lab_pin.sym} 650 -230 0 1 {name=l7_d sig_type=std_logic lab=N1}
C {lab_pin.sym} 650 -170 0 1 {name=l7_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 -200 0 1 {name=l7_b sig_type=std_logic lab=VSS}
T {holds N low while idle} 570 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -20 0 0 {name=MPR2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -170 -20 0 0 {name=l8_g sig_type=std_logic lab=RB2}
C {lab_pin.sym} -130 10 0 1 {name=l8_d sig_type=std_logic lab=P2}
C {lab_pin.sym} -130 -50 0 1 {name=l8_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 -20 0 1 {name=l8_b sig_type=std_logic lab=VDD}
T {request switch, as wide as the cross device} -210 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 -20 0 0 {name=MPX2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 90 -20 0 0 {name=l9_g sig_type=std_logic lab=N1}
C {lab_pin.sym} 130 10 0 1 {name=l9_d sig_type=std_logic lab=N2}
C {lab_pin.sym} 130 -50 0 1 {name=l9_s sig_type=std_logic lab=P2}
C {lab_pin.sym} 130 -20 0 1 {name=l9_b sig_type=std_logic lab=VDD}
T {cross-coupled pull-up} 50 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 -20 0 0 {name=MNX2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 350 -20 0 0 {name=l10_g sig_type=std_logic lab=N1}
C {lab_pin.sym} 390 -50 0 1 {name=l10_d sig_type=std_logic lab=N2}
C {lab_pin.sym} 390 10 0 1 {name=l10_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 390 -20 0 1 {name=l10_b sig_type=std_logic lab=VSS}
T {cross-coupled NMOS sets the regeneration rate} 310 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 -20 0 0 {name=MNR2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 610 -20 0 0 {name=l11_g sig_type=std_logic lab=RB2}
C {lab_pin.sym} 650 -50 0 1 {name=l11_d sig_type=std_logic lab=N2}
C {lab_pin.sym} 650 10 0 1 {name=l11_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 -20 0 1 {name=l11_b sig_type=std_logic lab=VSS}
T {holds N low while idle} 570 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 160 0 0 {name=MNF1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -170 160 0 0 {name=l12_g sig_type=std_logic lab=N1}
C {lab_pin.sym} -130 130 0 1 {name=l12_d sig_type=std_logic lab=G1B}
C {lab_pin.sym} -130 190 0 1 {name=l12_s sig_type=std_logic lab=N2}
C {lab_pin.sym} -130 160 0 1 {name=l12_b sig_type=std_logic lab=VSS}
T {filter, small load on N} -210 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 160 0 0 {name=MPF1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 90 160 0 0 {name=l13_g sig_type=std_logic lab=N1}
C {lab_pin.sym} 130 190 0 1 {name=l13_d sig_type=std_logic lab=G1B}
C {lab_pin.sym} 130 130 0 1 {name=l13_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 160 0 1 {name=l13_b sig_type=std_logic lab=VDD}
T {filter pull-up} 50 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 160 0 0 {name=MNF2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 350 160 0 0 {name=l14_g sig_type=std_logic lab=N2}
C {lab_pin.sym} 390 130 0 1 {name=l14_d sig_type=std_logic lab=G2B}
C {lab_pin.sym} 390 190 0 1 {name=l14_s sig_type=std_logic lab=N1}
C {lab_pin.sym} 390 160 0 1 {name=l14_b sig_type=std_logic lab=VSS}
T {filter, small load on N} 310 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 160 0 0 {name=MPF2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 610 160 0 0 {name=l15_g sig_type=std_logic lab=N2}
C {lab_pin.sym} 650 190 0 1 {name=l15_d sig_type=std_logic lab=G2B}
C {lab_pin.sym} 650 130 0 1 {name=l15_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 160 0 1 {name=l15_b sig_type=std_logic lab=VDD}
T {filter pull-up} 570 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 340 0 0 {name=MNO1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -170 340 0 0 {name=l16_g sig_type=std_logic lab=G1B}
C {lab_pin.sym} -130 310 0 1 {name=l16_d sig_type=std_logic lab=G1}
C {lab_pin.sym} -130 370 0 1 {name=l16_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 340 0 1 {name=l16_b sig_type=std_logic lab=VSS}
T {grant buffer} -210 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 340 0 0 {name=MPO1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 90 340 0 0 {name=l17_g sig_type=std_logic lab=G1B}
C {lab_pin.sym} 130 370 0 1 {name=l17_d sig_type=std_logic lab=G1}
C {lab_pin.sym} 130 310 0 1 {name=l17_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 340 0 1 {name=l17_b sig_type=std_logic lab=VDD}
T {drives the 4 fF select load} 50 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 340 0 0 {name=MNO2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 350 340 0 0 {name=l18_g sig_type=std_logic lab=G2B}
C {lab_pin.sym} 390 310 0 1 {name=l18_d sig_type=std_logic lab=G2}
C {lab_pin.sym} 390 370 0 1 {name=l18_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 390 340 0 1 {name=l18_b sig_type=std_logic lab=VSS}
T {grant buffer} 310 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 340 0 0 {name=MPO2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 610 340 0 0 {name=l19_g sig_type=std_logic lab=G2B}
C {lab_pin.sym} 650 370 0 1 {name=l19_d sig_type=std_logic lab=G2}
C {lab_pin.sym} 650 310 0 1 {name=l19_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 340 0 1 {name=l19_b sig_type=std_logic lab=VDD}
T {drives the 4 fF select load} 570 385 0 0 0.2 0.2 {}
T {One inverter per request keeps the tap delay, and so the tap spread, short. The NOR latch takes its} -400 520 0 0 0.25 0.25 {}
T {falling output. The filter drives a grant buffer so that the select load stays off the latch nodes.} -400 550 0 0 0.25 0.25 {}
