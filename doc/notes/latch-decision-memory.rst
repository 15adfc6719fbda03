Comparator threshold that remembers the previous decision
=========================================================

Symptom
-------

The comparator_offset bench at tt (schematic) read a threshold of -0.31 mV at every input
common mode from 0 to 0.6 V when the output latch of sar_latch started from a low decision,
and +0.31 mV when it started from a high one (the same deck with its .ic reversed, run through
sapmon.spice). The threshold therefore leaned 0.16 LSB towards the opposite of the previous
decision, which a bisection over twelve frames and every later decision of a conversion would
carry.

Cause
-----

The StrongARM outputs op and on drove the NOR latch directly. A NOR gate's input
capacitance depends on the state of its output, so the latch holding the previous decision
loaded op and on unequally during the next regeneration.

Fix
---

op and on now drive two minimum inverters, which every reset returns to the same state
(inputs low, outputs high), and the inverters drive a NAND latch. The regeneration nodes then
see equal loads whatever the latch holds. The same two runs read -0.025 mV and +0.025 mV at
every common mode, so the memory fell from 0.31 mV to 0.025 mV (0.013 LSB).
