v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elltick_bias.sch: starve bias with replica legs and trim} -700 -560 0 0 0.4 0.4 {}
T {IREF sets the leg current through a long-channel pre-mirror, five times over at the default trim. Replicas of the starve devices at 1/6 of a stage turn it into VBN and VBP, so every stage's starve devices carry six times the leg current. The bias does not follow the devices' speed: a tracking bias that did followed the supply as well (doc/ring_stage.rst).} -700 -520 0 0 0.25 0.25 {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=IREF}
C {ipin.sym} -900 -370 0 0 {name=p2 lab=TRIM3}
C {ipin.sym} -900 -340 0 0 {name=p3 lab=TRIM2}
C {ipin.sym} -900 -310 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} -900 -280 0 0 {name=p5 lab=TRIM0}
C {opin.sym} -860 -250 0 0 {name=p6 lab=VBP}
C {opin.sym} -860 -220 0 0 {name=p7 lab=VBN}
C {iopin.sym} -880 -190 0 0 {name=p8 lab=VDD}
C {iopin.sym} -880 -160 0 0 {name=p9 lab=VSS}

T {Pre-mirror and fixed part} -700 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=MA w=16u l=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {IREF diode, 128 um2; L=8u stays inside the model's validated length. Its match to MB and the trim legs sets the leg} -560 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -620 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} -580 0 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -580 30 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 0 0 0 {name=MB w=14.4u l=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed part, with TRIM3 the typical leg} -410 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -430 -30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} -470 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} -430 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -430 30 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=MPB w=16u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {leg diode; L=2u holds the 1:4 mirror at 1.08 V} -260 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -320 -100 0 0 {name=l10 lab=PB}
C {lab_pin.sym} -280 -100 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -280 -70 0 0 {name=l12 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -100 0 0 {name=MPBM w=64u l=2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {into the VBN leg, 1:4} -110 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} -130 -130 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -170 -100 0 0 {name=l14 lab=PB}
C {lab_pin.sym} -130 -100 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} -130 -70 0 0 {name=l16 lab=VBN}

T {Trim legs, default 1000} -700 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 200 0 0 {name=MT3 w=5.6u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {single fingers of unequal width; the code raises the leg monotonically, in steps that are not binary-weighted} -560 180 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 170 0 0 {name=l17 lab=PB}
C {lab_pin.sym} -620 200 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} -580 200 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -580 230 0 0 {name=l20 lab=S3}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 300 0 0 {name=MS3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 270 0 0 {name=l21 lab=S3}
C {lab_pin.sym} -620 300 0 0 {name=l22 lab=TRIM3}
C {lab_pin.sym} -580 300 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -580 330 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 200 0 0 {name=MT2 w=2.8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 170 0 0 {name=l25 lab=PB}
C {lab_pin.sym} -470 200 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} -430 200 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} -430 230 0 0 {name=l28 lab=S2}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 300 0 0 {name=MS2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 270 0 0 {name=l29 lab=S2}
C {lab_pin.sym} -470 300 0 0 {name=l30 lab=TRIM2}
C {lab_pin.sym} -430 300 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} -430 330 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=MT1 w=1.4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l33 lab=PB}
C {lab_pin.sym} -320 200 0 0 {name=l34 lab=IREF}
C {lab_pin.sym} -280 200 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} -280 230 0 0 {name=l36 lab=S1}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=MS1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 0 {name=l37 lab=S1}
C {lab_pin.sym} -320 300 0 0 {name=l38 lab=TRIM1}
C {lab_pin.sym} -280 300 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} -280 330 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 200 0 0 {name=MT0 w=0.7u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 170 0 0 {name=l41 lab=PB}
C {lab_pin.sym} -170 200 0 0 {name=l42 lab=IREF}
C {lab_pin.sym} -130 200 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} -130 230 0 0 {name=l44 lab=S0}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 300 0 0 {name=MS0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 270 0 0 {name=l45 lab=S0}
C {lab_pin.sym} -170 300 0 0 {name=l46 lab=TRIM0}
C {lab_pin.sym} -130 300 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} -130 330 0 0 {name=l48 lab=VSS}

T {Replica legs, 1/6 of a stage} 100 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MRN w=4.67u l=0.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {starve NMOS replica, diode, at the stage device's L} 140 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -330 0 0 {name=l49 lab=VBN}
C {lab_pin.sym} 80 -300 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 120 -300 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 120 -270 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MRN2 w=4.67u l=0.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of the VBN leg into the VBP diode} 340 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -330 0 0 {name=l53 lab=VBP}
C {lab_pin.sym} 280 -300 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 320 -300 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 320 -270 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MRP w=9.33u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {starve PMOS replica, diode} 540 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -330 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 520 -300 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 520 -270 0 0 {name=l60 lab=VBP}

T {Decoupling} 800 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MCP w=10u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MOS caps of 100 um2: with the replica diode the line's time constant is about 2.5 ns by hand, well inside the 8 ns between windows, so no window runs on the line disturbance of the window before (4x this area gave 0.69 % memory)} 840 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -330 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 820 -300 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 820 -270 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MCN w=10u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 780 -200 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 820 -200 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 820 -170 0 0 {name=l68 lab=VSS}
