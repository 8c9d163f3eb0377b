* hold.sp: drift of the frozen ring phase over a 10 ns hold
* ----------------------------------------------------------------------------

.include ../build/elltick_bias.spice
.include ../spice/elltick_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tfreeze=20n gap=10.4n strobe=0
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
XEN en enin vdd 0 sg13g2_buf_8
XENB enb enbin vdd 0 sg13g2_buf_16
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
* are held. Each point is run with a 0.4 ns gap (case 0, the reference), a
* 10.4 ns gap (case 1) and a 10.4 ns gap with the latches strobed (case 2), so
* cases 0 and 1 differ by 10 ns of holding alone. At ss_cold the kit buffers
* leave EN and ENB 72 mV from their rails after 0.2 ns, and under 1 mV after
* 0.4 ns. The gate devices take their
* gates straight from EN and ENB, so the stage is stopped once those have
* reached the rails; each reference run prints how far they still are from
* their rails at its end, and the hold script refuses a reference taken
* earlier. Each run prints the time from the end of the gap to n0's second
* rise after it, which the hold script turns into drift_lsb and
* strobe_step_lsb modulo one ring period. Case 1 also prints the highest and
* lowest level of every ring node while held, against the rails. With the
* latches strobed, CK must not move from 1 ns after the window closes until
* it reopens; the CK latch closes on a late copy of STB, about 0.4 ns after
* EN falls at typical.
.control
* ngspice keeps a let vector in the plot of its analysis, so every figure that
* must outlive a tran is kept in a shell variable.
save v(ck) v(en) v(enb) v(xcore.n0) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(xcore.n4) v(xcore.n5) v(xcore.n6)
let supply = @vsup[dc]
let half = supply/2
set supply = "$&supply"
set half = "$&half"
echo "hold_supply_v = $supply"
tran 1p 10n 0 2p
meas tran ring_t0 when v(ck)=$half rise=3
meas tran ring_t1 when v(ck)=$half rise=7
let stage = (ring_t1 - ring_t0)/56
let stage_ps = stage*1e12
set stage = "$&stage"
echo "hold_stage_ps = $&stage_ps"
echo "hold_half_v = $half"
foreach k 0 1 2 3 4 5 6 7 8 9
  foreach case 0 1 2
    let tf = 1.5e-9 + $k*$stage/5
    let gap = 10.4e-9
    let strobe = 0
    if $case eq 0
      let gap = 0.4e-9
    end
    if $case eq 2
      let strobe = 1
    end
    let stop = tf + gap + 1.6e-9
    let resume = tf + gap + 50e-12
    let closed = tf + 1e-9
    let held = tf + 0.1e-9
    let reopen = tf + gap
    set tfv = "$&tf"
    set gapv = "$&gap"
    set stv = "$&strobe"
    set stopv = "$&stop"
    set resv = "$&resume"
    set closedv = "$&closed"
    set heldv = "$&held"
    set reopenv = "$&reopen"
    alterparam gap=$gapv
    alterparam strobe=$stv
    alterparam tfreeze=$tfv
    reset
    tran 1p $stopv 0 20p
    meas tran edge when v(xcore.n0)=$half rise=2 td=$resv
    let after_ps = (edge - $reopenv)*1e12
    echo "hold_after_$k$case = $&after_ps"
    if $case eq 0
      meas tran en_left find v(en) at=$reopenv
      meas tran enb_left find v(enb) at=$reopenv
      let gate_left = max(abs(en_left), abs($supply - enb_left))*1e3
      echo "hold_gate_left_mv_$k = $&gate_left"
    end
    if $case eq 1
      let top = -1
      let bottom = 10
      foreach node 0 1 2 3 4 5 6
        meas tran node_max max v(xcore.n$node) from=$heldv to=$reopenv
        meas tran node_min min v(xcore.n$node) from=$heldv to=$reopenv
        if node_max gt top
          let top = node_max
        end
        if node_min lt bottom
          let bottom = node_min
        end
      end
      let over_top = (top - $supply)*1e3
      let over_bottom = -bottom*1e3
      echo "hold_over_top_mv_$k = $&over_top"
      echo "hold_over_bottom_mv_$k = $&over_bottom"
    end
    if $case eq 2
      meas tran ck_swing pp v(ck) from=$closedv to=$reopenv
      echo "hold_ck_swing_$k = $&ck_swing"
    end
  end
end
.endc

.end
