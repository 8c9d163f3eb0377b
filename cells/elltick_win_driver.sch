v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
elltick_win_driver.sch: EN, ENB and STB drivers
----------------------------------------------------------------} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=X}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=XB}
C {opin.sym} -300 -340 0 0 {name=p3 lab=EN}
C {opin.sym} -300 -310 0 0 {name=p4 lab=ENB}
C {opin.sym} -300 -280 0 0 {name=p5 lab=STB}
C {opin.sym} -300 -250 0 0 {name=p6 lab=ENN}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=VSS}

T {----------------------------------------
EN and ENB, two stages each
----------------------------------------} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_EN2 w=2.3u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=X}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=en2}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {taper 3.5x into EN3} -30 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN_EN2 w=1.1u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=en2}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=X}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {taper 3.5x into EN3} 270 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP_EN3 w=7.6u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=en2}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {50 fF ring gates, 65 ps} 570 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN_EN3 w=3.8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=en2}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {50 fF ring gates, 65 ps} 870 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP_ENB2 w=2.3u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=XB}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=enb2}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=VDD}
T {taper 3.5x into ENB3} -30 350 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN_ENB2 w=1.1u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=enb2}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=XB}
C {lab_pin.sym} 320 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=VSS}
T {taper 3.5x into ENB3} 270 350 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP_ENB3 w=7.6u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=enb2}
C {lab_pin.sym} 620 330 0 0 {name=l27 lab=ENB}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=VDD}
T {50 fF ring gates, 65 ps} 570 350 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MN_ENB3 w=3.8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l29 lab=ENB}
C {lab_pin.sym} 880 300 0 0 {name=l30 lab=enb2}
C {lab_pin.sym} 920 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 300 0 0 {name=l32 lab=VSS}
T {50 fF ring gates, 65 ps} 870 350 0 0 0.12 0.12 {}

T {----------------------------------------
Crossing tie
----------------------------------------} 1300 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP_TIEA w=0.8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l34 lab=en2}
C {lab_pin.sym} 1320 30 0 0 {name=l35 lab=enb2}
C {lab_pin.sym} 1320 0 0 0 {name=l36 lab=VDD}
T {weak: ties the two crossings} 1270 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN_TIEA w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l37 lab=enb2}
C {lab_pin.sym} 1580 0 0 0 {name=l38 lab=en2}
C {lab_pin.sym} 1620 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l40 lab=VSS}
T {weak: ties the two crossings} 1570 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=MP_TIEB w=0.8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1280 300 0 0 {name=l42 lab=enb2}
C {lab_pin.sym} 1320 330 0 0 {name=l43 lab=en2}
C {lab_pin.sym} 1320 300 0 0 {name=l44 lab=VDD}
T {weak: ties the two crossings} 1270 350 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN_TIEB w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l45 lab=en2}
C {lab_pin.sym} 1580 300 0 0 {name=l46 lab=enb2}
C {lab_pin.sym} 1620 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l48 lab=VSS}
T {weak: ties the two crossings} 1570 350 0 0 0.12 0.12 {}

T {----------------------------------------
STB, ENB delayed
----------------------------------------} 0 550 0 0 0.3 0.3 {}
T {ENN loads EN as stb1 loads ENB. It feeds only the data input of the WLATE flop.} 1300 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP_STB1 w=1.2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 20 830 0 0 {name=l51 lab=stb1}
C {lab_pin.sym} 20 800 0 0 {name=l52 lab=VDD}
T {with STB2 sets about 110 ps} -30 850 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MN_STB1 w=0.8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l53 lab=stb1}
C {lab_pin.sym} 280 800 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 320 830 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l56 lab=VSS}
T {with STB2 sets about 110 ps} 270 850 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MP_STB2 w=1.5u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l58 lab=stb1}
C {lab_pin.sym} 620 830 0 0 {name=l59 lab=STB}
C {lab_pin.sym} 620 800 0 0 {name=l60 lab=VDD}
T {30 fF of latch strobes} 570 850 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MN_STB2 w=1u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l61 lab=STB}
C {lab_pin.sym} 880 800 0 0 {name=l62 lab=stb1}
C {lab_pin.sym} 920 830 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=l64 lab=VSS}
T {30 fF of latch strobes} 870 850 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MP_ENN w=1.2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1280 800 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 1320 830 0 0 {name=l67 lab=ENN}
C {lab_pin.sym} 1320 800 0 0 {name=l68 lab=VDD}
T {as STB1: EN load equals ENB} 1270 850 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MN_ENN w=0.8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l69 lab=ENN}
C {lab_pin.sym} 1580 800 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 1620 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 800 0 0 {name=l72 lab=VSS}
T {as STB1: EN load equals ENB} 1570 850 0 0 0.12 0.12 {}
