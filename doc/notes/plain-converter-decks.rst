Whole-converter benches as plain decks
======================================

Symptom
-------

The sine, dc_codes and power benches were decks that Python wrote out at run time
(sapmon/converter.py and sapmon/benches.py), so none of them could be read or rerun by hand
with ngspice, and a change to one part of the bench text reached all three only through the
generator.

Cause
-----

The first cut built every whole-converter transient from one generator, including those that
need no bench-side search.

Fix
---

benches/sine.sp, benches/dc_codes.sp and benches/power.sp are plain decks. They share
benches/converter.inc (supplies, clock, bridges, the core with its control lines through
stdcell buffers, and the source resistors) and benches/logic.inc (sar_logic through d_cosim
and the reset), and each carries its own input and start sources. sapmon.records is their post
script: it reads the waveform that the deck writes and prints the figures, and it fails on a
missing or garbled waveform and on a short run. matrix and test_mode stay command benches,
since they bisect across runs, and their decks include the same converter.inc. The first
runs of the plain decks at tt (signoff sim, schematic DAC, first-cut switch) read the same
figures as the generated ones: 58.4 dB for the sine, 0.71 LSB worst fit error and 491 codes
per volt for dc_codes, and 3.69 uW of transistor power.
