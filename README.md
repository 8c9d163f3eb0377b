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

RESULTS_TABLE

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
