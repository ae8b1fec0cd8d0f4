* CTRL AS RTL IN ICARUS
* The bridges and d_cosim default to 1 ns of delay. They are set to 10 ps so that the control bits follow the strobe
* by the 50 ps dac_bridge edge alone.
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_cosim"] delay=10p

Actrl_in [rst_n strobe test_mode1 test_mode0 code7 code6 code5 code4 code3 code2 code1 code0]
+ [d_rst_n d_strobe d_test_mode1 d_test_mode0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ ctrl_in
Actrl [d_rst_n d_strobe d_test_mode1 d_test_mode0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_wa2 d_wa1 d_wa0 d_wb2 d_wb1 d_wb0 d_sa d_sb] ctrl_rtl
Actrl_out [d_wa2 d_wa1 d_wa0 d_wb2 d_wb1 d_wb0 d_sa d_sb] [wa2 wa1 wa0 wb2 wb1 wb0 sa sb] ctrl_out
