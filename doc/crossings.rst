=============================
Elltick corner crossings
=============================

1. Runs
=======

Each block's shortest bench was run once at six crossings of the
specification's ranges, outside sign-off, by ``make crossings``. The target
runs ``signoff sim`` with crossings/elltick_crossings.toml, which includes
signoff/elltick.toml and adds the corners below, so that CI does not run
them. Every bench simulates the extracted core and the other blocks'
schematics, as in sign-off. The figures below come from the run of
2026-12-21 (build/crossings.txt). The ring, latch and counter runs were made
on the working tree before the STB change of design_notes.rst, note 28,
which touches none of those benches, and the window generator's runs were
repeated afterwards. Every figure is therefore that of the design of commit
e801503.

The crossings are given in the following table.

+----------------+---------+---------+------------+-----------------+
| Crossing       | Devices | Supply  | Temp.      | Passives        |
+================+=========+=========+============+=================+
| x_ss_cold      | ss      | 1.08 V  | -20 °C     | wcs             |
+----------------+---------+---------+------------+-----------------+
| x_ff_hot_low   | ff      | 1.08 V  | 105 °C     | bcs             |
+----------------+---------+---------+------------+-----------------+
| x_ss_cold_bcs  | ss      | 1.08 V  | -20 °C     | bcs             |
+----------------+---------+---------+------------+-----------------+
| x_ss_hot_bcs   | ss      | 1.08 V  | 105 °C     | bcs             |
+----------------+---------+---------+------------+-----------------+
| x_ff_cold_wcs  | ff      | 1.32 V  | -20 °C     | wcs             |
+----------------+---------+---------+------------+-----------------+
| x_ff_hot_wcs   | ff      | 1.32 V  | 105 °C     | wcs             |
+----------------+---------+---------+------------+-----------------+

x_ss_cold equals the locked ss_cold and is run as the slow, cold crossing.
The passive crossings set the resistor, capacitor and HBT corners against
the devices' (res, cap and hbt in the kit's corner libraries).

2. Results
==========

The figures of each block at each crossing are given in the following
table. The ring's figure is its stage delay in ps (row stage_delay, at most
45 ps). The window generator's figures are its two WLATE rows and the width
error of a 0.25 ns window at EN. The latch bench's resolution time (STB to
Q, 5 mV input) has no row, since the staircase's settle margin holds the
whole path to SMP. The counter's figures are its two rows.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Block, figure
     - x_ss_cold
     - x_ff_hot_low
     - x_ss_cold_bcs
     - x_ss_hot_bcs
     - x_ff_cold_wcs
     - x_ff_hot_wcs
   * - Ring, stage delay (ps)
     - 66.1
     - 39.8
     - 66.1
     - 61.7
     - 29.3
     - 29.4
   * - Window, lowest WLATE with DIV first (VDD)
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - Window, highest WLATE with REF first (VDD)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - Window, 0.25 ns window at EN (ps short)
     - 167.7
     - 14.7
     - 147.8
     - 175.7
     - 3.9
     - 7.9
   * - Latch, resolution (ps)
     - 1012
     - 269
     - 999
     - 528
     - 192
     - 186
   * - Counter, count errors over a 70-edge burst
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Counter, bits lost over 2 us holds
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

3. State
========

Every block works at every crossing, with one weakness that the locked
slow corners show as well: at the slow crossings a 0.25 ns window reaches EN
150 to 180 ps short, because STB's first gate loads the XOR output (note
31), and the staircase's shortest step reads nothing there. The ring misses
stage_delay at the slow crossings by as much as at the locked slow corners.
Typical devices at 1.08 V are not among these crossings, and the ring
misses the row there as well, at -20, 27 and 105 °C (extracted ring in the
whole macro, from runs that the project does not keep, so no figure is
given). The two misses stand in signoff/pending (monotonic and
stage_delay). Neither the ring nor the bias contains a resistor, and the
only capacitors of the kit's corner libraries sit in the latches' mid-rail
reference, so the passive crossings repeat the figures of the locked corners
with the same devices. At the fast, hot crossing at 1.08 V the ring runs
39.8 ps, 0.96 of the typical 41.7 ps, inside both the row and the gain
spread. No crossing added a row or a pending item.
