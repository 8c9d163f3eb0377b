v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
elltick_win_clock.sch: input clock phases and clock tap
----------------------------------------------------------------} -400 -500 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -300 -270 0 0 {name=p2 lab=CK}
C {opin.sym} -300 -240 0 0 {name=p3 lab=CKB}
C {opin.sym} -300 -210 0 0 {name=p4 lab=TAP}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}

T {----------------------------------------
Complementary phases
----------------------------------------} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP_IN w=4.3u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=CKB}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {drives the PMOS clocks, matches TG} -30 -50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN_IN w=2.6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=CKB}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {drives the PMOS clocks, matches TG} -30 150 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN_TG w=1u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l9 lab=CK}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -70 0 0 {name=l11 lab=IN}
C {lab_pin.sym} 420 -100 0 0 {name=l12 lab=VSS}
T {pass gate: delay equal to IN} 370 -50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MP_TG w=1.5u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 420 130 0 0 {name=l15 lab=CK}
C {lab_pin.sym} 420 100 0 0 {name=l16 lab=VDD}
T {pass gate: delay equal to IN} 370 150 0 0 0.12 0.12 {}

T {----------------------------------------
Clock tap
----------------------------------------} 800 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP_TAP w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=CK}
C {lab_pin.sym} 820 -70 0 0 {name=l19 lab=TAP}
C {lab_pin.sym} 820 -100 0 0 {name=l20 lab=VDD}
T {small: drives the SMP RC and a flop} 770 -50 0 0 0.12 0.12 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN_TAP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l21 lab=TAP}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 820 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l24 lab=VSS}
T {small: drives the SMP RC and a flop} 770 150 0 0 0.12 0.12 {}
