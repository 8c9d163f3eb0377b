=====================
Elltick porting note
=====================

1. Stage count
==============

The ring has seven single-ended inverting stages, so one period is 14 stage
delays and the phase is read as a 14-state Johnson code. At the chosen stage
the counter's first bit is then clocked at about 2.0 GHz at typical and
2.6 GHz at ff_cold (from the ring bench's stage delays, 34.8 and 27.1 ps, in
the sign-off run of the CI on commit c88cfe8, schematic). The other delays in
this note are from the scratch runs of ring_stage.rst, also on the
schematic. Five stages would raise the first bit's clock to about
3.7 GHz at ff_cold, and nine would add two taps, two latches and two nodes of
mismatch without a finer LSB.

2. Gating placement
===================

Each side of a stage has one series device between the inverter and the
rail, and the inverter's input device sits next to the output. The series
device both starves and gates: a local switch pair drives its gate from the
bias line (VBP, VBN) while EN is high and to the rail while EN is low. With
the stack two devices high the stage stays within a few picoseconds of a bare
inverter at the slow corners. A separate gate device (three high) costs 3 to
5 ps at ss_hot. Every node is frozen by a series device on each side, so the
ring resumes from the phase at which it stopped.

The series gates charge from the bias lines at every window. The bias block
carries about 9 pF on each line, and the remaining shift is the same at
every window at a fixed reference rate.

3. Sizing
=========

The device sizes are given in the following table, with the reason for each.

+--------------------------+-----------------+----------------------------------------------+
| Device                   | W / L (um)      | Reason                                       |
+==========================+=================+==============================================+
| Inverter NMOS            | 2 / 0.13, 2 fg  | shared drain, self-load dominates the tap    |
+--------------------------+-----------------+----------------------------------------------+
| Inverter PMOS            | 4 / 0.13, 2 fg  | pull-up is the slow side at ss               |
+--------------------------+-----------------+----------------------------------------------+
| Series NMOS              | 12 / 0.13, 6 fg | 6x the inverter: within 5 ps of the floor    |
+--------------------------+-----------------+----------------------------------------------+
| Series PMOS              | 24 / 0.13, 6 fg | 6x the inverter                              |
+--------------------------+-----------------+----------------------------------------------+
| Gate switches            | 1 to 1.5 / 0.13 | stop within about 0.2 ns, alike every window |
+--------------------------+-----------------+----------------------------------------------+
| Tap inverter             | 0.15, 0.3 / 0.13| the only load besides the next stage         |
+--------------------------+-----------------+----------------------------------------------+
| Bias diode, replica      | 1/12 of a stage | 40 uA legs at the series devices' density    |
+--------------------------+-----------------+----------------------------------------------+
| Pre-mirror               | 2 / 2, 1:4      | 4 um2 against IREF mismatch                  |
+--------------------------+-----------------+----------------------------------------------+

The minimum length is kept in the ring and its bias copies, so that the
mirror ratio holds over the corners. Porting to another kit starts from the
floor of a bare two-finger inverter with a minimum tap at the slow corner,
which must leave at least 15 % for the series devices and the wire.
