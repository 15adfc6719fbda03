Clipping short of full scale
============================

Symptom
-------

The first whole-converter run at tt (dc_codes bench, schematic) gave 548 codes per volt where
512 were expected, with -0.875 V at code 32 and +0.875 V at code 991. The array could cancel at
most 511 x 512/548 LSB of input, so every input beyond about +-0.93 V read 0 or 1023.

Cause
-----

Top-plate sampling stores the input on the whole top node, switch junction, wiring and
comparator input included, about 37 units of parasitic capacitance on 513 units of array. The
DAC steps are attenuated by that share and the sampled input is not. No sizing cures it with a
1.0 V reference, because the sampled capacitance always exceeds the switched one.

Fix
---

The bottom plates of C5 and C4 (48 units a side) sample the input while tracking and return
to vref once the top-plate switch has opened (cell sar_sampling_driver). Their step scales the
held input by the same kind of share as the DAC steps, so the gain fell to about 502 codes per
volt at tt with the 72 um switch of the time, and to 491 codes per volt with the final 4.5 um
switch, which puts full scale near +-1.04 V.

After the fix, a run of seven DC conversions at tt (sapmon.converter, schematic) read +0.97 V
as 996 and +1.0 V as 1011, -0.97 V as 27 and -1.0 V as 12. The dc_codes bench now also converts
+-0.995 V, and the full_scale row holds those codes to the line through the DC sweep at every
corner.
