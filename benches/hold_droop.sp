hold droop of the sampled input over ten clocks
.include cells/sar_bootstrap.spice
.include cells/sar_dac.spice
.include cells/sar_driver.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk=833.33n
.param tidle=100u
.param t0={tidle+2u}
.param edge=1n
.param vinp=0.9375
.param vinn=0.0625

* supplies ramp up, so the boost capacitors start empty
vdd vdd 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u {vref})

* input through the source resistance
vsp sourcep 0 dc {vinp}
vsn sourcen 0 dc {vinn}
rsp sourcep vinp 10k
rsn sourcen vinn 10k

* track in clock 0 only
vtrack trackin 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t0+tclk} {vdd} {t0+tclk+edge} 0)
XBT track trackin vdd 0 sg13g2_buf_4
XSP vinp topp track vdd 0 sar_bootstrap
XSN vinn topn track vdd 0 sar_bootstrap

* dac with its comparator load
XDAC topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 sar_dac
ccp topp 0 5f
ccn topn 0 5f

* decisions of a +0.875 FS input, one capacitor a clock from clock 2, all back to reset at clock 11
.param tend={t0+11*tclk}
vcp8 cp8 0 pwl(0 0 {t0+2*tclk} 0 {t0+2*tclk+edge} {vdd} {tend} {vdd} {tend+edge} 0)
vcp7 cp7 0 pwl(0 0 {t0+3*tclk} 0 {t0+3*tclk+edge} {vdd} {tend} {vdd} {tend+edge} 0)
vcp6 cp6 0 pwl(0 0 {t0+4*tclk} 0 {t0+4*tclk+edge} {vdd} {tend} {vdd} {tend+edge} 0)
vcp5 cp5 0 pwl(0 0 {t0+5*tclk} 0 {t0+5*tclk+edge} {vdd} {tend} {vdd} {tend+edge} 0)
vcn4 cn4 0 pwl(0 0 {t0+6*tclk} 0 {t0+6*tclk+edge} {vdd} {tend} {vdd} {tend+edge} 0)
vcp3 cp3 0 pwl(0 0 {t0+7*tclk} 0 {t0+7*tclk+edge} {vdd} {tend} {vdd} {tend+edge} 0)
vcn2 cn2 0 pwl(0 0 {t0+8*tclk} 0 {t0+8*tclk+edge} {vdd} {tend} {vdd} {tend+edge} 0)
vcn1 cn1 0 pwl(0 0 {t0+9*tclk} 0 {t0+9*tclk+edge} {vdd} {tend} {vdd} {tend+edge} 0)
vcn0 cn0 0 pwl(0 0 {t0+10*tclk} 0 {t0+10*tclk+edge} {vdd} {tend} {vdd} {tend+edge} 0)
XBP8 dp8 cp8 vdd 0 sg13g2_buf_1
XBP7 dp7 cp7 vdd 0 sg13g2_buf_1
XBP6 dp6 cp6 vdd 0 sg13g2_buf_1
XBP5 dp5 cp5 vdd 0 sg13g2_buf_1
XBP3 dp3 cp3 vdd 0 sg13g2_buf_1
XBN4 dn4 cn4 vdd 0 sg13g2_buf_1
XBN2 dn2 cn2 vdd 0 sg13g2_buf_1
XBN1 dn1 cn1 vdd 0 sg13g2_buf_1
XBN0 dn0 cn0 vdd 0 sg13g2_buf_1

* bottom-plate drivers
XDP8 dp8 bp8 vref vdd 0 sar_driver wn=0.5u wp=1.5u
XDP7 dp7 bp7 vref vdd 0 sar_driver wn=0.25u wp=0.75u
XDP6 dp6 bp6 vref vdd 0 sar_driver wn=0.15u wp=0.4u
XDP5 dp5 bp5 vref vdd 0 sar_driver wn=0.15u wp=0.2u
XDP4 0 bp4 vref vdd 0 sar_driver
XDP3 dp3 bp3 vref vdd 0 sar_driver
XDP2 0 bp2 vref vdd 0 sar_driver
XDP1 0 bp1 vref vdd 0 sar_driver
XDP0 0 bp0 vref vdd 0 sar_driver
XDN8 0 bn8 vref vdd 0 sar_driver wn=0.5u wp=1.5u
XDN7 0 bn7 vref vdd 0 sar_driver wn=0.25u wp=0.75u
XDN6 0 bn6 vref vdd 0 sar_driver wn=0.15u wp=0.4u
XDN5 0 bn5 vref vdd 0 sar_driver wn=0.15u wp=0.2u
XDN4 dn4 bn4 vref vdd 0 sar_driver
XDN3 0 bn3 vref vdd 0 sar_driver
XDN2 dn2 bn2 vref vdd 0 sar_driver
XDN1 dn1 bn1 vref vdd 0 sar_driver
XDN0 dn0 bn0 vref vdd 0 sar_driver

.option method=gear reltol=1e-4
.save v(topp) v(topn) v(vinp) v(vinn)
.tran 2n {t0+11.6*tclk}

.control
run
let tclk = 833.33e-9
let t0 = 102e-6
let tfirst = t0 + 1.5 * tclk
let tlast = t0 + 11.5 * tclk
meas tran pfirst find v(topp) at=$&tfirst
meas tran nfirst find v(topn) at=$&tfirst
meas tran plast find v(topp) at=$&tlast
meas tran nlast find v(topn) at=$&tlast
meas tran pmin min v(topp) from=$&tfirst to=$&tlast
meas tran nmin min v(topn) from=$&tfirst to=$&tlast
meas tran inp find v(vinp) at=$&tfirst
meas tran inn find v(vinn) at=$&tfirst
let droop_p_mv = (plast - pfirst) * 1e3
let droop_n_mv = (nlast - nfirst) * 1e3
let droop_lsb = abs(droop_p_mv - droop_n_mv) / 1.953
let sampled_mv = (pfirst - nfirst - inp + inn) * 1e3
let top_low_mv = max(pmin, nmin) * 1e3
echo "droop_p_mv = $&droop_p_mv"
echo "droop_n_mv = $&droop_n_mv"
echo "sample_offset_mv = $&sampled_mv"
echo "top_low_mv = $&top_low_mv"
echo "droop_lsb = $&droop_lsb"
.endc
.end
