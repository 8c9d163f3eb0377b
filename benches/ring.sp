* ring.sp: free-running gated ring with its bias, EN held high
* ----------------------------------------------------------------------------

.include ../build/elltick_bias.spice
.include ../spice/elltick_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---- Supply and reference current -----------------------------------------
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
IREF 0 iref 10u
RREF iref 0 1meg
CREF iref 0 1p

* ---- Static controls from kit cells ---------------------------------------
XHI hi vdd 0 sg13g2_tiehi
XLO lo vdd 0 sg13g2_tielo
XEN en hi vdd 0 sg13g2_buf_4
XENB enb lo vdd 0 sg13g2_buf_4
XSTB stb lo vdd 0 sg13g2_buf_1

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

* The ring has no reset: start it from one valid state of its 14.
.ic v(xcore.n0)=0 v(xcore.n1)={vdd} v(xcore.n2)=0 v(xcore.n3)={vdd}
+ v(xcore.n4)=0 v(xcore.n5)={vdd} v(xcore.n6)={vdd}

.tran 1p 10n 0 2p
.save v(ck)

* ---- Figures ------------------------------------------------------------------
.meas tran ring_t0 when v(ck)='vdd/2' rise=3
.meas tran ring_t1 when v(ck)='vdd/2' rise=7
.meas tran period_ps param='(ring_t1-ring_t0)/4*1e12'
.meas tran stage_delay_ps param='period_ps/14'

.end
