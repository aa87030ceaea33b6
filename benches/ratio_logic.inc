.subckt ratio_logic clk rst_n pd wc0 wc1 wc2 wc3 d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l f1 f2 f3 code0 code1 code2 code3 code4 code5 code6 valid sleep init run zero zero_hold z0 z1 z2 z3 z4 z5 z6 dvdd dvss

* the clock keeps its buffer, whose delay sets when the control outputs switch against the phases; the other
* input pins are each a flop input and its wire
xin_clk clk dvss dvss dvdd dvdd clk_buf sky130_fd_sc_hd__buf_2
cin_rst_n rst_n dvss 5f
cin_pd pd dvss 5f
cin_wc0 wc0 dvss 5f
cin_wc1 wc1 dvss 5f
cin_wc2 wc2 dvss 5f
cin_wc3 wc3 dvss 5f
cin_d1h d1h dvss 5f
cin_d1l d1l dvss 5f
cin_d2h d2h dvss 5f
cin_d2l d2l dvss 5f
cin_d3h d3h dvss 5f
cin_d3l d3l dvss 5f
cin_d4h d4h dvss 5f
cin_d4l d4l dvss 5f
cin_d5h d5h dvss 5f
cin_d5l d5l dvss 5f
cin_f1 f1 dvss 5f
cin_f2 f2 dvss 5f
cin_f3 f3 dvss 5f

* bridges and logic
* equal thresholds at dvdd/2 keep the bridge from ever reporting an unknown level
* the 300 ps model delay stands in for the clock tree and clock-to-output delay of the placed logic
aadc [ clk_buf rst_n pd wc0 wc1 wc2 wc3 d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l f1 f2 f3 ] [ clk_in rst_n_in pd_in
+ wc0_in wc1_in wc2_in wc3_in d1h_in d1l_in d2h_in d2l_in d3h_in d3l_in d4h_in d4l_in d5h_in d5l_in f1_in f2_in
+ f3_in ] ratio_logic_adc
acontrol [ clk_in rst_n_in pd_in wc0_in wc1_in wc2_in wc3_in d1h_in d1l_in d2h_in d2l_in d3h_in d3l_in d4h_in
+ d4l_in d5h_in d5l_in f1_in f2_in f3_in ] [ code0_out code1_out code2_out code3_out code4_out code5_out
+ code6_out valid_out sleep_out init_out run_out zero_out zero_hold_out z0_out z1_out z2_out z3_out z4_out
+ z5_out z6_out ] ratio_logic_cosim
adac [ code0_out code1_out code2_out code3_out code4_out code5_out code6_out valid_out sleep_out init_out
+ run_out zero_out zero_hold_out z0_out z1_out z2_out z3_out z4_out z5_out z6_out ] [ code0 code1 code2 code3
+ code4 code5 code6 valid sleep_drv init_drv run_drv zero_drv zero_hold_drv z0 z1 z2 z3 z4 z5 z6 ]
+ ratio_logic_dac
.model ratio_logic_adc adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=20p fall_delay=20p
.model ratio_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/ratio_ctrl.vvp"] delay=300p
.model ratio_logic_dac dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=200p t_fall=200p input_load=1f

* output buffers, only where the analog part listens; the codes are read at the bridge
xout_sleep sleep_drv dvss dvss dvdd dvdd sleep sky130_fd_sc_hd__buf_2
xout_init init_drv dvss dvss dvdd dvdd init sky130_fd_sc_hd__buf_2
xout_run run_drv dvss dvss dvdd dvdd run sky130_fd_sc_hd__buf_2
xout_zero zero_drv dvss dvss dvdd dvdd zero sky130_fd_sc_hd__buf_2
xout_zero_hold zero_hold_drv dvss dvss dvdd dvdd zero_hold sky130_fd_sc_hd__buf_2
.ends ratio_logic
