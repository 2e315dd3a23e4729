jinbridge sequencer in d_cosim, pairs 1, decision tied low

.param vdd=1.2
.param sequencer_library="build/cosim/jinbridge_cosim_pairs1.so"

vdd vdd 0 {vdd}

* clock rising at 31.25 ns + k 62.5 ns, reset released at 100 ns
vclock clock_source 0 pulse(0 {vdd} 31n 0.5n 0.5n 30.75n 62.5n)
rclock clock_source clk 100
vreset reset_source 0 pwl(0 0 100n 0 100.5n {vdd})
rreset reset_source rst_n 100
vdecision decision_source 0 0
rdecision decision_source decision 100

ainputs [decision rst_n clk] [d_decision d_rst_n d_clk] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10

* output vector is listed from out[56] down to out[0]
asequencer [d_decision d_rst_n d_clk]
+ [d_cal_valid d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal_done d_valid d_code9
+ d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0 d_trimn3 d_trimn2 d_trimn1 d_trimn0 d_trimp3 d_trimp2 d_trimp1
+ d_trimp0 d_dac_n13 d_dac_n12 d_dac_n11 d_dac_n10 d_dac_n9 d_dac_n8 d_dac_n7
+ d_dac_n6 d_dac_n5 d_dac_n4 d_dac_n3 d_dac_n2 d_dac_n1 d_dac_n0 d_dac_p13
+ d_dac_p12 d_dac_p11 d_dac_p10 d_dac_p9 d_dac_p8 d_dac_p7 d_dac_p6 d_dac_p5
+ d_dac_p4 d_dac_p3 d_dac_p2 d_dac_p1 d_dac_p0 d_latch_set d_sample_top d_sample]
+ sequencer
.model sequencer d_cosim simulation={sequencer_library} delay=1e-10

aoutputs
+ [d_cal_valid d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal_done d_valid d_code9
+ d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0 d_trimn3 d_trimn2 d_trimn1 d_trimn0 d_trimp3 d_trimp2 d_trimp1
+ d_trimp0 d_dac_n13 d_dac_n12 d_dac_n11 d_dac_n10 d_dac_n9 d_dac_n8 d_dac_n7
+ d_dac_n6 d_dac_n5 d_dac_n4 d_dac_n3 d_dac_n2 d_dac_n1 d_dac_n0 d_dac_p13
+ d_dac_p12 d_dac_p11 d_dac_p10 d_dac_p9 d_dac_p8 d_dac_p7 d_dac_p6 d_dac_p5
+ d_dac_p4 d_dac_p3 d_dac_p2 d_dac_p1 d_dac_p0 d_latch_set d_sample_top d_sample]
+ [cal_valid trim4 trim3 trim2 trim1 trim0 cal_done valid code9
+ code8 code7 code6 code5 code4 code3 code2 code1
+ code0 trimn3 trimn2 trimn1 trimn0 trimp3 trimp2 trimp1
+ trimp0 dac_n13 dac_n12 dac_n11 dac_n10 dac_n9 dac_n8 dac_n7
+ dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 dac_p13
+ dac_p12 dac_p11 dac_p10 dac_p9 dac_p8 dac_p7 dac_p6 dac_p5
+ dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 latch_set sample_top sample]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=1e-10 t_fall=1e-10

.control
tran 0.1n 14u
meas tran sample_top_wait find v(sample_top) at=1000n
meas tran sample_top_rise when v(sample_top)=0.6 rise=1 td=2600n
meas tran sample_top_fall when v(sample_top)=0.6 fall=1
meas tran latch_set_rise when v(latch_set)=0.6 rise=1
meas tran latch_set_fall when v(latch_set)=0.6 fall=1
meas tran latch_set_last_rise when v(latch_set)=0.6 rise=8
meas tran sample_rise when v(sample)=0.6 rise=1
meas tran sample_fall when v(sample)=0.6 fall=1
meas tran cal_done_rise when v(cal_done)=0.6 rise=1
meas tran trimp3_first_trial find v(trimp3) at=2300n
meas tran dac_n9_first_reset find v(dac_n9) at=2300n
meas tran code7_first_b find v(code7) at=3810n
meas tran code0_first_b find v(code0) at=3810n
meas tran trimp3_end find v(trimp3) at=12900n
* the first calibration conversion's reset codes in the bias wait
meas tran dac_p5_wait find v(dac_p5) at=1000n
meas tran dac_p4_wait find v(dac_p4) at=1000n
meas tran dac_n4_wait find v(dac_n4) at=1000n
meas tran dac_n0_wait find v(dac_n0) at=1000n
* sampling codes in the last calibration period, and with the top plates held through the eight
* settling periods before CAL_DONE rises at 12.34 us
meas tran dac_n9_before_done find v(dac_n9) at=10310n
meas tran dac_n13_before_done find v(dac_n13) at=10310n
meas tran dac_p4_before_done find v(dac_p4) at=10310n
meas tran sample_top_last_cal find v(sample_top) at=10310n
meas tran sample_top_settling find v(sample_top) at=11600n
meas tran dac_n9_settling find v(dac_n9) at=11600n
meas tran dac_n5_settling find v(dac_n5) at=11600n
* sampling codes in period 2 of the first conversion
meas tran dac_p4_sampling find v(dac_p4) at=12480n
meas tran dac_p0_sampling find v(dac_p0) at=12480n
meas tran dac_n4_sampling find v(dac_n4) at=12480n
meas tran dac_n0_sampling find v(dac_n0) at=12480n
meas tran dac_n3_sampling find v(dac_n3) at=12480n
meas tran cal_valid_rise when v(cal_valid)=0.6 rise=1
meas tran cal_valid_fall when v(cal_valid)=0.6 fall=1
meas tran cal_valid_last_rise when v(cal_valid)=0.6 rise=10
meas tran valid_rise when v(valid)=0.6 rise=1
meas tran valid_fall when v(valid)=0.6 fall=1
* strobe widths in clock periods, before and just after CAL_DONE rises at 12.34 us
meas tran vdd_level find v(vdd) at=1u
meas tran cal_valid_before integ v(cal_valid) from=0 to=12.36u
meas tran cal_valid_after integ v(cal_valid) from=12.36u to=14u
meas tran valid_before integ v(valid) from=0 to=12.36u
let cal_valid_periods_calibration = cal_valid_before / (vdd_level * 62.5n)
let cal_valid_periods_conversion = cal_valid_after / (vdd_level * 62.5n)
let valid_periods_calibration = valid_before / (vdd_level * 62.5n)
print cal_valid_periods_calibration
print cal_valid_periods_conversion
print valid_periods_calibration
.endc
.end
