sampling switch on-resistance
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vtrack trackin 0 pwl(0 0 1u 0 1.0001u {vdd})
xbuf track trackin vdd 0 sg13g2_buf_2

* switch tracking from 1 us, 1 uA drawn through it into the top plate
vin vin 0 0.5
xsw vin top track vdd 0 sar_bootstrap
itest top 0 1u
ctop top 0 3.4p
.option reltol=1e-4 rshunt=1e12
.control
let worst = 0
foreach millivolts 0 500 1000
  let level = $millivolts/1000
  alter vin dc = $&level
  tran 1n 3u
  let across = v(vin) - v(top)
  meas tran drop find across at=2.9u
  let ron_kohm = drop/1e-6/1e3
  if ron_kohm gt worst
    let worst = ron_kohm
  end
  set name = ron_{$millivolts}mv_kohm
  echo "$name = $&ron_kohm"
end
echo "worst_ron_kohm = $&worst"
.endc
.end
