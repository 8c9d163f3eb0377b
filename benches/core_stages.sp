* core_stages.sp: delay of each ring stage, free running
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

.ic v(xcore.n0)=0 v(xcore.n1)={vdd} v(xcore.n2)=0 v(xcore.n3)={vdd}
+ v(xcore.n4)=0 v(xcore.n5)={vdd} v(xcore.n6)={vdd}

* ---- Stage by stage -------------------------------------------------------------
* From one rise of n0, the next crossing of each node in ring order marks one
* stage delay; fourteen of them cover both edges of every stage. A stage's
* delay is the mean of its two edges, and the spread is the largest less the
* smallest over their mean: each stage is one bin of the phase code.
.control
save v(xcore.n0) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(xcore.n4) v(xcore.n5) v(xcore.n6)
tran 1p 6n 0 2p
let half = @vsup[dc]/2
meas tran start when v(xcore.n0)=$&half rise=4
set previous = "$&start"
let delays = vector(14)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let node = $k % 7
  let slot = $k - 1
  set node = "$&node"
  set slot = "$&slot"
  meas tran edge when v(xcore.n$node)=$&half cross=1 td=$previous
  let delays[$slot] = edge - $previous
  set previous = "$&edge"
end
* delays[k-1] belongs to the stage that drives node k mod 7
let stage = vector(7)
foreach i 0 1 2 3 4 5 6
  let first = ($i + 6) % 7
  set first = "$&first"
  let second = $first + 7
  set second = "$&second"
  let stage[$i] = (delays[$first] + delays[$second])/2
  let stage_ps = stage[$i]*1e12
  echo "stage_ps_$i = $&stage_ps"
end
let mean = mean(stage)
let spread_pct = (vecmax(stage) - vecmin(stage))/mean*100
let mean_ps = mean*1e12
echo "stage_mean_ps = $&mean_ps"
echo "stage_spread_pct = $&spread_pct"
.endc

.end
