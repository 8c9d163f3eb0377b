v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
elltick_cklatch.sch: level latch for the counter clock
------------------------------------------------------------} -400 -460 0 0 0.3 0.3 {}
T {Transparent from STB's fall until a late copy of STB has risen as well, so that a short window still passes CK} -400 -380 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=STB}
C {opin.sym} -400 -240 0 0 {name=p3 lab=Q}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=STB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {long-channel delay, closes the latch after STB} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MND1 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=d1}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=STB}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {long-channel delay} 480 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPD2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=d1}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=d2}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {long-channel delay} 900 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MND2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {long-channel delay} 1320 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPD3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 220 0 1 {name=l18 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=d3}
C {lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {long-channel delay} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MND3 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l21 sig_type=std_logic lab=d3}
C {lab_pin.sym} 400 220 0 1 {name=l22 sig_type=std_logic lab=d2}
C {lab_pin.sym} 440 250 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 220 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {long-channel delay} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MPD4 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 190 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 220 0 1 {name=l26 sig_type=std_logic lab=d3}
C {lab_pin.sym} 860 250 0 0 {name=l27 sig_type=std_logic lab=stb_late}
C {lab_pin.sym} 860 220 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {long-channel delay} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=MND4 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l29 sig_type=std_logic lab=stb_late}
C {lab_pin.sym} 1240 220 0 1 {name=l30 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1280 250 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 220 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {long-channel delay} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MPN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 440 0 1 {name=l34 sig_type=std_logic lab=STB}
C {lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {opens with STB's fall} 60 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 440 0 0 {name=MPN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 410 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 440 0 1 {name=l38 sig_type=std_logic lab=stb_late}
C {lab_pin.sym} 440 470 0 0 {name=l39 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 440 440 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {opens with STB's fall} 480 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=MNN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 410 0 0 {name=l41 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 820 440 0 1 {name=l42 sig_type=std_logic lab=STB}
C {lab_pin.sym} 860 470 0 0 {name=l43 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 860 440 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {closes with the late copy} 900 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=MNN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 410 0 0 {name=l45 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 1240 440 0 1 {name=l46 sig_type=std_logic lab=stb_late}
C {lab_pin.sym} 1280 470 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 440 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {closes with the late copy} 1320 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPH l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 660 0 1 {name=l50 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 20 690 0 0 {name=l51 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 660 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {drives the pass gate PMOS} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=MNH l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 0 {name=l53 sig_type=std_logic lab=hold}
C {lab_pin.sym} 400 660 0 1 {name=l54 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 440 690 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 660 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {drives the pass gate PMOS} 480 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 660 0 0 {name=MP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l57 sig_type=std_logic lab=D}
C {lab_pin.sym} 820 660 0 1 {name=l58 sig_type=std_logic lab=hold}
C {lab_pin.sym} 860 690 0 0 {name=l59 sig_type=std_logic lab=store}
C {lab_pin.sym} 860 660 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {pass gate, open while hold is low} 900 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 660 0 0 {name=MN2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 630 0 0 {name=l61 sig_type=std_logic lab=store}
C {lab_pin.sym} 1240 660 0 1 {name=l62 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1280 690 0 0 {name=l63 sig_type=std_logic lab=D}
C {lab_pin.sym} 1280 660 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {pass gate, open while hold is low} 1320 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MP3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 880 0 1 {name=l66 sig_type=std_logic lab=store}
C {lab_pin.sym} 20 910 0 0 {name=l67 sig_type=std_logic lab=store_bar}
C {lab_pin.sym} 20 880 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {tapers to the output stage} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 880 0 0 {name=MN3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 850 0 0 {name=l69 sig_type=std_logic lab=store_bar}
C {lab_pin.sym} 400 880 0 1 {name=l70 sig_type=std_logic lab=store}
C {lab_pin.sym} 440 910 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 880 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {tapers to the output stage} 480 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 880 0 0 {name=MP4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 850 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 880 0 1 {name=l74 sig_type=std_logic lab=store_bar}
C {lab_pin.sym} 860 910 0 0 {name=l75 sig_type=std_logic lab=Q}
C {lab_pin.sym} 860 880 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {drives counter clock and a kit buffer} 900 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 880 0 0 {name=MN4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 850 0 0 {name=l77 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1240 880 0 1 {name=l78 sig_type=std_logic lab=store_bar}
C {lab_pin.sym} 1280 910 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 880 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {drives counter clock and a kit buffer} 1320 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1100 0 1 {name=l82 sig_type=std_logic lab=store_bar}
C {lab_pin.sym} 20 1130 0 0 {name=l83 sig_type=std_logic lab=feed_up}
C {lab_pin.sym} 20 1100 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {feedback regenerates a value caught mid-edge} 60 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1100 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l85 sig_type=std_logic lab=feed_up}
C {lab_pin.sym} 400 1100 0 1 {name=l86 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 440 1130 0 0 {name=l87 sig_type=std_logic lab=store}
C {lab_pin.sym} 440 1100 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {feedback enable, sized with its pair} 480 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1100 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1070 0 0 {name=l89 sig_type=std_logic lab=store}
C {lab_pin.sym} 820 1100 0 1 {name=l90 sig_type=std_logic lab=hold}
C {lab_pin.sym} 860 1130 0 0 {name=l91 sig_type=std_logic lab=feed_down}
C {lab_pin.sym} 860 1100 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {feedback enable, sized with its pair} 900 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1100 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 0 {name=l93 sig_type=std_logic lab=feed_down}
C {lab_pin.sym} 1240 1100 0 1 {name=l94 sig_type=std_logic lab=store_bar}
C {lab_pin.sym} 1280 1130 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1100 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {feedback regenerates a value caught mid-edge} 1320 1060 0 0 0.2 0.2 {}
