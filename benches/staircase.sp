* staircase.sp: whole macro and logic over the 16-step delay staircase
* ----------------------------------------------------------------------------

.include ../spice/elltick_tdc.spice
.include ../build/staircase_stimulus.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ngspice stopped with "timestep too small" 0.6 ns into the ff_hot run of the
* extracted core, with a weaker STB driver than now. A gmin of 1e-11 S, ten
* times the default, let it through.
.option gmin=1e-11

* ---- Supplies -------------------------------------------------------------------
* The macro has its own source, so that power_uw counts the analog blocks only.
VMACRO vmacro 0 {vdd}
RMACRO vmacro vdd 0.5
VBENCH vbench 0 {vdd}
RBENCH vbench vdb 0.5

* ---- Reference current and trim -------------------------------------------------
IREF 0 iref 10u
RREF iref 0 1meg
CREF iref 0 1p
XHI trimhi vdb 0 sg13g2_tiehi
XLO trimlo vdb 0 sg13g2_tielo

* ---- Clocks through kit drivers -------------------------------------------------
XREF ref refin vdb 0 sg13g2_buf_4
XDIV div divin vdb 0 sg13g2_buf_4

* ---- Macro ---------------------------------------------------------------------
XTDC ref div iref trimhi trimlo trimlo trimlo align
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ck cnt0 cnt1 cnt2 cnt3 cnt4 cnt5
+ rd2 dd2d wlate smp vdd 0 elltick_tdc

* ---- Logic inputs: kit buffers as the next stage, then bridges -------------------
XBSMP  bsmp  smp  vdb 0 sg13g2_buf_1
XBPH6  bph6  ph6  vdb 0 sg13g2_buf_1
XBPH5  bph5  ph5  vdb 0 sg13g2_buf_1
XBPH4  bph4  ph4  vdb 0 sg13g2_buf_1
XBPH3  bph3  ph3  vdb 0 sg13g2_buf_1
XBPH2  bph2  ph2  vdb 0 sg13g2_buf_1
XBPH1  bph1  ph1  vdb 0 sg13g2_buf_1
XBPH0  bph0  ph0  vdb 0 sg13g2_buf_1
XBCK   bck   ck   vdb 0 sg13g2_buf_1
XBCNT5 bcnt5 cnt5 vdb 0 sg13g2_buf_1
XBCNT4 bcnt4 cnt4 vdb 0 sg13g2_buf_1
XBCNT3 bcnt3 cnt3 vdb 0 sg13g2_buf_1
XBCNT2 bcnt2 cnt2 vdb 0 sg13g2_buf_1
XBCNT1 bcnt1 cnt1 vdb 0 sg13g2_buf_1
XBCNT0 bcnt0 cnt0 vdb 0 sg13g2_buf_1
XBRD2  brd2  rd2  vdb 0 sg13g2_buf_1
XBDD2D bdd2d dd2d vdb 0 sg13g2_buf_1
XBWL   bwl   wlate vdb 0 sg13g2_buf_1
VRSTIN rstin 0 PWL(0 0 5n 0 5.03n {vdd})
XBRST  brst  rstin vdb 0 sg13g2_buf_1

AIN [bsmp brst bph6 bph5 bph4 bph3 bph2 bph1 bph0 bck
+ bcnt5 bcnt4 bcnt3 bcnt2 bcnt1 bcnt0 brd2 bdd2d bwl]
+ [dsmp drst dph6 dph5 dph4 dph3 dph2 dph1 dph0 dck
+ dcnt5 dcnt4 dcnt3 dcnt2 dcnt1 dcnt0 drd2 ddd2d dwl] tobit

* One threshold at mid-supply: an unknown step on SMP would count as two edges.
.model tobit adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* ---- Logic in Icarus --------------------------------------------------------------
ALOGIC [dsmp drst dph6 dph5 dph4 dph3 dph2 dph1 dph0 dck
+ dcnt5 dcnt4 dcnt3 dcnt2 dcnt1 dcnt0 drd2 ddd2d dwl]
+ [dalign] logic
.model logic d_cosim (simulation="ivlng" sim_args=["$ROOT/build/staircase_cosim.vvp"] delay=10p)

* ---- ALIGN back to the macro through a kit buffer --------------------------------
AOUT [dalign] [aalign] tolevel
.model tolevel dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=30p t_fall=30p)
XBAL align aalign vdb 0 sg13g2_buf_1

* ---- Run -------------------------------------------------------------------------
* The run starts from the operating point. The ring has no reset, so .ic
* holds it in one valid state of its 14 while the operating point is found;
* the bias and every other node start settled. (Started from uic instead, the
* bias lines' decoupling took over 100 ns to charge, past the warm-up.)
.ic v(xtdc.xcore.n0)=0 v(xtdc.xcore.n1)={vdd} v(xtdc.xcore.n2)=0 v(xtdc.xcore.n3)={vdd}
+ v(xtdc.xcore.n4)=0 v(xtdc.xcore.n5)={vdd} v(xtdc.xcore.n6)={vdd}
* ngspice caps the step at TSTEP unless TMAX is given; 200 ps lets the idle
* part of each cycle pass in a few steps, and the truncation error sets the
* step while the ring runs.
.tran 10p {tran_stop} 0 200p

* ---- Figures -----------------------------------------------------------------------
* Macro charge over the measured steps; tcl/staircase.tcl turns it into power_uw.
.meas tran supply_integral integ i(vmacro) from={span_start} to={span_stop}
.meas tran supply_charge_fc param='-supply_integral*1e15'
.meas tran supply_span_ns param='(span_stop-span_start)*1e9'
.meas tran supply_volts param='vdd'

.end
