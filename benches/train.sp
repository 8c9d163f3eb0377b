* train.sp: phase advance of the gated ring over a train of windows
* ----------------------------------------------------------------------------

.include ../build/elltick_bias.spice
.include ../spice/elltick_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param width=2n

* ---- Supply and reference current -----------------------------------------
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
IREF 0 iref 10u
RREF iref 0 1meg
CREF iref 0 1p
XHI hi vdd 0 sg13g2_tiehi
XLO lo vdd 0 sg13g2_tielo

* ---- Window train through kit buffers ---------------------------------------
* The ring runs freely for 3 ns, then windows of the given width open every
* 10 ns from 10 ns: ten, two skipped openings, two more, and a last one that
* only reads the phase held after the twelfth.
.param o1=10n  o2=20n  o3=30n  o4=40n  o5=50n  o6=60n  o7=70n  o8=80n
.param o9=90n  o10=100n o11=130n o12=140n o13=150n
.param edge=30p
VEN enin 0 PWL(0 {vdd} 3n {vdd} {3n+edge} {0}
+ {o1} {0} {o1+edge} {vdd} {o1+width} {vdd} {o1+width+edge} {0}
+ {o2} {0} {o2+edge} {vdd} {o2+width} {vdd} {o2+width+edge} {0}
+ {o3} {0} {o3+edge} {vdd} {o3+width} {vdd} {o3+width+edge} {0}
+ {o4} {0} {o4+edge} {vdd} {o4+width} {vdd} {o4+width+edge} {0}
+ {o5} {0} {o5+edge} {vdd} {o5+width} {vdd} {o5+width+edge} {0}
+ {o6} {0} {o6+edge} {vdd} {o6+width} {vdd} {o6+width+edge} {0}
+ {o7} {0} {o7+edge} {vdd} {o7+width} {vdd} {o7+width+edge} {0}
+ {o8} {0} {o8+edge} {vdd} {o8+width} {vdd} {o8+width+edge} {0}
+ {o9} {0} {o9+edge} {vdd} {o9+width} {vdd} {o9+width+edge} {0}
+ {o10} {0} {o10+edge} {vdd} {o10+width} {vdd} {o10+width+edge} {0}
+ {o11} {0} {o11+edge} {vdd} {o11+width} {vdd} {o11+width+edge} {0}
+ {o12} {0} {o12+edge} {vdd} {o12+width} {vdd} {o12+width+edge} {0}
+ {o13} {0} {o13+edge} {vdd})
VENB enbin 0 PWL(0 {0} 3n {0} {3n+edge} {vdd}
+ {o1} {vdd} {o1+edge} {0} {o1+width} {0} {o1+width+edge} {vdd}
+ {o2} {vdd} {o2+edge} {0} {o2+width} {0} {o2+width+edge} {vdd}
+ {o3} {vdd} {o3+edge} {0} {o3+width} {0} {o3+width+edge} {vdd}
+ {o4} {vdd} {o4+edge} {0} {o4+width} {0} {o4+width+edge} {vdd}
+ {o5} {vdd} {o5+edge} {0} {o5+width} {0} {o5+width+edge} {vdd}
+ {o6} {vdd} {o6+edge} {0} {o6+width} {0} {o6+width+edge} {vdd}
+ {o7} {vdd} {o7+edge} {0} {o7+width} {0} {o7+width+edge} {vdd}
+ {o8} {vdd} {o8+edge} {0} {o8+width} {0} {o8+width+edge} {vdd}
+ {o9} {vdd} {o9+edge} {0} {o9+width} {0} {o9+width+edge} {vdd}
+ {o10} {vdd} {o10+edge} {0} {o10+width} {0} {o10+width+edge} {vdd}
+ {o11} {vdd} {o11+edge} {0} {o11+width} {0} {o11+width+edge} {vdd}
+ {o12} {vdd} {o12+edge} {0} {o12+width} {0} {o12+width+edge} {vdd}
+ {o13} {vdd} {o13+edge} {0})
* ENB drives twice the gate width of EN, so it gets twice the buffer.
XEN en enin vdd 0 sg13g2_buf_8
XENB enb enbin vdd 0 sg13g2_buf_16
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

.ic v(xcore.n0)=0 v(xcore.n1)={vdd} v(xcore.n2)=0 v(xcore.n3)={vdd}
+ v(xcore.n4)=0 v(xcore.n5)={vdd} v(xcore.n6)={vdd}

* ---- Run ------------------------------------------------------------------------
* tcl/train.tcl finds each opening where EN crosses mid-supply, counts the
* crossings of all seven nodes in each window and reads the held phase from
* the delay to the first crossing after the next opening, so the ring's
* restart latency cancels between windows.
.control
save v(xcore.n0) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(xcore.n4) v(xcore.n5) v(xcore.n6) v(en)
tran 1p 153n 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata train.txt v(en) v(xcore.n0) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(xcore.n4) v(xcore.n5) v(xcore.n6)
.endc

.end
