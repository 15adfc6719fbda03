Choice of the sampling switch device
====================================

The sampling switch must hold the input to 0.25 LSB of differential droop over ten clocks at
ff_hot, with the inputs at +-0.875 FS (make hold-droop). A thin-oxide NMOS cannot take the
boosted gate (about vin + 1.1 V), so the switch is the kit's thick-oxide sg13_hv_nmos with its
body at vss, and the length was taken from this bench.

=============================  ==================  =====================================
Switch                         Droop at ff_hot     Run
=============================  ==================  =====================================
9 um / 0.6 um, one finger      0.098 LSB           make hold-droop, schematic
9 um / 0.45 um, one finger     0.101 LSB           same deck with the length changed
4.5 um / 0.6 um, one finger    0.094 LSB           make hold-droop, schematic
=============================  ==================  =====================================

All three meet the budget with margin, so the droop no longer sets the length, and the
0.6 um length was kept. The width was cut from 72 um for the reasons in the notes on the
switch's memory and on the sine's third harmonic.

The figures above are from the first deck, which held a copy of the core with a 5 fF stand-in
for the comparator. The deck now runs on sapmon_core (note on the hold-droop bench), where
the 4.5 um switch reads 0.048 LSB (first-cut switch) and 0.055 LSB (present switch).
