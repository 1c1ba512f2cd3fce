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
l=0.13u
w=0.8u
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
l=0.13u
w=1.3u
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
l=0.13u
w=1.3u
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
l=0.13u
w=2.1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 610 -380 0 0 {name=l3_g sig_type=std_logic lab=MID}
C {lab_pin.sym} 650 -350 0 1 {name=l3_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 650 -410 0 1 {name=l3_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 -380 0 1 {name=l3_b sig_type=std_logic lab=VDD}
T {half of delay_buffer: the fixed delay only loads itself, so half width keeps the ratios and tracks the lines} -170 -335 0 0 0.12 0.12 {}
T {P/N about 1.6 for equal edges, as in delay_buffer} 90 -335 0 0 0.12 0.12 {}
T {drives only the next fixed-delay buffer} 350 -335 0 0 0.12 0.12 {}
T {half width; one finger, as the junction saving of two fingers is small at this width} 610 -335 0 0 0.12 0.12 {}
T {Fixed-delay buffer: the first 18 of the 20 fixed-delay buffers. The last two are full delay_buffers, which drive the rail splitter.} -400 -200 0 0 0.25 0.25 {}
T {About 0.45 pJ an event less than 25 full buffers; 100 ps a buffer at ss_cold against 86 ps full width.} -400 -170 0 0 0.25 0.25 {}
