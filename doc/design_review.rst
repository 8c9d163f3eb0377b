=========================
Elltick design review
=========================

1. Review of the plan
=====================

The plan was reviewed by reading it against the specification and the
limits, and working concrete cases through it. The findings and their state
in this design are given in the following table. "Open" means that the
covering run misses its limit, and the row is listed in signoff/pending.
The figures in the failing cases are estimates worked from the plan, not
simulations. In all three tables, each state is that of the CI run named in
the README's results (its sign-off run on the extracted core, and
``make test`` for the logic bench cases).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - ss_hot, free-running ring: a three-high stack and a wire-loaded node
       put the stage at 50 to 75 ps with no starving at all.
     - high
     - Nodes carry only the next stage and a minimum tap. The stage is a
       three-high stack with separate gate devices (C1 and ring_stage.rst
       give the sizings tried).
     - ``ring`` bench, stage_delay, every corner; gain-spread goals on
       ``staircase``
     - open
   * - R2
     - ss_cold: n0 crosses the CK threshold just before EN falls, CK rises
       after a strobed CKL samples it low, and the count correction adds an
       edge already counted (a 14 LSB jump).
     - high
     - No CKL. CK is sampled by the logic at SMP together with CNT.
     - logic bench (disagreeing CK and phase); ``staircase`` monotonic rows
     - fixed
   * - R3
     - typical, 30 samples: a 0.04 um2 IREF diode gives 4.8 % period sigma.
     - high
     - IREF through a long-channel pre-mirror (128 um2 diode, L = 8 um)
       and a 1:4 PMOS mirror into 50 uA replica legs.
     - period_mismatch (30 samples of bias and core)
     - fixed
   * - R4
     - ss_hot, tau = 4 ns: sampling on REF's falling edge leaves no setup
       margin for a six-bit ripple.
     - medium
     - SMP is REF's falling edge delayed by about 2 ns in elltick_window.
     - settle_margin row on ``staircase``, every corner
     - fixed
   * - R5
     - a lost DIV edge: the stored sample is taken mid-window and the next
       code is any value, flagged valid.
     - medium
     - VALID needs two usable samples in a row; the first after reset or
       ALIGN only reloads.
     - logic bench cases (lost, extra and stopped DIV)
     - fixed
   * - R6
     - tau past the settling limit, or DIV leading REF: windows read as
       valid.
     - medium
     - DD2D and WLATE; either drops VALID and pulses ALIGN.
     - logic bench cases
     - fixed
   * - R7
     - typical: a latch input on a held ring node kicks it by about 0.3 LSB
       at every strobe, unshaped.
     - medium
     - Latches on the tap outputs; their reference from a replica tap.
     - strobe_step row on ``hold``
     - fixed
   * - A1
     - ff_hot, tau = 4 ns: n0 held just below the CK threshold creeps across
       it during the hold, and SMP samples CNT in mid-ripple (a 448 LSB
       error, about one cycle in 2,000).
     - high
     - A latch between the hysteresis stage and the counter, transparent
       from STB's fall until a late copy of STB has risen (about 0.4 ns
       after the window closes at typical). A late edge waits for the next
       window.
     - ck_static row on ``hold``
     - fixed
   * - A2
     - ff_hot: freezes over one stage delay see only one edge polarity, so
       the drift of the other half of the freeze positions is never seen.
     - medium
     - Ten freeze points over two stage delays; the largest drift is
       printed.
     - ``hold`` bench, hold_drift
     - fixed

2. Review of the first cut
==========================

The first cut (shared series device, fixed current) was reviewed from its
netlists and scratch runs of the ring, hold and jitter benches, and the
change that followed was reviewed by reading it against the budgets. The
findings and their state are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - B1
     - typical, 3 ns windows: the switched starve gates pumped 13.6 uA into
       VBP, and the stage delay went from 36.3 ps in the first window to
       41.6 ps after 14.
     - high
     - Three-high stage with separate gate devices, so no window switches
       a bias line (ring_stage.rst, section 2). Decoupling cut to 100 um2 a
       line, so each line settles between windows.
     - window_memory row on ``train``, every corner: 0.12 to 0.44 % (limit 0.5 %)
     - fixed
   * - B2
     - ff_hot: a 1 ns reference hold hid most of the drift, and the freeze
       kicked rail nodes past the rails.
     - high
     - The hold bench measures from a 0.4 ns hold, checks in the bench that
       the gates have settled by then, takes ten freeze points over two
       stage delays and prints each held node's extremes, at all five
       corners.
     - hold_drift row on ``hold``, ff_hot: 0.133 LSB on the extracted ring
     - fixed
   * - B3
     - ss and ff_cold at a fixed starve current: 1.34 to 1.41 and 0.78 to
       0.82 times typical.
     - high
     - Three mechanisms tried (ring_stage.rst, section 4). The one that met
       the spread at the five corners followed the supply (S1), so the
       fixed current stays.
     - gain-spread goals on ``staircase``: 0.07 and 1.42 (0.63 and 1.42
       on the ring bench)
     - open
   * - B4
     - typical: the jitter estimate read the noise at 10 kHz (flicker) as
       white, about 40 times too high.
     - medium
     - The white part is read from the flat region of the .noise spectrum,
       and flicker is estimated apart as a slow gain error. The test
       includes a resistor's 4kT/R current, which the old script failed.
     - jitter row (stretch) on ``jitter``; tests/test_jitter.tcl
     - fixed
   * - B5
     - a window that DIV opens 0.2 ns ahead of REF: not shown before.
     - medium
     - Shown: WLATE read low at ss_hot (design_notes.rst, note 21). A
       second flop samples a pulse that follows DIV (elltick_win_lead).
     - wlate_div_first and wlate_ref_first rows on ``window``, every corner
     - fixed
   * - C1
     - ss: no stage of this family reaches 45 ps (floor 48.5 to 49.3 ps
       before wire).
     - high
     - No further sizing. The row stands in signoff/pending with its best
       figure and three attempts (ring_stage.rst, section 3).
     - stage_delay row on ``ring``: 66.1 ps at ss_cold
     - open
   * - C2
     - ss is floor-bound, so tracking the current up at ss buys nothing.
     - high
     - Tried with a knee bias that starved typical to 0.83 of the ss delay
       and took current away at ff: 0.829 and 1.188 on the ring bench. It
       was rejected for its supply and IREF sensitivity (S1, S3).
     - gain-spread goals on ``staircase``
     - open
   * - C3
     - a replica on-resistance over a kit resistor follows temperature and
       the resistor's corner.
     - high
     - No resistor enters the bias. The current is a copy of IREF.
     - ring bench at the corner crossings with passives against
       transistors (doc/crossings.rst)
     - fixed
   * - C4
     - ff_hot: a separate gate device kicks the held node through its
       overlap (about 75 mV, about 0.2 LSB of drift before extraction).
     - high
     - The kick is printed: the hold bench gives each freeze point's
       largest excursion beyond the rails. Half-size dummies on the
       inverter sources cut it to 22 to 101 mV but raised the drift to
       0.49 to 0.72 LSB, and were not kept.
     - ``hold`` bench, excursion_mv, all five corners: 207 mV beyond the rails at ff_hot
     - open

3. Review of the stage and bias
===============================

The three-high stage with the knee bias was reviewed by a reviewer with no
part in their design, given only the specification, the two schematics and
doc/porting.rst. It worked concrete cases in its own ngspice runs (kit
models, one thread, a ring of seven stages with one bias, 3 fF tap loads).
Its findings and their state are given in the following table. The fixed
bias that replaced the knee bias after this review, and the STB change of
design_notes.rst, note 28, were not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - S1
     - typical: 12 mV of supply moved the stage from 42.6 to 48.7 ps,
       because the knee's sensor had its gates at VDD. ss at 1.32 V and
       -20 °C ran 25.5 % below typical gain.
     - high
     - The knee bias was removed, and the bias is a fixed current from
       IREF (design_notes.rst, note 24).
     - ``ring`` bench, every corner
     - fixed
   * - S2
     - ss at 1.08 V: no bias reaches 45 ps (floor 50.0 ps, 47.4 ps with
       the starve devices shorted).
     - high
     - As C1.
     - stage_delay row on ``ring``
     - open
   * - S3
     - typical: the knee rested on the drain voltage of one 32 um long
       mirror. IREF 5 % low cost 18 % of gain.
     - high
     - Knee removed (S1). The pre-mirror is at L = 8 um, inside the
       model's validated length (note 25).
     - period_mismatch row on ``ring``, 30 samples: 1.15 %
     - fixed
   * - S4
     - ff at 1.32 V and -20 °C: EN and ENB edges drove held nodes to 1.48
       to 1.54 V and their sources below VSS, so MNI carried 1.65 to
       1.84 V for the whole hold, beyond the 1.5 V in the model's header.
     - medium
     - Not fixed. Half-size dummies cut the excursions but raised the
       drift (C4). The excursions are printed at every corner.
     - ``hold`` bench, excursion_mv
     - open
   * - S5
     - ff_hot: the time lost at stop and restart depends on where the ring
       stopped, 0.46 LSB peak to peak over 22 stop instants.
     - medium
     - Not fixed. It appears as the scatter of each window's advance on
       the train bench (advance_spread_pct), and is left for the model.
     - ``train`` bench, advance_spread_pct: 0.35 to 3.83 % (train bench, scratch runs of the final design)
     - open
   * - S6
     - the VBP leg is a poor copy of the VBN leg at the supply ends:
       -13 % at ss and 1.08 V, +54 % at ff, 1.32 V and 105 °C (knee bias).
     - medium
     - Not fixed. With the fixed bias the copy is 4 % low at ss_cold, 11 %
       high at typical and 26 % high at ff_hot (DC operating points,
       scratch runs).
     - ``ring`` bench, every corner
     - open
   * - S7
     - the schematic's notes disagreed with the sizes (replicas at 1/12
       against 1/6, a 1:2 mirror that is 1:4).
     - low
     - The notes were rewritten with the bias.
     - cells/elltick_bias.sch
     - fixed
