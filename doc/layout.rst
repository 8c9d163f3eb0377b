==========================
Elltick core: drawn layout
==========================

1. Design
=========

The core (``elltick_core``) is drawn by one Magic script,
``layout/elltick_core.tcl``, in batch mode. Each repeated cell is one proc:
``ring_stage`` draws the stage once for the seven ring stages and once, with
every terminal tied to its rail, for the two dummies, and ``sampling_latch``
draws the latch placed seven times. ``clock_block`` draws the hysteresis
stage, the CK latch, the strobe delay, the reference diodes and the two
6 x 6 um MIM capacitors of the mid-rail reference. The cells are built from a
few primitives: ``mos`` for a row of transistors on one diffusion,
``column`` for a contact and via stack, and ``line`` and ``rect`` for
wires. Every transistor is drawn on the devices' own layers. No kit
generator cell is used.

.. image:: elltick_core_layout.png
   :alt: Layout of elltick_core

2. Floorplan
============

The cell is 57.00 x 44.50 um (2,536.5 um²) against a budget of 3,000 um².
Coordinates are in um, with the origin at the lower left corner of the first
stage. The regions are given in the following table.

+----------------------+-------------------+-------------------+------------------------------+
| Region               | x                 | y                 | Content                      |
+======================+===================+===================+==============================+
| Ring row             | -5.10 to 40.80    | -0.70 to 27.20    | 7 stages, 2 dummies,         |
|                      |                   |                   | pitch 5.10                   |
+----------------------+-------------------+-------------------+------------------------------+
| Latch row            | 2.04 to 35.70     | -17.30 to 0.39    | 7 latches, one under the     |
|                      |                   |                   | right 3.06 um of each stage  |
+----------------------+-------------------+-------------------+------------------------------+
| Clock block          | -14.04 to -5.44   | 0.62 to 12.92     | strobe delay, NAND, hold     |
|                      |                   |                   | inverter, reference diodes,  |
|                      |                   |                   | hysteresis stage, CK latch   |
+----------------------+-------------------+-------------------+------------------------------+
| Reference capacitors | -12.54 to -5.34   | -16.80 to -1.60   | two 6 x 6 um cap_cmim        |
+----------------------+-------------------+-------------------+------------------------------+
| Supply columns       | -14.89, -14.39    | -15.26 to 12.68   | Metal2, VSS and VDD          |
|                      | 41.90, 41.40      | -15.26 to 27.17   |                              |
+----------------------+-------------------+-------------------+------------------------------+

The clock block and the capacitors keep their own frame and are placed
2.04 um left of it, which is as much as a stage is wider than a latch. Latches
abut in mirrored pairs, with 4.08 um between pairs, and the latch wells run on
through the gaps.

3. Ring stage
=============

A stage is a column 5.10 um wide. From the bottom it holds the VDD rail shared
with the latch row, the pull-up stack, the input pair and the tap inverter,
the pull-down stack and a VSS rail with substrate ties at y = 27.02. Every
gate is 0.13 um long except the 14 of MNS, which are 0.26 um long to halve
the bias replica's share of the period mismatch, and the 5 of MPG, which are
0.15 um long to cut the gate device's leakage into the held node at the fast
hot corner. The devices are drawn as given in the following table.

+--------+------------+-------------------------------------+-----------------+
| Device | Size       | Drawn as                            | y               |
+========+============+=====================================+=================+
| MPS    | 56u, ng 14 | 14 fingers of 4 um, gates across    | 0.72 to 7.48    |
|        |            | the column                          |                 |
+--------+------------+-------------------------------------+-----------------+
| MPG    | 20u, ng 5  | 5 fingers of 4 um, L 0.15 um, on    | 7.86 to 10.13   |
|        |            | the same diffusion as MPS           |                 |
+--------+------------+-------------------------------------+-----------------+
| MPI    | 4u, ng 2   | 2 fingers of 2 um, shared drain     | 10.72 to 12.72  |
+--------+------------+-------------------------------------+-----------------+
| MTP    | 0.3u       | 1 finger beside MPI                 | 12.42 to 12.72  |
+--------+------------+-------------------------------------+-----------------+
| MNI    | 2u, ng 2   | 2 fingers of 1 um, shared drain,    | 13.47 to 14.47  |
|        |            | gates continued from MPI            |                 |
+--------+------------+-------------------------------------+-----------------+
| MTN    | 0.15u      | 1 finger beside MNI, gate continued | 13.55 to 13.70  |
|        |            | from MTP                            |                 |
+--------+------------+-------------------------------------+-----------------+
| MNG    | 10u, ng 5  | 5 fingers of 2 um                   | 15.06 to 17.23  |
+--------+------------+-------------------------------------+-----------------+
| MNS    | 28u, ng 14 | 14 fingers of 2 um, L 0.26 um, on   | 17.61 to 26.19  |
|        |            | the same diffusion as MNG           |                 |
+--------+------------+-------------------------------------+-----------------+

The starve device has X on both of its outer regions, so it shares the region
next to the gate device, and XP and XN each take ten regions of their side.
X is contacted over the left half of the diffusion and joined by a Metal1
spine on its left edge. The rail and S are contacted over the right half and
joined by spines on the right, so the Metal1 of X runs beside no other net
and carries no via. The S region next to the input pair is contacted across
the full width and joins both sources of MPI or MNI. The gates of each device
join on a poly bar right of the rail spine, contacted once under its strap,
and the gate devices are contacted at their far end from the input pair.

The pull-up diffusion starts 0.23 um above the well tap, where pSD.c and
pSD.d1 together need 0.21 um. Its top edge lies 0.07 um from the gate poly
of MPI, the minimum of Gat.d, so the stack has no room to grow towards the
input pair.

The drains of MPI and MNI meet in the well gap, where OUT runs on Metal1 to
the tap gate and to its Metal2 pin. IN is contacted in the same gap left of
the pair. TAP crosses the gap on Metal2 and goes down to its latch on Metal4
at x = 3.97.

4. Ring placement
=================

The stages are placed along the row in the order 0 6 1 5 2 4 3. Stages at
odd positions are mirrored. A ring wire runs on Metal3 from the output pin
of one stage to the input pin of the stage two positions on, over the stage
between them. The two wires that turn at the row ends (n3 and n6) join
neighbouring positions and carry a stub outwards, so every ring wire is
8.90 um long between its pins. Wires n0 to n2 run on track A (y = 13.395)
and n3 to n6 on track B (y = 12.795). Each stage has its IN and OUT pins on
Metal2 across both tracks.

Track A continues over both dummy stages to their pins, which are tied to
VDD, so the end wires see the same neighbours as the others. The dummies
repeat both stacks with every terminal on its rail and carry the straps and
wells on past the row.

5. Sampling latch
=================

A latch is 3.06 x 17.69 um and is drawn downwards from the VDD rail that it
shares with its stage, on rails at y = 0, -2.18, -5.805, -8.49, -12.78 and
-15.11. The reference side (drain_ref, set) lies on the left and the tap side
(drain_amp, reset) on the right. Nets that pass between rows run on Metal3
columns at x = 0.51 (set), 1.02 (drain_ref), 2.04 (drain_amp) and 2.55
(reset) of the latch.

The hold-downs of the SR stage sit on one diffusion just below the VSS rail at
y = -8.49. They are drawn as given in the following table, with x in the
latch's own frame.

+--------+-----------+-------------------------------------------+----------------+
| Device | Size      | Drawn as                                  | y              |
+========+===========+===========================================+================+
| MN10   | 0.6u, 2   | 2 fingers of 0.3 um with a shared drain   | -9.27 to -8.97 |
|        | fingers   | (set) at x = 0.51, gates joined by a poly |                |
|        |           | bar below the diffusion                   |                |
+--------+-----------+-------------------------------------------+----------------+
| MN11   | 0.6u, 2   | the mirror image, drain (reset) at        | -9.27 to -8.97 |
|        | fingers   | x = 2.55                                  |                |
+--------+-----------+-------------------------------------------+----------------+

The outer sources lie on the latch's edges, where a mirrored pair shares them,
and the middle source is tied to the rail above and to the sources of the
inverters below. Each drain is contacted under its own Metal3 column, and each gate bar
is contacted below its drain and reaches its Metal3 column on Metal1. The row
fits between the VSS rail and the set and reset inverters, so the two fingers
cost the latch no height.

Latch 3, at the right end of the row, has no mirrored partner. A Metal3 line
tied to VSS at x = 36.21, from y = -16.43 to -7.91, stands in for the
partner's reset column, so that its reset is loaded as in the other
latches.

6. Straps and ports
===================

The bias lines and the enables cross every stage at the same place, and STB
and VM cross every latch. They are given in the following table.

+-------------+-------+-------------------------+--------------------------------------+
| Net         | Layer | y                       | Reaches                              |
+=============+=======+=========================+======================================+
| VBP         | M3    | 4.00                    | MPS gate bar of every stage          |
+-------------+-------+-------------------------+--------------------------------------+
| ENB         | M3    | 8.11                    | MPG gate bar of every stage          |
+-------------+-------+-------------------------+--------------------------------------+
| EN          | M3    | 17.08                   | MNG gate bar of every stage          |
+-------------+-------+-------------------------+--------------------------------------+
| VBN         | M3    | 21.90                   | MNS gate bar of every stage          |
+-------------+-------+-------------------------+--------------------------------------+
| STB         | M4    | -4.49                   | every latch, clock block             |
+-------------+-------+-------------------------+--------------------------------------+
| VM          | M4    | -3.81                   | every latch, reference capacitors,   |
|             |       |                         | reference diodes                     |
+-------------+-------+-------------------------+--------------------------------------+
| T0          | M4    | 5.00                    | stage 0's tap down-line to the       |
|             |       |                         | hysteresis stage                     |
+-------------+-------+-------------------------+--------------------------------------+
| VDD, VSS    | M1    | rails, 0.30 wide        | every row, joined by the Metal2      |
|             |       |                         | supply columns at both ends          |
+-------------+-------+-------------------------+--------------------------------------+

The ports are labelled in the top cell in the order of the schematic's
subcircuit, as given in the following table.

+------------+-------+------------------------------------------+
| Port       | Layer | Location                                 |
+============+=======+==========================================+
| EN, ENB    | M3    | right end of their straps, x = 41.00     |
+------------+-------+------------------------------------------+
| STB        | M4    | right end of the STB strap               |
+------------+-------+------------------------------------------+
| VBP, VBN   | M3    | right end of their straps, x = 41.00     |
+------------+-------+------------------------------------------+
| PH0 to PH6 | M3    | bottom edge of each latch, y = -17.20    |
+------------+-------+------------------------------------------+
| CK         | M1    | CK latch output, (-11.85, 9.85)          |
+------------+-------+------------------------------------------+
| VDD, VSS   | M2    | right supply columns, y = 5.0            |
+------------+-------+------------------------------------------+

The inner nets N0 to N6, T0 to T6, XP and XN of each stage, VM and CKRAW
carry labels as well, so the extracted netlists keep their names.

7. Build and checks
===================

The rules are in ``layout/layout.mk``. The targets are given in the
following table, with the times of one run from a clean build folder on the
development machine.

+---------------+--------------------------------------------------+--------+
| Target        | Action                                           | Time   |
+===============+==================================================+========+
| ``layout``    | draws the core, runs Magic's DRC, writes the GDS,| 8 s    |
|               | the LVS netlist and the capacitance netlist      |        |
+---------------+--------------------------------------------------+--------+
| ``layout-drc``| kit KLayout deck on one thread, no density run;  | 40 s   |
|               | prints Magic's DRC count                         |        |
+---------------+--------------------------------------------------+--------+
| ``layout-lvs``| netgen against ``spice/elltick_core.spice`` with | < 1 s  |
|               | the leaf netlists, which it has the main         |        |
|               | Makefile write where they are missing            |        |
+---------------+--------------------------------------------------+--------+
| ``layout-png``| writes ``doc/elltick_core_layout.png``           | 4 s    |
+---------------+--------------------------------------------------+--------+

Magic extracts a flattened copy of the core, because extracting the
hierarchy loses the substrate and rail connections where cells overlap. The
capacitance netlist (``build/layout/elltick_core.ext.spice``) is written with
``ext2spice cthresh 0``, and its transistors get ``pre_layout=0``. The kit's
model adds estimated overlap charge to a transistor left at its default of
``pre_layout=1``, which an extracted netlist gets from its wiring instead.

The netgen setup is the kit's, with shorted transistors ignored on both
sides, because each dummy stage holds 38 transistors with every terminal on
one rail. The netlists of the core's cells carry no wire estimates. Those
between the blocks are in ``spice/elltick_tdc.spice``, which LVS does not
read. netgen merges parallel fingers and adds their widths, so the two
0.3 um fingers of MN10 and MN11 match the schematic's single 0.6 um device.
netgen prints a width or length mismatch as property errors after a final
result that still reads as a match, so the target fails on those separately.

8. Results
==========

The checks below are from ``make -f layout/layout.mk layout layout-drc
layout-lvs layout-png`` on a clean build folder, and from ``signoff run``
(drc, lvs and pex alone) and ``signoff extract`` on
``signoff/elltick_core.toml``, with the schematic netlists that
``make netlists`` writes. The results are given in the following table.

+--------------------------+------------------------------------------------+
| Check                    | Result                                         |
+==========================+================================================+
| KLayout DRC, kit deck    | 0 violations                                   |
+--------------------------+------------------------------------------------+
| Magic DRC                | 4 markers, all MIM.e at the top plates' own    |
|                          | Metal6 wiring                                  |
+--------------------------+------------------------------------------------+
| netgen LVS               | circuits match uniquely, 294 devices and 149   |
|                          | nets after parallel devices are merged         |
+--------------------------+------------------------------------------------+
| signoff drc, lvs, pex    | pass; lvs reports 300 devices and 15 ports     |
|                          | matching, pex 295.3 fF of wiring               |
+--------------------------+------------------------------------------------+
| Planted fault            | ``tests/faults/enable_straps_crossed.patch``   |
|                          | is caught by ``layout-lvs`` and refused by the |
|                          | match that ``signoff extract`` runs            |
+--------------------------+------------------------------------------------+
| Area                     | 2,536.5 um² (signoff's figure)                 |
+--------------------------+------------------------------------------------+

Magic's MIM.e rule flags the Metal6 wiring that joins a top plate. The kit's
own generator gives the same four markers on a pair of 6 x 6 um capacitors
joined by its top-plate option, and the KLayout deck passes them.

The extracted wiring capacitance of each ring node is given in the following
table. It is the sum of all capacitors on the node in the netlist of
``signoff extract``, coupling capacitors included.

+------+-------------+--------------+----------------------+--------+--------+
| Node | Total (fF)  | To rails     | To other ring nodes  | To EN  | To ENB |
+======+=============+==============+======================+========+========+
| N0   | 3.374       | 0.761        | 1.301                | 0.117  | 0.016  |
+------+-------------+--------------+----------------------+--------+--------+
| N1   | 3.374       | 0.747        | 1.316                | 0.117  | 0.016  |
+------+-------------+--------------+----------------------+--------+--------+
| N2   | 3.374       | 0.758        | 1.304                | 0.117  | 0.016  |
+------+-------------+--------------+----------------------+--------+--------+
| N3   | 3.330       | 1.172        | 0.866                | 0.018  | 0.093  |
+------+-------------+--------------+----------------------+--------+--------+
| N4   | 3.387       | 0.740        | 1.316                | 0.017  | 0.094  |
+------+-------------+--------------+----------------------+--------+--------+
| N5   | 3.387       | 0.740        | 1.316                | 0.017  | 0.094  |
+------+-------------+--------------+----------------------+--------+--------+
| N6   | 3.356       | 1.289        | 0.750                | 0.018  | 0.090  |
+------+-------------+--------------+----------------------+--------+--------+

The totals lie within 1.7 %. Wires on track A couple mostly to the EN strap,
3.7 um away, and those on track B to the ENB strap, 4.7 um away, because
each track screens the other from the far strap. N3 and N6, the two wires
that turn at the row ends, have more of their capacitance to the rails and
less to the other ring nodes.
Every node also carries 0.29 to 0.30 fF to its own tap output. The tap
outputs T1 to T6 carry 2.17 to 2.20 fF and T0, which also feeds the
hysteresis stage, 4.04 fF.

The nodes inside the stacks carry the wiring capacitance given in the
following table, from the same netlist.

+------+-----------------+-------------------------------------------------+
| Node | Total (fF)      | Largest parts                                   |
+======+=================+=================================================+
| XP   | 2.889 to 2.924  | VDD 1.47 to 1.71, SP 0.43, VBP 0.42 to 0.43,    |
|      |                 | ENB 0.19, the facing stage's XP 0.29 (not in    |
|      |                 | stage 0)                                        |
+------+-----------------+-------------------------------------------------+
| SP   | 2.081 to 2.085  | ENB 0.18                                        |
+------+-----------------+-------------------------------------------------+
| XN   | 1.967 to 1.975  | VSS 1.08 to 1.15, VBN 0.44, SN 0.27, EN 0.10,   |
|      |                 | the facing stage's XN 0.07 (not in stage 0)     |
+------+-----------------+-------------------------------------------------+
| SN   | 1.274 to 1.276  | EN 0.09                                         |
+------+-----------------+-------------------------------------------------+

The X spine of the pull-down side crosses every starve gate, which gives XN
its 0.44 fF to VBN. Stage 0 faces a dummy, whose VSS takes the part that
goes to the facing stage's XN elsewhere.

XP and XN also carry the junctions of ten regions, 15.04 um² and 87.5 um of
perimeter on the pull-up side and 7.52 um² and 47.5 um on the pull-down
side. These equal the kit's pre-layout estimate for the two devices.

The wiring capacitance of set and reset in each latch is given in the
following table, from the same netlist.

+-------------------------+----------+------------+------------+
| Latch                   | Set (fF) | Reset (fF) | Difference |
+=========================+==========+============+============+
| XL0                     | 3.649    | 3.528      | 3.4 %      |
+-------------------------+----------+------------+------------+
| XL1, XL2, XL4, XL5, XL6 | 3.584    | 3.526      | 1.6 %      |
+-------------------------+----------+------------+------------+
| XL3                     | 3.590    | 3.466      | 3.5 %      |
+-------------------------+----------+------------+------------+

Set carries 0.80 fF to PH and 0.41 fF to drain_ref, reset 0.67 fF to the
complementary output and 0.40 fF to drain_amp, and the two carry 0.57 fF
between them. The reset columns of a mirrored pair lie 1.02 um apart and
carry 0.56 fF from one latch's reset to the other's. In latch 3 the stand-in
line puts 0.18 fF to VSS in place of that. Set in XL0, which has no latch on
its left, carries 0.19 fF more to VSS than in the others.

The ring was simulated free-running in a scratch ngspice deck built like
``benches/ring.sp`` (typical corner, 1.2 V, 27 °C, the bias cell as built
from ``cells/elltick_bias.sch`` at the time of the run, EN held high, gear,
reltol 1e-4, 2 ps step cap). The stage delay is given in the following
table.

+---------------------------------------------------+-------------+---------------+
| Netlist                                           | Period (ps) | Stage delay   |
|                                                   |             | (ps)          |
+===================================================+=============+===============+
| Schematic, 1.5 fF estimate on each node           | 627.7       | 44.84         |
+---------------------------------------------------+-------------+---------------+
| Schematic, no estimate                            | 564.5       | 40.32         |
+---------------------------------------------------+-------------+---------------+
| Extracted (``signoff extract``), devices and      | 583.3       | 41.66         |
| wiring                                            |             |               |
+---------------------------------------------------+-------------+---------------+
| Extracted, devices only                           | 442.6       | 31.61         |
+---------------------------------------------------+-------------+---------------+
| Schematic, no estimate, split into single fingers | 442.7       | 31.62         |
| with ``pre_layout=0``                             |             |               |
+---------------------------------------------------+-------------+---------------+

The extracted ring is 3.2 ps a stage faster than the schematic with its
estimate. The extracted netlist holds every finger as a device of its own
with ``pre_layout=0``, and the kit's model scales the outer fringe charge of
an instance by its finger count, so the schematic and the extracted devices
differ in their model and not in their junctions. Split into single fingers
with ``pre_layout=0``, the schematic reproduces the extracted devices within
0.02 ps, which checks the drawn devices, the 0.26 um starve gates and the
0.15 um gate devices included. The drawn wiring adds 10.1 ps a stage to the
devices alone. The capacitance netlist of the make target gave 41.68 ps in
the same deck.

The delays of the single stages were taken from the crossings of every node
over six periods. In the extracted ring they run from 41.06 to 42.86 ps
(mean 41.66 ps), and in the schematic without estimate from 40.10 to
40.37 ps. Stages 3 and 0 are the slowest in the extracted ring (42.86 and
42.18 ps). Their output wires, n3 and n0, lie along their own input wires on
the other track, with 0.70 and 0.59 fF between them, against 0.16 fF for the
other stages. The slow corners and mismatch were not run on the extracted
netlist.
