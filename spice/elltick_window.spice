* ----------------------------------------------------------------------------
* elltick_window.spice: window generator, EN, ENB, STB, SMP, DD2D, WLATE
* ----------------------------------------------------------------------------

.include ../build/elltick_win_reset.spice
.include ../build/elltick_win_clock.spice
.include ../build/elltick_win_divider.spice
.include ../build/elltick_win_xor.spice
.include ../build/elltick_win_driver.spice
.include ../build/elltick_win_flop.spice
.include ../build/elltick_win_sample.spice
.include ../build/elltick_win_settle.spice
.include ../build/elltick_win_lead.spice

.subckt elltick_window REF DIV ALIGN EN ENB STB SMP RD2 DD2D WLATE VDD VSS

* ---- Matched REF and DIV paths ----------------------------------------------
* The REF divider's TQB is RD2 and the DIV divider's TQ feeds the settling
* ramp. ref_tq and div_tqb are left open, and they load their paths as the
* used outputs load the other path.
XRESET        ALIGN  rst     rstb                           VDD VSS elltick_win_reset
XREF_CLOCK    REF    ref_ck  ref_ckb ref_tap                VDD VSS elltick_win_clock
XDIV_CLOCK    DIV    div_ck  div_ckb div_tap                VDD VSS elltick_win_clock
XREF_DIVIDER  ref_ck ref_ckb rst rstb ref_q ref_qb ref_tq RD2     VDD VSS elltick_win_divider
XDIV_DIVIDER  div_ck div_ckb rst rstb div_q div_qb div_tq div_tqb VDD VSS elltick_win_divider

* ---- Window ------------------------------------------------------------------
XXOR          ref_q  ref_qb  div_q div_qb win win_b         VDD VSS elltick_win_xor
XDRIVER       win    win_b   EN ENB STB en_n                VDD VSS elltick_win_driver

* ---- Side outputs ------------------------------------------------------------
XSAMPLE       ref_tap SMP                                   VDD VSS elltick_win_sample
XSETTLE       div_tq DD2D                                   VDD VSS elltick_win_settle

* ---- WLATE -------------------------------------------------------------------
* EN sampled at REF's edge misses a window that DIV opens less than the
* REF-to-EN delay ahead of REF, and at ss_hot such a window never reaches EN.
* A second flop therefore samples a pulse that is high for about 2 ns after
* DIV rises. Its data and clock come from the two clock taps through equal
* gates, and its clock is delayed by its own setup time, so it splits
* DIV-first from REF-first within about 20 ps of zero delay. The flops are
* clocked from the taps rather than from ref_ckb, so the two clock phases
* carry the same load without dummy flops.
XDIV_LATE     div_tap div_late                              VDD VSS elltick_win_sample
XLEAD         div_tap div_late ref_tap lead_b lead_ck wlate_en wlate_div WLATE
+                                                           VDD VSS elltick_win_lead
XWLATE_EN     en_n   ref_tap wlate_en                       VDD VSS elltick_win_flop
XWLATE_DIV    lead_b lead_ck wlate_div                      VDD VSS elltick_win_flop

* ---- Wires, estimated --------------------------------------------------------
XW_RST        rst     VSS  cparasitic C=3f
XW_RSTB       rstb    VSS  cparasitic C=3f
XW_REF_CK     ref_ck  VSS  cparasitic C=2f
XW_REF_CKB    ref_ckb VSS  cparasitic C=2f
XW_DIV_CK     div_ck  VSS  cparasitic C=2f
XW_DIV_CKB    div_ckb VSS  cparasitic C=2f
XW_REF_Q      ref_q   VSS  cparasitic C=1f
XW_REF_QB     ref_qb  VSS  cparasitic C=1f
XW_DIV_Q      div_q   VSS  cparasitic C=1f
XW_DIV_QB     div_qb  VSS  cparasitic C=1f
XW_REF_TAP    ref_tap VSS  cparasitic C=2f
XW_DIV_TAP    div_tap VSS  cparasitic C=2f

.ends elltick_window
