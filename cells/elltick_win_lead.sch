v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
elltick_win_lead.sch: DIV-lead detector gates and WLATE output
----------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -300 -500 0 0 {name=p1 lab=DTAP}
C {ipin.sym} -300 -470 0 0 {name=p2 lab=DLATE}
C {ipin.sym} -300 -440 0 0 {name=p3 lab=RTAP}
C {opin.sym} -300 -410 0 0 {name=p4 lab=DB}
C {opin.sym} -300 -380 0 0 {name=p5 lab=CKL}
C {ipin.sym} -300 -350 0 0 {name=p6 lab=WEN}
C {ipin.sym} -300 -320 0 0 {name=p7 lab=WDIV}
C {opin.sym} -300 -290 0 0 {name=p8 lab=WLATE}
C {iopin.sym} -300 -260 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 -230 0 0 {name=p10 lab=VSS}

T {The DIV side and the REF side pass the same inverter and NAND, with the
switching input on top, and DB carries a dummy load equal to the flop's
clock input. Two more inverters delay the clock by about the flop's setup
time, so that the flop splits DIV-first from REF-first near zero delay.} 0 -500 0 0 0.2 0.2 {}

T {----------------------------------------
DIV side: DIV high for less than DLATE's delay
----------------------------------------} 0 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP_DI w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=DTAP}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=div_on}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {tap-sized, as on the REF side} -30 -50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN_DI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=div_on}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=DTAP}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {tap-sized, as on the REF side} -30 150 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP_DA w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=div_on}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=DB}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDD}
T {one of two in parallel} 270 -50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP_DB w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l14 lab=DLATE}
C {lab_pin.sym} 620 -70 0 0 {name=l15 lab=DB}
C {lab_pin.sym} 620 -100 0 0 {name=l16 lab=VDD}
T {one of two in parallel} 570 -50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN_DA w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l17 lab=DB}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=div_on}
C {lab_pin.sym} 320 130 0 0 {name=l19 lab=dn}
C {lab_pin.sym} 320 100 0 0 {name=l20 lab=VSS}
T {switching input on top} 270 150 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN_DB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l21 lab=dn}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=DLATE}
C {lab_pin.sym} 620 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l24 lab=VSS}
T {held input below} 570 150 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP_DUM w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 880 -100 0 0 {name=l26 lab=DB}
C {lab_pin.sym} 920 -70 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 920 -100 0 0 {name=l28 lab=VDD}
T {dummy gate: DB loaded as CKL} 870 -50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN_DUM w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 880 100 0 0 {name=l30 lab=DB}
C {lab_pin.sym} 920 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l32 lab=VSS}
T {dummy gate: DB loaded as CKL} 870 150 0 0 0.12 0.12 {}

T {----------------------------------------
REF side: the flop's clock
----------------------------------------} 0 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP_RI w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=RTAP}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=ref_on}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
T {tap-sized, as on the DIV side} -30 450 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN_RI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l37 lab=ref_on}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=RTAP}
C {lab_pin.sym} 20 630 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l40 lab=VSS}
T {tap-sized, as on the DIV side} -30 650 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MP_RD1 w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l42 lab=ref_on}
C {lab_pin.sym} 320 430 0 0 {name=l43 lab=ref_d1}
C {lab_pin.sym} 320 400 0 0 {name=l44 lab=VDD}
T {delays CKL by the setup time} 270 450 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MN_RD1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l45 lab=ref_d1}
C {lab_pin.sym} 280 600 0 0 {name=l46 lab=ref_on}
C {lab_pin.sym} 320 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l48 lab=VSS}
T {delays CKL by the setup time} 270 650 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MP_RD2 w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l50 lab=ref_d1}
C {lab_pin.sym} 620 430 0 0 {name=l51 lab=ref_d2}
C {lab_pin.sym} 620 400 0 0 {name=l52 lab=VDD}
T {delays CKL by the setup time} 570 450 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN_RD2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l53 lab=ref_d2}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=ref_d1}
C {lab_pin.sym} 620 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l56 lab=VSS}
T {delays CKL by the setup time} 570 650 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MP_RA w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l58 lab=ref_d2}
C {lab_pin.sym} 920 430 0 0 {name=l59 lab=CKL}
C {lab_pin.sym} 920 400 0 0 {name=l60 lab=VDD}
T {one of two in parallel} 870 450 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MP_RB w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1220 430 0 0 {name=l63 lab=CKL}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=VDD}
T {held off, for the same load} 1170 450 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MN_RA w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l65 lab=CKL}
C {lab_pin.sym} 880 600 0 0 {name=l66 lab=ref_d2}
C {lab_pin.sym} 920 630 0 0 {name=l67 lab=rn}
C {lab_pin.sym} 920 600 0 0 {name=l68 lab=VSS}
T {switching input on top} 870 650 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN_RB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l69 lab=rn}
C {lab_pin.sym} 1180 600 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1220 630 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l72 lab=VSS}
T {held on, as DLATE in the window} 1170 650 0 0 0.12 0.12 {}

T {----------------------------------------
WLATE: EN late or DIV ahead
----------------------------------------} 0 850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP_OA w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l74 lab=WEN}
C {lab_pin.sym} 20 1030 0 0 {name=l75 lab=op}
C {lab_pin.sym} 20 1000 0 0 {name=l76 lab=VDD}
T {two in series} -30 1050 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MP_OB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l77 lab=op}
C {lab_pin.sym} 280 1000 0 0 {name=l78 lab=WDIV}
C {lab_pin.sym} 320 1030 0 0 {name=l79 lab=wlate_b}
C {lab_pin.sym} 320 1000 0 0 {name=l80 lab=VDD}
T {two in series} 270 1050 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN_OA w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l81 lab=wlate_b}
C {lab_pin.sym} -20 1200 0 0 {name=l82 lab=WEN}
C {lab_pin.sym} 20 1230 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l84 lab=VSS}
T {minimum: timing is not critical} -30 1250 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MN_OB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l85 lab=wlate_b}
C {lab_pin.sym} 280 1200 0 0 {name=l86 lab=WDIV}
C {lab_pin.sym} 320 1230 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 320 1200 0 0 {name=l88 lab=VSS}
T {minimum: timing is not critical} 270 1250 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MP_OUT w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 580 1000 0 0 {name=l90 lab=wlate_b}
C {lab_pin.sym} 620 1030 0 0 {name=l91 lab=WLATE}
C {lab_pin.sym} 620 1000 0 0 {name=l92 lab=VDD}
T {drives one buf_1 and the wire} 570 1050 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MN_OUT w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l93 lab=WLATE}
C {lab_pin.sym} 580 1200 0 0 {name=l94 lab=wlate_b}
C {lab_pin.sym} 620 1230 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l96 lab=VSS}
T {drives one buf_1 and the wire} 570 1250 0 0 0.12 0.12 {}

