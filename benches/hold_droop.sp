hold droop of the sampled input over a conversion
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/sar_comparator.spice
.include $ROOT/cells/sapmon_core.spice
.include $ROOT/benches/converter.inc

* +0.875 FS held through the source resistance
vsource_p src_p 0 0.9375
vsource_n src_n 0 0.0625

* track in clock 0 only, from the third clock
.param t0={2*tclk+tclk/4}
.param tend={t0+11*tclk}
vtrack track_l 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t0+tclk} {vdd} {t0+tclk+edge} 0)

* decisions of +0.875 FS, one capacitor a clock from clock 2, all back to reset at clock 11
vp8 dp8_l 0 pwl(0 0 {t0+2*tclk} 0 {t0+2*tclk+edge} {vdd} {tend} {vdd} {tend+edge} 0)
vp7 dp7_l 0 pwl(0 0 {t0+3*tclk} 0 {t0+3*tclk+edge} {vdd} {tend} {vdd} {tend+edge} 0)
vp6 dp6_l 0 pwl(0 0 {t0+4*tclk} 0 {t0+4*tclk+edge} {vdd} {tend} {vdd} {tend+edge} 0)
vp5 dp5_l 0 pwl(0 0 {t0+5*tclk} 0 {t0+5*tclk+edge} {vdd} {tend} {vdd} {tend+edge} 0)
vn4 dn4_l 0 pwl(0 0 {t0+6*tclk} 0 {t0+6*tclk+edge} {vdd} {tend} {vdd} {tend+edge} 0)
vp3 dp3_l 0 pwl(0 0 {t0+7*tclk} 0 {t0+7*tclk+edge} {vdd} {tend} {vdd} {tend+edge} 0)
vn2 dn2_l 0 pwl(0 0 {t0+8*tclk} 0 {t0+8*tclk+edge} {vdd} {tend} {vdd} {tend+edge} 0)
vn1 dn1_l 0 pwl(0 0 {t0+9*tclk} 0 {t0+9*tclk+edge} {vdd} {tend} {vdd} {tend+edge} 0)
vn0 dn0_l 0 pwl(0 0 {t0+10*tclk} 0 {t0+10*tclk+edge} {vdd} {tend} {vdd} {tend+edge} 0)

* capacitors that stay at vref
vp4 dp4_l 0 0
vp2 dp2_l 0 0
vp1 dp1_l 0 0
vp0 dp0_l 0 0
vn8 dn8_l 0 0
vn7 dn7_l 0 0
vn6 dn6_l 0 0
vn5 dn5_l 0 0
vn3 dn3_l 0 0

.control
save v(xcore.topp) v(xcore.topn) v(vinp) v(vinn)
tran 41.667n 12.5u
let tclk = 833.333e-9
let t0 = 2.25 * tclk
let tfirst = t0 + 1.5 * tclk
let tlast = t0 + 11.5 * tclk
meas tran pfirst find v(xcore.topp) at=$&tfirst
meas tran nfirst find v(xcore.topn) at=$&tfirst
meas tran plast find v(xcore.topp) at=$&tlast
meas tran nlast find v(xcore.topn) at=$&tlast
let droop_p_mv = (plast - pfirst) * 1e3
let droop_n_mv = (nlast - nfirst) * 1e3
let droop_lsb = abs(droop_p_mv - droop_n_mv) / 1.953
echo "droop_p_mv = $&droop_p_mv"
echo "droop_n_mv = $&droop_n_mv"
echo "droop_lsb = $&droop_lsb"
.endc
.end
