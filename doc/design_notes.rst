===========================
Elltick design failure notes
===========================

Each failure met while the circuit was built is kept here with its cause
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

15. Wide fingers lose current in the kit's model
================================================

Cause: a PMOS of W = 32 um in one finger at L = 2 um carried less current
than one of W = 16 um (18.9 against 21.0 uA at |VGS| = |VDS| = 0.6 V), so a
1:2 mirror drawn that way gave 12 uA for 30. The model's geometry scaling
does not hold for fingers much wider than about 10 um.

Fix: every device is drawn with fingers of 4 um or less (ng set
accordingly). A scratch run of the same devices with ng = 8 gave the expected
current.

16. Gate device at the rail runs the ring on
============================================

Cause: with the gate device at the rail and the starve device between it
and the inverter, the node between them holds the charge of the starve
device's gate and drain. When EN fell, the ring ran on for 0.5 to 0.8 ns on
that charge, and the held levels then drifted across mid-supply (train bench,
scratch run at typical).

Fix: the gate device sits next to the inverter's input device, where it cuts
the output from everything behind it (doc/ring_stage.rst, section 2).

17. Slow gate edges lock the held phase
=======================================

Cause: in the shared-device stage the series gates ramp between bias and
rail through transmission gates in about 0.18 ns, several stage delays. The
ring slows down over that ramp, and where it stops depends on where it was
in a way that pulls it to a few preferred phases: windows of 4.00 and
4.02 ns both advanced it by exactly 70.00 LSB (scratch run with ideal bias
lines). The fraction of an LSB left at the end of a window was then lost,
and with it the noise shaping.

Fix: the gate devices take their gates straight from EN and ENB, and the
ring stops within one EN edge. The chosen stage advanced 0.45 LSB more for a
20 ps longer window (train bench, ``signoff sim`` at typical).

18. Knee bias gains its own mismatch
====================================

Cause: the bias that makes the starve current follow the devices compares a
copy of IREF with a copy of the devices' drive and mirrors the difference
many times. At typical the leg sits just above that knee, so 1 % of either
input moves the period by about 3 %. With mirrors of 100 to 500 um2 and a
replica leg at 1/12 of a stage, the period sigma was 2.78 % in 15 samples
against at most 2 %.

Fix: mirrors at the knee of 700 to 2,100 um2, a 96-device stack, replica
legs at 1/6, and the starve NMOS and its replica at L = 0.26 um, which halves
the replica's share. Each share was found by moving that device's gate by
1 mV in a scratch run. The knee bias was later replaced (note 24).

19. A schematic label joined two nets
=====================================

Cause: the bias schematic drew its 96-device stack in rows that reached the
replica legs' pin labels, and xschem joined the VBN replica's source to a
stack node (N72) by position. The netlist still read plausibly.

Fix: the replica legs and decoupling were moved clear of the stack, and the
stack's chain of nodes was checked line by line in the netlist.

20. Hold drift from the PMOS gate device
========================================

Cause: at ff_hot the held phase moved by up to 0.42 LSB in 10 ns (hold
bench, first points, schematic), most of it by subthreshold leakage of the
PMOS gate device into the held node's source side. A longer NMOS gate device
hardly changed it.

Fix: the PMOS gate device is at L = 0.15 um, which moved the phase by 0.16
and 0.13 LSB at the same two freeze points and ran ff 1.2 % faster.

21. WLATE blind to a window that DIV opens just ahead of REF
============================================================

Cause: WLATE was EN sampled at REF's edge. EN follows DIV only after the
DIV-to-EN delay (267 ps at typical, 427 ps at ss_hot), while the sampling
flop closes 148 ps (typical) or 242 ps (ss_hot) after REF. With DIV 0.2 ns
ahead of REF, WLATE read high at typical but low at ss_hot, where the XOR's
runt never reached EN at all, so the window passed as valid (window bench).

Fix: a second flop samples a pulse that is high for about 2 ns after DIV
rises, clocked at REF's edge through gates equal to those of its data path
and delayed by its own setup time (elltick_win_lead). WLATE is the OR of the
two flops. Afterwards WLATE read high with DIV 0.05 to 6 ns ahead and low with
REF 0.05 to 4 ns ahead, at all five corners. DIV must now be high for at
least about 0.5 ns.

22. Heavier enables against short windows
=========================================

Cause: the gate devices load EN with about 120 fF and ENB with about 240 fF,
two to five times the earlier load. Drivers scaled in two stages left EN 40
to 65 ps behind ENB, and at ss_hot a 0.25 ns window never reached EN (window
bench).

Fix: three stages a side, EN from XB and ENB from X, so the XOR's outputs
carry equal first stages, and a dummy gate on the EN chain's first node
matching the ENB chain's larger second stage. The skew between EN and ENB is
1.1 ps at typical and 2.6 ps at ss_hot, and a 0.25 ns window arrives 3 ps
short at typical and 36 ps short at ss_hot (window bench, ``signoff sim``).

23. Comparisons in ngspice control blocks
=========================================

Cause: in ``let`` and ``if`` lines of a .control block, ``<`` and ``>`` are
read as redirection, so a comparison silently wrote a file instead.

Fix: the benches use ``lt`` and ``gt``.

24. Knee bias followed the supply
=================================

Cause: the knee bias sensed the devices' drive with a stack whose gates sat
at VDD, so its current rose with the supply and the knee multiplied that
into the leg. At typical, 12 mV of supply moved the stage delay from 42.6 to
48.7 ps, and IREF 5 % low cost 18 % of gain because the knee rested on the
drain voltage of one long mirror (L = 32 um, beyond the model's validated
length). These came from a review of the stage and bias by a reviewer who
had no part in them.

Fix: the bias went back to a fixed current from IREF. The gain spread goals
are missed in exchange (doc/ring_stage.rst, section 4), and stand in
signoff/pending.

25. Pre-mirror beyond the model's validated length
==================================================

Cause: the fixed bias's pre-mirror used L = 16 um, beyond the 10 um up to
which the kit's model is validated.

Fix: L = 8 um for the IREF diode, the fixed leg and the trim legs, which
keeps their ratios. The leg moved from 51.8 to 53.3 uA at typical (DC
operating point).

26. Every latch read 1 on the extracted core
============================================

Cause: in the sampling latch the two devices that hold set and reset low
until their input drain falls were 0.15 um wide. With the extracted core the
wiring coupling onto set and reset outweighed them, and the SR stage always
fell the same way, so the staircase read every latch as 1.

Fix: both devices at 0.6 um, so their drains decide the SR stage. An edited
copy of the extracted netlist read the phases correctly before the
schematic and the layout were changed.

27. Bias line settling as slow as the window period
===================================================

Cause: with 400 um2 of MOS decoupling on each bias line, the line's time
constant with its replica diode (about 2 kohm) came to about the 10 ns
reference period. The ring's own switching moves the lines while it runs,
so a window's speed depended on how long the windows before it had run. The
first 2 ns window after a 3 ns run was 0.69 % slower than the steady ones at
typical (train bench, extracted core), against at most 0.5 %.

Fix: 100 um2 a line, which settles each line between windows. The largest
difference of any window from the steady speed fell to 0.12 to 0.44 % over
the five corners (train bench, ``signoff sim``, extracted core). A scratch
run with 1,600 um2 a line, which averages over many periods instead, gave
0.38 % at typical.

28. Short windows lost to a weak STB driver
===========================================

Cause: STB was ENB through two small inverters (final stage 1.5 / 1 um).
On the extracted core it carries seven latches, the CK latch and 23 fF of
wire, and in a 0.25 ns window it fell only to 0.24 V, for 200 ps below
mid-supply. The sampling latches did not reset and the CK latch did not
open, so the 0.25 ns step of the staircase read 0, 0, -2, 0 at typical.
Because STB fell 0.17 ns after EN, the CK latch also opened 0.30 ns into a
window, and a first high pulse of n0 that ended before then was never
counted. Codes read 14 LSB low in four of 48 cycles at typical and in many
more at ss (staircase, extracted core).

Fix: stb1 is NAND(XB, ENB), so STB falls with the XOR, 12 ps ahead of EN,
and still rises after EN has fallen. The final stage is 6 / 4 um, and a
dummy gate on X balances the XOR's load. In scratch runs of the first 36
cycles at typical, 0.25 ns windows read 4, 6, 6, 6 and no code was 14 LSB
low.

29. Ring bench too short at ss_cold
===================================

Cause: at the fixed bias the ss_cold period is about 0.93 ns, and the ring
and hold benches, cut to 8 ns for run time, ended before the ninth rise of
CK that their measure needed.

Fix: 10 ns, with the period taken over four periods from the third rise.

30. Reference hold too short at ss_cold
=======================================

Cause: the hold bench took its reference from a 0.2 ns hold. At ss_cold the
kit buffers that drive EN and ENB left them 72 mV from their rails at its
end, and the hold script refused the reference, so the hold rows had no
figure at that corner (sign-off run of the working tree).

Fix: a 0.4 ns reference and a 10.4 ns long hold, so that the two still
differ by 10 ns. In a scratch run at ss_cold the gates ended 0.43 mV from
their rails.

31. STB's first gate on XB shortens short windows at ss
========================================================

Cause: the NAND that makes STB from XB and ENB (note 28) hangs a second
gate on XB, the XOR output that starts the EN chain, and a dummy on X. At
ss the XOR's output for a 0.25 ns window is already a short pulse, and the
extra load turns it into a runt: EN arrives 168 ps short at ss_cold and
194 ps short at ss_hot, against 25 and 35 ps with STB from ENB alone
(window bench, ``signoff sim``). The 0.25 ns step then reads 0 at both ss
corners, and the spread of the REF and DIV paths' offset grew from -6.1 to
4.1 ps to -10.2 to 5.3 ps over 30 mismatch samples at typical.

Fix: not made yet. STB from ENB alone with the larger final stage keeps the
XOR's load, and in scratch runs at typical it read 0.25 ns windows as 5, 6,
6, 6, but it opens the CK latch 0.10 ns later than the NAND does, which is
where the lost ring cycles come from (note 32). The next attempt is STB
from ENB alone with the CK latch opened by ENB inside the core.

32. First CK pulse cut by a late CK latch
=========================================

Cause: the three-high stage can freeze n0 mid-swing. In cycle 23 of the
typical staircase (1.25 ns window, extracted core, STB from ENB alone) n0
was held at 0.55 V and crossed mid-supply 57 ps after EN rose, so the
hysteresis stage's output was high from 0.27 to 0.58 ns into the window.
The CK latch opened only 0.40 ns after EN, on STB's slow fall, and passed a
runt that peaked at 0.14 V. The counter missed it and the code read 14 LSB
low. The logic combined CK, CNT and PH correctly: the count itself was
short. The margin for the first pulse was about 70 ps at typical.

Fix, not yet made: ENB as a third input of the CK latch's NAND (one 0.6 um
PMOS in parallel, one 0.6 um NMOS in series), so the latch opens with EN
and still closes on the late copy of STB. In a scratch run of the whole
typical staircase on an edited copy of the extracted netlist, the latch
opened 0.16 ns after EN, and every step from 0.5 to 4 ns read without a
lost cycle (means 10.5 to 94.5, strictly increasing). The change needs the
core's schematic and layout. At ss_hot a second defect remains: the
hysteresis stage shortens CK's low phase (240 against 293 ps for n0 at
typical), and at ss_hot the latch path did not pass it, before or after
this change. Both stand behind the monotonic row in signoff/pending.


33. Co-simulation time reversal at ss_cold
==========================================

Cause: the staircase's gmin was raised to 1e-11 S after a "timestep too
small" stop 0.6 ns into the ff_hot run (with the earlier STB driver). In the
CI run of e801503 the ff_hot staircase ran through, but the ss_cold run
stopped at 17.8 ns on "time reversal in Icarus Shim VPI", the hazard of
note 14: ngspice rejected a step just after an event that Icarus had
already run. signoff voided the run, so the staircase rows had no figure at
ss_cold.

Fix: not made yet. A 3 ns start of the ff_hot staircase with the present
STB driver ran through without the raised gmin, so the option may go
again; either way the ss_cold and ff_hot starts must be run through
``signoff sim`` before the next sign-off run.
