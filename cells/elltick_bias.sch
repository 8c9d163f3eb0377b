v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elltick_bias.sch: ring starve bias with replica and trim} -700 -560 0 0 0.4 0.4 {}
T {IREF is scaled 1:4 by a long-channel pre-mirror into a replica of the stage's pull-up (series device at VBP, inverter PMOS held on), which sets VBP. A copy of the series PMOS feeds the NMOS diode that sets VBN, so both series devices carry the same current. Legs at 40 uA, 1/12 of a stage.} -700 -520 0 0 0.25 0.25 {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=IREF}
C {ipin.sym} -900 -370 0 0 {name=p2 lab=TRIM3}
C {ipin.sym} -900 -340 0 0 {name=p3 lab=TRIM2}
C {ipin.sym} -900 -310 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} -900 -280 0 0 {name=p5 lab=TRIM0}
C {opin.sym} -860 -250 0 0 {name=p6 lab=VBP}
C {opin.sym} -860 -220 0 0 {name=p7 lab=VBN}
C {iopin.sym} -880 -190 0 0 {name=p8 lab=VDD}
C {iopin.sym} -880 -160 0 0 {name=p9 lab=VSS}

T {Pre-mirror} -700 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 200 0 0 {name=MA w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {IREF diode, 4 um2 for matching} -700 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 170 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -620 200 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} -580 200 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -580 230 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 200 0 0 {name=MB w=5.76u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed 2.88x: 72 % of nominal} -480 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -430 170 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} -470 200 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} -430 200 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -430 230 0 0 {name=l8 lab=VSS}

T {Trim legs, 3.5 % steps, TRIM 1000 gives nominal} -350 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=MT3 w=2.24u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} -320 200 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} -280 200 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -280 230 0 0 {name=l12 lab=S3}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 320 0 0 {name=MS3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch: under 5 mV at full leg current} -330 360 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 290 0 0 {name=l13 lab=S3}
C {lab_pin.sym} -320 320 0 0 {name=l14 lab=TRIM3}
C {lab_pin.sym} -280 320 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -280 350 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 200 0 0 {name=MT2 w=1.12u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 170 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} -170 200 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} -130 200 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -130 230 0 0 {name=l20 lab=S2}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 320 0 0 {name=MS2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 290 0 0 {name=l21 lab=S2}
C {lab_pin.sym} -170 320 0 0 {name=l22 lab=TRIM2}
C {lab_pin.sym} -130 320 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -130 350 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MT1 w=0.56u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=VBP}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} 20 200 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l28 lab=S1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MS1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l29 lab=S1}
C {lab_pin.sym} -20 320 0 0 {name=l30 lab=TRIM1}
C {lab_pin.sym} 20 320 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 350 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=MT0 w=0.28u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 0 {name=l33 lab=VBP}
C {lab_pin.sym} 130 200 0 0 {name=l34 lab=IREF}
C {lab_pin.sym} 170 200 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 170 230 0 0 {name=l36 lab=S0}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 320 0 0 {name=MS0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 290 0 0 {name=l37 lab=S0}
C {lab_pin.sym} 130 320 0 0 {name=l38 lab=TRIM0}
C {lab_pin.sym} 170 320 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 170 350 0 0 {name=l40 lab=VSS}

T {Replica pull-up, sets VBP} -450 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -260 0 0 {name=MRS w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series PMOS at 1/12 of the stage's} -360 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -290 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -380 -260 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} -420 -260 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} -380 -230 0 0 {name=l44 lab=P1}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -160 0 0 {name=MRI w=0.33u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter PMOS held on, 1/12} -360 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -190 0 0 {name=l45 lab=P1}
C {lab_pin.sym} -380 -160 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} -420 -160 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} -380 -130 0 0 {name=l48 lab=VBP}

T {Copy and NMOS diode, sets VBN} -50 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MCS w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of the replica series PMOS} 40 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -290 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 20 -260 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} -20 -260 0 0 {name=l51 lab=VBP}
C {lab_pin.sym} 20 -230 0 0 {name=l52 lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MND w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode at 1/12 of the stage's series NMOS} 40 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -190 0 0 {name=l53 lab=VBN}
C {lab_pin.sym} -20 -160 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 20 -160 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 20 -130 0 0 {name=l56 lab=VSS}

T {Decoupling: the ring's series gates take their charge from these lines at every window} 300 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -260 0 0 {name=MCP w=10u l=10u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
T {about 9 pF} 440 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -290 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 420 -260 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 380 -260 0 0 {name=l59 lab=VBP}
C {lab_pin.sym} 420 -230 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -160 0 0 {name=MCN w=10u l=10u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
T {about 9 pF} 440 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -190 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 380 -160 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 420 -160 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 420 -130 0 0 {name=l64 lab=VSS}
