v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
elltick_vmref.sch: mid-rail reference, replica of the tap
------------------------------------------------------------} -400 -460 0 0 0.3 0.3 {}
C {opin.sym} -400 -300 0 0 {name=p1 lab=VM}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=VM}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VM}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {replica of the tap PMOS} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=VM}
C {lab_pin.sym} 480 0 0 1 {name=l6 sig_type=std_logic lab=VM}
C {lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {replica of the tap NMOS} 560 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l9 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1000 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {decoupling, 54 fF. MIM, not MOS, because ngspice drops the channel charge of a MOS whose drain, source and bulk share one net} 1060 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l11 sig_type=std_logic lab=VM}
C {lab_pin.sym} 0 250 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {decoupling to VDD, 54 fF} 60 180 0 0 0.2 0.2 {}
