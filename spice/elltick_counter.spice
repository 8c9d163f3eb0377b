* ------------------------------------------------------------------------
* elltick_counter.spice: six-bit TSPC ripple counter of CK
* ------------------------------------------------------------------------

.include ../build/elltick_tspc.spice

.subckt elltick_counter CK CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 VDD VSS

* ---- Toggle chain ----------------------------------------------------------
* Bit i+1 toggles on the rising edge of bit i's QB, so the count goes up.
XBIT0 CK   Q0 QB0 VDD VSS elltick_tspc
XBIT1 QB0  Q1 QB1 VDD VSS elltick_tspc
XBIT2 QB1  Q2 QB2 VDD VSS elltick_tspc
XBIT3 QB2  Q3 QB3 VDD VSS elltick_tspc
XBIT4 QB3  Q4 QB4 VDD VSS elltick_tspc
XBIT5 QB4  Q5 QB5 VDD VSS elltick_tspc

* bit to bit wiring
XCW0 QB0 VSS cparasitic C=1f
XCW1 QB1 VSS cparasitic C=1f
XCW2 QB2 VSS cparasitic C=1f
XCW3 QB3 VSS cparasitic C=1f
XCW4 QB4 VSS cparasitic C=1f

* ---- Output drivers --------------------------------------------------------
* Bits 0 to 4 keep their QB light because it clocks the next bit, so CNT
* is buffered from Q in two stages. Bit 5 clocks nothing, and its CNT is
* one inverter from QB to save two gate delays at the end of the ripple.
XMP00 MID0 Q0   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN00 MID0 Q0   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP01 CNT0 MID0 VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN01 CNT0 MID0 VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

XMP10 MID1 Q1   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN10 MID1 Q1   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP11 CNT1 MID1 VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN11 CNT1 MID1 VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

XMP20 MID2 Q2   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN20 MID2 Q2   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP21 CNT2 MID2 VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN21 CNT2 MID2 VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

XMP30 MID3 Q3   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN30 MID3 Q3   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP31 CNT3 MID3 VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN31 CNT3 MID3 VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

XMP40 MID4 Q4   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN40 MID4 Q4   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP41 CNT4 MID4 VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN41 CNT4 MID4 VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

XMP51 CNT5 QB5  VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN51 CNT5 QB5  VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

.ends elltick_counter
