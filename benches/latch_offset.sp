Elltick sampling latch offset testbench
* ----------------------------------------------------------------------------
* latch_offset.sp: input offset of the seven sampling latches
* ----------------------------------------------------------------------------

.include ../build/elltick_latch.spice
.include ../build/elltick_vmref.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---- Supplies -------------------------------------------------------------------
VBLK vdd_blk 0 {vdd}
VAUX vdd_aux 0 {vdd}

* ---- Strobe -----------------------------------------------------------------------
* STB is low (latches reset) until 1 ns, then rises once.
VSTB stb_in 0 pwl(0 0 1n 0 1.03n {vdd})
XSTB stb stb_in vdd_aux 0 sg13g2_buf_4
XWSTB stb 0 cparasitic C=5f

* ---- Taps -------------------------------------------------------------------------
* Minimum tap inverters, as in the ring stage, drive the latch inputs. Each
* tap input stands for a frozen ring node, and the control block below moves
* it by bisection until its latch sits on the decision threshold.
VG0 g0 0 0.6
VG1 g1 0 0.6
VG2 g2 0 0.6
VG3 g3 0 0.6
VG4 g4 0 0.6
VG5 g5 0 0.6
VG6 g6 0 0.6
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

* ---- Reference and latches, as in the core ------------------------------------------
XVM vm vdd_blk 0 elltick_vmref
XL0 in0 vm stb q0 vdd_blk 0 elltick_latch
XL1 in1 vm stb q1 vdd_blk 0 elltick_latch
XL2 in2 vm stb q2 vdd_blk 0 elltick_latch
XL3 in3 vm stb q3 vdd_blk 0 elltick_latch
XL4 in4 vm stb q4 vdd_blk 0 elltick_latch
XL5 in5 vm stb q5 vdd_blk 0 elltick_latch
XL6 in6 vm stb q6 vdd_blk 0 elltick_latch

* ---- Logic loads ----------------------------------------------------------------------
XB0 o0 q0 vdd_aux 0 sg13g2_buf_1
XB1 o1 q1 vdd_aux 0 sg13g2_buf_1
XB2 o2 q2 vdd_aux 0 sg13g2_buf_1
XB3 o3 q3 vdd_aux 0 sg13g2_buf_1
XB4 o4 q4 vdd_aux 0 sg13g2_buf_1
XB5 o5 q5 vdd_aux 0 sg13g2_buf_1
XB6 o6 q6 vdd_aux 0 sg13g2_buf_1
XWQ0 q0 0 cparasitic C=5f
XWQ1 q1 0 cparasitic C=5f
XWQ2 q2 0 cparasitic C=5f
XWQ3 q3 0 cparasitic C=5f
XWQ4 q4 0 cparasitic C=5f
XWQ5 q5 0 cparasitic C=5f
XWQ6 q6 0 cparasitic C=5f

.control
* ---- Bisection state ---------------------------------------------------------------
* Vectors made with let vanish from the current plot at each tran, so the
* bisection lives in a plot of its own and reads each run's results from the
* run's plot. The sources are altered rather than the circuit reset, because
* a reset parses the mismatch models again and takes about 50 s a step.
* Steps 0 and 1 decide at the two ends of the range, steps 2 to 17
* halve it, step 18 reads the tap outputs at the thresholds and step 19 at
* 1 mV above them, for the tap gain.
save q0 q1 q2 q3 q4 q5 q6 in0 in1 in2 in3 in4 in5 in6 vm vdd_blk
setplot new
set keep = $curplot
let lo = vector(7)*0 + 0.3
let hi = vector(7)*0 + 0.9
let level = lo
let q = vector(7)*0
let qlo = q
let qhi = q
let tap = q
let tap_at = q
let gain = q
let vm_at = 0
let half = 0
let step = 0

repeat 20
  if step = 1
    let level = hi
  end
  if step gt 1
    let level = (lo + hi)/2
  end
  if step = 19
    let level = level + 0.001
  end
  let l0 = level[0]
  let l1 = level[1]
  let l2 = level[2]
  let l3 = level[3]
  let l4 = level[4]
  let l5 = level[5]
  let l6 = level[6]
  alter vg0 dc = $&l0
  alter vg1 dc = $&l1
  alter vg2 dc = $&l2
  alter vg3 dc = $&l3
  alter vg4 dc = $&l4
  alter vg5 dc = $&l5
  alter vg6 dc = $&l6
  tran 1p 3n 0 20p
  set run = $curplot

  setplot $keep
  let last = length({$run}.time) - 1
  let half = {$run}.vdd_blk[0]/2
  let q[0] = {$run}.q0[last]
  let q[1] = {$run}.q1[last]
  let q[2] = {$run}.q2[last]
  let q[3] = {$run}.q3[last]
  let q[4] = {$run}.q4[last]
  let q[5] = {$run}.q5[last]
  let q[6] = {$run}.q6[last]
  let tap[0] = {$run}.in0[0]
  let tap[1] = {$run}.in1[0]
  let tap[2] = {$run}.in2[0]
  let tap[3] = {$run}.in3[0]
  let tap[4] = {$run}.in4[0]
  let tap[5] = {$run}.in5[0]
  let tap[6] = {$run}.in6[0]

  if step = 0
    let qlo = q
  end
  if step = 1
    let qhi = q
  end
  if step gt 1
    if step lt 18
      let same = abs(q - qlo) lt half
      let lo = same*level + (1 - same)*lo
      let hi = same*hi + (1 - same)*level
    end
  end
  if step = 18
    let tap_at = tap
    let vm_at = {$run}.vm[0]
  end
  if step = 19
    let gain = abs(tap - tap_at)/0.001
  end
  let step = step + 1
end

* ---- Figures --------------------------------------------------------------------------
* The input offset is the tap output at the threshold less VM, both held
* before the strobe (read at the operating point that starts each run). The
* node thresholds are the held tap inputs at which each latch decides, so
* they include the tap's own mismatch, and their spread is what moves one
* phase boundary against another. A latch that decides alike at both ends
* has no threshold in the range, and then no offset is printed.
let resolved = length(qlo)*mean(abs(qhi - qlo) gt half)
let unresolved = length(qlo) - resolved
echo "latch_unresolved = $&unresolved"
if unresolved = 0
  let threshold = (lo + hi)/2
  let offset = (tap_at - vm_at)*1e3
  let highest = vecmax(offset)
  let lowest = vecmin(offset)
  let worst = highest
  if abs(lowest) gt abs(highest)
    let worst = lowest
  end
  let common = mean(offset)
  let node_spread = (vecmax(threshold) - vecmin(threshold))*1e3
  let node_mean = mean(threshold)
  let tap_gain = mean(gain)
  let latch_offset_0_mv = offset[0]
  let latch_offset_1_mv = offset[1]
  let latch_offset_2_mv = offset[2]
  let latch_offset_3_mv = offset[3]
  let latch_offset_4_mv = offset[4]
  let latch_offset_5_mv = offset[5]
  let latch_offset_6_mv = offset[6]
  let latch_node_0_v = threshold[0]
  let latch_node_3_v = threshold[3]
  let vm_v = vm_at
  echo "latch_offset_0_mv = $&latch_offset_0_mv"
  echo "latch_offset_1_mv = $&latch_offset_1_mv"
  echo "latch_offset_2_mv = $&latch_offset_2_mv"
  echo "latch_offset_3_mv = $&latch_offset_3_mv"
  echo "latch_offset_4_mv = $&latch_offset_4_mv"
  echo "latch_offset_5_mv = $&latch_offset_5_mv"
  echo "latch_offset_6_mv = $&latch_offset_6_mv"
  echo "latch_vm_v = $&vm_v"
  echo "latch_tap_gain = $&tap_gain"
  echo "latch_node_0_v = $&latch_node_0_v"
  echo "latch_node_3_v = $&latch_node_3_v"
  echo "latch_node_mean_v = $&node_mean"
  echo "latch_node_spread_mv = $&node_spread"
  echo "latch_offset_common_mv = $&common"
  echo "latch_offset_mv = $&worst"
end
.endc

.end
