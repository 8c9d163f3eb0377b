* elltick_latch bench: resolution, kickback, Schmitt thresholds, CK latch
* ------------------------------------------------------------------------
* latch.sp: sampling latches, Schmitt trigger and CK latch
* ------------------------------------------------------------------------

.include ../build/elltick_latch.spice
.include ../build/elltick_vmref.spice
.include ../build/elltick_schmitt.spice
.include ../build/elltick_cklatch.spice
.include ../build/elltick_tspc.spice

* ---- Parameters ---------------------------------------------------------------
* mode 0 holds the latch inputs near VM and ramps the Schmitt input.
* mode 1 runs one 10 ns reference cycle with every tap toggling at 2 GHz
* during a 2.1 ns window, for the power of the block.
.param mode = 0
.param vp   = 0.55
.param vn   = 0.55
.param nlo  = 0.5
.param nhi  = 0.6
.param act  = {mode*vdd}
.param stat = {(1-mode)*vdd}

* ---- Supplies ---------------------------------------------------------------------
VBLK vdd_blk 0 {vdd}
VAUX vdd_aux 0 {vdd}

* ---- Strobe ---------------------------------------------------------------------------
* mode 0: strobe at 5 ns, STB low again from 27 ns
* mode 1: window 0.5 to 2.6 ns, strobe at 2.6 ns
VSTB0 stb_in stb_m pwl(0 0 5n 0 5.03n {stat} 27n {stat} 27.03n 0)
VSTB1 stb_m  0     pwl(0 {act} 0.5n {act} 0.53n 0 2.6n 0 2.63n {act})
XSTB  stb stb_in vdd_aux 0 sg13g2_buf_4

* ---- Reference and latches --------------------------------------------------------------
XVM vm vdd_blk 0 elltick_vmref

XL0 in0 vm stb q0 vdd_blk 0 elltick_latch
XL1 in1 vm stb q1 vdd_blk 0 elltick_latch
XL2 in2 vm stb q2 vdd_blk 0 elltick_latch
XL3 in3 vm stb q3 vdd_blk 0 elltick_latch
XL4 in4 vm stb q4 vdd_blk 0 elltick_latch
XL5 in5 vm stb q5 vdd_blk 0 elltick_latch
XL6 in6 vm stb q6 vdd_blk 0 elltick_latch

* latch outputs, each into a kit buffer and 10 fF of wire
XB0 o0 q0 vdd_aux 0 sg13g2_buf_1
XB1 o1 q1 vdd_aux 0 sg13g2_buf_1
XB2 o2 q2 vdd_aux 0 sg13g2_buf_1
XB3 o3 q3 vdd_aux 0 sg13g2_buf_1
XB4 o4 q4 vdd_aux 0 sg13g2_buf_1
XB5 o5 q5 vdd_aux 0 sg13g2_buf_1
XB6 o6 q6 vdd_aux 0 sg13g2_buf_1
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f
CQ4 q4 0 10f
CQ5 q5 0 10f
CQ6 q6 0 10f

* ---- Taps -------------------------------------------------------------------------------
* Each latch input comes from a minimum tap inverter. Latch 0 sits at
* VM + 5 mV and latch 1 at VM - 5 mV; the others sit at the rails.
XTP0 in0 g0 vdd_aux vdd_aux sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XTN0 in0 g0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XTP1 in1 g1 vdd_aux vdd_aux sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XTN1 in1 g1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XTP2 in2 g2 vdd_aux vdd_aux sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XTN2 in2 g2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XTP3 in3 g3 vdd_aux vdd_aux sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XTN3 in3 g3 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XTP4 in4 g4 vdd_aux vdd_aux sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XTN4 in4 g4 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XTP5 in5 g5 vdd_aux vdd_aux sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XTN5 in5 g5 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XTP6 in6 g6 vdd_aux vdd_aux sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XTN6 in6 g6 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* tap inputs: a level in mode 0, a 2 GHz burst in mode 1 (each pair in series)
VG0 g0 r0 {vp*(1-mode)}
VR0 r0 0  pulse(0 {act} 0.5n 30p 30p 220p 500p 4)
VG1 g1 r1 {vn*(1-mode)}
VR1 r1 0  pulse(0 {act} 0.57n 30p 30p 220p 500p 4)
VG2 g2 r2 0
VR2 r2 0  pulse(0 {act} 0.64n 30p 30p 220p 500p 4)
VG3 g3 r3 {stat}
VR3 r3 0  pulse(0 {act} 0.71n 30p 30p 220p 500p 4)
VG4 g4 r4 0
VR4 r4 0  pulse(0 {act} 0.78n 30p 30p 220p 500p 4)
VG5 g5 r5 {stat}
VR5 r5 0  pulse(0 {act} 0.85n 30p 30p 220p 500p 4)
VG6 g6 r6 0
VR6 r6 0  pulse(0 {act} 0.92n 30p 30p 220p 500p 4)

* ---- Schmitt trigger and CK latch ----------------------------------------------------------
* In mode 0 the tap input (the ring node n0) sweeps slowly across the
* tap's transfer region, down from 6 to 16 ns and up from 17 to 26 ns, so
* A ramps at about 0.1 V/ns. STB is high, so CK must hold. After STB
* falls, n0 steps down at 29 ns and up at 31 ns for the delays.
XTPS a n0 vdd_aux vdd_aux sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XTNS a n0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
VN0  n0 n0_m pwl(0 {stat} 6n {stat} 6.1n {(1-mode)*(nhi+0.01)} 16n {(1-mode)*(nlo-0.01)} 16.1n 0
+ 17n 0 17.1n {(1-mode)*(nlo-0.01)} 26n {(1-mode)*(nhi+0.01)} 26.1n {stat}
+ 29n {stat} 29.03n 0 31n 0 31.03n {stat})
VN1  n0_m 0  pulse(0 {act} 0.5n 30p 30p 220p 500p 4)

XS  a y vdd_blk 0 elltick_schmitt
XCK y stb ck vdd_blk 0 elltick_cklatch

* CK load: the counter's first toggle cell and the logic's buffer
XT  ck t_q t_qb vdd_aux 0 elltick_tspc
XBC ck_o ck vdd_aux 0 sg13g2_buf_1

* ---- Initial states ------------------------------------------------------------------------
* Latch 0 starts at Q = 0 and latch 1 at Q = 1, so each resolution is an
* output edge.
.ic v(q0)=0 v(xl0.q_bar)=1 v(q1)=1 v(xl1.q_bar)=0

.control
* ---- inputs at VM +- 5 mV from the tap transfer curve
dc vg0 0.3 0.9 0.0005
let d = v(in0) - v(vm)
meas dc vpos find v(g0) when d=0.005
meas dc vneg find v(g0) when d=-0.005
let a_hi = 0.98*v(vdd_blk)[0]
let a_lo = 0.02*v(vdd_blk)[0]
meas dc g_lo find v(g0) when v(in0)=$&a_hi
meas dc g_hi find v(g0) when v(in0)=$&a_lo
let half = v(vdd_blk)[0]/2
let vsup = v(vdd_blk)[0]
set v_pos = "$&vpos"
set v_neg = "$&vneg"
set v_half = "$&half"
set v_sup = "$&vsup"
alterparam vp = $v_pos
alterparam vn = $v_neg
set v_glo = "$&g_lo"
set v_ghi = "$&g_hi"
alterparam nlo = $v_glo
alterparam nhi = $v_ghi
reset

* ---- mode 0: resolution, kickback, thresholds, hold and delays
save stb in0 in1 vm q0 q1 a y ck n0 xck.hold
tran 1p 33n 0 20p

meas tran t_rise trig v(stb) val=$v_half rise=1 targ v(q0) val=$v_half rise=1
meas tran t_fall trig v(stb) val=$v_half rise=1 targ v(q1) val=$v_half fall=1
let latch_resolve_rise_ps = t_rise*1e12
let latch_resolve_fall_ps = t_fall*1e12
let latch_resolve_ps = latch_resolve_rise_ps
if latch_resolve_fall_ps gt latch_resolve_rise_ps
  let latch_resolve_ps = latch_resolve_fall_ps
end

* kickback: largest move of IN - VM on latch 0 in the 500 ps after the strobe
let din = v(in0) - v(vm)
meas tran d_before find din at=4.9n
let kick = abs(din - d_before)
meas tran kick_max max kick from=5n to=5.5n
let latch_kick_mv = kick_max*1e3

* Schmitt thresholds on the slow ramps (A rises first, then falls)
meas tran schmitt_up find v(a) when v(y)=$v_half fall=1 from=6n to=16n
meas tran schmitt_down find v(a) when v(y)=$v_half rise=1 from=17n to=26n

* CK latch closing: STB's rise to its own hold signal's rise
meas tran c_close trig v(stb) val=$v_half rise=1 targ v(xck.hold) val=$v_half rise=1
let cklatch_close_ps = c_close*1e12

* CK latch holds 1 through both Schmitt edges while STB is high
meas tran ck_min min v(ck) from=6n to=26.9n
let cklatch_hold_errors = ck_min lt $v_half

* delays, worst of both edges
meas tran s_f trig v(a) val=$v_half rise=1 from=28n targ v(y) val=$v_half fall=1 from=28n
meas tran s_r trig v(a) val=$v_half fall=1 from=30n targ v(y) val=$v_half rise=1 from=30n
meas tran k_f trig v(y) val=$v_half fall=1 from=28n targ v(ck) val=$v_half fall=1 from=28n
meas tran k_r trig v(y) val=$v_half rise=1 from=30n targ v(ck) val=$v_half rise=1 from=30n
meas tran n_f trig v(n0) val=$v_half fall=1 from=28n targ v(ck) val=$v_half fall=1 from=28n
meas tran n_r trig v(n0) val=$v_half rise=1 from=30n targ v(ck) val=$v_half rise=1 from=30n
let schmitt_delay_ps = 1e12*s_f
if s_r gt s_f
  let schmitt_delay_ps = 1e12*s_r
end
let cklatch_delay_ps = 1e12*k_f
if k_r gt k_f
  let cklatch_delay_ps = 1e12*k_r
end
let n0_to_ck_ps = 1e12*n_f
if n_r gt n_f
  let n0_to_ck_ps = 1e12*n_r
end

echo latch_resolve_rise_ps = $&latch_resolve_rise_ps
echo latch_resolve_fall_ps = $&latch_resolve_fall_ps
echo latch_resolve_ps = $&latch_resolve_ps
echo latch_kick_mv = $&latch_kick_mv
echo schmitt_vth_up = $&schmitt_up
echo schmitt_vth_down = $&schmitt_down
echo cklatch_hold_errors = $&cklatch_hold_errors
echo cklatch_close_ps = $&cklatch_close_ps
echo schmitt_delay_ps = $&schmitt_delay_ps
echo cklatch_delay_ps = $&cklatch_delay_ps
echo n0_to_ck_ps = $&n0_to_ck_ps

* ---- mode 1: power of the block over one reference cycle
alterparam mode = 1
reset
save vblk#branch
tran 2p 10.6n
meas tran q_cycle integ i(vblk) from=0.4n to=10.4n
let latch_block_power_uw = -q_cycle*$v_sup/10e-9*1e6
echo latch_block_power_uw = $&latch_block_power_uw
.endc

.end
