Comparator offset at 0 V common mode at ff_hot
==============================================

Symptom
-------

In the first sign-off run the comparator_noise bench found no regeneration at 0 V input common
mode at ff_hot, where the latch resolved the bench's +0.49 mV input as negative.

Cause
-----

A sweep of the same deck at ff_hot (schematic, outside sign-off) resolved +0.49 mV correctly at 0.1, 0.25 and 0.5 V common
mode, and at 0 V only from +1 mV up, so the comparator has a systematic offset of 0.5 to 1 mV
(0.25 to 0.5 LSB) when its inputs reach ground. The late decisions of a conversion are taken
near that common mode.

Fix
---

The noise bench measures the regeneration time constant on the magnitude of the latch's
differential, since the noise estimate does not depend on which way the latch resolves. The
offset itself is not fixed. The conversion_corners row still holds at ff_hot (worst fit error
1.14 LSB against 1.5 LSB in the same run). The model's DNL runs must carry this offset against
common mode together with the random one (design review C2).
