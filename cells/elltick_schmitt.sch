v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
elltick_schmitt.sch: inverting Schmitt trigger for the counter clock
------------------------------------------------------------} -400 -460 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {opin.sym} -400 -270 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=upper}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {input stack, rise near 140 ps at ss_hot from a minimum tap} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=upper}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=Y}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {input stack} 480 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=lower}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {input stack, NMOS wider to balance the fall} 900 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l13 sig_type=std_logic lab=lower}
C {lab_pin.sym} -20 220 0 1 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 250 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {input stack} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MN3 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 220 0 1 {name=l18 sig_type=std_logic lab=Y}
C {lab_pin.sym} 440 250 0 0 {name=l19 sig_type=std_logic lab=lower}
C {lab_pin.sym} 440 220 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {weak feedback, about 200 mV of hysteresis at typ} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MP3 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 190 0 0 {name=l21 sig_type=std_logic lab=upper}
C {lab_pin.sym} 820 220 0 1 {name=l22 sig_type=std_logic lab=Y}
C {lab_pin.sym} 860 250 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 220 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {weak feedback, about 200 mV of hysteresis at typ} 900 180 0 0 0.2 0.2 {}
