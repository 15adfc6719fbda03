Trapezoidal integration stops on a mismatch draw
================================================

Symptom
-------

In the first sign-off run, two transients of the matrix bench stopped with "timestep too small"
at a rising clock edge: stimulus p5 of the second mismatch sample at tt (at 21.04 us) and
stimulus p7 at ss_cold. The other transients of the bench ran.

Cause
-----

The whole-converter decks use trapezoidal integration with steps of at most a twentieth of a
clock, which ran a third faster than gear at the same codes (one conversion at tt, 20 clocks,
schematic).
On this draw a clock edge could not be resolved with trapezoidal steps. The same deck with gear
integration ran to the end.

Fix
---

sapmon.spice repeats a run that stops on a small time step once with gear integration, keeps
the first log as run_trapezoidal.log, and prints a line naming the run. Any other failure, and a
failure of the gear run, still fails the bench. In the second sign-off run five of the 95 matrix
transients were repeated in this way (p7, n6 and n0 at ss_cold, p5 and n1 of the second sample).

The plain decks (sine, dc_codes and power) have no such repeat, since ngspice runs them
directly. The sine deck at ss_cold, with trapezoidal steps, stopped on a time step too small
at 636 us of its 656 us. The three decks therefore set gear integration throughout; the same
sine at ss_cold then ran to the end and read 60.4 dB (signoff sim of the sine bench at ss_cold
on 2026-12-25, extracted array, 32 minutes).

With the converter transients at the default tolerance (note on the tolerance and time step),
the same stop came back more often: in the CI run of e5d5408, five matrix transients of the
second mismatch sample at tt and the sine at ss_cold stopped at a rising clock edge, each with a
step of 5.2e-20 s, the p7 transient even with gear integration and reltol=1e-4 at the same
edge (9.375 us). The same p7 deck ran to its end with a step limit of a 23rd of a clock, while
a minimum breakpoint distance of 1 ps did not help (design runs of 2026-12-25). sapmon.spice
now repeats such a run with gear integration, reltol=1e-4 and 20/23 of the step limit, and once
more with 20/17 of it, and keeps each stopped log. All converter benches run through it. In the
CI run of d64521b, seven matrix transients (five of the second sample, one each at ss_cold and
ff_hot) and the ss_cold sine (at 192 us) took the first repeat, and none needed the second.
