===========================
Elltick design failure notes
===========================

Each failure met while the first circuit was built is kept here with its cause
and its fix. The runs named are scratch ngspice runs of the schematic unless
the note says otherwise.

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

5. Fragile operating point of the whole macro
=============================================

Cause: the transient's initial operating point of the whole macro (latches,
counter and a ring held by .ic) failed to converge in some runs and converged
in others that differed only in stop time or in the measures asked for.

Fix: the staircase bench starts from uic with the ring nodes and the two bias
lines set by .ic. The bias then settles within the warm-up cycles.
