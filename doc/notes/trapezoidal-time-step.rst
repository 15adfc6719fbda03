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
