v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=MID}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=Y}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ENB}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -380 0 0 {name=MCN
l=1u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -170 -380 0 0 {name=l0_g sig_type=std_logic lab=Y}
C {lab_pin.sym} -130 -410 0 1 {name=l0_d sig_type=std_logic lab=PLATEN}
C {lab_pin.sym} -130 -350 0 1 {name=l0_s sig_type=std_logic lab=PLATEN}
C {lab_pin.sym} -130 -380 0 1 {name=l0_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 -380 0 0 {name=MSN1
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 90 -380 0 0 {name=l1_g sig_type=std_logic lab=EN}
C {lab_pin.sym} 130 -410 0 1 {name=l1_d sig_type=std_logic lab=PLATEN}
C {lab_pin.sym} 130 -350 0 1 {name=l1_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 -380 0 1 {name=l1_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 370 -380 0 0 {name=MSN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 350 -380 0 0 {name=l2_g sig_type=std_logic lab=EN}
C {lab_pin.sym} 390 -350 0 1 {name=l2_d sig_type=std_logic lab=PLATEN}
C {lab_pin.sym} 390 -410 0 1 {name=l2_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 390 -380 0 1 {name=l2_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 -380 0 0 {name=MCP
l=0.62u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 610 -380 0 0 {name=l3_g sig_type=std_logic lab=MID}
C {lab_pin.sym} 650 -350 0 1 {name=l3_d sig_type=std_logic lab=PLATEP}
C {lab_pin.sym} 650 -410 0 1 {name=l3_s sig_type=std_logic lab=PLATEP}
C {lab_pin.sym} 650 -380 0 1 {name=l3_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -200 0 0 {name=MSP1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -170 -200 0 0 {name=l4_g sig_type=std_logic lab=ENB}
C {lab_pin.sym} -130 -170 0 1 {name=l4_d sig_type=std_logic lab=PLATEP}
C {lab_pin.sym} -130 -230 0 1 {name=l4_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 -200 0 1 {name=l4_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 -200 0 0 {name=MSP2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 90 -200 0 0 {name=l5_g sig_type=std_logic lab=ENB}
C {lab_pin.sym} 130 -230 0 1 {name=l5_d sig_type=std_logic lab=PLATEP}
C {lab_pin.sym} 130 -170 0 1 {name=l5_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 -200 0 1 {name=l5_b sig_type=std_logic lab=VSS}
T {NMOS capacitor on the rising node Y: it inverts only once Y passes Vtn, so the step follows the buffers over corners; sized with MCP for a 3.91 ps set-A step at tt in the transfer events on the extracted core. With the 30.8 ps gain stage this centres the gain over corners in its rows, and the wider step moves transition 16 closer to the end of the fit window at the fast corners} -170 -335 0 0 0.12 0.12 {}
T {plate to VSS, source on the rail. At ss_cold 515 ohm x about 2.7 fF (MCN over the swing) = 1.39 ps, 2.5% of the 55.9 ps line edge (stage bench, 10 to 90%); half the width gives 3.23 ps, 5.8%} 90 -335 0 0 0.12 0.12 {}
T {plate to VDD when off, minimum width: both lines carry the same off loads, which cancel in the step, so it only holds the plate} 350 -335 0 0 0.12 0.12 {}
T {PMOS capacitor on the falling node MID, inverts below VDD-|Vtp|; its share cancels the sf/fs drift of MCN} 610 -335 0 0 0.12 0.12 {}
T {plate to VDD, source on the rail. At ss_cold 2.09 kohm x about 0.70 fF (MCP over the swing) = 1.47 ps, 2.6% of the 55.9 ps line edge} -170 -155 0 0 0.12 0.12 {}
T {plate to VSS when off, minimum width: both lines carry the same off loads, which cancel in the step, so it only holds the plate} 90 -155 0 0 0.12 0.12 {}
T {Late-inverting unit. The early-inverting unit (NMOS on MID, PMOS on Y) left the gain 18% high at ss_cold.} -400 -120 0 0 0.25 0.25 {}
