Elltick window generator testbench
* -----------------------------------------------------------------------------
* window.sp: window generator timing and power
* -----------------------------------------------------------------------------

.include ../spice/elltick_window.spice
.option method=gear reltol=1e-4
.param vdd=1.2

* ---- Supplies ---------------------------------------------------------------
Vwin   vdd_win  0  {vdd}
Vbench vdd_tb   0  {vdd}

* ---- Stimulus ---------------------------------------------------------------
* REF rises at 1 ns + 10 ns k. DIV follows by 0.25 ns in cycles 1 and 2, 2 ns
* in cycles 3 and 4 and 4 ns in cycles 5 and 6. Its pulse of cycle 7 is left out,
* so DIV opens the window from cycle 8 on and WLATE must be high.
* ALIGN is pulsed again from 99 to 108 ns. DIV then follows REF by 0.1 ns in
* cycle 11, leads it by 0.2 ns in cycles 12 and 13, by 0.5, 1 and 3 ns in
* cycles 14 to 16, follows it by 0.25 ns in cycle 17, leads it by 0.05 ns in
* cycle 18 and follows it by 0.05 ns in cycle 19.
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
+ 91n 0      {91n+tr} {vdd}  96n {vdd}    {96n+tr} 0
+ 101n 0     {101n+tr} {vdd} 106n {vdd}   {106n+tr} 0
+ 111n 0     {111n+tr} {vdd} 116n {vdd}   {116n+tr} 0
+ 121n 0     {121n+tr} {vdd} 126n {vdd}   {126n+tr} 0
+ 131n 0     {131n+tr} {vdd} 136n {vdd}   {136n+tr} 0
+ 141n 0     {141n+tr} {vdd} 146n {vdd}   {146n+tr} 0
+ 151n 0     {151n+tr} {vdd} 156n {vdd}   {156n+tr} 0
+ 161n 0     {161n+tr} {vdd} 166n {vdd}   {166n+tr} 0
+ 171n 0     {171n+tr} {vdd} 176n {vdd}   {176n+tr} 0
+ 181n 0     {181n+tr} {vdd} 186n {vdd}   {186n+tr} 0
+ 191n 0     {191n+tr} {vdd} 196n {vdd}   {196n+tr} 0 )
Vdiv div_src 0 PWL(
+ 0 0
+ 1.25n 0    {1.25n+tr} {vdd}   6.25n {vdd}   {6.25n+tr} 0
+ 11.25n 0   {11.25n+tr} {vdd}  16.25n {vdd}  {16.25n+tr} 0
+ 21.25n 0   {21.25n+tr} {vdd}  26.25n {vdd}  {26.25n+tr} 0
+ 33n 0      {33n+tr} {vdd}     38n {vdd}     {38n+tr} 0
+ 43n 0      {43n+tr} {vdd}     48n {vdd}     {48n+tr} 0
+ 55n 0      {55n+tr} {vdd}     60n {vdd}     {60n+tr} 0
+ 65n 0      {65n+tr} {vdd}     70n {vdd}     {70n+tr} 0
+ 85n 0      {85n+tr} {vdd}     90n {vdd}     {90n+tr} 0
+ 95n 0      {95n+tr} {vdd}     100n {vdd}    {100n+tr} 0
+ 111.1n 0   {111.1n+tr} {vdd}  116.1n {vdd}  {116.1n+tr} 0
+ 120.8n 0   {120.8n+tr} {vdd}  125.8n {vdd}  {125.8n+tr} 0
+ 130.8n 0   {130.8n+tr} {vdd}  135.8n {vdd}  {135.8n+tr} 0
+ 140.5n 0   {140.5n+tr} {vdd}  145.5n {vdd}  {145.5n+tr} 0
+ 150n 0     {150n+tr} {vdd}    155n {vdd}    {155n+tr} 0
+ 158n 0     {158n+tr} {vdd}    163n {vdd}    {163n+tr} 0
+ 171.25n 0  {171.25n+tr} {vdd} 176.25n {vdd} {176.25n+tr} 0
+ 180.95n 0  {180.95n+tr} {vdd} 185.95n {vdd} {185.95n+tr} 0
+ 191.05n 0  {191.05n+tr} {vdd} 196.05n {vdd} {196.05n+tr} 0 )
Valign align_src 0 PWL(0 {vdd} 8n {vdd} {8n+tr} 0 99n 0 {99n+tr} {vdd} 108n {vdd} {108n+tr} 0)

* ---- Drivers ----------------------------------------------------------------
Xbref   ref   ref_src   vdd_tb 0 sg13g2_buf_4
Xbdiv   div   div_src   vdd_tb 0 sg13g2_buf_4
Xbalign align align_src vdd_tb 0 sg13g2_buf_1

* ---- Window generator -------------------------------------------------------
Xwin ref div align en enb stb smp rd2 dd2d wlate vdd_win 0 elltick_window

* ---- Loads ------------------------------------------------------------------
* EN and ENB stand for the gates of seven ring stages and their wires, STB for
* seven sampling latches, the CK latch and their wire (23 fF in the extracted
* core).
Xcen  en  0 cparasitic C=120f
Xcenb enb 0 cparasitic C=240f
Xcstb stb 0 cparasitic C=65f
Xlsmp   smp_out   smp   vdd_tb 0 sg13g2_buf_1
Xlrd2   rd2_out   rd2   vdd_tb 0 sg13g2_buf_1
Xldd2d  dd2d_out  dd2d  vdd_tb 0 sg13g2_buf_1
Xlwlate wlate_out wlate vdd_tb 0 sg13g2_buf_1

.save v(ref) v(div) v(en) v(enb) v(stb) v(smp) v(rd2) v(dd2d) v(wlate)
+ v(xwin.div_q) v(xwin.ref_tap) v(xwin.en_n) i(vwin)
.tran 5p 200n 0 20p

* ---- Window width, per cycle ------------------------------------------------
.meas tran w1 trig v(en) val='vdd/2' rise=1 td=10.5n targ v(en) val='vdd/2' fall=1 td=10.5n
.meas tran w2 trig v(en) val='vdd/2' rise=1 td=20.5n targ v(en) val='vdd/2' fall=1 td=20.5n
.meas tran w3 trig v(en) val='vdd/2' rise=1 td=30.5n targ v(en) val='vdd/2' fall=1 td=30.5n
.meas tran w4 trig v(en) val='vdd/2' rise=1 td=40.5n targ v(en) val='vdd/2' fall=1 td=40.5n
.meas tran w5 trig v(en) val='vdd/2' rise=1 td=50.5n targ v(en) val='vdd/2' fall=1 td=50.5n
.meas tran w6 trig v(en) val='vdd/2' rise=1 td=60.5n targ v(en) val='vdd/2' fall=1 td=60.5n
.meas tran en_width_error_ps_025a param='(w1-0.25n)*1e12'
.meas tran en_width_error_ps_025b param='(w2-0.25n)*1e12'
.meas tran en_width_error_ps_2a   param='(w3-2n)*1e12'
.meas tran en_width_error_ps_2b   param='(w4-2n)*1e12'
.meas tran en_width_error_ps_4a   param='(w5-4n)*1e12'
.meas tran en_width_error_ps_4b   param='(w6-4n)*1e12'

* ---- Pin to EN, both paths --------------------------------------------------
.meas tran tr3 trig v(ref) val='vdd/2' rise=1 td=30.5n targ v(en) val='vdd/2' rise=1 td=30.5n
.meas tran tr4 trig v(ref) val='vdd/2' rise=1 td=40.5n targ v(en) val='vdd/2' rise=1 td=40.5n
.meas tran td3 trig v(div) val='vdd/2' rise=1 td=30.5n targ v(en) val='vdd/2' fall=1 td=30.5n
.meas tran td4 trig v(div) val='vdd/2' rise=1 td=40.5n targ v(en) val='vdd/2' fall=1 td=40.5n
.meas tran ref_to_en_ps param='max(tr3,tr4)*1e12'
.meas tran div_to_en_ps param='max(td3,td4)*1e12'
.meas tran en_path_mismatch_ps param='max(abs(td3-tr3),abs(td4-tr4))*1e12'

* ---- EN to ENB skew at the load ---------------------------------------------
.meas tran sr3 trig v(en) val='vdd/2' rise=1 td=30.5n targ v(enb) val='vdd/2' fall=1 td=30.5n
.meas tran sr4 trig v(en) val='vdd/2' rise=1 td=40.5n targ v(enb) val='vdd/2' fall=1 td=40.5n
.meas tran sf3 trig v(en) val='vdd/2' fall=1 td=30.5n targ v(enb) val='vdd/2' rise=1 td=30.5n
.meas tran sf4 trig v(en) val='vdd/2' fall=1 td=40.5n targ v(enb) val='vdd/2' rise=1 td=40.5n
.meas tran en_enb_skew_ps param='max(max(abs(sr3),abs(sr4)),max(abs(sf3),abs(sf4)))*1e12'
.meas tran er trig v(en) val='0.1*vdd' rise=1 td=30.5n targ v(en) val='0.9*vdd' rise=1 td=30.5n
.meas tran ef trig v(en) val='0.9*vdd' fall=1 td=30.5n targ v(en) val='0.1*vdd' fall=1 td=30.5n
.meas tran en_rise_ps param='er*1e12'
.meas tran en_fall_ps param='ef*1e12'

* ---- STB --------------------------------------------------------------------
.meas tran stb3 trig v(en) val='vdd/2' fall=1 td=30.5n targ v(stb) val='vdd/2' rise=1 td=30.5n
.meas tran stb4 trig v(en) val='vdd/2' fall=1 td=40.5n targ v(stb) val='vdd/2' rise=1 td=40.5n
.meas tran stb_delay_ps param='max(stb3,stb4)*1e12'
.meas tran sfl trig v(en) val='vdd/2' rise=1 td=30.5n targ v(stb) val='vdd/2' fall=1 td=30.5n
.meas tran stb_fall_ps param='sfl*1e12'

* ---- SMP --------------------------------------------------------------------
.meas tran sm3 trig v(ref) val='vdd/2' rise=1 td=30.5n targ v(smp) val='vdd/2' rise=1 td=31n
.meas tran sm4 trig v(ref) val='vdd/2' rise=1 td=40.5n targ v(smp) val='vdd/2' rise=1 td=41n
.meas tran smp_delay_ns param='max(sm3,sm4)*1e9'

* ---- DD2D after DD2, both edges ---------------------------------------------
.meas tran dr trig v(xwin.div_q) val='vdd/2' rise=1 td=30.5n targ v(dd2d) val='vdd/2' rise=1 td=30.5n
.meas tran df trig v(xwin.div_q) val='vdd/2' fall=1 td=30.5n targ v(dd2d) val='vdd/2' fall=1 td=30.5n
.meas tran dd2d_delay_ns param='min(dr,df)*1e9'
.meas tran dd2d_delay_max_ns param='max(dr,df)*1e9'

* ---- ALIGN and RD2 ----------------------------------------------------------
.meas tran en_align_max max v(en) from=0.5n to=8n
.meas tran en_during_align_v param='en_align_max/vdd'
.meas tran rd2_c1 find v(rd2) at=16n
.meas tran rd2_c2 find v(rd2) at=26n
.meas tran rd2_cycle1_v param='rd2_c1/vdd'
.meas tran rd2_cycle2_v param='rd2_c2/vdd'

* ---- WLATE ------------------------------------------------------------------
.meas tran wlate_normal find v(wlate) at=66n
.meas tran wlate_late find v(wlate) at=96n
.meas tran wlate_normal_v param='wlate_normal/vdd'
.meas tran wlate_late_v param='wlate_late/vdd'

* DIV just ahead of REF opens a window that EN shows only after REF's edge.
* Each of these windows must read high, the windows that REF opens low.
.meas tran wl11 find v(wlate) at=117n
.meas tran wl12 find v(wlate) at=127n
.meas tran wl13 find v(wlate) at=137n
.meas tran wl14 find v(wlate) at=147n
.meas tran wl15 find v(wlate) at=157n
.meas tran wl16 find v(wlate) at=167n
.meas tran wl17 find v(wlate) at=177n
.meas tran wl18 find v(wlate) at=187n
.meas tran wl19 find v(wlate) at=197n
.meas tran wlate_follow_0p1_v  param='wl11/vdd'
.meas tran wlate_lead_0p2_v    param='wl12/vdd'
.meas tran wlate_lead_0p2b_v   param='wl13/vdd'
.meas tran wlate_lead_0p5_v    param='wl14/vdd'
.meas tran wlate_lead_1_v      param='wl15/vdd'
.meas tran wlate_lead_3_v      param='wl16/vdd'
.meas tran wlate_follow_0p25_v param='wl17/vdd'
.meas tran wlate_lead_0p05_v   param='wl18/vdd'
.meas tran wlate_follow_0p05_v param='wl19/vdd'
.meas tran wlate_lead_min_v    param='min(min(min(wl12,wl13),min(wl14,wl15)),min(wl16,wlate_late))/vdd'
.meas tran wlate_follow_max_v  param='max(max(wl11,wl17),wlate_normal)/vdd'

* Peak of EN in the 0.2 ns window that DIV opens and the 0.1 ns one of REF
.meas tran en_peak_12 max v(en) from=120.5n to=122.5n
.meas tran en_peak_11 max v(en) from=111n to=113n
.meas tran en_lead_0p2_v   param='en_peak_12/vdd'
.meas tran en_follow_0p1_v param='en_peak_11/vdd'

* The flop closes on the REF clock tap. In a window that REF opens, its data
* (EN inverted) must fall after that, or WLATE is set by mistake.
.meas tran wck trig v(ref) val='vdd/2' rise=1 td=30.5n targ v(xwin.ref_tap) val='vdd/2' fall=1 td=30.5n
.meas tran wdat trig v(ref) val='vdd/2' rise=1 td=30.5n targ v(xwin.en_n) val='vdd/2' fall=1 td=30.5n
.meas tran wlate_hold_ps param='(wdat-wck)*1e12'

* ---- Power, two cycles at tau 2 ns ------------------------------------------
.meas tran iwin avg i(vwin) from=31n to=51n
.meas tran power_uw param='-iwin*vdd*1e6'

.end
