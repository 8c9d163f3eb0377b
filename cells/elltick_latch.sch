v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
elltick_latch.sch: phase sampling latch with tap preamp
------------------------------------------------------------} -400 -460 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=VM}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=STB}
C {opin.sym} -400 -210 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=amp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {replica of the tap, so its threshold is VM} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=amp}
C {lab_pin.sym} 440 0 0 1 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 480 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {tap replica} 520 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=MN2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 900 0 0 1 {name=l10 sig_type=std_logic lab=STB}
C {lab_pin.sym} 940 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {tail, pair runs at full VM bias} 980 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 0 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l13 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} 1360 0 0 1 {name=l14 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1400 30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1400 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {input pair, light load on the preamp node} 1440 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 0 0 0 {name=MN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -30 0 0 {name=l17 sig_type=std_logic lab=drain_amp}
C {lab_pin.sym} 1820 0 0 1 {name=l18 sig_type=std_logic lab=amp}
C {lab_pin.sym} 1860 30 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1860 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {input pair} 1900 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 220 0 1 {name=l22 sig_type=std_logic lab=STB}
C {lab_pin.sym} 20 250 0 0 {name=l23 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} 20 220 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {precharge within the shortest window} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 220 0 0 {name=MP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 190 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 220 0 1 {name=l26 sig_type=std_logic lab=STB}
C {lab_pin.sym} 480 250 0 0 {name=l27 sig_type=std_logic lab=drain_amp}
C {lab_pin.sym} 480 220 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {precharge within the shortest window} 520 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 220 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 190 0 0 {name=l29 sig_type=std_logic lab=STB}
C {lab_pin.sym} 900 220 0 1 {name=l30 sig_type=std_logic lab=VM}
C {lab_pin.sym} 940 250 0 0 {name=l31 sig_type=std_logic lab=STB}
C {lab_pin.sym} 940 220 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {cancels the tail kick on the pair gates} 980 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 220 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 190 0 0 {name=l33 sig_type=std_logic lab=STB}
C {lab_pin.sym} 1360 220 0 1 {name=l34 sig_type=std_logic lab=amp}
C {lab_pin.sym} 1400 250 0 0 {name=l35 sig_type=std_logic lab=STB}
C {lab_pin.sym} 1400 220 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {cancels the tail kick on the pair gates} 1440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 220 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 190 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 220 0 1 {name=l38 sig_type=std_logic lab=STB}
C {lab_pin.sym} 1860 250 0 0 {name=l39 sig_type=std_logic lab=stb_bar}
C {lab_pin.sym} 1860 220 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {latch enable, one gate after STB} 1900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l41 sig_type=std_logic lab=stb_bar}
C {lab_pin.sym} -20 440 0 1 {name=l42 sig_type=std_logic lab=STB}
C {lab_pin.sym} 20 470 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {latch enable} 60 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 440 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 410 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 440 0 1 {name=l46 sig_type=std_logic lab=stb_bar}
C {lab_pin.sym} 480 470 0 0 {name=l47 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 480 440 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {latch supply} 520 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 440 0 0 {name=MP6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 410 0 0 {name=l49 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 900 440 0 1 {name=l50 sig_type=std_logic lab=reset}
C {lab_pin.sym} 940 470 0 0 {name=l51 sig_type=std_logic lab=set}
C {lab_pin.sym} 940 440 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {cross-coupled latch} 980 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 440 0 0 {name=MP7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 410 0 0 {name=l53 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 1360 440 0 1 {name=l54 sig_type=std_logic lab=set}
C {lab_pin.sym} 1400 470 0 0 {name=l55 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1400 440 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {cross-coupled latch} 1440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 440 0 0 {name=MN8 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 410 0 0 {name=l57 sig_type=std_logic lab=set}
C {lab_pin.sym} 1820 440 0 1 {name=l58 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1860 470 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 440 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {cross-coupled latch} 1900 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MN9 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l61 sig_type=std_logic lab=reset}
C {lab_pin.sym} -20 660 0 1 {name=l62 sig_type=std_logic lab=set}
C {lab_pin.sym} 20 690 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 660 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {cross-coupled latch} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 660 0 0 {name=MN10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 630 0 0 {name=l65 sig_type=std_logic lab=set}
C {lab_pin.sym} 440 660 0 1 {name=l66 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} 480 690 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 660 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {holds set low until drain_ref falls; 0.6u so the drains, not wiring coupling, decide the SR stage} 520 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 660 0 0 {name=MN11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 630 0 0 {name=l69 sig_type=std_logic lab=reset}
C {lab_pin.sym} 900 660 0 1 {name=l70 sig_type=std_logic lab=drain_amp}
C {lab_pin.sym} 940 690 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 660 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {holds reset low until drain_amp falls} 980 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 660 0 0 {name=MP8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 630 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 660 0 1 {name=l74 sig_type=std_logic lab=set}
C {lab_pin.sym} 1400 690 0 0 {name=l75 sig_type=std_logic lab=set_bar}
C {lab_pin.sym} 1400 660 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {equal loads on both latch outputs} 1440 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 660 0 0 {name=MN12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 630 0 0 {name=l77 sig_type=std_logic lab=set_bar}
C {lab_pin.sym} 1820 660 0 1 {name=l78 sig_type=std_logic lab=set}
C {lab_pin.sym} 1860 690 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 660 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {equal loads on both latch outputs} 1900 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 880 0 1 {name=l82 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 910 0 0 {name=l83 sig_type=std_logic lab=reset_bar}
C {lab_pin.sym} 20 880 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {equal loads on both latch outputs} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 880 0 0 {name=MN13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 850 0 0 {name=l85 sig_type=std_logic lab=reset_bar}
C {lab_pin.sym} 440 880 0 1 {name=l86 sig_type=std_logic lab=reset}
C {lab_pin.sym} 480 910 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 880 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {equal loads on both latch outputs} 520 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 880 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 850 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 880 0 1 {name=l90 sig_type=std_logic lab=set_bar}
C {lab_pin.sym} 940 910 0 0 {name=l91 sig_type=std_logic lab=Q}
C {lab_pin.sym} 940 880 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {drives one kit buffer and 10 fF} 980 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 880 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 850 0 0 {name=l93 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1360 880 0 1 {name=l94 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1400 910 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 880 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {drives one kit buffer and 10 fF} 1440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 880 0 0 {name=MP11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 850 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 880 0 1 {name=l98 sig_type=std_logic lab=reset_bar}
C {lab_pin.sym} 1860 910 0 0 {name=l99 sig_type=std_logic lab=q_bar}
C {lab_pin.sym} 1860 880 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {q_bar has no load, so its pull-up is small} 1900 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MN15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l101 sig_type=std_logic lab=q_bar}
C {lab_pin.sym} -20 1100 0 1 {name=l102 sig_type=std_logic lab=set}
C {lab_pin.sym} 20 1130 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {same load on set as MN14 puts on reset} 60 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1100 0 0 {name=MP12 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1070 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1100 0 1 {name=l106 sig_type=std_logic lab=Q}
C {lab_pin.sym} 480 1130 0 0 {name=l107 sig_type=std_logic lab=q_bar}
C {lab_pin.sym} 480 1100 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {weak keeper, holds through the window} 520 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1100 0 0 {name=MN16 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1070 0 0 {name=l109 sig_type=std_logic lab=q_bar}
C {lab_pin.sym} 900 1100 0 1 {name=l110 sig_type=std_logic lab=Q}
C {lab_pin.sym} 940 1130 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1100 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {weak keeper} 980 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1100 0 0 {name=MP13 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 1100 0 1 {name=l114 sig_type=std_logic lab=q_bar}
C {lab_pin.sym} 1400 1130 0 0 {name=l115 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1400 1100 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {weak keeper} 1440 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1100 0 0 {name=MN17 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 1070 0 0 {name=l117 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1820 1100 0 1 {name=l118 sig_type=std_logic lab=q_bar}
C {lab_pin.sym} 1860 1130 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 1100 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {weak keeper} 1900 1060 0 0 0.2 0.2 {}
