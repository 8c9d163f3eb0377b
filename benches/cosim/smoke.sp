Elltick logic co-simulation smoke test
* ============================================================================
* smoke.sp
* Kit buffers, bridges and the logic in d_cosim
* ============================================================================

* ---- Supplies --------------------------------------------------------------

vvdd vdd 0 {vdd}
vvss vss 0 0

* ---- Fake ring sequence -----------------------------------------------------

* Windows of 1.3 ns at 36 ps a stage, 36 stages a cycle. Cycle 6 stops at
* phase 0 with CK and CNT already past the n0 rise, which the logic corrects.
v_smp smp_pwl 0 PWL(0 0 7.0n 0 7.05n {vdd} 12.0n {vdd} 12.05n 0 17.0n 0 17.05n {vdd} 22.0n {vdd} 22.05n 0 27.0n 0 27.05n {vdd} 32.0n {vdd} 32.05n 0 37.0n 0 37.05n {vdd} 42.0n {vdd} 42.05n 0 47.0n 0 47.05n {vdd} 52.0n {vdd} 52.05n 0 57.0n 0 57.05n {vdd} 62.0n {vdd} 62.05n 0 67.0n 0 67.05n {vdd} 72.0n {vdd} 72.05n 0 77.0n 0 77.05n {vdd} 82.0n {vdd} 82.05n 0 87.0n 0 87.05n {vdd} 92.0n {vdd} 92.05n 0)
v_rst_n rst_n_pwl 0 PWL(0 0 3.0n 0 3.05n {vdd})
v_ph6 ph6_pwl 0 PWL(0 {vdd} 1.9n {vdd} 1.95n 0 11.9n 0 11.95n {vdd} 21.9n {vdd} 21.95n 0 31.9n 0 31.95n {vdd} 41.9n {vdd} 41.95n 0 51.9n 0 51.95n {vdd} 71.9n {vdd} 71.95n 0 81.9n 0 81.95n {vdd})
v_ph5 ph5_pwl 0 PWL(0 0 1.9n 0 1.95n {vdd} 11.9n {vdd} 11.95n 0 21.9n 0 21.95n {vdd} 31.9n {vdd} 31.95n 0 41.9n 0 41.95n {vdd} 61.9n {vdd} 61.95n 0 71.9n 0 71.95n {vdd} 81.9n {vdd} 81.95n 0)
v_ph4 ph4_pwl 0 PWL(0 {vdd} 1.9n {vdd} 1.95n 0 11.9n 0 11.95n {vdd} 21.9n {vdd} 21.95n 0 31.9n 0 31.95n {vdd} 51.9n {vdd} 51.95n 0 61.9n 0 61.95n {vdd} 71.9n {vdd} 71.95n 0 81.9n 0 81.95n {vdd})
v_ph3 ph3_pwl 0 PWL(0 0 1.9n 0 1.95n {vdd} 11.9n {vdd} 11.95n 0 21.9n 0 21.95n {vdd} 41.9n {vdd} 41.95n 0 51.9n 0 51.95n {vdd} 61.9n {vdd} 61.95n 0 71.9n 0 71.95n {vdd} 81.9n {vdd} 81.95n 0)
v_ph2 ph2_pwl 0 PWL(0 {vdd} 1.9n {vdd} 1.95n 0 11.9n 0 11.95n {vdd} 31.9n {vdd} 31.95n 0 41.9n 0 41.95n {vdd} 51.9n {vdd} 51.95n 0 61.9n 0 61.95n {vdd} 71.9n {vdd} 71.95n 0)
v_ph1 ph1_pwl 0 PWL(0 0 1.9n 0 1.95n {vdd} 21.9n {vdd} 21.95n 0 31.9n 0 31.95n {vdd} 41.9n {vdd} 41.95n 0 51.9n 0 51.95n {vdd} 61.9n {vdd} 61.95n 0 71.9n 0 71.95n {vdd})
v_ph0 ph0_pwl 0 PWL(0 {vdd} 11.9n {vdd} 11.95n 0 21.9n 0 21.95n {vdd} 31.9n {vdd} 31.95n 0 41.9n 0 41.95n {vdd} 51.9n {vdd} 51.95n 0 61.9n 0 61.95n {vdd} 81.9n {vdd} 81.95n 0)
v_ck ck_pwl 0 PWL(0 0 12.0n 0 12.05n {vdd} 22.0n {vdd} 22.05n 0 32.0n 0 32.05n {vdd} 42.0n {vdd} 42.05n 0 52.0n 0 52.05n {vdd} 72.0n {vdd} 72.05n 0 82.0n 0 82.05n {vdd})
v_cnt5 cnt5_pwl 0 PWL(0 0)
v_cnt4 cnt4_pwl 0 PWL(0 0 52.5n 0 52.55n {vdd})
v_cnt3 cnt3_pwl 0 PWL(0 0 22.5n 0 22.55n {vdd} 52.5n {vdd} 52.55n 0 82.5n 0 82.55n {vdd})
v_cnt2 cnt2_pwl 0 PWL(0 0 12.5n 0 12.55n {vdd} 22.5n {vdd} 22.55n 0 42.5n 0 42.55n {vdd} 52.5n {vdd} 52.55n 0 72.5n 0 72.55n {vdd} 82.5n {vdd} 82.55n 0)
v_cnt1 cnt1_pwl 0 PWL(0 0 2.5n 0 2.55n {vdd} 22.5n {vdd} 22.55n 0 32.5n 0 32.55n {vdd} 42.5n {vdd} 42.55n 0 62.5n 0 62.55n {vdd} 72.5n {vdd} 72.55n 0)
v_cnt0 cnt0_pwl 0 PWL(0 0 2.5n 0 2.55n {vdd} 12.5n {vdd} 12.55n 0 32.5n 0 32.55n {vdd} 52.5n {vdd} 52.55n 0 62.5n 0 62.55n {vdd} 82.5n {vdd} 82.55n 0)
v_rd2 rd2_pwl 0 PWL(0 0 0.5n 0 0.55n {vdd} 10.5n {vdd} 10.55n 0 20.5n 0 20.55n {vdd} 30.5n {vdd} 30.55n 0 40.5n 0 40.55n {vdd} 50.5n {vdd} 50.55n 0 60.5n 0 60.55n {vdd} 70.5n {vdd} 70.55n 0 80.5n 0 80.55n {vdd})
v_dd2d dd2d_pwl 0 PWL(0 0 3.3n 0 3.35n {vdd} 13.3n {vdd} 13.35n 0 23.3n 0 23.35n {vdd} 33.3n {vdd} 33.35n 0 43.3n 0 43.35n {vdd} 53.3n {vdd} 53.35n 0 63.3n 0 63.35n {vdd} 73.3n {vdd} 73.35n 0 83.3n 0 83.35n {vdd})
v_wlate wlate_pwl 0 PWL(0 0)

* ---- Drivers into the logic -------------------------------------------------

x_smp   smp_in   smp_pwl   vdd vss sg13g2_buf_1
x_rst_n rst_n_in rst_n_pwl vdd vss sg13g2_buf_1
x_ph6   ph6_in   ph6_pwl   vdd vss sg13g2_buf_1
x_ph5   ph5_in   ph5_pwl   vdd vss sg13g2_buf_1
x_ph4   ph4_in   ph4_pwl   vdd vss sg13g2_buf_1
x_ph3   ph3_in   ph3_pwl   vdd vss sg13g2_buf_1
x_ph2   ph2_in   ph2_pwl   vdd vss sg13g2_buf_1
x_ph1   ph1_in   ph1_pwl   vdd vss sg13g2_buf_1
x_ph0   ph0_in   ph0_pwl   vdd vss sg13g2_buf_1
x_ck    ck_in    ck_pwl    vdd vss sg13g2_buf_1
x_cnt5  cnt5_in  cnt5_pwl  vdd vss sg13g2_buf_1
x_cnt4  cnt4_in  cnt4_pwl  vdd vss sg13g2_buf_1
x_cnt3  cnt3_in  cnt3_pwl  vdd vss sg13g2_buf_1
x_cnt2  cnt2_in  cnt2_pwl  vdd vss sg13g2_buf_1
x_cnt1  cnt1_in  cnt1_pwl  vdd vss sg13g2_buf_1
x_cnt0  cnt0_in  cnt0_pwl  vdd vss sg13g2_buf_1
x_rd2   rd2_in   rd2_pwl   vdd vss sg13g2_buf_1
x_dd2d  dd2d_in  dd2d_pwl  vdd vss sg13g2_buf_1
x_wlate wlate_in wlate_pwl vdd vss sg13g2_buf_1

a_in [
+ smp_in rst_n_in ph6_in ph5_in ph4_in ph3_in ph2_in
+ ph1_in ph0_in ck_in cnt5_in cnt4_in cnt3_in cnt2_in
+ cnt1_in cnt0_in rd2_in dd2d_in wlate_in
+ ] [
+ smp_d rst_n_d ph6_d ph5_d ph4_d ph3_d ph2_d
+ ph1_d ph0_d ck_d cnt5_d cnt4_d cnt3_d cnt2_d
+ cnt1_d cnt0_d rd2_d dd2d_d wlate_d
+ ] to_bit

* One threshold at mid-supply, so that no input is ever unknown: an unknown
* step on SMP would be two rising edges to the logic.
.model to_bit adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p)

* ---- Logic -----------------------------------------------------------------

a_logic [
+ smp_d rst_n_d ph6_d ph5_d ph4_d ph3_d ph2_d
+ ph1_d ph0_d ck_d cnt5_d cnt4_d cnt3_d cnt2_d
+ cnt1_d cnt0_d rd2_d dd2d_d wlate_d
+ ] [
+ code9_d code8_d code7_d code6_d code5_d code4_d
+ code3_d code2_d code1_d code0_d valid_d align_d
+ ] elltick_logic_sim

.model elltick_logic_sim d_cosim (simulation="ivlng"
+ sim_args=["$ROOT/build/staircase_cosim.vvp"] delay=10p)

* ---- Outputs into kit loads -------------------------------------------------

a_out [
+ code9_d code8_d code7_d code6_d code5_d code4_d
+ code3_d code2_d code1_d code0_d valid_d align_d
+ ] [
+ code9_out code8_out code7_out code6_out code5_out code4_out
+ code3_out code2_out code1_out code0_out valid_out align_out
+ ] to_level

.model to_level dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=10p t_fall=10p)

x_code9 code9_load code9_out vdd vss sg13g2_buf_1
x_code8 code8_load code8_out vdd vss sg13g2_buf_1
x_code7 code7_load code7_out vdd vss sg13g2_buf_1
x_code6 code6_load code6_out vdd vss sg13g2_buf_1
x_code5 code5_load code5_out vdd vss sg13g2_buf_1
x_code4 code4_load code4_out vdd vss sg13g2_buf_1
x_code3 code3_load code3_out vdd vss sg13g2_buf_1
x_code2 code2_load code2_out vdd vss sg13g2_buf_1
x_code1 code1_load code1_out vdd vss sg13g2_buf_1
x_code0 code0_load code0_out vdd vss sg13g2_buf_1
x_valid valid_load valid_out vdd vss sg13g2_buf_1
x_align align_load align_out vdd vss sg13g2_buf_1

* ---- Run -------------------------------------------------------------------

.save v(valid_load) v(align_load) v(code5_load)
.tran 10p 88n

.meas tran align_reset_v find v(align_load) at=5n
.meas tran align_end_v find v(align_load) at=85n
.meas tran valid_end_v find v(valid_load) at=85n

.end
