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
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -380 0 0 {name=MN1
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -170 -380 0 0 {name=l0_g sig_type=std_logic lab=A}
C {lab_pin.sym} -130 -410 0 1 {name=l0_d sig_type=std_logic lab=MID}
C {lab_pin.sym} -130 -350 0 1 {name=l0_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 -380 0 1 {name=l0_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 -380 0 0 {name=MP1
l=0.3u
w=0.24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 90 -380 0 0 {name=l1_g sig_type=std_logic lab=A}
C {lab_pin.sym} 130 -350 0 1 {name=l1_d sig_type=std_logic lab=MID}
C {lab_pin.sym} 130 -410 0 1 {name=l1_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 -380 0 1 {name=l1_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 -380 0 0 {name=MN2
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 350 -380 0 0 {name=l2_g sig_type=std_logic lab=MID}
C {lab_pin.sym} 390 -410 0 1 {name=l2_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 390 -350 0 1 {name=l2_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 390 -380 0 1 {name=l2_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 -380 0 0 {name=MP2
l=0.3u
w=0.28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 610 -380 0 0 {name=l3_g sig_type=std_logic lab=MID}
C {lab_pin.sym} 650 -350 0 1 {name=l3_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 650 -410 0 1 {name=l3_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 -380 0 1 {name=l3_b sig_type=std_logic lab=VDD}
T {event edge (MID falls), minimum width; the long channel gives the delay for little gate charge} -170 -335 0 0 0.12 0.12 {}
T {reset only, narrower than MP2, so the fall is about 1.03 times the rise} 90 -335 0 0 0.12 0.12 {}
T {reset only, minimum width} 350 -335 0 0 0.12 0.12 {}
T {event edge (Y rises)} 610 -335 0 0 0.12 0.12 {}
T {Last fixed-delay stage, balanced, about 300 ps at ss_cold: it gives the delay_buffer that drives the splitter the edge that the gain line's odd and even stages were matched with.} -400 -200 0 0 0.25 0.25 {}
