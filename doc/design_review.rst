=========================
Elltick design review
=========================

1. Findings
===========

The plan was reviewed by reading it against the specification and the
limits, and working concrete cases through it. The findings and their state
in this design are given in the following table. "Open" means the fix is in
the design but the covering run misses its limit, and the row is listed in
signoff/pending. The figures in the failing cases are estimates worked from
the plan, not simulations. Each state is that of the CI run on commit
c88cfe8: its sign-off run on the schematic, and ``make test`` for the logic
bench cases.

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
     - Nodes carry only the next stage and a minimum tap. The series device
       both gates and starves (the plan's fallback form), its gate switched
       between bias and rail. Three sizings are recorded in ring_stage.rst.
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
     - IREF through a 1:4 long-channel pre-mirror (4 um2 diode) into 40 uA
       replica and diode legs.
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
