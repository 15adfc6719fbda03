Preamplifier charge in the pedestal bench
=========================================

Symptom
-------

After the wider input pair of the preamplifier was merged with the new switch, the pedestal
bench read an odd part of 0.22 LSB at tt and 0.30 LSB at ff_hot against 0.007 and 0.013 LSB
before (signoff sim, extracted array), and the pedestal_odd row (at most 0.25 LSB) failed at
ff_hot. The same deck with the first-cut preamplifier and bias read 0.012 LSB at tt.

Cause
-----

The bench held one input at each level and the other at its mirror, so the held top plates
carried a differential input of up to 2 V. The preamplifier's outputs, shorted while tracking,
are released at hold and swing to the limit of their load, and the swing reaches the top
plates as Miller charge through the input pair's gate-drain capacitance. That charge saturates
with the input, and the wider pair has four times the gate area, so it bent the measured
pedestal. It is not a sampling error: the outputs are balanced at every threshold that the
comparator decides, so the charge is the same there as at the sampling instant.

Both inputs at one level then left the latch balanced at every decision, and the transient
stopped with a time step too small at a falling clock edge (tt, 24.8 us, node vdd).

Fix
---

The bench drives both inputs to the same level, so the preamplifier stays balanced and the
held plates carry the switch's pedestal alone. The differential pedestal of a pair of levels
is taken as one side's pedestal at one level less the other side's at the mirror level. The
latch clock is held high through its buffer, which keeps the latch in reset and its load on
the preamplifier unchanged. The figures of the new deck are in the crossings note and the
datasheet.
