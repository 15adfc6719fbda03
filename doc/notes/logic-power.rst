Power of the hardened logic
===========================

Symptom
-------

The first routed sar_logic drew 7.38 uW at tt from OpenSTA with the activity of the logic
bench's replay of the power bench (make logic-power, design run of 2026-12-25), which with the
transistors' 4.59 uW put the converter at 12 uW against the specification's 8 uW.

Cause
-----

All 79 flip-flops were clocked at 1.2 MHz, and a clocked sg13g2_dfrbpq_1 costs about 70 nW
whatever its data does, so the registers and the clock tree made up 6.7 uW of the total. The
kit's typical Liberty gives that cell's CLK pin an internal-power group without a condition
beside six conditional ones, and OpenSTA's figure includes it.

Fix
---

Registers that load rarely run on latch-based clock gates (sg13g2_lgcp_1): the result register,
the serial shift register, the applied code (4.05 uW), and each decision pair of the SAR
register, which loads at its own decision and clears at the end of a conversion (3.61 uW). The
clock tree is then built of sg13g2_buf_1 without the delay buffers that balanced the gated
branches (3.16 uW), and the flow repairs hold on the data paths instead. The sign-off run in CI
of d64521b read 3.16 uW for the logic and 7.75 uW in all. The logic bench passes unchanged,
and a later review found every register loading on the same edges as before gating (design
review of the clock-gated logic).
