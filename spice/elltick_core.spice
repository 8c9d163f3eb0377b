* ----------------------------------------------------------------------------
* elltick_core.spice: gated ring, taps, sampling latches, counter clock
* ----------------------------------------------------------------------------

.include ../build/elltick_stage.spice
.include ../build/elltick_vmref.spice
.include ../build/elltick_latch.spice
.include ../build/elltick_schmitt.spice
.include ../build/elltick_cklatch.spice

.subckt elltick_core EN ENB STB VBP VBN PH0 PH1 PH2 PH3 PH4 PH5 PH6 CK VDD VSS

* ---- Ring, n0 to n6 -------------------------------------------------------
XS0 N6 N0 T0 EN ENB VBP VBN VDD VSS elltick_stage
XS1 N0 N1 T1 EN ENB VBP VBN VDD VSS elltick_stage
XS2 N1 N2 T2 EN ENB VBP VBN VDD VSS elltick_stage
XS3 N2 N3 T3 EN ENB VBP VBN VDD VSS elltick_stage
XS4 N3 N4 T4 EN ENB VBP VBN VDD VSS elltick_stage
XS5 N4 N5 T5 EN ENB VBP VBN VDD VSS elltick_stage
XS6 N5 N6 T6 EN ENB VBP VBN VDD VSS elltick_stage

* ---- Sampling latches on the tap outputs ----------------------------------
* PHi is the complement of node ni. The latches see only tap outputs, so their
* kickback never reaches a held ring node.
XVM VM VDD VSS elltick_vmref
XL0 T0 VM STB PH0 VDD VSS elltick_latch
XL1 T1 VM STB PH1 VDD VSS elltick_latch
XL2 T2 VM STB PH2 VDD VSS elltick_latch
XL3 T3 VM STB PH3 VDD VSS elltick_latch
XL4 T4 VM STB PH4 VDD VSS elltick_latch
XL5 T5 VM STB PH5 VDD VSS elltick_latch
XL6 T6 VM STB PH6 VDD VSS elltick_latch

* ---- Counter clock ----------------------------------------------------------
* The latch closes with STB, so an edge that n0's leakage produces during the
* hold waits for the next window and CK never moves while SMP samples it.
XHY T0 CKRAW VDD VSS elltick_schmitt
XCK CKRAW STB CK VDD VSS elltick_cklatch

.ends elltick_core
