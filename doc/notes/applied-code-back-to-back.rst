Forced code overwritten by a back-to-back frame
===============================================

Symptom
-------

The logic bench around the model failed its load_at_start case: with code_load held high into
the idle edge that takes start, and start held high, the first test frame decided with C8P
removed from the plates at the rising edge of its clock 2.

Cause
-----

start is taken again at the edge that opens the last clock of a frame, so that frames run back
to back, and the applied code was copied from the shift register at every such start. The
shift register had moved at the first start's edge (the converter was still idle there), so
the copy changed while the first frame still held its code on the bottom plates.

Fix
---

The applied code is copied only when a frame starts from idle or after a conversion, never at
the edge inside a running frame. Frames held back to back keep the code that was copied at the
first start, as the test mode is specified. The logic bench passes every case with the fix, and
the planted logic fault (shift_needs_test_mode) still fails it.
