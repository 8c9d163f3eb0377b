=====================
Elltick porting note
=====================

1. Stage count
==============

The ring has seven single-ended inverting stages, so one period is 14 stage
delays and the phase is read as a 14-state Johnson code. At the chosen stage
the counter's first bit is clocked at about 1.7 GHz at typical and 2.4 GHz at
ff_hot (ring bench, stage delays of 42.0 and 29.7 ps, extracted). Five stages
would raise that rate by 40 %, and nine would add two taps, two latches and
two nodes of mismatch without a finer LSB.

2. Gating placement
===================

Each side of a stage is a stack of three devices: a starve device at the
rail, a gate device, and the inverter's input device next to the output.

- The starve gates sit on the bias lines VBP and VBN at all times. No window
  switches a bias line, so the ring runs at the same speed in every window
  whatever came before it.
- The gate devices take their gates straight from EN and ENB. They cut the
  stage next to its inverter, so the ring stops within one EN edge, and the
  held output sees only its input devices' drains, its tap and the next
  stage. The phase is kept as an analog level: a 20 ps longer window moves
  the held phase by 0.4 LSB, as it should.

The other two orders were simulated and rejected. With the gate device at
the rail, the node between it and the starve device stores enough charge to
run the ring on for 0.5 to 0.8 ns after EN falls, and the held levels then
drift across mid-supply within a few nanoseconds. With one shared device that
both starves and gates, its gate must swing between the rail and a bias line
through switches. That pumps the line, and the slow gate edge pulls the held
phase to a few preferred values, so the quantization error is not carried
from window to window. The figures are in ring_stage.rst.

3. Sizing
=========

The device sizes are given in the following table, with the reason for each.

+--------------------------+-----------------+----------------------------------------------+
| Device                   | W / L (um)      | Reason                                       |
+==========================+=================+==============================================+
| Input NMOS               | 2 / 0.13, 2 fg  | shared drain; the node's own load            |
+--------------------------+-----------------+----------------------------------------------+
| Input PMOS               | 4 / 0.13, 2 fg  | pull-up is the slow side at ss               |
+--------------------------+-----------------+----------------------------------------------+
| Gate NMOS, gate PMOS     | 10 / 0.13,      | 5x the input device: 4 ps faster at ss_cold  |
|                          | 20 / 0.15, 5 fg | than 3x; the PMOS's longer gate about halves |
|                          |                 | the hold drift at ff_hot                     |
+--------------------------+-----------------+----------------------------------------------+
| Starve PMOS              | 56 / 0.13,      | 14x; a wider drain stores the charge that    |
|                          | 14 fg           | lets ff run on past its starve current       |
+--------------------------+-----------------+----------------------------------------------+
| Starve NMOS              | 28 / 0.26,      | 14x; the longer gate halves the bias         |
|                          | 14 fg           | replica's share of the period sigma          |
+--------------------------+-----------------+----------------------------------------------+
| Tap inverter             | 0.15, 0.3 / 0.13| the only load besides the next stage         |
+--------------------------+-----------------+----------------------------------------------+
| Bias replicas            | 1/6 of a stage  | 50 uA legs; each stage's starve devices      |
|                          |                 | carry six times the leg                      |
+--------------------------+-----------------+----------------------------------------------+

4. Bias
=======

IREF is copied through a long-channel pre-mirror (L = 8 um, 1:1.25 at the
default trim) and a 1:4 PMOS mirror into the VBN replica leg, about 50 uA.
Diode-connected replicas of the starve devices at 1/6 of a stage turn the
leg into VBN and VBP. The TRIM legs raise the leg current monotonically, in
steps that are not binary-weighted, because the legs are single fingers of
unequal width.
No loop is involved, so the bias has a single operating point and needs no
start-up circuit.

At this fixed current the stage is 1.5 to 1.6 times slower at ss and 0.70
times as fast at ff as at typical (ring_stage.rst, section 4), because the
devices' own speed, not the starve current, sets most of the delay at ss.
The gain spread is therefore missed. A bias that made the current follow the
devices (a knee where a VDD-driven copy of the stage's drive falls below a
copy of IREF) met the spread at the five corners but followed the supply as
well, and was not kept.

Porting to another kit starts from the floor of the stage at the slow corner
with every series device fully on, against the typical stage delay that the
resolution needs. A fixed bias can only hold the gain spread where that
floor ratio is already within it. Otherwise the starve current must track
the devices through a reference that does not move with the supply, or
through a loop that locks the ring's delay to the reference period.
