* unasteer: 10-bit self-calibrated current-steering DAC, top level
.subckt unasteer VDD VSS IREF CLK RST_N RANGE CAL_BYPASS D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ READY CAL_ERR OUTP OUTN

* input buffers
XIN_RST_N rst_n_i RST_N VDD VSS sg13g2_buf_1
XIN_RANGE range_i RANGE VDD VSS sg13g2_buf_1
XIN_CAL_BYPASS cal_bypass_i CAL_BYPASS VDD VSS sg13g2_buf_1
XIN_D9 d9_i D9 VDD VSS sg13g2_buf_1
XIN_D8 d8_i D8 VDD VSS sg13g2_buf_1
XIN_D7 d7_i D7 VDD VSS sg13g2_buf_1
XIN_D6 d6_i D6 VDD VSS sg13g2_buf_1
XIN_D5 d5_i D5 VDD VSS sg13g2_buf_1
XIN_D4 d4_i D4 VDD VSS sg13g2_buf_1
XIN_D3 d3_i D3 VDD VSS sg13g2_buf_1
XIN_D2 d2_i D2 VDD VSS sg13g2_buf_1
XIN_D1 d1_i D1 VDD VSS sg13g2_buf_1
XIN_D0 d0_i D0 VDD VSS sg13g2_buf_1

* decision capture, a kit flip-flop ahead of the bridge, clocked once per decision
XCAP decide_q capture_clk decide rst_n_i VDD VSS sg13g2_dfrbpq_1

* controller and correction adder in Icarus
* CLK goes straight into the controller, whose gates clock the drivers and the capture flip-flop.
AIN [CLK rst_n_i range_i cal_bypass_i d9_i d8_i d7_i d6_i d5_i d4_i d3_i d2_i d1_i d0_i decide_q]
+ [dg_clk dg_rst_n dg_range dg_bypass dg_d9 dg_d8 dg_d7 dg_d6 dg_d5 dg_d4 dg_d3 dg_d2 dg_d1 dg_d0 dg_decide]
+ unasteer_adc
.model unasteer_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ACTRL [dg_clk dg_rst_n dg_range dg_bypass dg_d9 dg_d8 dg_d7 dg_d6 dg_d5 dg_d4 dg_d3 dg_d2 dg_d1 dg_d0
+ dg_decide] [dg_ofs_sign dg_ofs5 dg_ofs4 dg_ofs3 dg_ofs2 dg_ofs1 dg_ofs0 dg_ready dg_cal_err dg_enable dg_strobe dg_latch dg_drive_clk dg_capture_clk dg_d_m3 dg_c_m3 dg_d_m2
+ dg_c_m2 dg_d_m1 dg_c_m1 dg_d_m0 dg_c_m0 dg_d_dm dg_c_dm dg_d_l5 dg_c_l5 dg_d_l4 dg_c_l4 dg_d_l3 dg_c_l3
+ dg_d_l2 dg_c_l2 dg_d_l1 dg_c_l1 dg_d_l0 dg_c_l0 dg_d_k1 dg_c_k1 dg_d_k0 dg_c_k0 dg_d_ka dg_c_ka dg_d_s3
+ dg_c_s3 dg_d_s2 dg_c_s2 dg_d_s1 dg_c_s1 dg_d_s0 dg_c_s0 dg_d_su dg_c_su] unasteer_ctrl_model
.model unasteer_ctrl_model d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/ctrl/unasteer_ctrl.vvp"]
AOUT [dg_ofs_sign dg_ofs5 dg_ofs4 dg_ofs3 dg_ofs2 dg_ofs1 dg_ofs0 dg_ready dg_cal_err dg_enable dg_strobe dg_latch dg_drive_clk dg_capture_clk dg_d_m3 dg_c_m3 dg_d_m2 dg_c_m2
+ dg_d_m1 dg_c_m1 dg_d_m0 dg_c_m0 dg_d_dm dg_c_dm dg_d_l5 dg_c_l5 dg_d_l4 dg_c_l4 dg_d_l3 dg_c_l3 dg_d_l2
+ dg_c_l2 dg_d_l1 dg_c_l1 dg_d_l0 dg_c_l0 dg_d_k1 dg_c_k1 dg_d_k0 dg_c_k0 dg_d_ka dg_c_ka dg_d_s3 dg_c_s3
+ dg_d_s2 dg_c_s2 dg_d_s1 dg_c_s1 dg_d_s0 dg_c_s0 dg_d_su dg_c_su] [ofs_sign ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 ready_a cal_err_a enable strobe latch drive_clk
+ capture_clk d_m3 c_m3 d_m2 c_m2 d_m1 c_m1 d_m0 c_m0 d_dm c_dm d_l5 c_l5 d_l4 c_l4 d_l3 c_l3 d_l2 c_l2 d_l1
+ c_l1 d_l0 c_l0 d_k1 c_k1 d_k0 c_k0 d_ka c_ka d_s3 c_s3 d_s2 c_s2 d_s1 c_s1 d_s0 c_s0 d_su c_su] unasteer_dac
.model unasteer_dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* status outputs
XOB_READY READY ready_a VDD VSS sg13g2_buf_2
XOB_CAL_ERR CAL_ERR cal_err_a VDD VSS sg13g2_buf_2

* analog core
XCORE VDD VSS IREF range_i drive_clk enable strobe latch decide OUTP OUTN d_m3 c_m3 d_m2 c_m2 d_m1 c_m1 d_m0 c_m0 d_dm
+ c_dm d_l5 c_l5 d_l4 c_l4 d_l3 c_l3 d_l2 c_l2 d_l1 c_l1 d_l0 c_l0 d_k1 c_k1 d_k0 c_k0 d_ka c_ka d_s3 c_s3
+ d_s2 c_s2 d_s1 c_s1 d_s0 c_s0 d_su c_su ofs_sign ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 unasteer_core
.ends unasteer
