Charge tables of the model
==========================

Symptom
-------

The first comparison of the model's transfer matrix with the transistors at tt (extracted
array, nominal) was off by up to +1.22 LSB on the P side and -0.58 LSB on the N side, growing
from 0 at C0 to about 2 % of the smaller entries, against the specification's 0.25 LSB.

Cause
-----

The charge deck drives both top plates along a path and reads each plate's capacitance from the
current of its forcing source on a rising and a falling pass at the same voltage, so that the
leakage current drops out. The first path began and ended each swept line at 0.5 V, so the
rising pass through 0.5 V was split between the start and the end of the line, where the ramp
starts and stops. The current there is not that of a steady ramp, and its error was integrated
into every table value beyond 0.5 V. The N sweep that ties the lines together had the same
fault at 0.5 V, which put a false step of a few fC between neighbouring rows and with it a false
cross capacitance of some 60 fF, close to where the plates sit after sampling (0.54 V).

Two other faults were found on the way. A trapezoidal step makes the current of a source that
forces a capacitive node ring from one time point to the next, so the capacitance deck, which
integrates the current, keeps trapezoidal steps (whose sum is exactly the charge), while the
charge deck, which reads the current point by point, uses gear integration. The hold deck ran
the N input from the top of its grid down, and the first parameter file used its values in the
wrong order. The comparator threshold deck, cut to 2.5 ns a decision after a check at tt, found
the latch still undecided at ss_cold, so each decision now runs for 6 ns (4 ns gave the same
thresholds as 10 ns at ss_cold).

Fix
---

Every swept line now runs from beyond one end of the grid to beyond the other and back, so each
grid point is crossed twice in the middle of a ramp, and each line is tied to the N sweep at
P = 0.5 V, which is also crossed mid-ramp. The model then agreed with the transistors within
0.094 LSB on every entry at tt (n6). Both comparisons took the transistor thresholds of the
sign-off run in CI of 2026-12-25 and model parameters from design runs of the parameter decks at
tt on the same day, all with the array as drawn before its top-plate routes were balanced.
