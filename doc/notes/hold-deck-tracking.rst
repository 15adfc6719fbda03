Held voltage of the model at ss_cold
====================================

Symptom
-------

In a sign-off run of the converter on 2026-12-25 (commit 5e5f948, stopped before its end) the
transfer matrix at ss_cold agreed within 0.234 LSB, against the specification's 0.25 LSB, and
every P-side entry read high (C8 +0.234, C7 +0.172, C6 +0.188 LSB) while the N side agreed
within 0.08 LSB. At tt and ff_hot the worst entry was 0.078 and 0.047 LSB.

Cause
-----

The hold deck tracked each input level for half a clock. At ss_cold the switch, the 10 kohm
source and about 4 pF of top plate leave a few hundred uV of the previous level after that
time. The deck steps the P input up and the N input down, so the P table read low and the N
table high: at 1.0 V in, the held P plate read 0.99837 V and the N plate 0.99605 V, where the
two sides are alike.

Fix
---

Each level now tracks for two clocks before the switches open. With the same capacitance,
charge and threshold decks and the same transistor thresholds, the held plates at 1.0 V read
0.99877 V on both sides, and the worst entry at ss_cold fell to 0.156 LSB (C6), with C8 at
+0.094 LSB (P) and +0.109 LSB (N) (design runs of the hold deck at ss_cold on 2026-12-25). The
deck now takes 54 simulated clocks instead of 21.
