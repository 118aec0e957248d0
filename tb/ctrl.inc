* 10 MHz clock
* the clock reaches only the co-simulated logic, so it is a digital source; an
* analog clock edge through adc_bridge cost about 100 time steps an edge
vclk_control clk_control 0 1
aclk clk_control d_clk clock_source
.model clock_source d_osc(cntl_array=[0 2] freq_array=[1e7 1e7] duty_cycle=0.5 init_phase=0)

* logic inputs
ain [in_rstn in_cal in_wr in_stim cmp in_code7 in_code6 in_code5 in_code4 in_code3 in_code2 in_code1 in_code0
+ in_rsel3 in_rsel2 in_rsel1 in_rsel0]
+ [d_rstn d_cal d_wr d_stim d_cmp d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_rsel3 d_rsel2 d_rsel1 d_rsel0] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})

* elmis_ctrl
actrl [d_rstn d_clk d_cal d_wr d_stim d_cmp d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_rsel3 d_rsel2 d_rsel1 d_rsel0]
+ [d_busy d_err d_cal_on d_s_rst d_s_dump d_s_int d_s_elec d_mute
+ d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_rd13 d_rd12 d_rd11 d_rd10 d_rd9 d_rd8 d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0] ctrl
* an output delay as long as the largest time step keeps d_cosim from cutting back
* an analog step that the Verilog side has already passed (a time reversal error),
* so every output lands exactly 50 ns after the clock edge that made it
.model ctrl d_cosim(simulation="ivlng" delay=50n sim_args=["$ROOT/build/rtl/elmis_ctrl.vvp"])

* logic outputs, into the output cells inside elmis_top and into bench nodes
aout [d_busy d_err d_cal_on d_s_rst d_s_dump d_s_int d_s_elec d_mute
+ d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_rd13 d_rd12 d_rd11 d_rd10 d_rd9 d_rd8 d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0]
+ [l_busy l_err l_cal_on c_s_rst l_s_dump l_s_int l_s_elec l_mute
+ l_sel11 l_sel10 l_sel9 l_sel8 l_sel7 l_sel6 l_sel5 l_sel4 l_sel3 l_sel2 l_sel1 l_sel0
+ l_rd13 l_rd12 l_rd11 l_rd10 l_rd9 l_rd8 l_rd7 l_rd6 l_rd5 l_rd4 l_rd3 l_rd2 l_rd1 l_rd0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* The logic's outputs stay low for their first 50 ns output delay, so the operating point would
* leave the reset open, with int and the irst pin near vddh, and the pin would settle through its
* 2 pF for tens of us, into the first pedestals. The reset is held closed, the logic's reset
* state, until the logic has taken s_rst over at 0.5 us.
brst l_s_rst 0 v = time < 0.5u ? v(vdd) : v(c_s_rst)
