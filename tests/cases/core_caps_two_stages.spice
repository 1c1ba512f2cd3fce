* two-stage line pair with known wiring, written by hand for the core_caps tests
.subckt vernier_core START STOP VDD VSS
X0 VSS start0 xstage1_start_mid VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.8u l=0.13u
C0 start_in_mid VSS 3f
C1 stop_in_mid VSS 3e-15
C2 start0 VSS 0.004p
C3 stop0 VSS 4f
C4 xstage1_start_mid VSS 1.9f
C5 VDD xstage1_start_mid 100a
C6 xstage1_stop_mid VSS 2f
C7 start1 VSS 4f
C8 start1 xstage2_start_mid 0.5f
C9 start1 xstage1_xmutex_n1 0.08f
C10 stop1 VSS 4.05f
C11 stop1 xstage2_stop_mid 0.5f
C12 xstage1_xmutex_rb2 stop1 0.03f
C13 xstage2_start_mid VSS 2.1f
C14 xstage2_stop_mid VSS 2.1f
C15 start2 VSS 4.02f
C16 stop2 VSS 4f
C17 end_start_mid VSS 2.2f
C18 end_stop_mid VSS 2.2f
C19 end_start VSS 3e-15
C20 end_stop VSS 3f
C21 xstage1_xmutex_n1 VSS 1f
.ends
