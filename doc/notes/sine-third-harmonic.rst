Third harmonic from the switch's turn-off charge
================================================

Symptom
-------

The sine bench (64 conversions, near-Nyquist, tt, schematic) read 52.8 dB with the first
72 um switch, and 56.3 dB with 9 um, just above the 56 dB of the conversion_typical row. A
third-order fit removed most of the residual, which fell from 0.51 LSB rms to 0.31 LSB rms.

Cause
-----

Two runs of the same bench with the 9 um switch (schematic, outside sign-off, with the sine
bench's cycle count or source resistance changed) separated the mechanisms. A slow sine (5 cycles
in 64 conversions) read 57.0 dB, so the error barely depends on frequency. The near-Nyquist sine
from a 10 ohm source read 60.5 dB, so it depends on the source. The switch's channel charge at
turn-off follows the input through the body effect (the body is at vss), and behind 10 kohm
most of it lands on the top plate. The differential array cancels the even part and leaves a
third harmonic that scales with the switch width.

Fix
---

The switch was cut to 4.5 um, and the same bench then read 58.4 dB at tt (first sign-off run
with that switch, schematic array). After the repair of the switch's hold edge, the sign-off
run in CI of 2026-12-25 read 59.7 dB at tt with the extracted array, with the third harmonic
at -66.6 dBc still the largest. The settling, hold droop and on-resistance figures of the
narrower switch are in the other notes on the switch.

This departs from the first-cut target of at most 1 kohm on-resistance at ss_cold. The requirement
behind that target is settling to 0.25 LSB within one clock through the source, which the
settling row holds at every corner (0.064 LSB at worst, ff_hot, in the first sign-off run
with the 4.5 um switch; 0.010 LSB at worst, ss_cold, with the repaired switch and the extracted
array in the sign-off run in CI of 2026-12-25).
