* supplies through bench impedance and decoupling
vsupply vdd_ext 0 {vdd}
rsupply vdd_ext vdd 1
csupply vdd 0 1n
vreference vref_ext 0 {vref}
rreference vref_ext vref 5
creference vref 0 1n

* the core before every other device, so that its mismatch draws come first in every deck
xcore vinp vinn track dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 clk dout vref vdd 0 sapmon_core

* clock from a 100 ohm source into a stdcell clock buffer
.param tclk=833.333n edge=100p
vclock clk_ext 0 pulse(0 {vdd} {tclk/4} {edge} {edge} {tclk/2-edge} {tclk})
rclock clk_ext clk_pad 100
xclock clk clk_pad vdd 0 sg13g2_buf_4

* bridges at half the supply, with real edges into the buffers
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise={edge} t_fall={edge}
aclock [clk] [clk_d] to_digital

* core controls through stdcell buffers
xtrack_buffer track track_l vdd 0 sg13g2_buf_2
xdp8_buffer dp8 dp8_l vdd 0 sg13g2_buf_2
xdp7_buffer dp7 dp7_l vdd 0 sg13g2_buf_2
xdp6_buffer dp6 dp6_l vdd 0 sg13g2_buf_2
xdp5_buffer dp5 dp5_l vdd 0 sg13g2_buf_2
xdp4_buffer dp4 dp4_l vdd 0 sg13g2_buf_2
xdp3_buffer dp3 dp3_l vdd 0 sg13g2_buf_2
xdp2_buffer dp2 dp2_l vdd 0 sg13g2_buf_2
xdp1_buffer dp1 dp1_l vdd 0 sg13g2_buf_2
xdp0_buffer dp0 dp0_l vdd 0 sg13g2_buf_2
xdn8_buffer dn8 dn8_l vdd 0 sg13g2_buf_2
xdn7_buffer dn7 dn7_l vdd 0 sg13g2_buf_2
xdn6_buffer dn6 dn6_l vdd 0 sg13g2_buf_2
xdn5_buffer dn5 dn5_l vdd 0 sg13g2_buf_2
xdn4_buffer dn4 dn4_l vdd 0 sg13g2_buf_2
xdn3_buffer dn3 dn3_l vdd 0 sg13g2_buf_2
xdn2_buffer dn2 dn2_l vdd 0 sg13g2_buf_2
xdn1_buffer dn1 dn1_l vdd 0 sg13g2_buf_2
xdn0_buffer dn0 dn0_l vdd 0 sg13g2_buf_2
acomparator [dout] [dout_d] to_digital

* input through the source resistance
rsource_p src_p vinp 10k
rsource_n src_n vinn 10k

* 1 Tohm on every node for the operating point, in which the top plates float
.option rshunt=1e12
