v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=B}
C {opin.sym} -400 -320 0 0 {name=p3 lab=YA}
C {opin.sym} -400 -280 0 0 {name=p4 lab=YB}
C {opin.sym} -400 -240 0 0 {name=p5 lab=TAPA}
C {opin.sym} -400 -200 0 0 {name=p6 lab=TAPB}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -380 0 0 {name=MNA
l=0.13u
w=2.730u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -170 -380 0 0 {name=l0_g sig_type=std_logic lab=A}
C {lab_pin.sym} -130 -410 0 1 {name=l0_d sig_type=std_logic lab=YA}
C {lab_pin.sym} -130 -350 0 1 {name=l0_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 -380 0 1 {name=l0_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 -380 0 0 {name=MPA
l=0.13u
w=4.730u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 90 -380 0 0 {name=l1_g sig_type=std_logic lab=A}
C {lab_pin.sym} 130 -350 0 1 {name=l1_d sig_type=std_logic lab=YA}
C {lab_pin.sym} 130 -410 0 1 {name=l1_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 -380 0 1 {name=l1_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 -380 0 0 {name=MNB
l=0.13u
w=2.730u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 350 -380 0 0 {name=l2_g sig_type=std_logic lab=B}
C {lab_pin.sym} 390 -410 0 1 {name=l2_d sig_type=std_logic lab=YB}
C {lab_pin.sym} 390 -350 0 1 {name=l2_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 390 -380 0 1 {name=l2_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 -380 0 0 {name=MPB
l=0.13u
w=4.730u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 610 -380 0 0 {name=l3_g sig_type=std_logic lab=B}
C {lab_pin.sym} 650 -350 0 1 {name=l3_d sig_type=std_logic lab=YB}
C {lab_pin.sym} 650 -410 0 1 {name=l3_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 -380 0 1 {name=l3_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 -380 0 0 {name=MNXA
l=0.13u
w=0.230u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 -380 0 0 {name=l4_g sig_type=std_logic lab=YB}
C {lab_pin.sym} 910 -410 0 1 {name=l4_d sig_type=std_logic lab=YA}
C {lab_pin.sym} 910 -350 0 1 {name=l4_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 -380 0 1 {name=l4_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -380 0 0 {name=MPXA
l=0.13u
w=0.460u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1130 -380 0 0 {name=l5_g sig_type=std_logic lab=YB}
C {lab_pin.sym} 1170 -350 0 1 {name=l5_d sig_type=std_logic lab=YA}
C {lab_pin.sym} 1170 -410 0 1 {name=l5_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1170 -380 0 1 {name=l5_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1410 -380 0 0 {name=MNXB
l=0.13u
w=0.230u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1390 -380 0 0 {name=l6_g sig_type=std_logic lab=YA}
C {lab_pin.sym} 1430 -410 0 1 {name=l6_d sig_type=std_logic lab=YB}
C {lab_pin.sym} 1430 -350 0 1 {name=l6_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1430 -380 0 1 {name=l6_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1670 -380 0 0 {name=MPXB
l=0.13u
w=0.460u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1650 -380 0 0 {name=l7_g sig_type=std_logic lab=YA}
C {lab_pin.sym} 1690 -350 0 1 {name=l7_d sig_type=std_logic lab=YB}
C {lab_pin.sym} 1690 -410 0 1 {name=l7_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1690 -380 0 1 {name=l7_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -200 0 0 {name=MNTA1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -170 -200 0 0 {name=l8_g sig_type=std_logic lab=YA}
C {lab_pin.sym} -130 -230 0 1 {name=l8_d sig_type=std_logic lab=TA}
C {lab_pin.sym} -130 -170 0 1 {name=l8_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 -200 0 1 {name=l8_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 -200 0 0 {name=MPTA1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 90 -200 0 0 {name=l9_g sig_type=std_logic lab=YA}
C {lab_pin.sym} 130 -170 0 1 {name=l9_d sig_type=std_logic lab=TA}
C {lab_pin.sym} 130 -230 0 1 {name=l9_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 -200 0 1 {name=l9_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 -200 0 0 {name=MNTA2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 350 -200 0 0 {name=l10_g sig_type=std_logic lab=TA}
C {lab_pin.sym} 390 -230 0 1 {name=l10_d sig_type=std_logic lab=TAPA}
C {lab_pin.sym} 390 -170 0 1 {name=l10_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 390 -200 0 1 {name=l10_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 -200 0 0 {name=MPTA2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 610 -200 0 0 {name=l11_g sig_type=std_logic lab=TA}
C {lab_pin.sym} 650 -170 0 1 {name=l11_d sig_type=std_logic lab=TAPA}
C {lab_pin.sym} 650 -230 0 1 {name=l11_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 -200 0 1 {name=l11_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 -200 0 0 {name=MNTB1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 -200 0 0 {name=l12_g sig_type=std_logic lab=YB}
C {lab_pin.sym} 910 -230 0 1 {name=l12_d sig_type=std_logic lab=TB}
C {lab_pin.sym} 910 -170 0 1 {name=l12_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 -200 0 1 {name=l12_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -200 0 0 {name=MPTB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1130 -200 0 0 {name=l13_g sig_type=std_logic lab=YB}
C {lab_pin.sym} 1170 -170 0 1 {name=l13_d sig_type=std_logic lab=TB}
C {lab_pin.sym} 1170 -230 0 1 {name=l13_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1170 -200 0 1 {name=l13_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1410 -200 0 0 {name=MNTB2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1390 -200 0 0 {name=l14_g sig_type=std_logic lab=TB}
C {lab_pin.sym} 1430 -230 0 1 {name=l14_d sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 1430 -170 0 1 {name=l14_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1430 -200 0 1 {name=l14_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1670 -200 0 0 {name=MPTB2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1650 -200 0 0 {name=l15_g sig_type=std_logic lab=TB}
C {lab_pin.sym} 1690 -170 0 1 {name=l15_d sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 1690 -230 0 1 {name=l15_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1690 -200 0 1 {name=l15_b sig_type=std_logic lab=VDD}
T {rail a inverter, sized for 30.8 ps at tt with 2.5 fF of wire on each rail: the gain over corners then lies about 2% inside both ends of its rows, high at ss_cold and low at ff, 1.32 V, -20 C} -170 -335 0 0 0.12 0.12 {}
T {P/N 1.73 keeps odd and even steps within 0.03 ps at tt with the rail wiring} 90 -335 0 0 0.12 0.12 {}
T {rail b inverter, same as rail a} 350 -335 0 0 0.12 0.12 {}
T {same as MPA} 610 -335 0 0 0.12 0.12 {}
T {weak cross-coupling, scaled with the rail inverters, aligns the rails without slowing them} 870 -335 0 0 0.12 0.12 {}
T {weak cross-coupling} 1130 -335 0 0 0.12 0.12 {}
T {weak cross-coupling} 1390 -335 0 0 0.12 0.12 {}
T {weak cross-coupling} 1650 -335 0 0 0.12 0.12 {}
T {tap buffer input at minimum size, light load on the rail} -170 -155 0 0 0.12 0.12 {}
T {tap buffer input} 90 -155 0 0 0.12 0.12 {}
T {tap buffer output drives the branch and its wire} 350 -155 0 0 0.12 0.12 {}
T {tap buffer output, rising tap edge} 610 -155 0 0 0.12 0.12 {}
T {rail b tap buffer, identical, so both rails see the same load} 870 -155 0 0 0.12 0.12 {}
T {rail b tap buffer} 1130 -155 0 0 0.12 0.12 {}
T {rail b tap buffer output} 1390 -155 0 0 0.12 0.12 {}
T {rail b tap buffer output} 1650 -155 0 0 0.12 0.12 {}
