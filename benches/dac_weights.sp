weights and top-plate capacitance of the drawn DAC array, small signal

xdac topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 sar_dac

* bottom plates driven through the drivers' on-resistance, top plates left floating
vp8 sp8 0 dc 0 ac 0
vp7 sp7 0 dc 0 ac 0
vp6 sp6 0 dc 0 ac 0
vp5 sp5 0 dc 0 ac 0
vp4 sp4 0 dc 0 ac 0
vp3 sp3 0 dc 0 ac 0
vp2 sp2 0 dc 0 ac 0
vp1 sp1 0 dc 0 ac 0
vp0 sp0 0 dc 0 ac 0
vn8 sn8 0 dc 0 ac 0
vn7 sn7 0 dc 0 ac 0
vn6 sn6 0 dc 0 ac 0
vn5 sn5 0 dc 0 ac 0
vn4 sn4 0 dc 0 ac 0
vn3 sn3 0 dc 0 ac 0
vn2 sn2 0 dc 0 ac 0
vn1 sn1 0 dc 0 ac 0
vn0 sn0 0 dc 0 ac 0
rp8 sp8 bp8 100
rp7 sp7 bp7 100
rp6 sp6 bp6 100
rp5 sp5 bp5 100
rp4 sp4 bp4 100
rp3 sp3 bp3 100
rp2 sp2 bp2 100
rp1 sp1 bp1 100
rp0 sp0 bp0 100
rn8 sn8 bn8 100
rn7 sn7 bn7 100
rn6 sn6 bn6 100
rn5 sn5 bn5 100
rn4 sn4 bn4 100
rn3 sn3 bn3 100
rn2 sn2 bn2 100
rn1 sn1 bn1 100
rn0 sn0 bn0 100

* top plates: a 1 Tohm bias path and a current source for the capacitance
rtop_p topp 0 1e12
rtop_n topn 0 1e12
itop_p 0 topp dc 0 ac 0
itop_n 0 topn dc 0 ac 0

.control
let f = 100e3
set frequency = $&f
foreach side p n
  * total top-plate capacitance from a 1 A test current
  alter itop_$side ac = 1
  ac lin 1 $frequency $frequency
  let total = 1/(2*pi*$frequency*mag(v(top$side)))
  set total = $&total
  alter itop_$side ac = 0

  * C8 alone, C0 alone, then every switched capacitor
  alter v{$side}8 ac = 1
  ac lin 1 $frequency $frequency
  let share = mag(v(top$side))
  set share8 = $&share
  alter v{$side}8 ac = 0
  alter v{$side}0 ac = 1
  ac lin 1 $frequency $frequency
  let share = mag(v(top$side))
  set share0 = $&share
  foreach bit 1 2 3 4 5 6 7 8
    alter v{$side}{$bit} ac = 1
  end
  ac lin 1 $frequency $frequency
  let share = mag(v(top$side))
  set shares = $&share
  foreach bit 0 1 2 3 4 5 6 7 8
    alter v{$side}{$bit} ac = 0
  end

  * the terminating unit is taken as equal to C0
  let unit = ($shares + $share0)/512
  let top_ff = $total*1e15
  let unit_ff = unit*$total*1e15
  let parasitic_ff = (1 - $shares - $share0)*$total*1e15
  let c8_error = abs(2*$share8 - $shares - $share0)/unit
  echo "top{$side}_ff = $&top_ff"
  echo "unit_{$side}_ff = $&unit_ff"
  echo "parasitic_{$side}_ff = $&parasitic_ff"
  echo "c8_error_{$side}_lsb = $&c8_error"
  set c8_error_$side = $&c8_error
end
let worst = max($c8_error_p, $c8_error_n)
echo "c8_error_lsb = $&worst"
.endc
.end
