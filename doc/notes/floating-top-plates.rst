Floating top plates in the operating point
==========================================

Symptom
-------

A settling deck with a constant input (tt, schematic, run while the first cut was built) stopped
at the first clock edge with "timestep too small" on node vdd, after a singular-matrix warning in
the operating point. The same deck with a stepped input ran.

Cause
-----

The sampling switches are open at time zero, so the top plates have no DC path and the
operating point sets them from gmin alone. Some starting states leave the latch and the boost
circuit in a state from which the first edge cannot be solved.

Fix
---

Every deck of the core sets rshunt=1e12, 1 Tohm from each node to ground. On the 3.4 pF top
plates that is a time constant of 3.4 s, so the held input moves by under 0.01 LSB in the
longest idle period of a bench (100 us).
