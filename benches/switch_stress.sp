terminal voltages of the sampling switches over track and hold edges
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/sar_comparator.spice
.include $ROOT/cells/sapmon_core.spice

.param tclk=833.333n
.param edge=100p
.param period={4*tclk}
.param first={tclk/4+2*tclk}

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

* one clock of tracking in every four
vtrack track_in 0 pulse(0 {vdd} {first} {edge} {edge} {tclk-edge} {period})
xtrack_buffer track track_in vdd 0 sg13g2_buf_2
xlow_buffer low 0 vdd 0 sg13g2_buf_2

* vinp steps mid-hold through 0, 0.5, 1.0, 0, 1.0, 0.5, 0 V, so that every step between the
* three levels is taken once in each direction on each side; vinn is its mirror about 0.5 V
.param s1={first+2.5*tclk}
.param s2={s1+period}
.param s3={s2+period}
.param s4={s3+period}
.param s5={s4+period}
.param s6={s5+period}
vsource_p src_p 0 pwl(0 0 {s1} 0 {s1+edge} 0.5 {s2} 0.5 {s2+edge} 1.0 {s3} 1.0 {s3+edge} 0
+ {s4} 0 {s4+edge} 1.0 {s5} 1.0 {s5+edge} 0.5 {s6} 0.5 {s6+edge} 0)
vsource_n src_n 0 pwl(0 1.0 {s1} 1.0 {s1+edge} 0.5 {s2} 0.5 {s2+edge} 0 {s3} 0 {s3+edge} 1.0
+ {s4} 1.0 {s4+edge} 0 {s5} 0 {s5+edge} 0.5 {s6} 0.5 {s6+edge} 1.0)
rsource_p src_p vinp 10k
rsource_n src_n vinn 10k

xcore vinp vinn track low low low low low low low low low low low low low low low low low low clk dout vref vdd 0 sapmon_core
xload dout_load dout vdd 0 sg13g2_inv_1

.option reltol=1e-4 rshunt=1e12
.save v(vdd) v(track) v(vinp) v(vinn) v(xcore.topp) v(xcore.topn)
.save v(xcore.xswitch_p.trackb) v(xcore.xswitch_p.gate_low) v(xcore.xswitch_p.gate)
.save v(xcore.xswitch_p.boost) v(xcore.xswitch_p.bottom) v(xcore.xswitch_p.control) v(xcore.xswitch_p.guard)
.save v(xcore.xswitch_n.trackb) v(xcore.xswitch_n.gate_low) v(xcore.xswitch_n.gate)
.save v(xcore.xswitch_n.boost) v(xcore.xswitch_n.bottom) v(xcore.xswitch_n.control) v(xcore.xswitch_n.guard)
.tran 1n {first+7*period}

.control
run

* largest of the six terminal pairs of a device, at every time point
define quad(d, g, s, b) max(max(max(abs(d-g), abs(d-s)), max(abs(d-b), abs(g-s))), max(abs(g-b), abs(s-b)))
let zero = 0*v(vdd)

let thin_oxide_max_v = 0
let lowest_node_v = 0
foreach side p n
  let vin = v(vin{$side})
  let top = v(xcore.top{$side})
  let trackb = v(xcore.xswitch_{$side}.trackb)
  let gate_low = v(xcore.xswitch_{$side}.gate_low)
  let gate = v(xcore.xswitch_{$side}.gate)
  let boost = v(xcore.xswitch_{$side}.boost)
  let bottom = v(xcore.xswitch_{$side}.bottom)
  let control = v(xcore.xswitch_{$side}.control)
  let guard = v(xcore.xswitch_{$side}.guard)

  * thin-oxide devices of sar_bootstrap, terminals in the cell's order (d g s b)
  let xmip = vecmax(quad(trackb, v(track), v(vdd), v(vdd)))
  let xmin = vecmax(quad(trackb, v(track), zero, zero))
  let xmb = vecmax(quad(bottom, gate_low, zero, zero))
  let xmd = vecmax(quad(guard, trackb, zero, zero))
  echo "switch $side: XMIP $&xmip XMIN $&xmin XMB $&xmb XMD $&xmd V"
  let largest = max(max(xmip, xmin), max(xmb, xmd))
  let thin_oxide_max_v = max(thin_oxide_max_v, largest)

  let lowest = min(min(min(vecmin(vin), vecmin(top)), min(vecmin(trackb), vecmin(gate))), min(min(vecmin(boost), vecmin(bottom)), min(vecmin(control), vecmin(guard))))
  let lowest = min(lowest, vecmin(gate_low))
  let bottom_lowest = vecmin(bottom)
  echo "switch $side: lowest node $&lowest V, bottom plate $&bottom_lowest V"
  let lowest_node_v = min(lowest_node_v, lowest)
end

echo "thin_oxide_max_v = $&thin_oxide_max_v"
echo "lowest_node_v = $&lowest_node_v"
.endc
.end
