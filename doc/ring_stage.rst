=====================================
Elltick ring stage: speed floor study
=====================================

1. Result
=========

The stage delay row (at most 45 ps at every corner) is not met by the
schematic. The chosen stage runs at 49.4 ps at ss_hot and 49.4 ps at ss_cold
with the bias at its default trim, against 35.0 ps at typical. The row stays
open in signoff/pending with the three attempts below.

All figures in this note come from scratch ngspice runs of the schematic
(a seven-stage ring, EN held high, ``.option method=gear reltol=1e-4``,
2 ps step cap), made while the stage was sized. They are not sign-off runs.
The sign-off figures are those of the ``ring`` bench in the README.

2. Why the floor binds
======================

A bare inverter with a minimum tap on its output and no wire load, built with
two fingers so that the drain is shared (NMOS 2 um, PMOS 3 um), runs at
37.1 ps at ss_hot and 37.2 ps at ss_cold. A single-finger inverter of
0.5/1.0 um with the same tap runs at 51.7 ps at ss_hot. Every series device,
diffusion and wire is paid for at the slow corners, where the supply is
1.08 V.

The delay of a current-starved stage is close to the floor plus a starved
part, not the larger of the two. With a fixed reference current the starved
part barely changes over the corners, while the floor moves by a factor of
1.6 between typical and ss. So the delay at ss is about 1.4 times the delay
at typical at every useful starve current, and the gain spread goal
(gain_spread_low, at least 0.8) cannot be met together with a 45 ps stage at
ss by sizing alone.

3. Attempts
===========

The three attempts are given in the following table. "Floor" is the delay
with the series devices fully on (VBP = 0, VBN = VDD).

+---+-------------------------------------------+-----------+-----------+-----------+
| # | Stage                                     | typ (ps)  | ss_hot    | ss_cold   |
+===+===========================================+===========+===========+===========+
| 1 | Three-high stack: starve, gate, inverter  | floor     | 48.6      | 49.3      |
|   | (NMOS 2 um, PMOS 3 um, gate and starve    | not run   | (floor)   | (floor)   |
|   | devices 5 times wider, 6 fingers)         |           |           |           |
+---+-------------------------------------------+-----------+-----------+-----------+
| 1b| As 1 with PMOS 4 um, starve 8x, gate 6x,  | 34.9      | 50.9      | 51.3      |
|   | with the replica bias at 40 uA a leg      |           |           |           |
+---+-------------------------------------------+-----------+-----------+-----------+
| 2 | Shared gate and starve device, switched   | 35.0      | 49.4      | 49.4      |
|   | between bias and rail (NMOS 2 um, PMOS    |           |           |           |
|   | 4 um, series devices 6x), replica bias,   |           |           |           |
|   | 1.5 fF wire on each node (chosen)         |           |           |           |
+---+-------------------------------------------+-----------+-----------+-----------+
| 3 | As 2 with NMOS 2.5 um, PMOS 5 um, series  | 31.8      | 44.5      | not run   |
|   | devices 8x, 50 uA legs, no wire load      |           |           |           |
+---+-------------------------------------------+-----------+-----------+-----------+

Attempt 3 reaches 44.5 ps before any wire load, at 30 % more ring current and
with series devices of 20 um and 40 um. Their gates swing between the bias
lines and the rails at every window. By a hand estimate from their gate area,
at that width they would draw 30 to 40 uA on average from each bias line, about
as much as the legs that set them. (At the chosen size the same effect slows
the ring by 14 % after 90 ns of 4 ns windows, against the first window.) The
wire load and the extraction add 2 to 4 ps, so attempt 3 would miss the row
after layout as well. Attempt 2 was kept: it is the faster of the two stage
forms at a size the bias can hold, and every node is still frozen by a series
device on each side.
