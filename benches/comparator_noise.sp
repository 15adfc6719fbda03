comparator input-referred noise estimate from preamplifier noise over the latch regeneration bandwidth
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/sar_bias.spice
.include cells/sar_preamp.spice
.include cells/sar_latch.spice

* separate supplies so the bias branch, the preamplifier and the latch are metered apart
vddb vddb 0 dc {vdd}
vddp vddp 0 dc {vdd}
vddl vddl 0 dc {vdd}

* latch held in reset (clk high) for the operating point and .noise, released at 20 ns in the transient
vclkin clkin 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xclkbuf clk clkin vddl 0 sg13g2_buf_1
xtrackbuf track 0 vddl 0 sg13g2_buf_1

* dac top plates, 3.24 pF from driven bottom plates
* the dc path is noiseless because the sampled kT/C noise is counted apart from the comparator
vcm cm 0 dc 0.5
vdiff diff 0 dc 0.49m ac 1
ep drivep cm diff 0 0.5
en driven cm diff 0 -0.5
cdacp drivep topp 3.24p
rdacp drivep topp 1meg noisy=0
cdacn driven topn 3.24p
rdacn driven topn 1meg noisy=0

xbias vbias vddb 0 sar_bias
xpreamp topp topn prep pren vbias track vddp 0 sar_preamp
xlatch prep pren clk outp outn vddl 0 sar_latch
xloadp outpb outp vddl 0 sg13g2_inv_1
xloadn outnb outn vddl 0 sg13g2_inv_1

.control
set index = 0
echo > levels.txt
set lowest = 1e9
set slowest = 1e12
set widest = 0
set tightest = 1e9
set failed = 0
foreach level 0.6 0.5 0.25 0
  alter vcm dc = $level

  * regeneration time constant from the growth of the latch's differential between 20 and 200 mV,
  * either way, since a systematic offset can outweigh the 0.49 mV input at 0 V common mode
  tran 2p 25n
  let regeneration = abs(v(xlatch.op) - v(xlatch.on))
  let tlow = -1
  let thigh = -1
  meas tran tlow when regeneration=0.02 cross=1 > /dev/null
  meas tran thigh when regeneration=0.2 cross=1 > /dev/null
  if tlow le 0 or thigh le tlow
    echo "Error: no regeneration seen at input common mode $level V"
    set failed = 1
  end
  let tau = (thigh - tlow)/ln(10)
  let bandwidth = 1/(2*pi*tau)
  set tau = $&tau
  set bandwidth = $&bandwidth

  * bias and supply at this common mode
  op
  set ibias = $&i(vddb)
  set ipreamp = $&i(vddp)
  set supply = $&v(vddp)
  let headroom = v(vddp) - v(xpreamp.tail)
  set headroom = $&headroom
  if $level eq 0.5
    set ibias_nominal = $ibias
    set ipreamp_nominal = $ipreamp
  end

  * low-frequency gain and output pole, latch in reset as load
  ac dec 50 1k 100g
  let response = mag(v(prep) - v(pren))
  let gain = response[0]
  let corner3db = gain/sqrt(2)
  let pole = -1
  meas ac pole when response=$&corner3db fall=1 > /dev/null
  if pole le 0
    echo "Error: no output pole found at input common mode $level V"
    set failed = 1
  end
  set gain = $&gain
  set pole = $&pole

  * output density up to the regeneration bandwidth, integrated by sapmon.noise after the run
  noise v(prep,pren) vdiff dec 50 10 $bandwidth
  setplot previous
  wrdata spectrum_$index onoise_spectrum
  echo "$index $level $gain $bandwidth" >> levels.txt
  let pole_mhz = $pole/1e6
  let tau_ps = $tau*1e12
  echo "input common mode $level V, gain $gain, pole $&pole_mhz MHz, latch tau $&tau_ps ps, tail headroom $headroom V"
  let index = $index + 1
  set index = $&index

  if $gain lt $lowest
    set lowest = $gain
  end
  if $pole lt $slowest
    set slowest = $pole
  end
  if $bandwidth gt $widest
    set widest = $bandwidth
  end
  if $headroom lt $tightest
    set tightest = $headroom
  end
end

if $failed eq 0
  let bias_ua = -1e6*$ibias_nominal
  let power_uw = -1e6*$supply*($ibias_nominal + $ipreamp_nominal)
  let pole_mhz = $slowest/1e6
  let regeneration_ghz = $widest/1e9
  echo "gain = $lowest"
  echo "bias_ua = $&bias_ua"
  echo "power_uw = $&power_uw"
  echo "pole_mhz = $&pole_mhz"
  echo "regeneration_ghz = $&regeneration_ghz"
  echo "headroom_v = $tightest"
end
.endc
.end
