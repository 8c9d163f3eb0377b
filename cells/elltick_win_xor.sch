v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
elltick_win_xor.sch: matched XOR and XNOR of the dividers
----------------------------------------------------------------} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=RQ}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=RQB}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=DQ}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=DQB}
C {opin.sym} -300 -280 0 0 {name=p5 lab=X}
C {opin.sym} -300 -250 0 0 {name=p6 lab=XB}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=VSS}

T {A REF edge switches the top device of the XB pull-down and of the X pull-up,
a DIV edge those of the X pull-down and the XB pull-up. Both paths then see
the same stack.} 0 -400 0 0 0.2 0.2 {}

T {----------------------------------------
XNOR, ENB side
----------------------------------------} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN_XB0A w=0.9u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=XB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RQ}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=xbn0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {switching input on top} -30 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN_XB0B w=0.9u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=xbn0}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=DQB}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {held input below} 270 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN_XB1A w=0.9u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=XB}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=RQB}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=xbn1}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {switching input on top} 570 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN_XB1B w=0.9u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=xbn1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=DQ}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {held input below} 870 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP_XB0A w=2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=xbp0}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=DQ}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=XB}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=VDD}
T {PMOS 2.2x: rise equals fall} -30 350 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MP_XB0B w=2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=RQ}
C {lab_pin.sym} 320 330 0 0 {name=l23 lab=xbp0}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=VDD}
T {PMOS 2.2x: rise equals fall} 270 350 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP_XB1A w=2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=xbp1}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=DQB}
C {lab_pin.sym} 620 330 0 0 {name=l27 lab=XB}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=VDD}
T {PMOS 2.2x: rise equals fall} 570 350 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MP_XB1B w=2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 880 300 0 0 {name=l30 lab=RQB}
C {lab_pin.sym} 920 330 0 0 {name=l31 lab=xbp1}
C {lab_pin.sym} 920 300 0 0 {name=l32 lab=VDD}
T {PMOS 2.2x: rise equals fall} 870 350 0 0 0.12 0.12 {}

T {----------------------------------------
XOR, EN side
----------------------------------------} 0 550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN_X0A w=0.9u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l33 lab=X}
C {lab_pin.sym} -20 800 0 0 {name=l34 lab=DQ}
C {lab_pin.sym} 20 830 0 0 {name=l35 lab=xn0}
C {lab_pin.sym} 20 800 0 0 {name=l36 lab=VSS}
T {switching input on top} -30 850 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MN_X0B w=0.9u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l37 lab=xn0}
C {lab_pin.sym} 280 800 0 0 {name=l38 lab=RQ}
C {lab_pin.sym} 320 830 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l40 lab=VSS}
T {held input below} 270 850 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MN_X1A w=0.9u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l41 lab=X}
C {lab_pin.sym} 580 800 0 0 {name=l42 lab=DQB}
C {lab_pin.sym} 620 830 0 0 {name=l43 lab=xn1}
C {lab_pin.sym} 620 800 0 0 {name=l44 lab=VSS}
T {switching input on top} 570 850 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MN_X1B w=0.9u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l45 lab=xn1}
C {lab_pin.sym} 880 800 0 0 {name=l46 lab=RQB}
C {lab_pin.sym} 920 830 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=l48 lab=VSS}
T {held input below} 870 850 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MP_X0A w=2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l49 lab=xp0}
C {lab_pin.sym} -20 1100 0 0 {name=l50 lab=RQB}
C {lab_pin.sym} 20 1130 0 0 {name=l51 lab=X}
C {lab_pin.sym} 20 1100 0 0 {name=l52 lab=VDD}
T {PMOS 2.2x: rise equals fall} -30 1150 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=MP_X0B w=2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 280 1100 0 0 {name=l54 lab=DQ}
C {lab_pin.sym} 320 1130 0 0 {name=l55 lab=xp0}
C {lab_pin.sym} 320 1100 0 0 {name=l56 lab=VDD}
T {PMOS 2.2x: rise equals fall} 270 1150 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MP_X1A w=2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l57 lab=xp1}
C {lab_pin.sym} 580 1100 0 0 {name=l58 lab=RQ}
C {lab_pin.sym} 620 1130 0 0 {name=l59 lab=X}
C {lab_pin.sym} 620 1100 0 0 {name=l60 lab=VDD}
T {PMOS 2.2x: rise equals fall} 570 1150 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=MP_X1B w=2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 880 1100 0 0 {name=l62 lab=DQB}
C {lab_pin.sym} 920 1130 0 0 {name=l63 lab=xp1}
C {lab_pin.sym} 920 1100 0 0 {name=l64 lab=VDD}
T {PMOS 2.2x: rise equals fall} 870 1150 0 0 0.12 0.12 {}
