* hold.sp: drift of the frozen ring phase over a 10 ns hold
* ----------------------------------------------------------------------------

.include ../build/elltick_bias.spice
.include ../spice/elltick_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tfreeze=20n gap=10n strobe=0
* tfreeze starts past the first run, which times the free-running ring.

* ---- Supply and reference current -----------------------------------------
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
IREF 0 iref 10u
RREF iref 0 1meg
CREF iref 0 1p
XHI hi vdd 0 sg13g2_tiehi
XLO lo vdd 0 sg13g2_tielo

* ---- Window and strobe through kit buffers ----------------------------------
* STB follows the window only when strobe=1, so one run with and one without
* isolate the latches' kickback from leakage.
VEN  enin  0 PWL(0 {vdd} {tfreeze} {vdd} {tfreeze+30p} 0 {tfreeze+gap} 0 {tfreeze+gap+30p} {vdd})
VENB enbin 0 PWL(0 0 {tfreeze} 0 {tfreeze+30p} {vdd} {tfreeze+gap} {vdd} {tfreeze+gap+30p} 0)
VSTB stbin 0 PWL(0 0 {tfreeze+100p} 0 {tfreeze+130p} {strobe*vdd} {tfreeze+gap} {strobe*vdd} {tfreeze+gap+30p} 0)
XEN en enin vdd 0 sg13g2_buf_4
XENB enb enbin vdd 0 sg13g2_buf_4
XSTB stb stbin vdd 0 sg13g2_buf_1

* ---- Device under test ------------------------------------------------------
XBIAS iref hi lo lo lo vbp vbn vdd 0 elltick_bias
XCORE en enb stb vbp vbn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ck vdd 0 elltick_core

* ---- Logic loads --------------------------------------------------------------
XLD0 ld0 ph0 vdd 0 sg13g2_buf_1
XLD1 ld1 ph1 vdd 0 sg13g2_buf_1
XLD2 ld2 ph2 vdd 0 sg13g2_buf_1
XLD3 ld3 ph3 vdd 0 sg13g2_buf_1
XLD4 ld4 ph4 vdd 0 sg13g2_buf_1
XLD5 ld5 ph5 vdd 0 sg13g2_buf_1
XLD6 ld6 ph6 vdd 0 sg13g2_buf_1
XLDC ldc ck vdd 0 sg13g2_buf_1

.ic v(xcore.n0)=0 v(xcore.n1)={vdd} v(xcore.n2)=0 v(xcore.n3)={vdd}
+ v(xcore.n4)=0 v(xcore.n5)={vdd} v(xcore.n6)={vdd}

* ---- Freeze sweep -------------------------------------------------------------
* Ten freeze points span two stage delays, so both a rising and a falling node
* are held. Each point is run with a 1 ns gap (case 0, the reference), an 11 ns
* gap (case 1) and an 11 ns gap with the latches strobed (case 2). The stage
* takes a few hundred ps to stop once EN falls (its switches settle PG and NG
* to the rails), the same in every window; after 1 ns the ring is frozen, so
* cases 0 and 1 differ by 10 ns of holding alone. Each run prints the time from
* the end of the gap to n0's second rise after it (CK is not used, because the
* CK latch may pass an edge held back from the window before), which the hold
* script turns into drift_lsb and strobe_step_lsb, modulo one ring period.
* With the latches strobed, CK must not move from 1 ns after the window
* closes until it reopens. The CK latch closes on a late copy of STB, about
* 0.4 ns after EN falls at typical, so that a short window still passes CK.
.control
* ngspice keeps a let vector in the plot of its analysis, so every figure that
* must outlive a tran is kept in a shell variable.
save v(ck) v(xcore.n0)
let half = @vsup[dc]/2
set half = "$&half"
tran 1p 8n 0 2p
meas tran ring_t0 when v(ck)=$half rise=3
meas tran ring_t1 when v(ck)=$half rise=9
let stage = (ring_t1 - ring_t0)/84
let stage_ps = stage*1e12
set stage = "$&stage"
echo "hold_stage_ps = $&stage_ps"
echo "hold_half_v = $half"
foreach k 0 1 2 3 4 5 6 7 8 9
  foreach case 0 1 2
    let tf = 3e-9 + $k*$stage/5
    let gap = 11e-9
    let strobe = 0
    if $case eq 0
      let gap = 1e-9
    end
    if $case eq 2
      let strobe = 1
    end
    let stop = tf + gap + 2.5e-9
    let resume = tf + gap + 50e-12
    let closed = tf + 1e-9
    let reopen = tf + gap
    set tfv = "$&tf"
    set gapv = "$&gap"
    set stv = "$&strobe"
    set stopv = "$&stop"
    set resv = "$&resume"
    set closedv = "$&closed"
    set reopenv = "$&reopen"
    alterparam gap=$gapv
    alterparam strobe=$stv
    alterparam tfreeze=$tfv
    reset
    tran 1p $stopv 0 20p
    meas tran edge when v(xcore.n0)=$half rise=2 td=$resv
    let after_ps = (edge - $reopenv)*1e12
    echo "hold_after_$k$case = $&after_ps"
    if $case eq 2
      meas tran ck_swing pp v(ck) from=$closedv to=$reopenv
      echo "hold_ck_swing_$k = $&ck_swing"
    end
  end
end
.endc

.end
