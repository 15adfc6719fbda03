Sampling switch remembers the previous sample
=============================================

Symptom
-------

The settling bench (one clock of tracking after an opposite near-full-scale sample, run
outside sign-off on the schematic, with a reference at the end of a long track) read 0.89 LSB
at tt with the first switch, 72 um by 0.6 um of thick-oxide NMOS. The top plates had
settled to within 10 uV of the input a third of a clock into tracking, yet the held value
differed by 0.8 mV a side from the one taken after a long track.

Cause
-----

When tracking starts the boost capacitor charges the switch gate, and part of that charge is
lost while the charging PMOS is still on. How much is lost depends on how fast the gate rises,
and that depends on the channel that forms between the new input and the old top-plate
voltage. The boost voltage therefore keeps about 6 mV of the previous sample through the next
track, and the turn-off charge of a wide switch turns it into a held error. An idle period of
50 clocks did not change the result, and moving the input step ahead of the first sample
removed it.

Fix
---

The switch was cut to 9 um (one finger), and later to 4.5 um for the distortion described in
the note on the sine's third harmonic. At 4.5 um its on-resistance is 7 kohm at ss_cold with
1.0 V input (make switch-ron, schematic), which still settles 13 time constants in a clock
through the 10 kohm source. With
the bench's reference as described below (runs of benches/settling.sp outside sign-off,
schematic):

==========  ==========  ==========  ==========
Switch      tt          ss_cold     ff_hot
==========  ==========  ==========  ==========
18 um       0.17 LSB    0.11 LSB    0.36 LSB
12 um       not run     0.07 LSB    0.22 LSB
9 um        0.07 LSB    0.05 LSB    0.17 LSB
4.5 um      0.025 LSB   0.019 LSB   0.064 LSB
==========  ==========  ==========  ==========

At ff_hot the boost droops about 5 mV a clock while tracking (gate voltage of the 18 um switch
in the same bench), so a reference taken at the end of
a long track moves with that droop. The bench therefore takes its reference with the same
timing (ten clocks of tracking, ten idle, one of tracking) with the input left unchanged, and
the two samples differ only in what came before. The converter itself never tracks for more
than two clocks.
