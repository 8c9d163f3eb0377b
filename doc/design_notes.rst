===========================
Elltick design failure notes
===========================

Each failure met while the first circuit was built is kept here with its cause
and its fix. Every figure is from the schematic. The runs named are scratch
ngspice runs unless the note names a ``signoff sim`` run (one bench at one
corner, while designing) or a sign-off run.

1. Replica leg starved by scaled inverter devices
=================================================

Cause: the first replica scaled every stage device by 1/20, which put the
replica inverter at 0.1 and 0.15 um. Those devices, not the series device,
then set the replica current, and VBP came out so weak that the ring ran at
55 ps at typical against 40 ps with the same current from an ideal source.

Fix: the legs run at 1/12 of a stage, so that the smallest replica device is
0.33 um, and the leg current (40 uA) is chosen against that scale.

2. Replica with its diode at the series device
==============================================

Cause: the series PMOS of the replica was diode-connected at its own drain,
so the inverter PMOS above the VBP node had only 0.7 V of gate drive, unlike
the stage, where it has the full supply. The replica passed 8 uA of its 40.

Fix: the replica's series PMOS takes its gate from the bottom of the replica
inverter (the VBP node), so both replica devices sit where they sit in the
stage while the pre-mirror sinks the leg current.

3. VBN leg limited by a replica inverter at the slow corners
============================================================

Cause: the leg that sets VBN repeated the replica inverter PMOS. At ss the
leg current was then held to what that minimum PMOS can pass, VBN stayed at
0.66 to 0.71 V, and the pull-down was starved to the pull-up's floor. The
ring ran at 52 ps at ss_hot.

Fix: the copy of the series PMOS feeds the NMOS diode directly. The ring ran
at 48 ps at ss_hot with the same stage.

4. Bias lines disturbed by the switched series gates
====================================================

Cause: in the chosen stage the series gates swing between the bias lines and
the rails at every window. Each window opening pulls charge from VBP and VBN.
With 4.5 pF of decoupling the lines moved by about 110 mV at every window,
and the ring ran 14 % slower after 90 ns of windows than in the first window.

Fix: 9 pF of MOS decoupling on each line halves the step (57 mV on VBP at
typical, window generator, bias and ring run together). The shift that
remains repeats at every window at a fixed reference rate, so it lowers the
gain and does not break monotonicity. It is the reason the staircase gain is
below 1000 / (free-running stage delay).

5. Bias started from zero in the staircase
==========================================

Cause: an early whole-macro operating point failed to converge, so the
staircase was started from uic with only the ring nodes and the two bias
lines set. Every other bias node, the IREF pin with its 1 pF among them,
then started at 0 V and charged from the 10 uA reference. The ring barely
ran for the first 150 ns, the counter read 31 in every cycle of the warm-up,
and the first three steps gave code 0. The fault was found from the sampled
PH and CNT, which the staircase monitor now writes to samples.txt.

Fix: the staircase starts from the operating point, with the ring held in
one valid state by .ic while it is found. At typical it converged and the
counter advanced by 8 in each 4 ns warm-up window.

6. Run time capped by TSTEP
===========================

Cause: ngspice takes TSTEP as the largest step when TMAX is not given. The
staircase used 10 ps, so its 700 ns took at least 70,000 steps, most of
them in the idle part of each cycle, and a typical corner ran for over 30
minutes. The hold bench (2 ps) and the latch bench (1 ps) were capped the
same way.

Fix: TMAX is given in each long run (200 ps in the staircase, 20 ps in the
hold and latch benches). A 25 ns piece of the staircase went from 77 s to
43 s.

7. Hold drift read across a whole ring period
=============================================

Cause: the hold bench times CK's second rise after the window reopens. At a
freeze point where n0 stops close to the CK threshold, the 0.2 ns reference
gap counted an edge that the 10 ns gap did not, and the drift read 15 LSB.
The 0.2 ns reference also caught the stage before it had stopped (its
switches take a few hundred ps to settle PG and NG to the rails).

Fix: the hold script takes each time difference modulo one ring period, and
the reference gap is 1 ns, after the stage has stopped, against 11 ns for
the long gap. A scratch run at typical with one freeze point gave 1398,
1401, 1403, 1405 and 1408 ps for gaps of 1, 2, 3, 5 and 10 ns.

8. ngspice control-block traps in the benches
=============================================

Cause: in the hold bench, vectors made by let before a tran were gone after
it, since each tran makes a new current plot, and every later line failed.
In the jitter bench, meas ... deriv is not supported by this ngspice.

Fix: values that must outlive a tran are kept in shell variables (set v =
"$&vector"). The slope is taken from let dn0 = deriv(v(xcore.n0)) and read
with meas ... find.

9. CK latch caught mid-edge at the strobe
=========================================

Cause: when EN falls, the edge that n0 has begun still runs through the tap
and the hysteresis stage, and reaches the CK latch while STB rises over
about 0.3 ns. With 0.15 um feedback devices the latch held a value caught
halfway for about 0.3 ns, and CK rose 0.4 to 0.6 ns after the window closed.
The hold bench (``signoff sim`` at typical) counted one such move, at the
first freeze point.

Fix: the latch's feedback devices are 0.6 and 0.3 um, so that a value caught
halfway regenerates within about 0.1 ns of STB's rise. At the same freeze
point the latch now settles low and the edge waits for the next window,
where the count correction of the logic expects it.

10. Strobe step read from CK
============================

Cause: the hold bench timed CK to find the ring's phase after the hold. Once
the CK latch held back an edge caught at the strobe (note 9), the strobed
case's CK rose at once when the window reopened, and the bench
(``signoff sim`` at typical) read a 0.51 LSB phase step that the ring never
made. Timed on n0, the same run read 0.012 LSB.

Fix: the bench times n0 itself, and CK only serves the check that it stays
static while the latch is closed.

11. Staircase run time against accuracy
=======================================

Cause: the staircase at typical takes about 28 minutes on one thread (34,800
time points at about 49 ms each; every point evaluates some 800 PSP devices,
and the ring runs for 152 ns of the 709 ns). The aim was 12 minutes.

Looser settings were tried and not kept. The ring bench's stage delay at
typical, against 34.81 ps at reltol 1e-5 with a 0.5 ps step cap, was:

.. list-table::
   :header-rows: 1

   * - Method, reltol, step cap
     - Stage delay (ps)
     - Error
   * - gear, 1e-4, 2 ps (ring bench)
     - 34.84
     - +0.1 %
   * - gear, 1e-4, 200 ps (staircase)
     - 35.16
     - +1.0 %
   * - trap, 1e-4, 200 ps
     - 35.01
     - +0.6 %
   * - gear, 1e-3, 200 ps
     - 36.60
     - +5.1 %
   * - trap, 1e-3, 200 ps
     - 38.02
     - +9.2 %

A whole staircase at reltol 1e-3 (``signoff sim`` at typical, with the
option added to a scratch copy of the deck) ran in 15 minutes but gave a gain
of 22.91 LSB/ns against 23.76 at 1e-4 (the same run with the deck as it is) (3.6 % low), more than the 3 % that the model
must meet against the transistors. The staircase stays at gear and 1e-4, and
its gain is about 1 % low for the step cap. The run time is over the aim: the ``signoff sim`` staircase at typical took
28 min 37 s.

12. Count lost in short windows at ss_hot
=========================================

Cause: the CK latch was transparent only while STB was low, about as long as
the window. At ss_hot the ring barely moved in the 0.25 ns windows (phase 3,
3, 4, 4 in four cycles) and left n0 high, but the latch, which needs 270 ps
from D to Q there, never passed the rise to the counter. The logic added the
pending count, as its correction rule says, and in the next window n0 fell
again before CK could follow. The edge was never counted, and one code read
-5 where 9 was due (min_rise_lsb -216.75 at ss_hot, in a whole sign-off run
of the working tree before this fix).

Fix: the CK latch closes on a late copy of STB (four long-channel inverters
and a NAND), 0.38 ns after STB at typical and 0.61 ns at ss_hot, and opens
with STB's fall. Every window then keeps it transparent for at least its
own D to Q delay (``signoff sim`` of the latch bench at typical and ss_hot).
Because the latch now closes later, the hold bench checks that CK is static
from 1 ns after the window closes rather than 0.4 ns, which is still while the
latch is closed. In the sign-off run of the CI on commit c88cfe8 the staircase
was monotonic at all five corners (least rise 3.0 LSB, at ss_cold).

13. Counter missed a short first clock pulse
============================================

Cause: the first fall of n0 after a window opens starts from a held,
part-swung level, so it reaches CK about 90 ps later than a running edge,
and the first low phase of CK after the restart was 0.27 ns at ss_cold
against 0.36 ns in steady running (``signoff sim`` of the staircase at
ss_cold, and a scratch rerun of its first 36 ns that saved the waveforms).
The first TSPC bit charges its X node
through two 0.3 um PMOS in series in that phase and did not toggle on the
next rise. One count was lost in the second window of the ss_cold staircase
(code 61 where 75 was due).

Fix: the two stage-1 PMOS of the TSPC cell are 0.8 um. In a rerun of the
first 36 ns at ss_cold, bit 0 toggled on all five rises of CK in that window.

14. Icarus left ahead of a rejected SPICE step
==============================================

Cause: d_cosim cannot take back a step that Icarus has already run. The
logic's CODE and VALID were outputs of the co-simulation and changed at
every SMP edge, and each change cut the SPICE step. In the sign-off run of
the CI on commit 3f9fdd4, at ss_hot, two such steps were then rejected and retried a few ps earlier, the
Icarus shim printed "Error: time reversal", and signoff voided the run (its
codes, read by the staircase script, gave min_rise_lsb 3.75).

Fix: CODE and VALID stay inside the co-simulation, where the monitor records
them, and ALIGN is its only output. The sign-off run of the CI on commit
c88cfe8 printed no such error at any corner.
