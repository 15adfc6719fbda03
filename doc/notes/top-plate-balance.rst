Unequal top-plate parasitics of the two sides
=============================================

Symptom
-------

The first DNL run of the model at tt (dnl bench, extracted array) read a missing code at 512 on
one draw of the array and 0.95 LSB at code 512 on another, against the specification's 0.8 LSB.
The transistor matrix showed the same cause: C8 shifted the threshold by 263.2 LSB on the P
side and by 264.2 LSB on the N side (matrix bench at tt, sign-off run in CI of 2026-12-25).

Cause
-----

Code 512 is as wide as the P-side C8 weight less the sum of the N-side C7 to C0 weights, so any
difference between the two sides' attenuation lands on it in full. The extraction gave the P top
plate 158.0 fF to ground beyond its capacitors and the N top plate 143.8 fF, which makes every
P weight 0.4 % smaller. The grounded Metal5 strip above the array lay under the whole topp run
but ended just short of the topn run, which passes 7 um further out.

Fix
---

The strip is removed, so both runs above the array lie over bare substrate like the side and
bottom routes, and the grounded TopMetal1 line between them is tied to the east ground bar
instead of through TopVia1 onto the strip. The west ground bar reaches up beside the topn exit
as the east one does beside topp. The extraction then gave 138.35 fF (topp) and 138.83 fF
(topn) with every bus coupling unchanged, and signoff/sar_dac.toml still passed (DRC, LVS, own
rules and the planted layout fault).
