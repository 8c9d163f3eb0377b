* ----------------------------------------------------------------------------
* elltick_tdc.spice: Elltick macro, the five analog blocks
* ----------------------------------------------------------------------------

.include elltick_window.spice
.include ../build/elltick_bias.spice
.include elltick_core.spice
.include elltick_counter.spice

.subckt elltick_tdc REF DIV IREF TRIM3 TRIM2 TRIM1 TRIM0 ALIGN
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 CK CNT0 CNT1 CNT2 CNT3 CNT4 CNT5
+ RD2 DD2D WLATE SMP VDD VSS

XWIN REF DIV ALIGN EN ENB STB SMP RD2 DD2D WLATE VDD VSS elltick_window
XBIAS IREF TRIM3 TRIM2 TRIM1 TRIM0 VBP VBN VDD VSS elltick_bias
XCORE EN ENB STB VBP VBN PH0 PH1 PH2 PH3 PH4 PH5 PH6 CK VDD VSS elltick_core
XCNT CK CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 VDD VSS elltick_counter

* ---- Wires between blocks, estimated -----------------------------------------
XWEN  EN  VSS cparasitic C=8f
XWENB ENB VSS cparasitic C=8f
XWSTB STB VSS cparasitic C=5f
XWVBP VBP VDD cparasitic C=10f
XWVBN VBN VSS cparasitic C=10f
XWCK  CK  VSS cparasitic C=3f

* ---- Outputs to the logic beside the macro, estimated -------------------------
XWPH0  PH0  VSS cparasitic C=5f
XWPH1  PH1  VSS cparasitic C=5f
XWPH2  PH2  VSS cparasitic C=5f
XWPH3  PH3  VSS cparasitic C=5f
XWPH4  PH4  VSS cparasitic C=5f
XWPH5  PH5  VSS cparasitic C=5f
XWPH6  PH6  VSS cparasitic C=5f
XWCNT0 CNT0 VSS cparasitic C=5f
XWCNT1 CNT1 VSS cparasitic C=5f
XWCNT2 CNT2 VSS cparasitic C=5f
XWCNT3 CNT3 VSS cparasitic C=5f
XWCNT4 CNT4 VSS cparasitic C=5f
XWCNT5 CNT5 VSS cparasitic C=5f
XWSMP  SMP  VSS cparasitic C=5f
XWRD2  RD2  VSS cparasitic C=5f
XWDD2D DD2D VSS cparasitic C=5f
XWWL   WLATE VSS cparasitic C=5f

.ends elltick_tdc
