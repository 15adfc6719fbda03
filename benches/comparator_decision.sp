comparator decisions at half and quarter LSB, input common mode 0.5 V and 0.02 V
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/sar_bias.spice
.include cells/sar_preamp.spice
.include cells/sar_latch.spice
.include $ROOT/cells/sar_comparator.spice

.param period=833.333n
.param half=416.667n
.param edge=10n
.param lsb=1.953m

vdd vdd 0 dc {vdd}

* clock and track from logic cells with 100 ps source edges
vclkin clkin 0 pulse({vdd} 0 {half} 100p 100p {half-100p} {period})
xclkbuf clk clkin vdd 0 sg13g2_buf_1
vtrackin trackin 0 pwl(0 {vdd} {period} {vdd} {period+100p} 0)
xtrackbuf track trackin vdd 0 sg13g2_buf_1

* dac top plates, 3.24 pF from driven bottom plates, dc path through 1 MOhm
* one decision a clock from clock 1, inputs move right after each rising edge
* differential in lsb per clock: +0.5 -0.5 +0.25 -0.25 at 0.5 V, then the same at 0.02 V
vp drivep 0 pwl(0 0.5
+ {1*period+2n} 0.5 {1*period+2n+edge} {0.5+0.25*lsb}
+ {2*period+2n} {0.5+0.25*lsb} {2*period+2n+edge} {0.5-0.25*lsb}
+ {3*period+2n} {0.5-0.25*lsb} {3*period+2n+edge} {0.5+0.125*lsb}
+ {4*period+2n} {0.5+0.125*lsb} {4*period+2n+edge} {0.5-0.125*lsb}
+ {5*period+2n} {0.5-0.125*lsb} {5*period+2n+edge} {0.02+0.25*lsb}
+ {6*period+2n} {0.02+0.25*lsb} {6*period+2n+edge} {0.02-0.25*lsb}
+ {7*period+2n} {0.02-0.25*lsb} {7*period+2n+edge} {0.02+0.125*lsb}
+ {8*period+2n} {0.02+0.125*lsb} {8*period+2n+edge} {0.02-0.125*lsb})
vn driven 0 pwl(0 0.5
+ {1*period+2n} 0.5 {1*period+2n+edge} {0.5-0.25*lsb}
+ {2*period+2n} {0.5-0.25*lsb} {2*period+2n+edge} {0.5+0.25*lsb}
+ {3*period+2n} {0.5+0.25*lsb} {3*period+2n+edge} {0.5-0.125*lsb}
+ {4*period+2n} {0.5-0.125*lsb} {4*period+2n+edge} {0.5+0.125*lsb}
+ {5*period+2n} {0.5+0.125*lsb} {5*period+2n+edge} {0.02-0.25*lsb}
+ {6*period+2n} {0.02-0.25*lsb} {6*period+2n+edge} {0.02+0.25*lsb}
+ {7*period+2n} {0.02+0.25*lsb} {7*period+2n+edge} {0.02-0.125*lsb}
+ {8*period+2n} {0.02-0.125*lsb} {8*period+2n+edge} {0.02+0.125*lsb})
cdacp drivep topp 3.24p
rdacp drivep topp 1meg
cdacn driven topn 3.24p
rdacn driven topn 1meg

xbias vbias vdd 0 sar_bias
xcomp topp topn clk track vbias dout vdd 0 sar_comparator

* logic input and wire on the decision
xload doutb dout vdd 0 sg13g2_inv_1
cwire dout 0 5f

.option method=gear reltol=1e-4
.control
save v(clk) v(dout) v(vdd) v(topp) v(topn)
tran 0.1n 7.6u
let supply = v(vdd)[0]
let threshold = 0.5*supply
let period = 833.333e-9
let wrong = 0
let slowest = 0
let toggles = 0
* expected decisions of clocks 1 to 8
let expected = vector(8)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let expected[3] = 0
let expected[4] = 1
let expected[5] = 0
let expected[6] = 1
let expected[7] = 0
let k = 0
while k < 8
  let tregister = (k + 2)*period
  let tfall = (k + 1.5)*period
  meas tran dregister find v(dout) at=$&tregister > /dev/null
  let theld = tregister + 20e-9
  meas tran dheld find v(dout) at=$&theld > /dev/null
  let bitregister = dregister gt threshold
  let bitheld = dheld gt threshold
  if bitregister ne expected[k]
    let wrong = wrong + 1
  else
    if bitheld ne expected[k]
      let wrong = wrong + 1
    end
  end
  * delay only where dout toggles, since the sr latch holds an equal decision
  let tfrom = tfall - 5e-9
  meas tran dbefore find v(dout) at=$&tfrom > /dev/null
  let bitbefore = dbefore gt threshold
  if bitbefore ne expected[k]
    meas tran delay trig v(clk) val=$&threshold fall=1 td=$&tfrom targ v(dout) val=$&threshold cross=1 td=$&tfrom > /dev/null
    let toggles = toggles + 1
    if delay gt slowest
      let slowest = delay
    end
  end
  let k = k + 1
end
let delay_ns = slowest*1e9
echo "wrong_decisions = $&wrong"
echo "decision_delay_ns = $&delay_ns"
.endc
.end
