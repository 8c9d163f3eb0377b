Elltick ring jitter testbench
* ----------------------------------------------------------------------------
* jitter.sp: ring stage noise and slope for the jitter estimate
* ----------------------------------------------------------------------------

.include ../build/elltick_bias.spice
.include ../spice/elltick_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---- Supply, reference current, static controls -----------------------------
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
IREF 0 iref 10u
RREF iref 0 1meg
CREF iref 0 1p
XHI hi vdd 0 sg13g2_tiehi
XLO lo vdd 0 sg13g2_tielo
XEN en hi vdd 0 sg13g2_buf_4
XENB enb lo vdd 0 sg13g2_buf_4
XSTB stb lo vdd 0 sg13g2_buf_1
XBIAS iref hi lo lo lo vbp vbn vdd 0 elltick_bias

* ---- Free-running ring: delay and slope at the crossing ----------------------
XCORE en enb stb vbp vbn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ck vdd 0 elltick_core
XLDC ldc ck vdd 0 sg13g2_buf_1
.ic v(xcore.n0)=0 v(xcore.n1)={vdd} v(xcore.n2)=0 v(xcore.n3)={vdd}
+ v(xcore.n4)=0 v(xcore.n5)={vdd} v(xcore.n6)={vdd}

* ---- One stage held at its switching point -------------------------------------
* LFB closes the loop at DC only and CIN grounds the input for AC, so the
* stage's own noise current is seen open loop, loaded by the next stage.
XDUT jin jout jtap en enb vbp vbn vdd 0 elltick_stage
XNEXT jout jnext jntap en enb vbp vbn vdd 0 elltick_stage
LFB jout jin 1e6
CIN jin 0 1
ITEST 0 jout dc 0 ac 1

* ngspice has no periodic noise analysis, so the jitter is an estimate from
* .noise at the switching point. ITEST is the noise input, so inoise_spectrum
* is the stage's noise current at jout, which tcl/jitter.tcl splits into its
* white and flicker parts.
.control
ac dec 10 1k 100G
meas ac jitter_zhigh find vm(jout) at=100G
noise v(jout) ITEST dec 10 1k 100G
setplot noise1
wrdata jitter_noise.txt inoise_spectrum
tran 1p 16n 0 2p
let half = @vsup[dc]/2
meas tran ring_t0 when v(xcore.n0)=$&half rise=3
meas tran ring_t1 when v(xcore.n0)=$&half rise=9
let dn0 = deriv(v(xcore.n0))
meas tran jitter_slope find dn0 when v(xcore.n0)=$&half rise=6
let jitter_stage_ps = (ring_t1 - ring_t0)/84*1e12
echo "jitter_stage_ps = $&jitter_stage_ps"
.endc

.end
