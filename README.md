# Elltick

Elltick is a gated ring oscillator time-to-digital converter, a hard macro on
IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 105 °C) for an
all-digital PLL. Once per 100 MHz reference cycle, a window as wide as the
delay τ from the REF rising edge to the DIV rising edge runs a seven-stage
current-starved ring. Between windows every ring node is frozen by the series
devices of its stage, so the ring resumes from the phase at which it stopped.
The accumulated code (ring cycles × 14 + phase) advances by τ / t_stage in
each cycle, and its first difference, CODE[9:0], carries first-order shaped
quantization error.

## Block diagram

```
 REF ─► clock ─► ÷2 ─┐                          VBP VBN
                     ├─ XOR ─► EN, ENB ─────┐    ▲   ▲
 DIV ─► clock ─► ÷2 ─┘  ├─► STB             │  ┌─┴───┴─┐ ◄─ IREF, TRIM[3:0]
       elltick_window   ├─► SMP, RD2, DD2D, WLATE  │ bias  │
          ▲ ALIGN                           ▼  └───────┘
          │    ┌──────────────────── elltick_core ─────────────────────┐
          │    │ 7-stage gated ring n0 … n6, one minimum tap per node   │
          │    │ 7 sampling latches on the taps, strobed by STB ───────┼─► PH[6:0]
          │    │ n0's tap ─► hysteresis ─► CK latch (closes after STB) ┼─► CK ─► elltick_counter ─► CNT[5:0]
          │    └───────────────────────────────────────────────────────┘
          └── elltick_logic (SystemVerilog): samples PH, CK, CNT, RD2, DD2D, WLATE on SMP ─► CODE[9:0], VALID
```

| Cell | View | Contents |
|---|---|---|
| elltick_stage | cells/elltick_stage.sch | Ring stage: inverter, one series device a side that both starves and gates, minimum tap |
| elltick_bias | cells/elltick_bias.sch | 1:4 pre-mirror of IREF, replica and diode legs for VBP and VBN, TRIM[3:0] legs, 9 pF a line |
| elltick_window | spice/elltick_window.spice | Matched REF and DIV paths of eight leaf cells (cells/elltick_win_*.sch) |
| elltick_core | spice/elltick_core.spice | Ring, latches (elltick_latch, elltick_vmref), hysteresis (elltick_schmitt), CK latch (elltick_cklatch) |
| elltick_counter | spice/elltick_counter.spice | Six-bit ripple counter of TSPC toggle cells (elltick_tspc) |
| elltick_tdc | spice/elltick_tdc.spice | The blocks above with their estimated wire loads |
| elltick_logic | rtl/elltick_logic.sv | Phase decode, count correction from CK, accumulation modulo 896, first difference, ALIGN, VALID |

## Results

The figures below come from the `signoff run` of the CI run of commit c88cfe8 (2026-12-21) on a clean clone. Every
figure is from the schematic: no layout is drawn yet, so nothing is extracted,
and the model, the logic's flow and the spectrum are not built. The verdict
of that run is SIGNOFF OPEN, with every failing item in signoff/pending.

| Row | Limit | typ | ss_cold | ss_hot | ff_cold | ff_hot | State |
|---|---|---|---|---|---|---|---|
| Stage delay (ps) | at most 45 | 34.8 | 49.3 | 49.2 | 27.1 | 28.4 | missed at ss, pending |
| Period sigma/mean, 30 samples | at most 0.02 | 0.0135 | | | | | met |
| Hold drift over 10 ns (LSB) | at most 0.25 | | | | | 0.19 | met |
| Least rise between steps (LSB) | at least 0.25 | 5.0 | 3.0 | 3.75 | 7.25 | 7.0 | met |
| Staircase gain (LSB/ns) | positive | 23.8 | 16.7 | 17.3 | 30.9 | 29.5 | met |
| LSB, 1000 / gain (ps) | positive | 42.0 | 59.7 | 57.8 | 32.3 | 33.9 | met |
| Gain spread, lowest / typical | at least 0.8 (goal) | 0.70 | | | | | missed, pending |
| Gain spread, highest / typical | at most 1.2 (goal) | 1.30 | | | | | missed, pending |
| Power of the analog blocks (uW) | at most 500 | 298.5 | | | | | met |
| Jitter per window (LSB rms, .noise estimate, stretch) | at most 0.3 | 0.63 | 0.13 | 0.38 | 0.96 | 1.34 | missed, pending |
| Settle margin at SMP (ns, own row) | at least 0 | 1.38 | 1.34 | 1.04 | 1.46 | 1.31 | met |
| Phase step across a strobe (LSB, own row) | at most 0.05 | 0.018 | | | | 0.008 | met |
| CK moves while its latch is closed (own row) | 0 | 0 | | | | 0 | met |
| Counter count errors, 70-edge burst (own row) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Counter bits lost over 2 us holds (own row) | 0 | | | | | 0 | met |
| Reset test, unknown outputs (Icarus) | 0 | 0 | | | | | met |
| Model gain and offset, shaping slope, logic bench, flow slacks and route | | | | | | | not built, pending |

The typical staircase, 4 codes per step of 0.25 ns, reads as follows
(mean code per step): 1.5, 6.5, 12.25, 17.75, 24, 30, 36, 42, 47.5, 54, 59.5, 66, 71.5, 78, 84 and 89.75 for τ of 0.25 to 4 ns.

The hold drift at typical, which no row holds, is 0.33 LSB (the hold bench's
typical run in the same sign-off run). It is higher than at ff_hot. In a scratch run of the
schematic at typical the restart time grew with the log of the hold time (1398, 1401, 1403,
1405 and 1408 ps after holds of 1, 2, 3, 5 and 10 ns), as the stage's inner
nodes settle, rather than linearly, as leakage would move it.

The staircase took 28 min 37 s at typical on one thread (`signoff sim`,
schematic), over the
aim of 12 (doc/design_notes.rst, note 11), and the whole CI run took 49 min 41 s on 8 cores.

## Running it

The project needs ngspice, xschem, Icarus Verilog, Tcl with tcllib, the
IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk) and `signoff`, the
sign-off command, which judges every figure against the specification's
limits. Only a last line of SIGNOFF PASS from `signoff run` is signed off;
SIGNOFF OPEN means that every failing item stands in signoff/pending.

The main job converts the staircase at typical and prints the codes of each
step and the figures:

    .ci/setup && make staircase

The tests (the logic's bench and reset test in Icarus, and the tests of the
Tcl measurements):

    .ci/setup && make test

.ci/setup installs make and Tcl with tcllib where they are missing and checks
the other tools. .ci/run builds everything, runs `make test` and `signoff run`
on every configuration in signoff/, and prints signoff/pending.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | Review findings, their fixes and the runs that cover them |
| doc/ring_stage.rst | Stage forms and sizings tried against the speed floor |
| doc/porting.rst | Stage count, gating placement and sizing, with reasons |
| doc/design_notes.rst | Design failures met on the way, cause and fix |
