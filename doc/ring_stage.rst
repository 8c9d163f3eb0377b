=====================================
Elltick ring stage: forms and sizing
=====================================

1. Result
=========

The stage is a three-high stack on each side: starve device at the rail on
its bias line, gate device driven by EN or ENB, and the inverter's input
device next to the output (doc/porting.rst gives the sizes and reasons). It
holds the ring's phase as an analog level, keeps the bias lines quiet and
stops within one EN edge. It does not meet the stage delay row at the slow
corners, and its speed floor there sets the gain spread.

Unless a run is named otherwise, the figures in this note come from scratch
ngspice runs of the schematic made while the stage was chosen (typical and
the five locked corners, gear, reltol 1e-4). The sign-off figures are in the
README.

2. Forms compared
=================

Three forms were simulated with the same input pair (NMOS 2 um, PMOS 4 um,
two fingers) and the same tap and latch load. Their ss floor (every series
device fully on), their window memory and their held phase are given in the
following table. "Memory" is the largest change of the ring's speed from
window to window over a train of 2 ns windows at 100 MHz with two skipped
openings, from the train bench's analysis.

.. list-table::
   :header-rows: 1
   :widths: 26 16 30 28

   * - Form
     - ss floor (ps)
     - Window memory and stop
     - Held phase
   * - Shared series device, gate switched between rail and bias line
       through transmission gates (previous design)
     - 49.2 to 49.4 (ring bench with bias)
     - The gates pump the bias lines: 36.3 ps in the first window against
       41.6 ps after 14. With ideal bias lines the ring stops over about
       0.18 ns as its gates ramp.
     - Not kept. With ideal bias lines, windows of 4.00 and 4.02 ns both
       advance the ring by 70.00 LSB; the slow stop pulls the held phase to
       a few preferred values.
   * - Three-high, gate device at the rail
     - 48.0 (series devices 10x)
     - The node between gate and starve device runs the ring on for 0.5 to
       0.8 ns after EN falls (12 to 17 more edges).
     - Lost. Held levels drift across mid-supply within 6 ns (n1 from 0.19
       to 0.96 V).
   * - Three-high, gate device next to the inverter (chosen)
     - 50.1 (ss_hot) and 50.5 (ss_cold), final sizes
     - 0.34 % at typical, 0.12 to 0.44 % over the five corners (train
       bench, extracted core, ``signoff sim``)
     - Kept: a window 20 ps longer advances the ring by 0.45 LSB more.

The kick of the freeze and the hold drift of the chosen form are given in
section 5.

3. Why the floor binds
======================

With every series device fully on, the chosen stage runs at 31.8 ps at
typical and 50.5 ps at ss_cold: the slow corner is 1.59 times slower before
any starving. A stage delay of 45 ps at ss would need a floor well below it,
and every series device, diffusion and wire is paid for at 1.08 V. A bare
two-finger inverter with the same tap runs at about 37 ps at ss. The three
attempts at the row are given in the following table.

+---+-------------------------------------------+-----------+-----------+-----------+
| # | Stage                                     | typ (ps)  | ss_hot    | ss_cold   |
+===+===========================================+===========+===========+===========+
| 1 | Three-high, gate and starve devices 5x,   | floor     | 48.6      | 49.3      |
|   | 6 fingers                                 | not run   | (floor)   | (floor)   |
+---+-------------------------------------------+-----------+-----------+-----------+
| 2 | Shared gate and starve device 6x, replica | 35.0      | 49.4      | 49.4      |
|   | bias, 1.5 fF wire on each node            |           |           |           |
+---+-------------------------------------------+-----------+-----------+-----------+
| 3 | As 2 with NMOS 2.5 um, PMOS 5 um, series  | 31.8      | 44.5      | not run   |
|   | devices 8x, 50 uA legs, no wire load      |           |           |           |
+---+-------------------------------------------+-----------+-----------+-----------+

Attempt 3 met the row only before wire load, with series gates that pumped
the bias lines harder still. The chosen form is about 1 ps slower at the
floor than attempt 2. With the fixed bias of section 4 it runs at 41.7 ps
at typical and at 61.7 and 66.1 ps at ss_hot and ss_cold (extracted), so it
misses the row further at ss. Half as much current again brings ss to 57.2
and 60.1 ps, still far from 45 ps.

4. Gain spread
==============

The bias is a fixed current from IREF: a 1:5 copy into each replica leg at
the default trim, about 50 uA, which the starve devices carry six times over.
At that current the chosen stage is 1.58 times slower at ss_cold and 0.70
times as fast at ff_cold as at typical. The stage delays are given in the
following table (ring bench, extracted core). The first row comes from the
sign-off run named in the README. The second comes from scratch runs of the
same decks lengthened to 12 ns, with the pre-mirror still at L = 16 um (the
leg 3 % lower than now).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13

   * - Leg current
     - typ (ps)
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 50 uA (IREF 10 uA)
     - 41.7
     - 66.1
     - 61.7
     - 29.3
     - 29.4
   * - 75 uA (IREF 15 uA)
     - 38.6
     - 60.1
     - 57.2
     - 27.1
     - 27.7

The ratios of typical to corner delay stand in for the gain spread: 0.63 and
1.42 at 50 uA, 0.64 and 1.42 at 75 uA. At 100 uA the ring did not complete
its periods within 12 ns at ss_cold and ss_hot, and the cause was not
looked into.

Three mechanisms were tried, and none meets both goals with a design that
holds over the specification's ranges. They are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 38

   * - Attempt
     - Lowest
     - Highest
     - Outcome
   * - 1. Fixed current from IREF (kept)
     - 0.63 (ss_cold)
     - 1.42 (ff_cold)
     - The floor of the stage at ss is 1.6 times the typical one, and a
       fixed current cannot make up for it.
   * - 2. Knee bias: a stack of minimum-length NMOS with gates at VDD
       copies the devices' drive, and the amount by which it falls below a
       copy of IREF is mirrored 60 times into the leg
     - 0.829 (ss_cold)
     - 1.188 (ff_hot)
     - Met at the five corners, then rejected. Its sensor follows VDD, so
       12 mV of supply moved the typical stage from 42.6 to 48.7 ps, and
       inside the specification's ranges the gain left ±20 % (ss at 1.32 V
       and -20 °C, -25.5 %; ff at 1.08 V and 105 °C, +23.1 %). IREF 5 % low
       cost 18 % of gain, because the knee rested on the drain voltage of
       one mirror.
   * - 3. Starving level: the fixed current at 27, 40, 50 and 75 uA
     - 0.67 at 27 and 40 uA (ideal legs); 0.63 at 50 and 75 uA (bias)
     - 1.37 to 1.42
     - The ratio does not depend on the level. More current only moves
       every corner towards its floor together.

A replica of on-resistance over a kit resistor was not tried. The
on-resistance rises about 1.5 times from -20 to 105 °C while the ring at a
fixed current moves under 5 %, and each kit resistor spreads by 10 to 25 %
over its own corners, so such a bias would swap a process spread for a
temperature and resistor spread of the same size. Tracking that holds would
need a loop that compares the ring's delay with the reference period, which
is a block of its own with its own stability bench. The two goals therefore
stand unmet in signoff/pending with these figures.

5. Freeze and hold
==================

The gate devices' edges couple into the held nodes through the input
devices, and the held nodes are pushed past the rails. At ff_hot (hold bench,
first four freeze points, schematic, gate devices at L = 0.13 um) the highest
held node rose 170 to 211 mV above VDD and the lowest fell 75 to 145 mV below
VSS, and the phase moved by 0.29 to 0.42 LSB over 10 ns.

Two remedies were tried at two freeze points. Half-size dummy devices on the
inverter sources, driven by the complementary enable, cut the excursions to
22 to 101 mV but moved the phase by 0.49 to 0.72 LSB, because they add
leakage and charge to those nodes. A longer gate on the PMOS gate device
(0.15 um) moved the phase by 0.16 and 0.13 LSB and ran ff 1.2 % faster. A
longer NMOS gate device did little (0.35 LSB), so the PMOS device's leakage
sets the drift. The PMOS gate device is at 0.15 um. The excursions remain,
and the hold bench prints them at every corner.

On the extracted core with the fixed bias, the phase moved by at most
0.133 LSB over 10 ns at ff_hot, ten freeze points over two stage delays,
against at most 0.25 LSB, and the largest excursion was 207 mV above VDD
(hold bench, sign-off run named in the README).
