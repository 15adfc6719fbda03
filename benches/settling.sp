input settling in one clock of tracking after an opposite near-full-scale sample
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/sar_comparator.spice
.include $ROOT/cells/sapmon_core.spice

.param tclk=833.333n
.param edge=100p
.param swing=0.4375

* supplies through bench impedance and decoupling
vsupply vdd_ext 0 {vdd}
rsupply vdd_ext vdd 1
csupply vdd 0 1n
vreference vref_ext 0 {vref}
rreference vref_ext vref 5
creference vref 0 1n

* clock from a 100 ohm source into a stdcell clock buffer
vclock clk_ext 0 pulse(0 {vdd} {tclk/4} {edge} {edge} {tclk/2-edge} {tclk})
rclock clk_ext clk_pad 100
xclock clk clk_pad vdd 0 sg13g2_buf_4

* -0.875 FS tracked for ten clocks, ten clocks of idle in which the input steps to +0.875 FS,
* then one clock of tracking (the sample under test). The reference repeats the same ten
* clocks of tracking, ten of idle and one of tracking with the input left at +0.875 FS, so it
* differs only in the sample before it; at ff_hot the boost droops over long tracking, and a
* reference taken at the end of a long track would move with that droop.
.param t1={tclk/4+2*tclk}
.param t2={t1+10*tclk}
.param t3={t2+10*tclk}
.param t4={t3+tclk}
.param t5={t4+3*tclk}
.param t6={t5+10*tclk}
.param t7={t6+10*tclk}
.param t8={t7+tclk}
.param tstep={t2+5*tclk}
vtrack track_in 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd}
+ {t4+edge} 0 {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0 {t7} 0 {t7+edge} {vdd} {t8} {vdd} {t8+edge} 0)
xtrack_buffer track track_in vdd 0 sg13g2_buf_2
xlow_buffer low 0 vdd 0 sg13g2_buf_2

* input through the source resistance
vsource_p src_p 0 pwl(0 {0.5-swing} {tstep} {0.5-swing} {tstep+edge} {0.5+swing})
vsource_n src_n 0 pwl(0 {0.5+swing} {tstep} {0.5+swing} {tstep+edge} {0.5-swing})
rsource_p src_p vinp 10k
rsource_n src_n vinn 10k

xcore vinp vinn track low low low low low low low low low low low low low low low low low low clk dout vref vdd 0 sapmon_core
xload dout_load dout vdd 0 sg13g2_inv_1

* the top plates float in the operating point while the switches are open, so every node gets 1 Tohm
.option reltol=1e-4 rshunt=1e12
.save v(xcore.topp) v(xcore.topn)
.tran {tclk/20} {t8+tclk}

.control
run
let tclk = 833.333e-9
let t4 = tclk/4 + 23*tclk
let t8 = t4 + 24*tclk
let after_opposite = t4 + tclk/4
let after_same = t8 + tclk/4
let held = v(xcore.topp) - v(xcore.topn)
meas tran opposite find held at=$&after_opposite
meas tran same find held at=$&after_same
let lsb = 2/1024
let input = 2*0.4375
let error_lsb = abs(opposite - same)/abs(same)*input/lsb
let held_gain = same/input
echo "held_gain = $&held_gain"
echo "error_lsb = $&error_lsb"
.endc
.end
