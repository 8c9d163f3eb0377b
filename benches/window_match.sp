Elltick window path matching testbench
* -----------------------------------------------------------------------------
* window_match.sp: EN width against the delay at the REF and DIV pins
* -----------------------------------------------------------------------------

.include ../spice/elltick_window.spice
.option method=gear reltol=1e-4

* ---- Supplies ---------------------------------------------------------------
Vwin   vdd_win  0  {vdd}
Vbench vdd_tb   0  {vdd}

* ---- Stimulus ---------------------------------------------------------------
* REF rises at 1 ns + 10 ns k and ALIGN falls at 8 ns. Cycle 1 (tau 2 ns) lets
* the dividers settle. Each tau then runs twice, once in each divider state:
* 0.25 ns in cycles 2 and 3, 1 ns in 4 and 5, 2 ns in 6 and 7, 4 ns in 8 and 9.
.param tr=30p
Vref ref_src 0 PWL(
+ 0 0
+ 1n 0       {1n+tr} {vdd}   6n {vdd}     {6n+tr} 0
+ 11n 0      {11n+tr} {vdd}  16n {vdd}    {16n+tr} 0
+ 21n 0      {21n+tr} {vdd}  26n {vdd}    {26n+tr} 0
+ 31n 0      {31n+tr} {vdd}  36n {vdd}    {36n+tr} 0
+ 41n 0      {41n+tr} {vdd}  46n {vdd}    {46n+tr} 0
+ 51n 0      {51n+tr} {vdd}  56n {vdd}    {56n+tr} 0
+ 61n 0      {61n+tr} {vdd}  66n {vdd}    {66n+tr} 0
+ 71n 0      {71n+tr} {vdd}  76n {vdd}    {76n+tr} 0
+ 81n 0      {81n+tr} {vdd}  86n {vdd}    {86n+tr} 0
+ 91n 0      {91n+tr} {vdd}  96n {vdd}    {96n+tr} 0 )
Vdiv div_src 0 PWL(
+ 0 0
+ 13n 0      {13n+tr} {vdd}     18n {vdd}     {18n+tr} 0
+ 21.25n 0   {21.25n+tr} {vdd}  26.25n {vdd}  {26.25n+tr} 0
+ 31.25n 0   {31.25n+tr} {vdd}  36.25n {vdd}  {36.25n+tr} 0
+ 42n 0      {42n+tr} {vdd}     47n {vdd}     {47n+tr} 0
+ 52n 0      {52n+tr} {vdd}     57n {vdd}     {57n+tr} 0
+ 63n 0      {63n+tr} {vdd}     68n {vdd}     {68n+tr} 0
+ 73n 0      {73n+tr} {vdd}     78n {vdd}     {78n+tr} 0
+ 85n 0      {85n+tr} {vdd}     90n {vdd}     {90n+tr} 0
+ 95n 0      {95n+tr} {vdd}     100n {vdd}    {100n+tr} 0 )
Valign align_src 0 PWL(0 {vdd} 8n {vdd} {8n+tr} 0)

* ---- Drivers ----------------------------------------------------------------
Xbref   ref   ref_src   vdd_tb 0 sg13g2_buf_4
Xbdiv   div   div_src   vdd_tb 0 sg13g2_buf_4
Xbalign align align_src vdd_tb 0 sg13g2_buf_1

* ---- Window generator -------------------------------------------------------
Xwin ref div align en enb stb smp rd2 dd2d wlate vdd_win 0 elltick_window

* ---- Loads ------------------------------------------------------------------
* EN and ENB stand for the gates of seven ring stages and their wires, STB for
* seven sampling latches and the CK latch.
Xcen  en  0 cparasitic C=50f
Xcenb enb 0 cparasitic C=50f
Xcstb stb 0 cparasitic C=65f
Xlsmp   smp_out   smp   vdd_tb 0 sg13g2_buf_1
Xlrd2   rd2_out   rd2   vdd_tb 0 sg13g2_buf_1
Xldd2d  dd2d_out  dd2d  vdd_tb 0 sg13g2_buf_1
Xlwlate wlate_out wlate vdd_tb 0 sg13g2_buf_1

.save v(ref) v(div) v(en)
.tran 5p 97n 0 20p

* ---- Delay at the pins and EN width, per cycle ---------------------------------
.meas tran t2 trig v(ref) val='vdd/2' rise=1 td=20.5n targ v(div) val='vdd/2' rise=1 td=20.5n
.meas tran t3 trig v(ref) val='vdd/2' rise=1 td=30.5n targ v(div) val='vdd/2' rise=1 td=30.5n
.meas tran t4 trig v(ref) val='vdd/2' rise=1 td=40.5n targ v(div) val='vdd/2' rise=1 td=40.5n
.meas tran t5 trig v(ref) val='vdd/2' rise=1 td=50.5n targ v(div) val='vdd/2' rise=1 td=50.5n
.meas tran t6 trig v(ref) val='vdd/2' rise=1 td=60.5n targ v(div) val='vdd/2' rise=1 td=60.5n
.meas tran t7 trig v(ref) val='vdd/2' rise=1 td=70.5n targ v(div) val='vdd/2' rise=1 td=70.5n
.meas tran t8 trig v(ref) val='vdd/2' rise=1 td=80.5n targ v(div) val='vdd/2' rise=1 td=80.5n
.meas tran t9 trig v(ref) val='vdd/2' rise=1 td=90.5n targ v(div) val='vdd/2' rise=1 td=90.5n
.meas tran w2 trig v(en) val='vdd/2' rise=1 td=20.5n targ v(en) val='vdd/2' fall=1 td=20.5n
.meas tran w3 trig v(en) val='vdd/2' rise=1 td=30.5n targ v(en) val='vdd/2' fall=1 td=30.5n
.meas tran w4 trig v(en) val='vdd/2' rise=1 td=40.5n targ v(en) val='vdd/2' fall=1 td=40.5n
.meas tran w5 trig v(en) val='vdd/2' rise=1 td=50.5n targ v(en) val='vdd/2' fall=1 td=50.5n
.meas tran w6 trig v(en) val='vdd/2' rise=1 td=60.5n targ v(en) val='vdd/2' fall=1 td=60.5n
.meas tran w7 trig v(en) val='vdd/2' rise=1 td=70.5n targ v(en) val='vdd/2' fall=1 td=70.5n
.meas tran w8 trig v(en) val='vdd/2' rise=1 td=80.5n targ v(en) val='vdd/2' fall=1 td=80.5n
.meas tran w9 trig v(en) val='vdd/2' rise=1 td=90.5n targ v(en) val='vdd/2' fall=1 td=90.5n

* ---- Width error, both divider states ---------------------------------------------
.meas tran en_error_025a_ps param='(w2-t2)*1e12'
.meas tran en_error_025b_ps param='(w3-t3)*1e12'
.meas tran en_error_1a_ps   param='(w4-t4)*1e12'
.meas tran en_error_1b_ps   param='(w5-t5)*1e12'
.meas tran en_error_2a_ps   param='(w6-t6)*1e12'
.meas tran en_error_2b_ps   param='(w7-t7)*1e12'
.meas tran en_error_4a_ps   param='(w8-t8)*1e12'
.meas tran en_error_4b_ps   param='(w9-t9)*1e12'

* ---- Offset and width-dependent part ------------------------------------------------
* A line through the means at 0.25 and 4 ns: its slope is the width-dependent
* part and its value at zero the offset. The bow is how far the 1 and 2 ns
* means lie off that line, the parity how far the two divider states differ.
.meas tran e025 param='(en_error_025a_ps+en_error_025b_ps)/2'
.meas tran e1   param='(en_error_1a_ps+en_error_1b_ps)/2'
.meas tran e2   param='(en_error_2a_ps+en_error_2b_ps)/2'
.meas tran e4   param='(en_error_4a_ps+en_error_4b_ps)/2'
.meas tran t025 param='(t2+t3)/2*1e9'
.meas tran t1   param='(t4+t5)/2*1e9'
.meas tran t2n  param='(t6+t7)/2*1e9'
.meas tran t4n  param='(t8+t9)/2*1e9'
.meas tran en_slope_ps_per_ns param='(e4-e025)/(t4n-t025)'
.meas tran en_offset_ps param='e025-en_slope_ps_per_ns*t025'
.meas tran en_bow_ps param='max(abs(e1-en_offset_ps-en_slope_ps_per_ns*t1),abs(e2-en_offset_ps-en_slope_ps_per_ns*t2n))'
.meas tran en_parity_ps param='max(max(abs(en_error_025a_ps-en_error_025b_ps),abs(en_error_1a_ps-en_error_1b_ps)),max(abs(en_error_2a_ps-en_error_2b_ps),abs(en_error_4a_ps-en_error_4b_ps)))'

.end
