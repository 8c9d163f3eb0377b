v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
elltick_tspc.sch: TSPC toggle cell with static keepers
------------------------------------------------------------} -400 -460 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=CK}
C {opin.sym} -400 -270 0 0 {name=p2 lab=Q}
C {opin.sym} -400 -240 0 0 {name=p3 lab=QB}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=pullup}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {stage 1: X must settle in a 0.25 ns low phase at ss_cold} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=pullup}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=CK}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {stage 1 clocked pull-up, sized with its pair} 480 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=QB}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {stage 1 pull-down} 900 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=y}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {precharges Y in 200 ps at ss, 70 ps edges} 1320 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 220 0 1 {name=l18 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {Y discharge; clock on top keeps X off the stack node} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l21 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 400 220 0 1 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 440 250 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 220 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {Y discharge, ripple path} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MP4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 190 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 220 0 1 {name=l26 sig_type=std_logic lab=y}
C {lab_pin.sym} 860 250 0 0 {name=l27 sig_type=std_logic lab=QB}
C {lab_pin.sym} 860 220 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {QB rise clocks the next bit} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=MN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l29 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1240 220 0 1 {name=l30 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1280 250 0 0 {name=l31 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1280 220 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {QB fall within 175 ps high phase} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=stack3}
C {lab_pin.sym} -20 440 0 1 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {QB fall within 175 ps high phase} 60 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 440 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 410 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 440 0 1 {name=l38 sig_type=std_logic lab=QB}
C {lab_pin.sym} 440 470 0 0 {name=l39 sig_type=std_logic lab=Q}
C {lab_pin.sym} 440 440 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {light load on QB, counter buffers CNT} 480 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 410 0 0 {name=l41 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 440 0 1 {name=l42 sig_type=std_logic lab=QB}
C {lab_pin.sym} 860 470 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 440 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {light load on QB} 900 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 440 0 0 {name=MP7 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 410 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 440 0 1 {name=l46 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1280 470 0 0 {name=l47 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1280 440 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {weak keeper, QB with CK low} 1320 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MN7 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=QB}
C {lab_pin.sym} -20 660 0 1 {name=l50 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 690 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 660 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {weak keeper, QB with CK low} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 660 0 0 {name=MP8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 660 0 1 {name=l54 sig_type=std_logic lab=y}
C {lab_pin.sym} 440 690 0 0 {name=l55 sig_type=std_logic lab=ybar}
C {lab_pin.sym} 440 660 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {minimum, keeper sense only} 480 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 660 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l57 sig_type=std_logic lab=ybar}
C {lab_pin.sym} 820 660 0 1 {name=l58 sig_type=std_logic lab=y}
C {lab_pin.sym} 860 690 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 660 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {minimum, keeper sense only} 900 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 660 0 0 {name=MP9 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 630 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 660 0 1 {name=l62 sig_type=std_logic lab=ybar}
C {lab_pin.sym} 1280 690 0 0 {name=l63 sig_type=std_logic lab=y}
C {lab_pin.sym} 1280 660 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {weak keeper, Y high with CK high} 1320 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MN9 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l65 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 880 0 1 {name=l66 sig_type=std_logic lab=ybar}
C {lab_pin.sym} 20 910 0 0 {name=l67 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 880 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {weak keeper, Y low with CK high} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 880 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 850 0 0 {name=l69 sig_type=std_logic lab=hold}
C {lab_pin.sym} 400 880 0 1 {name=l70 sig_type=std_logic lab=CK}
C {lab_pin.sym} 440 910 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 880 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {keepers off while Y precharges} 480 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 880 0 0 {name=MN11 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 850 0 0 {name=l73 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 880 0 1 {name=l74 sig_type=std_logic lab=y}
C {lab_pin.sym} 860 910 0 0 {name=l75 sig_type=std_logic lab=hold}
C {lab_pin.sym} 860 880 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {weak keeper, floating X low with CK high} 900 840 0 0 0.2 0.2 {}
