v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elltick_stage.sch: gated current-starved ring stage} -700 -560 0 0 0.4 0.4 {}
T {Three devices a side: starve device at the rail on its bias line at all times, gate device driven by EN or ENB, inverter input nearest the output. The gate devices cut the stage next to its inverter, so the ring stops within one EN edge and the held node keeps its level, and no window moves a bias line.} -700 -520 0 0 0.25 0.25 {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -860 -370 0 0 {name=p2 lab=OUT}
C {opin.sym} -860 -340 0 0 {name=p3 lab=TAP}
C {ipin.sym} -900 -310 0 0 {name=p4 lab=EN}
C {ipin.sym} -900 -280 0 0 {name=p5 lab=ENB}
C {ipin.sym} -900 -250 0 0 {name=p6 lab=VBP}
C {ipin.sym} -900 -220 0 0 {name=p7 lab=VBN}
C {iopin.sym} -880 -190 0 0 {name=p8 lab=VDD}
C {iopin.sym} -880 -160 0 0 {name=p9 lab=VSS}

T {Pull-up} -60 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MPS w=56u l=0.13u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
T {starve, 14x inverter at 6x the replica: a wider drain feeds ff past its starve current} 40 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -390 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -360 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -360 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -330 0 0 {name=l4 lab=XP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MPG w=20u l=0.15u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate, 5x inverter: 4 ps faster at ss_cold than 3x; L=0.15u cuts its leakage into the held node at ff_hot} 40 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -290 0 0 {name=l5 lab=XP}
C {lab_pin.sym} -20 -260 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 20 -260 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -230 0 0 {name=l8 lab=SP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MPI w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x NMOS: pull-up is the slow side at ss} 40 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -190 0 0 {name=l9 lab=SP}
C {lab_pin.sym} -20 -160 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 -160 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -130 0 0 {name=l12 lab=OUT}

T {Pull-down} -60 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MNI w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input nearest the output; ng=2 shares the drain} 40 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -50 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} -20 -20 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 20 -20 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 10 0 0 {name=l16 lab=SN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNG w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate, 5x inverter, as the pull-up gate} 40 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 50 0 0 {name=l17 lab=SN}
C {lab_pin.sym} -20 80 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 20 80 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 110 0 0 {name=l20 lab=XN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNS w=28u l=0.26u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
T {starve, 14x inverter at 6x the replica; L=0.26u halves the replica's share of the period sigma} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 150 0 0 {name=l21 lab=XN}
C {lab_pin.sym} -20 180 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 20 180 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 210 0 0 {name=l24 lab=VSS}


T {Tap} 500 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -140 0 0 {name=MTP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum tap: the only load besides the next stage} 600 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 540 -140 0 0 {name=l28 lab=OUT}
C {lab_pin.sym} 580 -140 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 580 -110 0 0 {name=l30 lab=TAP}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -40 0 0 {name=MTN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -70 0 0 {name=l31 lab=TAP}
C {lab_pin.sym} 540 -40 0 0 {name=l32 lab=OUT}
C {lab_pin.sym} 580 -40 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 580 -10 0 0 {name=l34 lab=VSS}
