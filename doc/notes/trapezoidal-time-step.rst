Trapezoidal integration stops on a mismatch draw
================================================

Symptom
-------

In the first sign-off run, the matrix bench at tt with mismatch (second sample) stopped at
stimulus p5 with "timestep too small" at the rising clock edge at 21.04 us. The other 94
transients of the matrix bench ran.

Cause
-----

The whole-converter decks use trapezoidal integration with steps of at most a twentieth of a
clock, which ran a third faster than gear at the same codes (one conversion at tt, 20 clocks).
On this draw a clock edge could not be resolved with trapezoidal steps. The same deck with gear
integration ran to the end.

Fix
---

sapmon.spice repeats a run that stops on a small time step once with gear integration, keeps
the first log as run_trapezoidal.log, and prints a line naming the run. Any other failure, and a
failure of the gear run, still fails the bench.
