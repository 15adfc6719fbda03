Hold-droop bench on a copy of the core
======================================

Symptom
-------

benches/hold_droop.sp held its own copy of the core: drivers of 0.5/1.5 um against the core's
1.2/2.4 um, sar_driver in place of sar_sampling_driver on C5 and C4, and 5 fF in place of the
comparator. Its figure (0.094 LSB at ff_hot, first-cut switch) therefore left out the
preamplifier's gate and well leakage at 85 C and the sampling drivers' junctions on C5 and C4.

Cause
-----

The deck was written before sapmon_core existed and was not rebuilt when the core changed.

Fix
---

The deck instantiates sapmon_core with sar_comparator through the shared converter bench
(benches/converter.inc), with the decision sequence of a +0.875 FS input driven onto the
core's control lines, so it follows every change of the core. make hold-droop runs it at
ff_hot with the array as extracted, and make crossings runs it at the crossings.

=====================================  ===========  =====================================
Switch and array                       Droop        Run
=====================================  ===========  =====================================
first cut, schematic DAC               0.048 LSB    make hold-droop, ff_hot
present switch, extracted array        0.055 LSB    make hold-droop, ff_hot
=====================================  ===========  =====================================

Both meet the budget of 0.25 LSB. The figures at the crossings are in the crossings note.
