* elltick_counter bench: count burst, ripple settle and hold
* ------------------------------------------------------------------------
* counter.sp: count burst, ripple settle and static hold
* ------------------------------------------------------------------------

.include ../spice/elltick_counter.spice

* ---- Stimulus timing -------------------------------------------------------
* The burst period follows the fastest ring at each supply (ff 350 ps,
* typ 450 ps, ss 550 ps). The counter starts at 58, so the 70th edge
* rolls it over from 63 and carries through all six bits.
.param per   = {vdd > 1.25 ? 350p : (vdd > 1.15 ? 450p : 550p)}
.param tedge = 30p
.param tb    = {1n + 69*per}
.param th1   = {tb + 2u}
.param tc    = {th1 + 1n}
.param th2   = {tc + 21n}
.param th3   = {th2 + 2u}

* ---- Supplies ---------------------------------------------------------------
VDUT  vdd_dut 0 {vdd}
VAUX  vdd_aux 0 {vdd}

* ---- Clock ---------------------------------------------------------------------
* 70 edges at the burst rate and CK held high for 2 us at count 0, then
* 21 edges at 1 ns and a 22nd that holds CK high for 2 us at count 22,
* then CK held low for 2 us. Count 22 puts each of the four clock and
* output combinations on some bit.
* The three sources are stacked in series, so CK is their sum.
VBURST ck_in  ck_a pulse(0 {vdd} 1n {tedge} {tedge} {per/2-tedge} {per} 70)
VSLOW  ck_a   ck_b pulse(0 {vdd} {tc} {tedge} {tedge} {0.5n-tedge} 1n 21)
VHOLD  ck_b   0    pwl(0 0 {tb+per/2} 0 {tb+per/2+tedge} {vdd} {th1} {vdd} {th1+tedge} 0 {th2} 0 {th2+tedge} {vdd} {th3} {vdd} {th3+tedge} 0)
XCKB   ck ck_in vdd_aux 0 sg13g2_buf_1

* ---- Counter and loads -----------------------------------------------------------
XDUT ck cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 vdd_dut 0 elltick_counter

XL0 out0 cnt0 vdd_aux 0 sg13g2_buf_1
XL1 out1 cnt1 vdd_aux 0 sg13g2_buf_1
XL2 out2 cnt2 vdd_aux 0 sg13g2_buf_1
XL3 out3 cnt3 vdd_aux 0 sg13g2_buf_1
XL4 out4 cnt4 vdd_aux 0 sg13g2_buf_1
XL5 out5 cnt5 vdd_aux 0 sg13g2_buf_1
CW0 cnt0 0 10f
CW1 cnt1 0 10f
CW2 cnt2 0 10f
CW3 cnt3 0 10f
CW4 cnt4 0 10f
CW5 cnt5 0 10f

* ---- Initial count 58 ------------------------------------------------------------
* The counter has no reset, so the bench sets the state of every bit
* consistently with its clock level (Y follows Q where the clock is high).
.ic v(xdut.q0)=0 v(xdut.qb0)=1 v(xdut.xbit0.y)=1 v(xdut.xbit0.x)=0
+   v(xdut.q1)=1 v(xdut.qb1)=0 v(xdut.xbit1.y)=1 v(xdut.xbit1.x)=0
+   v(xdut.q2)=0 v(xdut.qb2)=1 v(xdut.xbit2.y)=1 v(xdut.xbit2.x)=0
+   v(xdut.q3)=1 v(xdut.qb3)=0 v(xdut.xbit3.y)=1 v(xdut.xbit3.x)=0
+   v(xdut.q4)=1 v(xdut.qb4)=0 v(xdut.xbit4.y)=1 v(xdut.xbit4.x)=1
+   v(xdut.q5)=1 v(xdut.qb5)=0 v(xdut.xbit5.y)=1 v(xdut.xbit5.x)=1

.control
* timing from the supply, as in the parameters above
op
let vsup = v(vdd_dut)
let per = 350e-12 + 100e-12*(vsup lt 1.25) + 100e-12*(vsup lt 1.15)
let tb = 1e-9 + 69*per
let th1 = tb + 2e-6
let tc = th1 + 1e-9
let th2 = tc + 21e-9
let th3 = th2 + 2e-6
let tend = th3 + 2e-6 + 1e-9
let half = vsup/2
let t_start = 0.9e-9
let t_burst = tb + 3e-9
let t_h1a = tb + 3e-9
let t_h1b = th1 - 1e-9
let t_h2a = th2 + 3e-9
let t_h2b = th3 - 1e-9
let t_h3b = tend - 1e-9
let t_p0 = 1e-9 + 10*per
let t_p1 = 1e-9 + 60*per
set v_half = "$&half"
set v_sup = "$&vsup"
set v_per = "$&per"
set v_tb = "$&tb"
set v_tend = "$&tend"
set v_start = "$&t_start"
set v_burst = "$&t_burst"
set v_h1a = "$&t_h1a"
set v_h1b = "$&t_h1b"
set v_h2a = "$&t_h2a"
set v_h2b = "$&t_h2b"
set v_h3b = "$&t_h3b"
set v_p0 = "$&t_p0"
set v_p1 = "$&t_p1"

* The 200 ps step cap serves the 2 us holds. Near the clock edges the
* step is set by the source breakpoints and the truncation error.
save ck cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 vdut#branch
tran 2p $v_tend 0 200p

* count as read from CNT at each check point
foreach bit 0 1 2 3 4 5
  meas tran c_start_$bit find v(cnt$bit) at=$v_start
  meas tran c_burst_$bit find v(cnt$bit) at=$v_burst
  meas tran c_h1a_$bit find v(cnt$bit) at=$v_h1a
  meas tran c_h1b_$bit find v(cnt$bit) at=$v_h1b
  meas tran c_h2a_$bit find v(cnt$bit) at=$v_h2a
  meas tran c_h2b_$bit find v(cnt$bit) at=$v_h2b
  meas tran c_h3b_$bit find v(cnt$bit) at=$v_h3b
end
let w = vector(6)
let w = 2^w
let n_start = 0
let n_burst = 0
let hold_errors = 0
let errors_high0 = 0
let errors_high = 0
let errors_low = 0
foreach bit 0 1 2 3 4 5
  let b_start = c_start_$bit gt $v_half
  let b_burst = c_burst_$bit gt $v_half
  let n_start = n_start + w[$bit]*b_start
  let n_burst = n_burst + w[$bit]*b_burst
  let errors_high0 = errors_high0 + ((c_h1a_$bit gt $v_half) ne (c_h1b_$bit gt $v_half))
  let errors_high = errors_high + ((c_h2a_$bit gt $v_half) ne (c_h2b_$bit gt $v_half))
  let errors_low = errors_low + ((c_h2b_$bit gt $v_half) ne (c_h3b_$bit gt $v_half))
end

* count error is taken modulo 64 into -32 to 31
let diff = n_burst - n_start - 70
let count_error = diff - 64*floor((diff + 32)/64)
let hold_errors = errors_high0 + errors_high + errors_low
let count_start = n_start

* ripple settle of the last bit after the last burst edge
meas tran t_last when v(ck)=$v_half rise=70
* A counter that miscounts may never roll over; ripple_ps then reads -1.
let t_cnt5 = t_last - 1e-12
meas tran t_cnt5 when v(cnt5)=$v_half fall=1 from=$v_tb
let ripple_ps = (t_cnt5 - t_last)*1e12

* counter supply over 50 burst periods, scaled to CK at 2 GHz for 21 % of the time
meas tran q_burst integ i(vdut) from=$v_p0 to=$v_p1
meas tran i_idle avg i(vdut) from=$v_h1a to=$v_h1b
let e_cycle = -(q_burst - i_idle*50*$v_per)*$v_sup/50
let counter_power_uw = (e_cycle*0.21*2e9 - i_idle*$v_sup)*1e6

echo count_start = $&count_start
echo count_error = $&count_error
echo ripple_ps = $&ripple_ps
echo hold_errors = $&hold_errors
echo counter_power_uw = $&counter_power_uw
.endc

.end
