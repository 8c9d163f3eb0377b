v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
elltick_win_settle.sch: DD2D, the DIV divider delayed by settling
----------------------------------------------------------------} -400 -500 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=TQ}
C {opin.sym} -300 -270 0 0 {name=p2 lab=DD2D}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VSS}

T {----------------------------------------
Current-starved ramp
----------------------------------------} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_SRC w=0.36u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {long: ramp current, matches NMOS} -30 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP_SW w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=sp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=TQ}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=ramp}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {switch, near min} 270 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN_SW w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=ramp}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=TQ}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=sn}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {switch, min} 570 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN_SRC w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=sn}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {long: sets the ramp current} 870 50 0 0 0.12 0.12 {}

C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C_RAMP model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=ramp}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=VSS}
T {9 fF ramp capacitor} 1170 50 0 0 0.12 0.12 {}

T {----------------------------------------
Threshold and output
----------------------------------------} 0 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP_ST w=0.3u l=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l20 lab=ramp}
C {lab_pin.sym} 20 530 0 0 {name=l21 lab=st}
C {lab_pin.sym} 20 500 0 0 {name=l22 lab=VDD}
T {long: little crowbar on the ramp} -30 550 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MN_ST w=0.15u l=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l23 lab=st}
C {lab_pin.sym} 280 500 0 0 {name=l24 lab=ramp}
C {lab_pin.sym} 320 530 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 320 500 0 0 {name=l26 lab=VSS}
T {long: little crowbar on the ramp} 270 550 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MP_OUT w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 580 500 0 0 {name=l28 lab=st}
C {lab_pin.sym} 620 530 0 0 {name=l29 lab=DD2D}
C {lab_pin.sym} 620 500 0 0 {name=l30 lab=VDD}
T {drives one buf_1} 570 550 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MN_OUT w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l31 lab=DD2D}
C {lab_pin.sym} 880 500 0 0 {name=l32 lab=st}
C {lab_pin.sym} 920 530 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 920 500 0 0 {name=l34 lab=VSS}
T {drives one buf_1} 870 550 0 0 0.12 0.12 {}
