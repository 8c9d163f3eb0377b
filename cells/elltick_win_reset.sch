v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
elltick_win_reset.sch: ALIGN buffer for the two dividers
----------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ALIGN}
C {opin.sym} -300 -170 0 0 {name=p2 lab=RST}
C {opin.sym} -300 -140 0 0 {name=p3 lab=RSTB}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=ALIGN}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=RSTB}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {static line, near min} -30 -50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=RSTB}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=ALIGN}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {static line, near min} -30 150 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=RSTB}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=RST}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDD}
T {static line, near min} 270 -50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=RST}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=RSTB}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
T {static line, near min} 270 150 0 0 0.12 0.12 {}
