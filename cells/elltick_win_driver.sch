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
EN and ENB, three stages each
----------------------------------------} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_EN2 w=4.6u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=en2}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {taper 5x into EN3} -30 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN_EN2 w=2.2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=en2}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=en1}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {taper 5x into EN3} 270 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP_EN3 w=20.4u l=0.13u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=en2}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {seven 10u gate NMOS, about 120 fF} 570 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN_EN3 w=12.6u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=en2}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {seven 10u gate NMOS, about 120 fF} 870 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP_ENB2 w=9.2u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=enb1}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=enb2}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=VDD}
T {taper 5x into ENB3} -30 350 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN_ENB2 w=4.4u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=enb2}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=enb1}
C {lab_pin.sym} 320 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=VSS}
T {taper 5x into ENB3} 270 350 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP_ENB3 w=45.6u l=0.13u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=enb2}
C {lab_pin.sym} 620 330 0 0 {name=l27 lab=ENB}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=VDD}
T {seven 20u gate PMOS, twice the EN load} 570 350 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MN_ENB3 w=22.8u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l29 lab=ENB}
C {lab_pin.sym} 880 300 0 0 {name=l30 lab=enb2}
C {lab_pin.sym} 920 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 300 0 0 {name=l32 lab=VSS}
T {seven 20u gate PMOS, twice the EN load} 870 350 0 0 0.12 0.12 {}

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
STB, AND of XB and ENB
----------------------------------------} 0 550 0 0 0.3 0.3 {}
T {ENN loads EN as stb1 loads ENB. It feeds only the data input of the WLATE flop.} 1300 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP_STB1A w=1.2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=XB}
C {lab_pin.sym} 20 830 0 0 {name=l51 lab=stb1}
C {lab_pin.sym} 20 800 0 0 {name=l52 lab=VDD}
T {stb1 = NAND(XB, ENB): STB falls with the XOR, ahead of EN} -30 850 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 950 0 0 {name=MP_STB1B w=1.2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 0 {name=l49b lab=VDD}
C {lab_pin.sym} -20 950 0 0 {name=l50b lab=ENB}
C {lab_pin.sym} 20 980 0 0 {name=l51b lab=stb1}
C {lab_pin.sym} 20 950 0 0 {name=l52b lab=VDD}
T {ENB holds STB low until the window has closed} -30 1000 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MN_STB1B w=1.6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l53 lab=stb1}
C {lab_pin.sym} 280 800 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 320 830 0 0 {name=l55 lab=stbmid}
C {lab_pin.sym} 320 800 0 0 {name=l56 lab=VSS}
T {ENB's device next to stb1} 270 850 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 950 0 0 {name=MN_STB1A w=1.6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 920 0 0 {name=l53b lab=stbmid}
C {lab_pin.sym} 280 950 0 0 {name=l54b lab=XB}
C {lab_pin.sym} 320 980 0 0 {name=l55b lab=VSS}
C {lab_pin.sym} 320 950 0 0 {name=l56b lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MP_STB2 w=6u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l58 lab=stb1}
C {lab_pin.sym} 620 830 0 0 {name=l59 lab=STB}
C {lab_pin.sym} 620 800 0 0 {name=l60 lab=VDD}
T {STB carries seven latches, the CK latch and about 25 fF of wire: at 1.5/1 um it left a 0.24 V runt in 0.25 ns windows} 570 850 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MN_STB2 w=4u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l61 lab=STB}
C {lab_pin.sym} 880 800 0 0 {name=l62 lab=stb1}
C {lab_pin.sym} 920 830 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=l64 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 950 0 0 {name=MP_XDUM w=1.2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 920 0 0 {name=l57d lab=VDD}
C {lab_pin.sym} 580 950 0 0 {name=l58d lab=X}
C {lab_pin.sym} 620 980 0 0 {name=l59d lab=VDD}
C {lab_pin.sym} 620 950 0 0 {name=l60d lab=VDD}
T {dummy gate: X carries the load that XB drives into stb1} 570 1000 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 950 0 0 {name=MN_XDUM w=1.6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 920 0 0 {name=l61d lab=VSS}
C {lab_pin.sym} 880 950 0 0 {name=l62d lab=X}
C {lab_pin.sym} 920 980 0 0 {name=l63d lab=VSS}
C {lab_pin.sym} 920 950 0 0 {name=l64d lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MP_ENN w=1.2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1280 800 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 1320 830 0 0 {name=l67 lab=ENN}
C {lab_pin.sym} 1320 800 0 0 {name=l68 lab=VDD}
T {as STB1: EN load equals ENB} 1270 850 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MN_ENN w=1.6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l69 lab=ENN}
C {lab_pin.sym} 1580 800 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 1620 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 800 0 0 {name=l72 lab=VSS}
T {as STB1: EN load equals ENB} 1570 850 0 0 0.12 0.12 {}

T {----------------------------------------
First stages and a balancing load
----------------------------------------} 0 1050 0 0 0.3 0.3 {}
T {EN comes from XB and ENB from X through three inverters, so the XOR's outputs carry equal first stages. en1 carries the extra gate that enb1 drives, so both chains switch alike.} 0 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP_EN1 w=2.3u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=lMP_EN1s lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=lMP_EN1g lab=XB}
C {lab_pin.sym} 20 1230 0 0 {name=lMP_EN1d lab=en1}
C {lab_pin.sym} 20 1200 0 0 {name=lMP_EN1b lab=VDD}
T {light load on the XOR} -30 1250 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MN_EN1 w=1.1u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=lMN_EN1d lab=en1}
C {lab_pin.sym} 280 1200 0 0 {name=lMN_EN1g lab=XB}
C {lab_pin.sym} 320 1230 0 0 {name=lMN_EN1s lab=VSS}
C {lab_pin.sym} 320 1200 0 0 {name=lMN_EN1b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MP_ENB1 w=2.3u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=lMP_ENB1s lab=VDD}
C {lab_pin.sym} 580 1200 0 0 {name=lMP_ENB1g lab=X}
C {lab_pin.sym} 620 1230 0 0 {name=lMP_ENB1d lab=enb1}
C {lab_pin.sym} 620 1200 0 0 {name=lMP_ENB1b lab=VDD}
T {equal to MP_EN1} 570 1250 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MN_ENB1 w=1.1u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=lMN_ENB1d lab=enb1}
C {lab_pin.sym} 880 1200 0 0 {name=lMN_ENB1g lab=X}
C {lab_pin.sym} 920 1230 0 0 {name=lMN_ENB1s lab=VSS}
C {lab_pin.sym} 920 1200 0 0 {name=lMN_ENB1b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=MP_EN1D w=4.6u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=lpd1 lab=VDD}
C {lab_pin.sym} 1280 1200 0 0 {name=lpd2 lab=en1}
C {lab_pin.sym} 1320 1230 0 0 {name=lpd3 lab=VDD}
C {lab_pin.sym} 1320 1200 0 0 {name=lpd4 lab=VDD}
T {gate load: ENB2 less EN2} 1270 1250 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MN_EN1D w=2.2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=lnd1 lab=VSS}
C {lab_pin.sym} 1580 1200 0 0 {name=lnd2 lab=en1}
C {lab_pin.sym} 1620 1230 0 0 {name=lnd3 lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=lnd4 lab=VSS}
