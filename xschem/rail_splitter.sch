v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=A}
C {opin.sym} -400 -360 0 0 {name=p2 lab=YN}
C {opin.sym} -400 -320 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -380 0 0 {name=MNG
l=0.13u
w=1.16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -170 -380 0 0 {name=l0_g sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 -410 0 1 {name=l0_d sig_type=std_logic lab=P}
C {lab_pin.sym} -130 -350 0 1 {name=l0_s sig_type=std_logic lab=A}
C {lab_pin.sym} -130 -380 0 1 {name=l0_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 -380 0 0 {name=MPG
l=0.13u
w=1.86u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 90 -380 0 0 {name=l1_g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 -350 0 1 {name=l1_d sig_type=std_logic lab=P}
C {lab_pin.sym} 130 -410 0 1 {name=l1_s sig_type=std_logic lab=A}
C {lab_pin.sym} 130 -380 0 1 {name=l1_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 -380 0 0 {name=MN1
l=0.13u
w=1.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 350 -380 0 0 {name=l2_g sig_type=std_logic lab=A}
C {lab_pin.sym} 390 -410 0 1 {name=l2_d sig_type=std_logic lab=M}
C {lab_pin.sym} 390 -350 0 1 {name=l2_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 390 -380 0 1 {name=l2_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 -380 0 0 {name=MP1
l=0.13u
w=2.02u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 610 -380 0 0 {name=l3_g sig_type=std_logic lab=A}
C {lab_pin.sym} 650 -350 0 1 {name=l3_d sig_type=std_logic lab=M}
C {lab_pin.sym} 650 -410 0 1 {name=l3_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 -380 0 1 {name=l3_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 -380 0 0 {name=MNN
l=0.13u
w=2.67u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 -380 0 0 {name=l4_g sig_type=std_logic lab=P}
C {lab_pin.sym} 910 -410 0 1 {name=l4_d sig_type=std_logic lab=YN}
C {lab_pin.sym} 910 -350 0 1 {name=l4_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 -380 0 1 {name=l4_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -380 0 0 {name=MPN
l=0.13u
w=4.42u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1130 -380 0 0 {name=l5_g sig_type=std_logic lab=P}
C {lab_pin.sym} 1170 -350 0 1 {name=l5_d sig_type=std_logic lab=YN}
C {lab_pin.sym} 1170 -410 0 1 {name=l5_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1170 -380 0 1 {name=l5_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1410 -380 0 0 {name=MNT
l=0.13u
w=2.67u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1390 -380 0 0 {name=l6_g sig_type=std_logic lab=M}
C {lab_pin.sym} 1430 -410 0 1 {name=l6_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 1430 -350 0 1 {name=l6_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1430 -380 0 1 {name=l6_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1670 -380 0 0 {name=MPT
l=0.13u
w=4.42u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1650 -380 0 0 {name=l7_g sig_type=std_logic lab=M}
C {lab_pin.sym} 1690 -350 0 1 {name=l7_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 1690 -410 0 1 {name=l7_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1690 -380 0 1 {name=l7_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -200 0 0 {name=MNXN
l=0.13u
w=1.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -170 -200 0 0 {name=l8_g sig_type=std_logic lab=Y}
C {lab_pin.sym} -130 -230 0 1 {name=l8_d sig_type=std_logic lab=YN}
C {lab_pin.sym} -130 -170 0 1 {name=l8_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 -200 0 1 {name=l8_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 -200 0 0 {name=MPXN
l=0.13u
w=2.02u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 90 -200 0 0 {name=l9_g sig_type=std_logic lab=Y}
C {lab_pin.sym} 130 -170 0 1 {name=l9_d sig_type=std_logic lab=YN}
C {lab_pin.sym} 130 -230 0 1 {name=l9_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 -200 0 1 {name=l9_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 -200 0 0 {name=MNXT
l=0.13u
w=1.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 350 -200 0 0 {name=l10_g sig_type=std_logic lab=YN}
C {lab_pin.sym} 390 -230 0 1 {name=l10_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 390 -170 0 1 {name=l10_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 390 -200 0 1 {name=l10_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 -200 0 0 {name=MPXT
l=0.13u
w=2.02u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 610 -200 0 0 {name=l11_g sig_type=std_logic lab=YN}
C {lab_pin.sym} 650 -170 0 1 {name=l11_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 650 -230 0 1 {name=l11_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 -200 0 1 {name=l11_b sig_type=std_logic lab=VDD}
T {always-on transmission gate matches one inverter delay on the falling rail} -170 -335 0 0 0.12 0.12 {}
T {transmission gate PMOS} 90 -335 0 0 0.12 0.12 {}
T {first inverter of the rising rail} 350 -335 0 0 0.12 0.12 {}
T {first inverter of the rising rail} 610 -335 0 0 0.12 0.12 {}
T {output inverter, scaled with the gain stage so stage 0 sees the usual edge} 870 -335 0 0 0.12 0.12 {}
T {output inverter, gain-stage size} 1130 -335 0 0 0.12 0.12 {}
T {output inverter, gain-stage size} 1390 -335 0 0 0.12 0.12 {}
T {output inverter, gain-stage size} 1650 -335 0 0 0.12 0.12 {}
T {strong cross-coupling holds the first tap step within a few percent} -170 -155 0 0 0.12 0.12 {}
T {strong cross-coupling} 90 -155 0 0 0.12 0.12 {}
T {strong cross-coupling} 350 -155 0 0 0.12 0.12 {}
T {strong cross-coupling} 610 -155 0 0 0.12 0.12 {}
T {Every device is 1.55 times its size before the rails carried wire estimates, as the gain stage grew.} -400 -80 0 0 0.25 0.25 {}
