v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
elltick_win_divider.sch: static divide-by-2 with asynchronous reset
----------------------------------------------------------------} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=CK}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=CKB}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=RST}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=RSTB}
C {opin.sym} -300 -280 0 0 {name=p5 lab=Q}
C {opin.sym} -300 -250 0 0 {name=p6 lab=QB}
C {opin.sym} -300 -220 0 0 {name=p7 lab=TQ}
C {opin.sym} -300 -190 0 0 {name=p8 lab=TQB}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 -130 0 0 {name=p10 lab=VSS}

T {----------------------------------------
Master, open while CK is low
----------------------------------------} 0 -500 0 0 0.3 0.3 {}
T {The master is single-ended because only the slave's clocked edge is timed.
mb has half a cycle to follow m, and RST pulls m low in either phase.} 0 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP_MR w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=pr}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {shared by both pull-ups} -30 -50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP_MFD w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l5 lab=pr}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 320 -70 0 0 {name=l7 lab=pf}
C {lab_pin.sym} 320 -100 0 0 {name=l8 lab=VDD}
T {settles in half a cycle} 270 -50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP_MFC w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l9 lab=pf}
C {lab_pin.sym} 580 -100 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 620 -70 0 0 {name=l11 lab=m}
C {lab_pin.sym} 620 -100 0 0 {name=l12 lab=VDD}
T {settles in half a cycle} 570 -50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP_MKD w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l13 lab=pr}
C {lab_pin.sym} 880 -100 0 0 {name=l14 lab=mb}
C {lab_pin.sym} 920 -70 0 0 {name=l15 lab=pk}
C {lab_pin.sym} 920 -100 0 0 {name=l16 lab=VDD}
T {keeper, near min} 870 -50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP_MKC w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l17 lab=pk}
C {lab_pin.sym} 1180 -100 0 0 {name=l18 lab=CKB}
C {lab_pin.sym} 1220 -70 0 0 {name=l19 lab=m}
C {lab_pin.sym} 1220 -100 0 0 {name=l20 lab=VDD}
T {keeper, near min} 1170 -50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MP_MI w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1480 -100 0 0 {name=l22 lab=m}
C {lab_pin.sym} 1520 -70 0 0 {name=l23 lab=mb}
C {lab_pin.sym} 1520 -100 0 0 {name=l24 lab=VDD}
T {settles in half a cycle} 1470 -50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN_MR w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=m}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=RST}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
T {reset in either phase, near min} -30 250 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN_MFC w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l29 lab=m}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=CKB}
C {lab_pin.sym} 320 230 0 0 {name=l31 lab=nf}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=VSS}
T {settles in half a cycle} 270 250 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN_MFD w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=nf}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=Q}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=VSS}
T {settles in half a cycle} 570 250 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN_MKC w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l37 lab=m}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=CK}
C {lab_pin.sym} 920 230 0 0 {name=l39 lab=nk}
C {lab_pin.sym} 920 200 0 0 {name=l40 lab=VSS}
T {keeper, near min} 870 250 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN_MKD w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l41 lab=nk}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=mb}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=VSS}
T {keeper, near min} 1170 250 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MN_MI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l45 lab=mb}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=m}
C {lab_pin.sym} 1520 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l48 lab=VSS}
T {settles in half a cycle} 1470 250 0 0 0.12 0.12 {}

T {----------------------------------------
Slave, open while CK is high
----------------------------------------} 0 450 0 0 0.3 0.3 {}
T {The NMOS are kept at 1.3u so that a falling Q or QB lags a rising one by
about 10 ps at typical. The XOR and the drivers need that lag for EN and ENB
to cross together and for the REF and DIV paths to match.} 1300 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MP_SFD w=3u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 700 0 0 {name=l50 lab=mb}
C {lab_pin.sym} 20 730 0 0 {name=l51 lab=sp}
C {lab_pin.sym} 20 700 0 0 {name=l52 lab=VDD}
T {clock to Q: sets REF pin to EN} -30 750 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MP_SFC w=3u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l53 lab=sp}
C {lab_pin.sym} 280 700 0 0 {name=l54 lab=CKB}
C {lab_pin.sym} 320 730 0 0 {name=l55 lab=Q}
C {lab_pin.sym} 320 700 0 0 {name=l56 lab=VDD}
T {clock to Q: sets REF pin to EN} 270 750 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=MP_SBD w=3u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 580 700 0 0 {name=l58 lab=m}
C {lab_pin.sym} 620 730 0 0 {name=l59 lab=spb}
C {lab_pin.sym} 620 700 0 0 {name=l60 lab=VDD}
T {clock to Q: sets REF pin to EN} 570 750 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=MP_SBC w=3u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l61 lab=spb}
C {lab_pin.sym} 880 700 0 0 {name=l62 lab=CKB}
C {lab_pin.sym} 920 730 0 0 {name=l63 lab=QB}
C {lab_pin.sym} 920 700 0 0 {name=l64 lab=VDD}
T {clock to Q: sets REF pin to EN} 870 750 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN_SFC w=1.3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l65 lab=Q}
C {lab_pin.sym} -20 1000 0 0 {name=l66 lab=CK}
C {lab_pin.sym} 20 1030 0 0 {name=l67 lab=sn}
C {lab_pin.sym} 20 1000 0 0 {name=l68 lab=VSS}
T {1.3u: fall trails rise, see note} -30 1050 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MN_SFD w=1.3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l69 lab=sn}
C {lab_pin.sym} 280 1000 0 0 {name=l70 lab=mb}
C {lab_pin.sym} 320 1030 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 320 1000 0 0 {name=l72 lab=VSS}
T {1.3u: fall trails rise, see note} 270 1050 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MN_SBC w=1.3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l73 lab=QB}
C {lab_pin.sym} 580 1000 0 0 {name=l74 lab=CK}
C {lab_pin.sym} 620 1030 0 0 {name=l75 lab=snb}
C {lab_pin.sym} 620 1000 0 0 {name=l76 lab=VSS}
T {1.3u: fall trails rise, see note} 570 1050 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MN_SBD w=1.3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l77 lab=snb}
C {lab_pin.sym} 880 1000 0 0 {name=l78 lab=m}
C {lab_pin.sym} 920 1030 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 920 1000 0 0 {name=l80 lab=VSS}
T {1.3u: fall trails rise, see note} 870 1050 0 0 0.12 0.12 {}

T {----------------------------------------
Slave hold and reset
----------------------------------------} 0 1250 0 0 0.3 0.3 {}
T {The cross-coupled keepers are left unclocked. The slave drivers are ten
times stronger, and the pair flips Q and QB together.} 0 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP_KQ w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 20 1530 0 0 {name=l83 lab=Q}
C {lab_pin.sym} 20 1500 0 0 {name=l84 lab=VDD}
T {keeper, min} -30 1550 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=MN_KQ w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l85 lab=Q}
C {lab_pin.sym} 280 1500 0 0 {name=l86 lab=QB}
C {lab_pin.sym} 320 1530 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 320 1500 0 0 {name=l88 lab=VSS}
T {keeper, min} 270 1550 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MP_KQB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 580 1500 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 620 1530 0 0 {name=l91 lab=QB}
C {lab_pin.sym} 620 1500 0 0 {name=l92 lab=VDD}
T {keeper, min} 570 1550 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MN_KQB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l93 lab=QB}
C {lab_pin.sym} 880 1500 0 0 {name=l94 lab=Q}
C {lab_pin.sym} 920 1530 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 920 1500 0 0 {name=l96 lab=VSS}
T {keeper, min} 870 1550 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MN_QR w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l97 lab=Q}
C {lab_pin.sym} 1180 1500 0 0 {name=l98 lab=RST}
C {lab_pin.sym} 1220 1530 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1220 1500 0 0 {name=l100 lab=VSS}
T {2x the keeper PMOS} 1170 1550 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MP_QBR w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1480 1500 0 0 {name=l102 lab=RSTB}
C {lab_pin.sym} 1520 1530 0 0 {name=l103 lab=QB}
C {lab_pin.sym} 1520 1500 0 0 {name=l104 lab=VDD}
T {helps the flip, loads QB like Q} 1470 1550 0 0 0.12 0.12 {}

T {----------------------------------------
Output taps
----------------------------------------} 0 1750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MP_TQ w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} -20 1900 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 20 1930 0 0 {name=l107 lab=TQ}
C {lab_pin.sym} 20 1900 0 0 {name=l108 lab=VDD}
T {min tap: hides the output load} -30 1950 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 1900 0 0 {name=MN_TQ w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1870 0 0 {name=l109 lab=TQ}
C {lab_pin.sym} 280 1900 0 0 {name=l110 lab=Q}
C {lab_pin.sym} 320 1930 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 320 1900 0 0 {name=l112 lab=VSS}
T {min tap: hides the output load} 270 1950 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 1900 0 0 {name=MP_TQB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1870 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 580 1900 0 0 {name=l114 lab=QB}
C {lab_pin.sym} 620 1930 0 0 {name=l115 lab=TQB}
C {lab_pin.sym} 620 1900 0 0 {name=l116 lab=VDD}
T {loads QB as the master loads Q} 570 1950 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 1900 0 0 {name=MN_TQB w=0.35u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1870 0 0 {name=l117 lab=TQB}
C {lab_pin.sym} 880 1900 0 0 {name=l118 lab=QB}
C {lab_pin.sym} 920 1930 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 920 1900 0 0 {name=l120 lab=VSS}
T {loads QB as the master loads Q} 870 1950 0 0 0.12 0.12 {}
