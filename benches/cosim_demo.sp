sar_logic through d_cosim: one conversion from idle, then two back to back
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=833.333n
.param edge=100p

* supply through bench impedance
vsupply vdd_ext 0 {vdd}
rsupply vdd_ext vdd 1
csupply vdd 0 1n

* clock from a 100 ohm source into a clock buffer, rising edges at a quarter period
vclock clk_ext 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
rclock clk_ext clk_pad 100
xclock clk clk_pad vdd 0 sg13g2_buf_4

* Reset is released between the edges of clocks 1 and 2, and start is taken at the edges
* of clocks 5 and 20. The comparator pattern changes just after each falling edge and
* alternates every clock, so the first conversion reads 682 and the next two 341.
vrst rst_ext 0 pwl(0 0 {1.5*period} 0 {1.5*period+edge} {vdd})
vstart start_ext 0 pwl(0 0 {4.5*period} 0 {4.5*period+edge} {vdd} {5.5*period} {vdd}
+ {5.5*period+edge} 0 {19.5*period} 0 {19.5*period+edge} {vdd} {40*period} {vdd} {40*period+edge} 0)
vcomp comp_ext 0 pulse(0 {vdd} {1.75*period+10n} {edge} {edge} {period-edge} {2*period})
vlow low_ext 0 0
rrst rst_ext rst_pad 1k
rstart start_ext start_pad 1k
rcomp comp_ext comp_pad 1k
crst rst_pad 0 5f
cstart start_pad 0 5f
ccomp comp_pad 0 5f

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise={edge} t_fall={edge}
aclock [clk] [clk_d] to_digital
ainputs [rst_pad start_pad low_ext low_ext low_ext comp_pad] [rst_d start_d low_d sdi_d load_d comp_d] to_digital

* the library path is relative to a run folder two levels below build
.model sar_logic d_cosim simulation="../../cosim/sar_logic_cosim.so" delay=1n
alogic [clk_d rst_d start_d low_d sdi_d load_d comp_d]
+ [track_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d comp_out_d] sar_logic

* switch and plate controls through buffers into their next stages
abridge [track_d dp8_d dn8_d done_d] [track_l dp8_l dn8_l done_l] to_analog
xtrack track track_l vdd 0 sg13g2_buf_2
xdp8 dp8 dp8_l vdd 0 sg13g2_buf_2
xdn8 dn8 dn8_l vdd 0 sg13g2_buf_2
xdone done done_l vdd 0 sg13g2_buf_1
ctrack track 0 40f
cdp8 dp8 0 60f
cdn8 dn8 0 60f
cdone done 0 10f

* code bits read by the bench
acode [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] to_analog
bcode code 0 v=512*u(v(code9)-vdd/2)+256*u(v(code8)-vdd/2)+128*u(v(code7)-vdd/2)
+ +64*u(v(code6)-vdd/2)+32*u(v(code5)-vdd/2)+16*u(v(code4)-vdd/2)+8*u(v(code3)-vdd/2)
+ +4*u(v(code2)-vdd/2)+2*u(v(code1)-vdd/2)+u(v(code0)-vdd/2)

.control
save v(clk) v(track) v(dp8) v(dn8) v(done) v(code)
tran 1n 38.5u
let half = vdd/2
meas tran track_rise_1 when v(track)=half rise=1
meas tran track_fall_1 when v(track)=half fall=1
meas tran track_rise_3 when v(track)=half rise=3
meas tran track_fall_3 when v(track)=half fall=3
meas tran dp8_rise when v(dp8)=half rise=1
meas tran dp8_fall when v(dp8)=half fall=1
meas tran dn8_rise when v(dn8)=half rise=1
meas tran clk_rise_7 when v(clk)=half rise=7
meas tran done_rise_1 when v(done)=half rise=1
meas tran done_rise_2 when v(done)=half rise=2
meas tran done_rise_3 when v(done)=half rise=3
meas tran done_fall_1 when v(done)=half fall=1
meas tran track_10 when v(track)={0.1*vdd} rise=1
meas tran track_90 when v(track)={0.9*vdd} rise=1
let read_1 = done_rise_1 + 200n
let read_2 = done_rise_2 + 200n
let read_3 = done_rise_3 + 200n
meas tran code_first find v(code) at=read_1
meas tran code_second find v(code) at=read_2
meas tran code_third find v(code) at=read_3
echo "track_high_ns = $&((track_fall_1-track_rise_1)*1e9)"
echo "track_back_to_back_ns = $&((track_fall_3-track_rise_3)*1e9)"
echo "track_delay_ns = $&((track_rise_1-clk_rise_7)*1e9)"
echo "track_rise_ps = $&((track_90-track_10)*1e12)"
echo "dp8_high_ns = $&((dp8_fall-dp8_rise)*1e9)"
echo "dn8_first_ns = $&(dn8_rise*1e9)"
echo "done_high_ns = $&((done_fall_1-done_rise_1)*1e9)"
echo "done_period_ns = $&((done_rise_3-done_rise_2)*1e9)"
echo "code_first = $&code_first"
echo "code_second = $&code_second"
echo "code_third = $&code_third"
.endc
.end
