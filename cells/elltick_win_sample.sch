v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
elltick_win_sample.sch: SMP, REF's falling edge plus 2 ns
----------------------------------------------------------------} -400 -500 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=TAP}
C {opin.sym} -300 -270 0 0 {name=p2 lab=SMP}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VSS}

C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R_SMP w=0.5u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=TAP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=rc}
T {125 kOhm: with C_SMP about 2 ns} -30 50 0 0 0.12 0.12 {}

C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C_SMP model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=rc}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=VSS}
T {7 fF: small, the resistor adds 20 fF} 270 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP_ST w=0.3u l=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=rc}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=st}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VDD}
T {long: little crowbar on the ramp} 570 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN_ST w=0.15u l=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=st}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=rc}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=VSS}
T {long: little crowbar on the ramp} 870 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP_OUT w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=st}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=SMP}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
T {drives one buf_1} 1170 50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN_OUT w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l17 lab=SMP}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=st}
C {lab_pin.sym} 1520 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l20 lab=VSS}
T {drives one buf_1} 1470 50 0 0 0.12 0.12 {}
