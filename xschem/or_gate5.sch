v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN0}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=IN1}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=IN2}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=IN3}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=IN4}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=ARM}
C {opin.sym} -400 -160 0 0 {name=p7 lab=OUT}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -380 0 0 {name=MN0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -170 -380 0 0 {name=l0_g sig_type=std_logic lab=IN0}
C {lab_pin.sym} -130 -410 0 1 {name=l0_d sig_type=std_logic lab=DYN}
C {lab_pin.sym} -130 -350 0 1 {name=l0_s sig_type=std_logic lab=FOOT}
C {lab_pin.sym} -130 -380 0 1 {name=l0_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 -380 0 0 {name=MN1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 90 -380 0 0 {name=l1_g sig_type=std_logic lab=IN1}
C {lab_pin.sym} 130 -410 0 1 {name=l1_d sig_type=std_logic lab=DYN}
C {lab_pin.sym} 130 -350 0 1 {name=l1_s sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 130 -380 0 1 {name=l1_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 -380 0 0 {name=MN2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 350 -380 0 0 {name=l2_g sig_type=std_logic lab=IN2}
C {lab_pin.sym} 390 -410 0 1 {name=l2_d sig_type=std_logic lab=DYN}
C {lab_pin.sym} 390 -350 0 1 {name=l2_s sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 390 -380 0 1 {name=l2_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 -380 0 0 {name=MN3
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 610 -380 0 0 {name=l3_g sig_type=std_logic lab=IN3}
C {lab_pin.sym} 650 -410 0 1 {name=l3_d sig_type=std_logic lab=DYN}
C {lab_pin.sym} 650 -350 0 1 {name=l3_s sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 650 -380 0 1 {name=l3_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 -380 0 0 {name=MN4
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 -380 0 0 {name=l4_g sig_type=std_logic lab=IN4}
C {lab_pin.sym} 910 -410 0 1 {name=l4_d sig_type=std_logic lab=DYN}
C {lab_pin.sym} 910 -350 0 1 {name=l4_s sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 910 -380 0 1 {name=l4_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -380 0 0 {name=MPC
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1130 -380 0 0 {name=l5_g sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1170 -350 0 1 {name=l5_d sig_type=std_logic lab=DYN}
C {lab_pin.sym} 1170 -410 0 1 {name=l5_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1170 -380 0 1 {name=l5_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1410 -380 0 0 {name=MPK
l=0.26u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1390 -380 0 0 {name=l6_g sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1430 -350 0 1 {name=l6_d sig_type=std_logic lab=DYN}
C {lab_pin.sym} 1430 -410 0 1 {name=l6_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1430 -380 0 1 {name=l6_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1670 -380 0 0 {name=MNO
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1650 -380 0 0 {name=l7_g sig_type=std_logic lab=DYN}
C {lab_pin.sym} 1690 -410 0 1 {name=l7_d sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1690 -350 0 1 {name=l7_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1690 -380 0 1 {name=l7_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -200 0 0 {name=MPO
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -170 -200 0 0 {name=l8_g sig_type=std_logic lab=DYN}
C {lab_pin.sym} -130 -170 0 1 {name=l8_d sig_type=std_logic lab=OUT}
C {lab_pin.sym} -130 -230 0 1 {name=l8_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 -200 0 1 {name=l8_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 -200 0 0 {name=MNF
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 350 -200 0 0 {name=l9_g sig_type=std_logic lab=ARM}
C {lab_pin.sym} 390 -230 0 1 {name=l9_d sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 390 -170 0 1 {name=l9_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 390 -200 0 1 {name=l9_b sig_type=std_logic lab=VSS}
T {pull-down, identical for every input so every path is equal} -170 -335 0 0 0.12 0.12 {}
T {pull-down, identical} 90 -335 0 0 0.12 0.12 {}
T {pull-down, identical} 350 -335 0 0 0.12 0.12 {}
T {pull-down, identical} 610 -335 0 0 0.12 0.12 {}
T {pull-down, identical} 870 -335 0 0 0.12 0.12 {}
T {precharge while ARM is low} 1130 -335 0 0 0.12 0.12 {}
T {weak long keeper, holds the node in evaluate} 1390 -335 0 0 0.12 0.12 {}
T {output inverter} 1650 -335 0 0 0.12 0.12 {}
T {output inverter, fast rising output} -170 -155 0 0 0.12 0.12 {}
T {foot, off while ARM is low, so the precharge never fights a selected tap that is still high} 350 -155 0 0 0.12 0.12 {}
