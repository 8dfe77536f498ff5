* FIR DAC shift register, reset synchroniser and chop clock: the loop's logic in Icarus, with kit buffers on every output

.subckt shift_register clk rst_n chop_en d q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 rst_sync_n chop vdd vss

* XSPICE delays default to 1 ns, so every one is set here. With the 100 ps output
* ramp, the 150 ps register delay matches the kit flop's 0.2 ns clock-to-q at light load.

* inputs, thresholds at half supply
Ainputs [clk rst_n chop_en d] [clk_bit rst_n_bit chop_en_bit d_bit] input_bridge
.model input_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* loop's logic
* d_cosim takes the first element of each vector as the most significant bit of the
* wrapper port, so the inputs run clk, rst_n, chop_en, d and the outputs q11 down to q0,
* qn11 down to qn0, then rst_sync_n and chop.
Aregister [clk_bit rst_n_bit chop_en_bit d_bit] [q11_bit q10_bit q9_bit q8_bit q7_bit q6_bit q5_bit q4_bit q3_bit q2_bit q1_bit q0_bit qn11_bit qn10_bit qn9_bit qn8_bit qn7_bit qn6_bit qn5_bit qn4_bit qn3_bit qn2_bit qn1_bit qn0_bit rst_sync_n_bit chop_bit] register_model
* ngspice lower-cases the model line, so the path is relative: every deck links
* build/cosim/firdac_sr_cosim.vvp into its run folder before the first analysis.
.model register_model d_cosim simulation="ivlng" sim_args=["firdac_sr_cosim.vvp"] delay=150p

* outputs
Aoutputs [q11_bit q10_bit q9_bit q8_bit q7_bit q6_bit q5_bit q4_bit q3_bit q2_bit q1_bit q0_bit qn11_bit qn10_bit qn9_bit qn8_bit qn7_bit qn6_bit qn5_bit qn4_bit qn3_bit qn2_bit qn1_bit qn0_bit rst_sync_n_bit chop_bit] [q11_raw q10_raw q9_raw q8_raw q7_raw q6_raw q5_raw q4_raw q3_raw q2_raw q1_raw q0_raw qn11_raw qn10_raw qn9_raw qn8_raw qn7_raw qn6_raw qn5_raw qn4_raw qn3_raw qn2_raw qn1_raw qn0_raw rst_sync_n_raw chop_raw] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* output buffers
Xbuffer_q0 q0 q0_raw vdd vss sg13g2_buf_2 ; two tap gates and their route
Xbuffer_q1 q1 q1_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_q2 q2 q2_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_q3 q3 q3_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_q4 q4 q4_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_q5 q5 q5_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_q6 q6 q6_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_q7 q7 q7_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_q8 q8 q8_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_q9 q9 q9_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_q10 q10 q10_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_q11 q11 q11_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_qn0 qn0 qn0_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_qn1 qn1 qn1_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_qn2 qn2 qn2_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_qn3 qn3 qn3_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_qn4 qn4 qn4_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_qn5 qn5 qn5_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_qn6 qn6 qn6_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_qn7 qn7 qn7_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_qn8 qn8 qn8_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_qn9 qn9 qn9_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_qn10 qn10 qn10_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0
Xbuffer_qn11 qn11 qn11_raw vdd vss sg13g2_buf_2 ; as Xbuffer_q0

Xbuffer_rst_sync_n rst_sync_n rst_sync_n_raw vdd vss sg13g2_buf_1 ; one reset inverter beside the register
Xbuffer_chop chop chop_raw vdd vss sg13g2_buf_1 ; the chop driver's first cell

* wire estimate
Cwire_q0 q0 vss 30f ; route to one main and one compensating tap
Cwire_q1 q1 vss 30f ; as Cwire_q0
Cwire_q2 q2 vss 30f ; as Cwire_q0
Cwire_q3 q3 vss 30f ; as Cwire_q0
Cwire_q4 q4 vss 30f ; as Cwire_q0
Cwire_q5 q5 vss 30f ; as Cwire_q0
Cwire_q6 q6 vss 30f ; as Cwire_q0
Cwire_q7 q7 vss 30f ; as Cwire_q0
Cwire_q8 q8 vss 30f ; as Cwire_q0
Cwire_q9 q9 vss 30f ; as Cwire_q0
Cwire_q10 q10 vss 30f ; as Cwire_q0
Cwire_q11 q11 vss 30f ; as Cwire_q0
Cwire_qn0 qn0 vss 30f ; as Cwire_q0
Cwire_qn1 qn1 vss 30f ; as Cwire_q0
Cwire_qn2 qn2 vss 30f ; as Cwire_q0
Cwire_qn3 qn3 vss 30f ; as Cwire_q0
Cwire_qn4 qn4 vss 30f ; as Cwire_q0
Cwire_qn5 qn5 vss 30f ; as Cwire_q0
Cwire_qn6 qn6 vss 30f ; as Cwire_q0
Cwire_qn7 qn7 vss 30f ; as Cwire_q0
Cwire_qn8 qn8 vss 30f ; as Cwire_q0
Cwire_qn9 qn9 vss 30f ; as Cwire_q0
Cwire_qn10 qn10 vss 30f ; as Cwire_q0
Cwire_qn11 qn11 vss 30f ; as Cwire_q0
Cwire_rst_sync_n rst_sync_n vss 10f ; short route to the reset inverter
Cwire_chop chop vss 30f ; route across to the chop driver at OTA1

.ends shift_register
