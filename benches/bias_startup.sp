bias start-up from the zero-current state, with the supply ramped and with the loop held off
.include cells/sar_bias.spice
.include cells/sar_preamp.spice

* ramped copy, supply from 0 to vdd in 10 us
vddba vddba 0 pwl(0 0 10u {vdd})
vddpa vddpa 0 pwl(0 0 10u {vdd})
xbiasa vbiasa vddba 0 sar_bias
xpreampa cma cma prepa prena vbiasa 0 vddpa 0 sar_preamp
vcma cma 0 dc 0.5

* held copy, full supply from the start, loop and start-up nodes forced to the zero-current state
vddbb vddbb 0 dc {vdd}
vddpb vddpb 0 dc {vdd}
xbiasb vbiasb vddbb 0 sar_bias
xpreampb cmb cmb prepb prenb vbiasb 0 vddpb 0 sar_preamp
vcmb cmb 0 dc 0.5
.ic v(vbiasb)={vdd} v(xbiasb.vbn)=0 v(xbiasb.kick)=0
.option reltol=1e-4

.control
tran 10n 60u
let ramped = -i(vddba)
let held = -i(vddbb)
meas tran ramped_final avg ramped from=50u to=60u > /dev/null
meas tran held_final avg held from=50u to=60u > /dev/null
meas tran held_start find held at=10n > /dev/null
let ramped_level = 0.95*ramped_final
let held_level = 0.95*held_final
meas tran ramped_settle when ramped=$&ramped_level cross=last > /dev/null
meas tran held_settle when held=$&held_level cross=last > /dev/null

let across = v(vddbb) - v(xbiasb.src)
meas tran across_final avg across from=50u to=60u > /dev/null
let across_mv = 1e3*across_final
let bias_ua = 1e6*ramped_final
let startup_ua = 1e6*ramped_final
if held_final lt ramped_final
  let startup_ua = 1e6*held_final
end
let startup_us = 1e6*ramped_settle
if held_settle gt ramped_settle
  let startup_us = 1e6*held_settle
end
let ramped_us = 1e6*ramped_settle
let held_us = 1e6*held_settle
let held_start_na = 1e9*held_start
echo "ramped supply: $&bias_ua uA settled, within 5 % at $&ramped_us us (ramp ends at 10 us)"
echo "held loop: $&held_start_na nA at release, settled within 5 % at $&held_us us"
echo "loop resistor: $&across_mv mV across it"
echo "bias_ua = $&bias_ua"
echo "startup_ua = $&startup_ua"
echo "startup_us = $&startup_us"
.endc
.end
