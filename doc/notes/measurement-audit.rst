Audit of the measurement code
=============================

Symptom
-------

An audit of the measurement code found that the power bench passed an idle converter (a
measure window outside the run read an average of zero), that three tests still passed when
the code they test was changed (the endpoint fit without its sort, codes read after the
falling edge of done, and the noise band not cut at all), that matrix.py and the figure
arithmetic of the benches had no tests, and that the matrix search centred C8 16 to 22 LSB
off its threshold in a 64 LSB window.

Cause
-----

The tests used inputs for which the mutant gives the same answer: sorted or reversed inputs
for the fit, a code that changed long after done fell, and a spectrum that ended exactly at
the integration bandwidth. The search centre multiplied each weight by the top-plate share
(0.965), but the threshold shift of a unit is its weight over that share, since C5 and C4
scale the held input by the same share as a step.

Fix
---

The power figures come from sapmon.records, which counts the done strobes and fails below eight
conversions or on a supply or reference power that is not above zero. New tests put the
outer inputs of the fit in the middle of the list, change the code exactly as done falls, and
cut a spectrum that runs past the bandwidth. tests/test_matrix.py bisects a synthetic tester
record of known threshold for three stimuli and fails on records of 11 and 13 decisions. The
search centre is the measured shift of a unit, first 266.4/256 LSB (C8 at tt, matrix bench,
schematic array) and, once the array was extracted, 263.2/256 LSB (C8 at tt, matrix bench,
extracted array, sign-off run in CI of 2026-12-25), so C8 is searched within 1 LSB of its
threshold.
