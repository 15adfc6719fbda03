Tolerance and time step of the converter transients
===================================================

Symptom
-------

The whole-converter transients ran at 2.4 to 3.4 s of one core per simulated clock, which put
the CI run at 66 minutes. They used reltol=1e-4 throughout. The comparator_offset bench had
shown that steps of 0.1 ns can resolve a 2 mV latch input the wrong way, while the converter
transients bound their steps only by a twentieth of a clock (42 ns) and the error control, and
no run had compared their decisions with a finer step.

Cause
-----

A profile of one matrix transient at tt (14 clocks) put 30 of its 36 s into loading the device
models, at 334 time points and 3.2 iterations a clock. The tolerance, not the step limit, set
the number of points.

Fix
---

The matrix transient of three stimuli (reset, p8, n3) at tt, nominal, extracted array, was run
with reltol of 1e-3, 1e-4 and 1e-5 (design runs on 2026-12-25, nine runs sharing the eight
cores). Every threshold agreed to the last digit (0.08594, 263.23906 and -8.15469 LSB), at
88 to 98 s, 147 to 156 s and 242 to 270 s a stimulus. The same three stimuli with steps of at
most 0.5 ns (make time-step) gave the same thresholds again, at 770 to 793 s a stimulus. The
thresholds resolve 1/64 LSB, so no decision of these twelve-frame bisections changed.

The converter decks and the model's parameter decks therefore run at ngspice's default reltol
(1e-3), while the block benches that read sub-LSB charge (settling, pedestal, switch stress,
comparator offset and threshold, bias start-up) keep reltol=1e-4. A dc_codes run at tt then
cost 1.57 s a simulated clock with other runs beside it (signoff sim of 2026-12-25).
