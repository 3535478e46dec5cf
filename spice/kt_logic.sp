* The d_cosim model card is written by 'make rtl'. ngspice lowers the case of its
* sim_args and d_cosim reads them from the run's folder, so the card names
* build/rtl/kt_cosim.vvp and every run needs a copy of the logic there.
.include build/rtl/kt_cosim_model.sp

.subckt kt_logic DVDD VSS CLK EN BIAS_OK C1 C2 C3 C4 C5 C6 C7 OFF0 OFF1 OFF2 OFF3 OFF4
+ OFF5 OFF6 OFF7 OFF8 OFF9 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ CODE10 CODE11 CODE12 CODE13 READY RUN RST PRE VZ FL CHOP

* INPUT BUFFERS
* Only the lines between the logic and the analog blocks have stdcell buffers, so those
* blocks see real 1.2 V edges and loads. OFFSET, CODE and READY go to and from the bench
* through the bridges alone, because every PSP103 device costs time at each step.
xin_clk clk_b CLK DVDD VSS sg13g2_buf_1
xin_en en_b EN DVDD VSS sg13g2_buf_1
xin_bias bias_ok_b BIAS_OK DVDD VSS sg13g2_buf_1
xin_c1 c1_b C1 DVDD VSS sg13g2_buf_1
xin_c2 c2_b C2 DVDD VSS sg13g2_buf_1
xin_c3 c3_b C3 DVDD VSS sg13g2_buf_1
xin_c4 c4_b C4 DVDD VSS sg13g2_buf_1
xin_c5 c5_b C5 DVDD VSS sg13g2_buf_1
xin_c6 c6_b C6 DVDD VSS sg13g2_buf_1
xin_c7 c7_b C7 DVDD VSS sg13g2_buf_1

* LOGIC
* Both thresholds sit at DVDD/2 so that a clock edge never passes through an
* unknown state, which Verilog would take as a second edge.
.model kt_logic_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)
.model kt_logic_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} input_load=1f
+ t_rise=100p t_fall=100p)

ain [clk_b en_b bias_ok_b c1_b c2_b c3_b c4_b c5_b c6_b c7_b OFF0 OFF1 OFF2 OFF3
+ OFF4 OFF5 OFF6 OFF7 OFF8 OFF9]
+ [d_clk d_en d_bias_ok d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_off0 d_off1 d_off2 d_off3
+ d_off4 d_off5 d_off6 d_off7 d_off8 d_off9] kt_logic_in

alogic [d_clk d_en d_bias_ok d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_off0 d_off1 d_off2 d_off3
+ d_off4 d_off5 d_off6 d_off7 d_off8 d_off9]
+ [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9 d_code10
+ d_code11 d_code12 d_code13 d_ready d_run d_rst d_pre d_vz d_fl d_chop] kt_cosim_vvp

aout [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9 d_code10
+ d_code11 d_code12 d_code13 d_ready d_run d_rst d_pre d_vz d_fl d_chop]
+ [CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10
+ CODE11 CODE12 CODE13 READY run_a rst_a pre_a vz_a fl_a chop_a] kt_logic_out

* OUTPUT BUFFERS TO THE ANALOG BLOCKS
xout_run RUN run_a DVDD VSS sg13g2_buf_4
xout_rst RST rst_a DVDD VSS sg13g2_buf_4
xout_pre PRE pre_a DVDD VSS sg13g2_buf_4
xout_vz VZ vz_a DVDD VSS sg13g2_buf_4
xout_fl FL fl_a DVDD VSS sg13g2_buf_4
xout_chop CHOP chop_a DVDD VSS sg13g2_buf_4
.ends kt_logic
