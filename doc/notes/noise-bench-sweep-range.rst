Noise bench sweep too narrow for a faulted preamplifier
=======================================================

Symptom
-------

In the second sign-off run the planted fault preamp_short_load (load resistors a tenth as
long) was not counted as caught. At ff_hot the faulted comparator_noise run stopped with "no
output pole found at input common mode 0 V", and an error is no catch.

Cause
-----

The AC sweep of the bench ended at 1 GHz. With a tenth of the load the output pole moved to
about 0.5 GHz at 0.5 V common mode and above 1 GHz at 0 V at ff_hot (schematic), so the 3 dB
point was outside the sweep.

Fix
---

The sweep runs to 100 GHz. The faulted deck then read 1.36 mV at ff_hot and 1.07 mV at tt
against the 0.5 mV limit (runs outside sign-off, schematic), the clean deck still read
0.27 mV at ff_hot, and the following sign-off runs counted the fault as caught.
