v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elltick_stage.sch: gated current-starved ring stage} -400 -480 0 0 0.4 0.4 {}
T {One series device a side both starves and gates: its gate is switched between the bias line (EN high) and the rail (EN low), which keeps the stack two high so the stage can reach the slow corners' delay floor.} -400 -440 0 0 0.25 0.25 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -560 -270 0 0 {name=p2 lab=OUT}
C {opin.sym} -560 -240 0 0 {name=p3 lab=TAP}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=EN}
C {ipin.sym} -600 -180 0 0 {name=p5 lab=ENB}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=VBP}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=VBN}
C {iopin.sym} -580 -90 0 0 {name=p8 lab=VDD}
C {iopin.sym} -580 -60 0 0 {name=p9 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MPS w=24u l=0.13u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pullup, 6x inverter: floor at ss within 4 ps of a bare inverter} 40 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -210 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -180 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -180 0 0 {name=l3 lab=PG}
N 20 -150 20 -120 {lab=SP}
C {lab_pin.sym} 20 -135 0 0 {name=l45 lab=SP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -90 0 0 {name=MPI w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x NMOS: pull-up is the slow side at ss; ng=2 shares the drain} 40 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -90 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} -20 -90 0 0 {name=l5 lab=IN}
N 20 -60 20 0 {lab=OUT}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 30 0 0 {name=MNI w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input nearest the output} 40 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -20 30 0 0 {name=l8 lab=IN}
N 20 60 20 90 {lab=SN}
C {lab_pin.sym} 20 75 0 0 {name=l46 lab=SN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNS w=12u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pulldown, 6x inverter; mirrors the bias diode at 12:1} 40 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -20 120 0 0 {name=l11 lab=NG}

C {sg13g2_pr/cap_cpara.sym} 150 -30 0 0 {name=C1 model=cparasitic C=1.5f spiceprefix=X}
T {stage-to-stage wire, folded placement} 170 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 150 -60 0 0 {name=l12 lab=OUT}
C {lab_pin.sym} 150 0 0 0 {name=l13 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPGU w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {freeze: PG near VDD about 0.15 ns after EN falls, typ} 340 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -330 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 320 -300 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l16 lab=EN}
C {lab_pin.sym} 320 -270 0 0 {name=l17 lab=PG}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -180 0 0 {name=MPGP w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -210 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 320 -180 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 280 -180 0 0 {name=l20 lab=ENB}
C {lab_pin.sym} 320 -150 0 0 {name=l21 lab=PG}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -180 0 0 {name=MPGN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {transmission gate: passes VBP at every corner} 490 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 -210 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 470 -180 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 430 -180 0 0 {name=l24 lab=EN}
C {lab_pin.sym} 470 -150 0 0 {name=l25 lab=PG}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MNGN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 320 60 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 280 60 0 0 {name=l28 lab=EN}
C {lab_pin.sym} 320 90 0 0 {name=l29 lab=NG}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 60 0 0 {name=MNGP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {transmission gate: passes VBN at every corner} 490 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 30 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 470 60 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 430 60 0 0 {name=l32 lab=ENB}
C {lab_pin.sym} 470 90 0 0 {name=l33 lab=NG}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=MNGD w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {freeze: NG near VSS about 0.15 ns after EN falls, typ} 340 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 150 0 0 {name=l34 lab=NG}
C {lab_pin.sym} 320 180 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 280 180 0 0 {name=l36 lab=ENB}
C {lab_pin.sym} 320 210 0 0 {name=l37 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -300 -60 0 0 {name=MTP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum tap: the only load besides the next stage} -470 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -90 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} -280 -60 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} -320 -60 0 0 {name=l40 lab=OUT}
N -280 -30 -280 30 {lab=TAP}
C {lab_pin.sym} -280 0 0 0 {name=l41 lab=TAP}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 60 0 0 {name=MTN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 60 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} -320 60 0 0 {name=l43 lab=OUT}
C {lab_pin.sym} -280 90 0 0 {name=l44 lab=VSS}
