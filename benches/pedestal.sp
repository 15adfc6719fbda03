held top-plate pedestal and switch-opening delay against input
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

* clock held high through its buffer, so the latch stays in reset: with equal inputs every
* decision would be metastable and stall the transient, and no decision bears on the pedestal
vclock clk_ext 0 {vdd}
rclock clk_ext clk_pad 100
xclock clk clk_pad vdd 0 sg13g2_buf_4

* one clock of tracking in every four
vtrack track_in 0 pulse(0 {vdd} {first} {edge} {edge} {tclk-edge} {period})
xtrack_buffer track track_in vdd 0 sg13g2_buf_2
xlow_buffer low 0 vdd 0 sg13g2_buf_2

* both inputs at 0, 0.25, 0.5, 0.75 and 1.0 V, each level sampled twice so that the measured
* sample follows one at the same level. Equal inputs keep the preamplifier balanced, so its
* outputs put no Miller charge on the held plates and the pedestal is the switch's alone; a
* differential input is then built from one side's level and the other side's mirror level.
.param s1={first+period+2.5*tclk}
.param s2={s1+2*period}
.param s3={s2+2*period}
.param s4={s3+2*period}
vsource_p src_p 0 pwl(0 0 {s1} 0 {s1+edge} 0.25 {s2} 0.25 {s2+edge} 0.5 {s3} 0.5 {s3+edge} 0.75
+ {s4} 0.75 {s4+edge} 1.0)
vsource_n src_n 0 pwl(0 0 {s1} 0 {s1+edge} 0.25 {s2} 0.25 {s2+edge} 0.5 {s3} 0.5 {s3+edge} 0.75
+ {s4} 0.75 {s4+edge} 1.0)
rsource_p src_p vinp 10k
rsource_n src_n vinn 10k

xcore vinp vinn track low low low low low low low low low low low low low low low low low low clk dout vref vdd 0 sapmon_core
xload dout_load dout vdd 0 sg13g2_inv_1

* threshold of the switch device at zero body bias, 100 nA times W/L at 50 mV drain
vreplica_d replica_d 0 0.05
vreplica_g replica_g 0 0
xreplica replica_d replica_g 0 0 sg13_hv_nmos w=4.5u l=0.6u ng=1

.option reltol=1e-4 rshunt=1e12
.save v(vdd) v(track) v(vinp) v(vinn) v(src_p) v(src_n) v(xcore.topp) v(xcore.topn)
.save v(xcore.xswitch_p.gate) v(xcore.xswitch_n.gate) v(xcore.xswitch_p.gate_low) v(xcore.xswitch_n.gate_low)
.save i(vreplica_d)

.control
dc vreplica_g 0 1.5 1m
let drain_current = -i(vreplica_d)
meas dc threshold_v when drain_current=0.75u rise=1
set threshold = $&threshold_v

let tclk = 833.333e-9
let period = 4*tclk
let first = tclk/4 + 2*tclk
let stop = first + 10*period
tran 1n $&stop
let tclk = 833.333e-9
let period = 4*tclk
let first = tclk/4 + 2*tclk
let vth = $threshold
let half = v(vdd)/2
let open_p = v(xcore.xswitch_p.gate) - min(v(vinp), v(xcore.topp)) - vth
let open_n = v(xcore.xswitch_n.gate) - min(v(vinn), v(xcore.topn)) - vth

* edge sequence at every track start and hold edge, from the 50% edge of track
let delay = vector(20)
let conduct = vector(20)
let release = vector(20)
let ground = vector(20)
let held_p = vector(5)
let held_n = vector(5)
let level = vector(5)/4
let k = 0
while k < 10
  let start = first + k*period - tclk/2
  let stop = start + tclk
  meas tran rise_t when v(track)=half rise=1 from=$&start to=$&stop
  let stop = rise_t + 20n
  meas tran conduct_p_t when v(xcore.xswitch_p.gate)=$&vth rise=1 from=$&rise_t to=$&stop
  meas tran conduct_n_t when v(xcore.xswitch_n.gate)=$&vth rise=1 from=$&rise_t to=$&stop
  meas tran release_p_t when v(xcore.xswitch_p.gate_low)=half fall=1 from=$&rise_t to=$&stop
  meas tran release_n_t when v(xcore.xswitch_n.gate_low)=half fall=1 from=$&rise_t to=$&stop
  let conduct[2*k] = conduct_p_t - rise_t
  let conduct[2*k+1] = conduct_n_t - rise_t
  let release[2*k] = release_p_t - rise_t
  let release[2*k+1] = release_n_t - rise_t

  let start = first + k*period + tclk/2
  let stop = start + tclk/2 + 20n
  meas tran fall_t when v(track)=half fall=1 from=$&start to=$&stop
  meas tran open_p_t when open_p=0 fall=1 from=$&fall_t to=$&stop
  meas tran open_n_t when open_n=0 fall=1 from=$&fall_t to=$&stop
  let delay[2*k] = open_p_t - fall_t
  let delay[2*k+1] = open_n_t - fall_t
  meas tran ground_p_t when v(xcore.xswitch_p.gate_low)=half rise=1 from=$&fall_t to=$&stop
  meas tran ground_n_t when v(xcore.xswitch_n.gate_low)=half rise=1 from=$&fall_t to=$&stop
  let ground[2*k] = ground_p_t - fall_t
  let ground[2*k+1] = ground_n_t - fall_t

  * held top plates a quarter clock into hold, on the second sample of each level
  if k % 2 = 1
    let at = fall_t + tclk/4
    meas tran top_p find v(xcore.topp) at=$&at
    meas tran top_n find v(xcore.topn) at=$&at
    let held_p[floor(k/2)] = top_p
    let held_n[floor(k/2)] = top_n
  end
  let k = k + 1
end

* pedestals and their deviation from the best straight line
let lsb = 2/1024
let pedestal_p = held_p - level
let pedestal_n = held_n - level
let xm = mean(level)
let ym = mean(pedestal_p)
let slope = mean((level - xm)*(pedestal_p - ym))/mean((level - xm)*(level - xm))
let residual_p = pedestal_p - ym - slope*(level - xm)
let ym = mean(pedestal_n)
let slope = mean((level - xm)*(pedestal_n - ym))/mean((level - xm)*(level - xm))
let residual_n = pedestal_n - ym - slope*(level - xm)

* differential input 2 level - 1: P at level i, N at level 4 - i
let differential = 2*level - 1
let pedestal_d = vector(5)
let i = 0
while i < 5
  let pedestal_d[i] = pedestal_p[i] - pedestal_n[4 - i]
  let i = i + 1
end
let odd = vector(5)
let i = 0
while i < 5
  let odd[i] = (pedestal_d[i] - pedestal_d[4 - i])/2
  let i = i + 1
end
let slope = mean(differential*odd)/mean(differential*differential)
let residual_d = odd - slope*differential

let i = 0
while i < 5
  let lp = level[i]
  let pp = 1e3*pedestal_p[i]
  let pn = 1e3*pedestal_n[i]
  let pd = 1e3*pedestal_d[i]
  let dp = 1e9*delay[4*i+2]
  let dn = 1e9*delay[4*i+3]
  echo "vinp $&lp V: pedestal p $&pp mV, n $&pn mV, differential $&pd mV, opening p $&dp ns, n $&dn ns"
  let cp = 1e9*conduct[4*i+2]
  let rp = 1e9*release[4*i+2]
  let gp = 1e9*ground[4*i+2]
  echo "vinp $&lp V, switch p: gate past threshold $&cp ns and bottom plate released $&rp ns after track rises, bottom plate grounded $&gp ns after track falls"
  let i = i + 1
end

let opening_delay_ns = 1e9*vecmax(delay)
let conduct_delay_ns = 1e9*vecmax(conduct)
let release_delay_ns = 1e9*vecmax(release)
let release_margin_ns = 1e9*vecmin(release - conduct)
let ground_delay_ns = 1e9*vecmax(ground)
let single_deviation_lsb = max(vecmax(abs(residual_p)), vecmax(abs(residual_n)))/lsb
let odd_deviation_lsb = vecmax(abs(residual_d))/lsb
echo "switch_threshold_v = $&vth"
echo "conduct_delay_ns = $&conduct_delay_ns"
echo "release_delay_ns = $&release_delay_ns"
echo "release_margin_ns = $&release_margin_ns"
echo "opening_delay_ns = $&opening_delay_ns"
echo "ground_delay_ns = $&ground_delay_ns"
echo "single_deviation_lsb = $&single_deviation_lsb"
echo "odd_deviation_lsb = $&odd_deviation_lsb"
.endc
.end
