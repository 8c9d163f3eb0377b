v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
elltick_win_flop.sch: static flop on the falling edge of CKN
----------------------------------------------------------------} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=CKN}
C {opin.sym} -300 -340 0 0 {name=p3 lab=QN}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=VSS}

T {----------------------------------------
Local clock
----------------------------------------} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_CK w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CKN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ckp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {min} -30 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN_CK w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ckp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=CKN}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {min} 270 50 0 0 0.12 0.12 {}

T {----------------------------------------
Master, open while CKN is high
----------------------------------------} 0 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP_MD w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l10 lab=D}
C {lab_pin.sym} 20 530 0 0 {name=l11 lab=mdp}
C {lab_pin.sym} 20 500 0 0 {name=l12 lab=VDD}
T {min: gate load only on D} -30 550 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MP_MC w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l13 lab=mdp}
C {lab_pin.sym} 280 500 0 0 {name=l14 lab=ckp}
C {lab_pin.sym} 320 530 0 0 {name=l15 lab=x}
C {lab_pin.sym} 320 500 0 0 {name=l16 lab=VDD}
T {min} 270 550 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MN_MC w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l17 lab=x}
C {lab_pin.sym} 580 500 0 0 {name=l18 lab=CKN}
C {lab_pin.sym} 620 530 0 0 {name=l19 lab=mdn}
C {lab_pin.sym} 620 500 0 0 {name=l20 lab=VSS}
T {min} 570 550 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MN_MD w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l21 lab=mdn}
C {lab_pin.sym} 880 500 0 0 {name=l22 lab=D}
C {lab_pin.sym} 920 530 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 920 500 0 0 {name=l24 lab=VSS}
T {min: gate load only on D} 870 550 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MP_MI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1180 500 0 0 {name=l26 lab=x}
C {lab_pin.sym} 1220 530 0 0 {name=l27 lab=y}
C {lab_pin.sym} 1220 500 0 0 {name=l28 lab=VDD}
T {min} 1170 550 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MN_MI w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l29 lab=y}
C {lab_pin.sym} 1480 500 0 0 {name=l30 lab=x}
C {lab_pin.sym} 1520 530 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1520 500 0 0 {name=l32 lab=VSS}
T {min} 1470 550 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP_MKD w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l34 lab=y}
C {lab_pin.sym} 20 830 0 0 {name=l35 lab=mkp}
C {lab_pin.sym} 20 800 0 0 {name=l36 lab=VDD}
T {keeper, min} -30 850 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MP_MKC w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l37 lab=mkp}
C {lab_pin.sym} 280 800 0 0 {name=l38 lab=CKN}
C {lab_pin.sym} 320 830 0 0 {name=l39 lab=x}
C {lab_pin.sym} 320 800 0 0 {name=l40 lab=VDD}
T {keeper, min} 270 850 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MN_MKC w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l41 lab=x}
C {lab_pin.sym} 580 800 0 0 {name=l42 lab=ckp}
C {lab_pin.sym} 620 830 0 0 {name=l43 lab=mkn}
C {lab_pin.sym} 620 800 0 0 {name=l44 lab=VSS}
T {keeper, min} 570 850 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MN_MKD w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l45 lab=mkn}
C {lab_pin.sym} 880 800 0 0 {name=l46 lab=y}
C {lab_pin.sym} 920 830 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=l48 lab=VSS}
T {keeper, min} 870 850 0 0 0.12 0.12 {}

T {----------------------------------------
Slave, open while CKN is low
----------------------------------------} 0 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MN_ST w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l49 lab=z}
C {lab_pin.sym} -20 1300 0 0 {name=l50 lab=ckp}
C {lab_pin.sym} 20 1330 0 0 {name=l51 lab=y}
C {lab_pin.sym} 20 1300 0 0 {name=l52 lab=VSS}
T {pass gate, min} -30 1350 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=MP_ST w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l53 lab=y}
C {lab_pin.sym} 280 1300 0 0 {name=l54 lab=CKN}
C {lab_pin.sym} 320 1330 0 0 {name=l55 lab=z}
C {lab_pin.sym} 320 1300 0 0 {name=l56 lab=VDD}
T {pass gate, min} 270 1350 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MP_SO w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 580 1300 0 0 {name=l58 lab=z}
C {lab_pin.sym} 620 1330 0 0 {name=l59 lab=QN}
C {lab_pin.sym} 620 1300 0 0 {name=l60 lab=VDD}
T {drives one buf_1} 570 1350 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MN_SO w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l61 lab=QN}
C {lab_pin.sym} 880 1300 0 0 {name=l62 lab=z}
C {lab_pin.sym} 920 1330 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 920 1300 0 0 {name=l64 lab=VSS}
T {drives one buf_1} 870 1350 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP_SKD w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l66 lab=QN}
C {lab_pin.sym} 20 1630 0 0 {name=l67 lab=skp}
C {lab_pin.sym} 20 1600 0 0 {name=l68 lab=VDD}
T {keeper, min} -30 1650 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MP_SKC w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l69 lab=skp}
C {lab_pin.sym} 280 1600 0 0 {name=l70 lab=ckp}
C {lab_pin.sym} 320 1630 0 0 {name=l71 lab=z}
C {lab_pin.sym} 320 1600 0 0 {name=l72 lab=VDD}
T {keeper, min} 270 1650 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MN_SKC w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l73 lab=z}
C {lab_pin.sym} 580 1600 0 0 {name=l74 lab=CKN}
C {lab_pin.sym} 620 1630 0 0 {name=l75 lab=skn}
C {lab_pin.sym} 620 1600 0 0 {name=l76 lab=VSS}
T {keeper, min} 570 1650 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MN_SKD w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l77 lab=skn}
C {lab_pin.sym} 880 1600 0 0 {name=l78 lab=QN}
C {lab_pin.sym} 920 1630 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 920 1600 0 0 {name=l80 lab=VSS}
T {keeper, min} 870 1650 0 0 0.12 0.12 {}
