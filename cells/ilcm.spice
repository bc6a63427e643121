* ILCM top level with its controller
.include ilcm_analog.spice

.subckt ilcm vdd vss ibias ref en rst_n mult0 mult1 mult2 mult3 mult4 win0 win1 manual
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 code_in7 inj_in trim0 trim1 trim2 trim3
+ clkout locked err code0 code1 code2 code3 code4 code5 code6 code7

* Controller in Icarus; the bridges' own delays are set, since their defaults are 1 ns
.model ctrl_image d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/rtl/ilcm_ctrl_cosim.vvp"]
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* Sample the pins, the counter clock and the slow sample
abridge_in [ref cnt_clk rst_n en mult4 mult3 mult2 mult1 mult0 win1 win0 manual
+ code_in7 code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 inj_in slow]
+ [d_ref d_cnt d_rst_n d_en d_mult4 d_mult3 d_mult2 d_mult1 d_mult0 d_win1 d_win0 d_manual
+ d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_inj_in d_slow] ctrl_in
actrl [d_ref d_cnt d_rst_n d_en d_mult4 d_mult3 d_mult2 d_mult1 d_mult0 d_win1 d_win0 d_manual
+ d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_inj_in d_slow]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_inj_en d_div_en d_locked d_err] ctrl_image
abridge_out [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_inj_en d_div_en d_locked d_err]
+ [code7 code6 code5 code4 code3 code2 code1 code0 inj_en div_en locked err] ctrl_out

* Analog blocks
xa vdd vss ibias ref en trim0 trim1 trim2 trim3 code0 code1 code2 code3 code4 code5 code6 code7 inj_en div_en
+ clkout cnt_clk slow vring n0 n1 n2 n3 n4 ilcm_analog
.ends ilcm
