* sar_logic through d_cosim, its outputs back through bridges
alogic [clk_d rst_n_d start_d low_d low_d low_d dout_d]
+ [track_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d comp_out_d] sar_logic
alogic_out [track_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d comp_out_d]
+ [track_l dp8_l dp7_l dp6_l dp5_l dp4_l dp3_l dp2_l dp1_l dp0_l dn8_l dn7_l dn6_l dn5_l dn4_l dn3_l dn2_l dn1_l dn0_l
+ code9_l code8_l code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l done_l comp_out_l] to_analog

* test_mode, code_sdi and code_load held low
vlow low_a 0 0
alow [low_a] [low_d] to_digital

* reset released after two clocks
vrst_n rst_n_a 0 pwl(0 0 {2*tclk} 0 {2*tclk+edge} {vdd})
arst_n [rst_n_a] [rst_n_d] to_digital
