v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=A}
C {opin.sym} -400 -360 0 0 {name=p2 lab=MID}
C {opin.sym} -400 -320 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -380 0 0 {name=MN1A
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -170 -380 0 0 {name=l0_g sig_type=std_logic lab=A}
C {lab_pin.sym} -130 -410 0 1 {name=l0_d sig_type=std_logic lab=MID}
C {lab_pin.sym} -130 -350 0 1 {name=l0_s sig_type=std_logic lab=N1}
C {lab_pin.sym} -130 -380 0 1 {name=l0_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -260 0 0 {name=MN1B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -170 -260 0 0 {name=l1_g sig_type=std_logic lab=A}
C {lab_pin.sym} -130 -290 0 1 {name=l1_d sig_type=std_logic lab=N1}
C {lab_pin.sym} -130 -230 0 1 {name=l1_s sig_type=std_logic lab=N2}
C {lab_pin.sym} -130 -260 0 1 {name=l1_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -140 0 0 {name=MN1C
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -170 -140 0 0 {name=l2_g sig_type=std_logic lab=A}
C {lab_pin.sym} -130 -170 0 1 {name=l2_d sig_type=std_logic lab=N2}
C {lab_pin.sym} -130 -110 0 1 {name=l2_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 -140 0 1 {name=l2_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 -380 0 0 {name=MP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 90 -380 0 0 {name=l3_g sig_type=std_logic lab=A}
C {lab_pin.sym} 130 -350 0 1 {name=l3_d sig_type=std_logic lab=MID}
C {lab_pin.sym} 130 -410 0 1 {name=l3_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 -380 0 1 {name=l3_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 -380 0 0 {name=MN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 350 -380 0 0 {name=l4_g sig_type=std_logic lab=MID}
C {lab_pin.sym} 390 -410 0 1 {name=l4_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 390 -350 0 1 {name=l4_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 390 -380 0 1 {name=l4_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 -380 0 0 {name=MP2A
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 610 -380 0 0 {name=l5_g sig_type=std_logic lab=MID}
C {lab_pin.sym} 650 -350 0 1 {name=l5_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 650 -410 0 1 {name=l5_s sig_type=std_logic lab=P1}
C {lab_pin.sym} 650 -380 0 1 {name=l5_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 -260 0 0 {name=MP2B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 610 -260 0 0 {name=l6_g sig_type=std_logic lab=MID}
C {lab_pin.sym} 650 -230 0 1 {name=l6_d sig_type=std_logic lab=P1}
C {lab_pin.sym} 650 -290 0 1 {name=l6_s sig_type=std_logic lab=P2}
C {lab_pin.sym} 650 -260 0 1 {name=l6_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 -140 0 0 {name=MP2C
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 610 -140 0 0 {name=l7_g sig_type=std_logic lab=MID}
C {lab_pin.sym} 650 -110 0 1 {name=l7_d sig_type=std_logic lab=P2}
C {lab_pin.sym} 650 -170 0 1 {name=l7_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 -140 0 1 {name=l7_b sig_type=std_logic lab=VDD}
T {event edge (MID falls): three minimum NMOS in series, short channels, so the stage slows at low supply and cold as the mutex does, and hardly when hot} -170 -95 0 0 0.12 0.12 {}
T {reset only (MID rises): one short device, so the stage falls about four times faster than it rises} 90 -335 0 0 0.12 0.12 {}
T {reset only (Y falls): one short device, as MP1} 350 -335 0 0 0.12 0.12 {}
T {event edge (Y rises): three minimum PMOS in series, as MN1A to MN1C} 610 -95 0 0 0.12 0.12 {}
T {Fixed-delay stage, skewed into the rising edge: about 480 ps rise and 115 ps fall at ss_cold, 510 ps rise at ss, 1.08 V and 85 C, 285 and 75 ps at tt, so the gain line waits for a slow decision while its reset stays short.} -400 -20 0 0 0.25 0.25 {}
