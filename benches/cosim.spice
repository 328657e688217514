* REFERENCE CLOCK
* Rising edges on the tone's rising zero crossings, 1 ns edges into 50 Ohm and a kit inverter pair.
* clock_high is the high time and clock_first_edge the first rising edge. An early
* clock starts one period late.
vclock clock_source 0 pulse(0 {vdig} {clock_first_edge} 1n 1n {clock_high-1n} {1/f_tone})
rclock clock_source clock_in 50
xclock_inv clock_in 0 0 vdig vdig clock_b sky130_fd_sc_hd__inv_1
xclock_buf clock_b 0 0 vdig vdig clk sky130_fd_sc_hd__inv_2

* SEARCH LOGIC
* The RTL runs in Icarus through d_cosim. Bridge delays are cut to 10 ps so that the clock path adds no
* more lag than the kit cells do; the bridges switch at vdig/2 to give the RTL no unknown level.
abridge_in [clk rst_n cmp_q] [clk_d rst_n_d cmp_q_d] to_logic
.model to_logic adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p
acalibration [clk_d rst_n_d cmp_q_d] [code6_d code5_d code4_d code3_d code2_d code1_d code0_d cmp_clk_d locked_d] search_logic
.model search_logic d_cosim simulation="ivlng" sim_args=["./lumquad_cal.vvp"] delay=10p
abridge_out [code6_d code5_d code4_d code3_d code2_d code1_d code0_d cmp_clk_d locked_d]
+ [code6_l code5_l code4_l code3_l code2_l code1_l code0_l cmp_clk_l locked_l] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdig} t_rise=100p t_fall=100p

* OUTPUT BUFFERS
xcode_buf0 code0_l 0 0 vdig vdig code0 sky130_fd_sc_hd__buf_1
xcode_buf1 code1_l 0 0 vdig vdig code1 sky130_fd_sc_hd__buf_1
xcode_buf2 code2_l 0 0 vdig vdig code2 sky130_fd_sc_hd__buf_1
xcode_buf3 code3_l 0 0 vdig vdig code3 sky130_fd_sc_hd__buf_1
xcode_buf4 code4_l 0 0 vdig vdig code4 sky130_fd_sc_hd__buf_1
xcode_buf5 code5_l 0 0 vdig vdig code5 sky130_fd_sc_hd__buf_1
xcode_buf6 code6_l 0 0 vdig vdig code6 sky130_fd_sc_hd__buf_1
xclock_out cmp_clk_l 0 0 vdig vdig cmp_clk sky130_fd_sc_hd__clkbuf_1
xlocked_buf locked_l 0 0 vdig vdig locked sky130_fd_sc_hd__buf_1
