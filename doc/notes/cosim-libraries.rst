Two Verilator libraries in one transient
========================================

Symptom
-------

The first test_mode run at tt, with the bench tester and sar_logic as two d_cosim
instances from two vlnggen libraries, ended in a segmentation fault of ngspice after the
operating point. With both in one library and a 47-bit output vector, the run finished, but the
track line held low for the first conversion and then high for 14 clocks, and the offset read
+29.9 LSB against +0.16 LSB from the direct fixture.

Cause
-----

Each vlnggen library carries its own Verilator runtime, and two of them in one process crash
it. An output port wider than 32 bits reaches ngspice garbled in its upper bits, while the
tester's lower 28 bits arrived intact. The same logic in Icarus (the wrapper with a stub
comparator) pulsed track for one clock a frame.

Fix
---

benches/sar_port_bench.sv holds the tester and the logic in one library, with the core lines
(19 bits) and the tester's record (28 bits) as two ports. The test_mode bench then read the
same offset and C8 entries as the direct fixture (0.00 LSB apart, sign-off run of 2026-12-25,
schematic).
