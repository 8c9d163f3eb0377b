# Elltick

Elltick is a gated ring oscillator time-to-digital converter, a hard macro on
IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 105 °C) for an
all-digital PLL. Once per 100 MHz reference cycle, a window as wide as the
delay τ from the REF rising edge to the DIV rising edge runs a seven-stage
current-starved ring. Between windows every ring node is frozen by the gate
devices of its stage, so across the gap between two windows of normal
operation the ring resumes from the phase at which it stopped. The
accumulated code (ring cycles × 14 + phase) advances by τ / t_stage in each
cycle, and its first difference, CODE[9:0], carries first-order shaped
quantization error.

After power-up the bias current builds up only as IREF charges the long
(L = 8 um) gates of the pre-mirror, and codes read before it has settled are
wrong although VALID is set. The logic must therefore be held in reset
(rst_n low, which holds ALIGN high) until the bias has settled. Over a long
reset or a stopped REF the held ring nodes leak towards levels between the
rails, so the first VALID code afterwards can be off by more than one LSB.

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
| elltick_stage | cells/elltick_stage.sch | Ring stage: three-high stack a side (starve device on its bias line, gate device on EN or ENB, input device), minimum tap |
| elltick_bias | cells/elltick_bias.sch | Fixed current from IREF: long-channel pre-mirror with TRIM[3:0] legs, 1:4 mirror, replica diodes for VBN and VBP at 1/6 of a stage |
| elltick_window | spice/elltick_window.spice | Matched REF and DIV paths of nine leaf cells (cells/elltick_win_*.sch), WLATE from two flops (elltick_win_lead) |
| elltick_core | spice/elltick_core.spice, layout/elltick_core.tcl | Ring, latches (elltick_latch, elltick_vmref), hysteresis (elltick_schmitt), CK latch (elltick_cklatch); drawn in Magic, 57.00 x 44.50 um |
| elltick_counter | spice/elltick_counter.spice | Six-bit ripple counter of TSPC toggle cells (elltick_tspc) |
| elltick_tdc | spice/elltick_tdc.spice | The blocks above with estimated wire loads between them |
| elltick_logic | rtl/elltick_logic.sv | Phase decode, count correction from CK, accumulation modulo 896, first difference, ALIGN, VALID |

IREF is 10 uA into the pin (a source with 1 MΩ and 1 pF across it in the
benches) and TRIM[3:0] is 1000 at default, and every figure in this README
is taken at these values.

## Results

The figures below come from the `signoff run` of the CI run of commit
e801503 (2026-12-21, `.ci/run` on a clean clone with an empty HOME). Every
bench simulates the core from its extracted layout (wiring capacitance
only) and the window generator, bias and counter from their schematics. The
model, the logic's flow and the spectrum are not built. The verdict of
signoff/elltick.toml in that run was SIGNOFF FAIL: the ss_cold staircase run was
voided by a time reversal of the Icarus co-simulation at 17.8 ns
(design_notes.rst, note 14), so gain_low, lsb_fine and settle_margin had no
figure at ss_cold, and they were not yet in signoff/pending. The verdict of
signoff/elltick_core.toml was SIGNOFF PASS. The CI run of commit 0d28bbc
(2026-12-21, clean clone, empty HOME), with those rows listed, printed the
same figures in its values.csv (at the rounding of the table below) and the
same time reversal at ss_cold. It ended with SIGNOFF OPEN for
signoff/elltick.toml and SIGNOFF PASS for signoff/elltick_core.toml, in
34 min 31 s.

| Row | Limit | typ | ss_cold | ss_hot | ff_cold | ff_hot | State |
|---|---|---|---|---|---|---|---|
| Stage delay (ps, extracted ring) | at most 45 | 41.7 | 66.1 | 61.7 | 29.3 | 29.4 | missed, pending |
| Least rise between steps (LSB) | at least 0.25 | 5.50 | voided | -223.00 | 7.75 | 7.50 | missed, pending |
| Staircase gain (LSB/ns) | positive | 23.8 | voided | 1.6 | 33.8 | 33.4 | no figure at ss_cold, pending |
| LSB, 1000 / gain (ps) | positive | 42.0 | voided | 625.0 | 29.6 | 29.9 | no figure at ss_cold, pending |
| Power of the analog blocks (uW) | at most 500 | 462.4 |  |  |  |  | met |
| Hold drift over 10 ns (LSB, extracted ring) | at most 0.25 |  |  |  |  | 0.133 | met |
| Settle margin at SMP (ns, own row) | at least 0 | 1.40 | voided | 1.03 | 1.47 | 1.32 | no figure at ss_cold, pending |
| Window memory (%, own row) | at most 0.5 | 0.34 | 0.12 | 0.34 | 0.44 | 0.32 | met |
| Phase step across a strobe (LSB, own row) | at most 0.05 | 0.022 | 0.012 | 0.027 | 0.016 | 0.021 | met |
| CK moves while its latch is closed (own row) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| WLATE, DIV first, lowest (VDD, own row) | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | met |
| WLATE, REF first, highest (VDD, own row) | -0.1 to 0.1 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | met |
| Counter count errors, 70-edge burst (own row) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Counter bits lost over 2 us holds (own row) | 0 |  |  |  |  | 0 | met |
| Jitter per window (LSB rms, .noise estimate, stretch) | at most 0.3 | 0.020 | 0.009 | 0.017 | 0.024 | 0.030 | met (stretch) |
| Period sigma/mean, 30 samples | at most 0.02 | 0.0115 | | | | | met |
| Gain spread, lowest / typical | at least 0.8 (goal) | 0.07 | | | | | missed, pending |
| Gain spread, highest / typical | at most 1.2 (goal) | 1.42 | | | | | missed, pending |
| EN width offset, REF against DIV path (ps, 30 samples, own row) | -10 to 10 | -10.2 to 5.3 | | | | | missed, pending |
| EN width slope (ps/ns, 30 samples, own row) | -3 to 3 | 0.38 to 0.67 | | | | | met |
| Sampling latch level spread (mV, 30 samples, own row) | at most 200 | 10.4 to 81.6 | | | | | met |
| Reset test, unknown outputs (Icarus) | 0 | 0 | | | | | met |
| Model gain and offset, shaping slope, logic bench, flow slacks and route | | | | | | | not built, pending |


The core alone (signoff/elltick_core.toml, extracted): the largest stage
delay less the smallest is 4.35 % of the mean at typical
(4.53 % at ss_cold, 4.07 % at ff_hot; at most 10 %), and the
drawn cell is 57.00 x 44.50 um, 2,536.5 um² (at most 3,000). KLayout's DRC
with the kit's deck finds no violation, and LVS matches 300 devices and 15
ports.

The ss_hot staircase loses ring cycles (a code below zero wraps to 893), so
its gain and LSB above are not a converter's figures. The typical staircase, 4 codes per step of 0.25 ns, reads as follows
(mean code per step, τ of 0.25 to 4 ns): 5.5, 12, 17.5, 23.5, 29.5, 35.5, 41.5, 47.5, 53, 59.25, 65.25, 71, 77, 83, 89, 95.
At typical the 0.25 ns step reads [6, 5, 6, 5], so the shortest window that reads is at most 0.25 ns there. At ss_cold and ss_hot the 0.25 ns step reads [0, 0, 0, 0] and [0, 0, 0, 0]: the window reaches EN 168 and 194 ps short (window bench) and the step reads nothing (design_notes.rst, note 31). At ff_cold and ff_hot it reads [8, 8, 8, 7] and [8, 8, 8, 9].

## Run time

The CI run above took 82 min 58 s on 8 cores, against an aim of 30 min. The
minutes of each bench's runs, from the start and end of each run's files in
that run (up to eight runs at once, so each run is slower than alone), are
given in the following table.

| Bench | typ | ss_cold | ss_hot | ff_cold | ff_hot | Mismatch samples | Sum |
|---|---|---|---|---|---|---|---|
| staircase | 51.1 | 43.7 | 40.2 | 60.8 | 62.7 |  | 259 |
| ring | 2.6 | 2.6 | 2.6 | 2.6 | 2.6 | 73.1 | 86 |
| hold | 17.6 | 14.4 | 13.7 | 21.0 | 18.4 |  | 85 |
| window_match |  |  |  |  |  | 33.5 | 34 |
| train | 5.0 | 4.4 | 4.0 | 5.7 | 5.5 |  | 25 |
| latch_offset |  |  |  |  |  | 23.0 | 23 |
| jitter | 3.9 | 3.9 | 3.9 | 4.0 | 4.0 |  | 20 |
| counter | 2.8 | 2.6 | 2.6 | 2.8 | 2.6 |  | 13 |
| window | 2.1 | 1.9 | 1.9 | 2.3 | 2.2 |  | 10 |
| all benches | | | | | | | 554 |

The planted faults took 5 min more and signoff/elltick_core.toml about
3 min. The staircase sets the length of the run: five runs of 40 to 63 min
on the extracted core, whose netlist carries about 650 transistors (every
finger is a device of its own) and 1,200 wiring capacitors. Its
options were not loosened. On the first cut's schematic, the present
setting (gear, reltol 1e-4) put the fitted gain 0.39 % below a reltol 1e-5
run (23.78 against 23.88 LSB/ns, 29 against 60 min). Trapezoidal
integration at 1e-4 was 0.24 % off and took a third less time, but made
the Icarus co-simulation stop on a time reversal in the first reference
cycle, and gear at 2e-4 was 1.19 % off, outside the 1 % that the gain may
move. No option-only cut was kept. Neither that comparison nor the
staircase's gmin of 1e-11 S was checked again on the extracted core. The
ring bench runs 10 ns instead of
12, and each hold run starts its freeze 1.5 ns into the run instead of 3 ns
and ends 1.6 ns after the hold instead of 2.5 ns; the other benches were
left as they were. Cutting the staircase itself (fewer cycles per step, or a shorter warm-up) would change
what the monotonic and gain rows measure, so it was not done.

## Running it

The project needs ngspice, xschem, Magic, netgen, KLayout (with its Python
module, for the kit's DRC runner), Icarus Verilog, Tcl with tcllib, the IHP
SG13G2 kit under $PDK_ROOT (default /opt/pdk) and `signoff`, the sign-off
command, which judges every figure against the specification's limits.
Only a last line of SIGNOFF PASS from `signoff run` is signed off;
SIGNOFF OPEN means that every failing item stands in signoff/pending.

The main job converts the staircase at typical and prints the codes of each
step and the figures:

    .ci/setup && make staircase

The tests (the logic's bench and reset test in Icarus, and the tests of the
Tcl measurements):

    .ci/setup && make test

The drawn core has its own targets. `make layout` draws it and extracts its
netlists into build/layout/, and `make layout-drc`, `make layout-lvs` and
`make layout-png` run the kit's KLayout deck, netgen LVS against the
schematic netlists and the picture in doc/. The corner crossings, which CI
does not run, are `make crossings` (doc/crossings.rst).

.ci/setup installs make, Tcl with tcllib and Python where they are missing
and checks the other tools. .ci/run builds everything (the GDS among it),
runs `make test` and `signoff run` on every configuration in signoff/, and
prints signoff/pending.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | Review findings, their fixes and the runs that cover them |
| doc/ring_stage.rst | Stage forms and sizings tried against the speed floor |
| doc/porting.rst | Stage count, gating placement and sizing, with reasons |
| doc/design_notes.rst | Design failures met on the way, cause and fix |
| doc/layout.rst | Floorplan, stage and latch drawing, straps, checks of the drawn core |
| doc/crossings.rst | Corner crossings outside the locked corners, with their figures |
