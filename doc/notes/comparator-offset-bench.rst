Comparator offset bench
=======================

The comparator_offset bench finds the comparator's threshold at input common modes of 0.6,
0.5, 0.25 and 0 V. It holds sar_bias, sar_preamp and sar_latch as sar_comparator joins them
in the core. Each top plate is loaded by 3.24 pF of cap_cmim whose bottom plate is driven
with the input, and has a 1 MOhm DC path to it. Clock and track reach the comparator through
sg13g2_buf_1 cells, and dout drives an sg13g2_inv_1 and 5 fF of wire.

At each common mode, twelve decisions bisect the differential input over +-8 mV, which
resolves the threshold to 3.9 uV. Each decision is one transient of 10 ns from the operating
point, with track low and the clock falling at 1 ns, and dout is read at 9 ns. A dout
between 30 % and 70 % of the supply, or a threshold at the window's edge, fails the run. The
bench prints each level's threshold (threshold_600_mv to threshold_000_mv), the largest
magnitude (offset_mv) and the spread of the four (offset_change_mv).

Decision hazards
----------------

The operating point leaves the NOR latch behind the StrongARM stage midway (q1 at 0.62 V at
tt). Started from there, dout followed the latch's resolution only in part, so the bench sets
q1 to vdd and qb to vss with .ic, which is the state after a low decision.

With steps of at most 0.1 ns the transient resolved a 2 mV input the wrong way while it
resolved 1 mV and 3 mV correctly (seed 10 at tt, 0 V common mode, a diagnostic run of the
same deck through `python -m sapmon.spice`). Steps of 5 ps and 2 ps agree to 8 uV on every
threshold of that seed, so the bench uses 5 ps.

Results
-------

All figures are schematic, from `signoff sim signoff/sapmon.toml comparator_offset`.

===================  ========  ========  ========  ========  =========  ===========
Run                  0.6 V     0.5 V     0.25 V    0 V       offset_mv  change (mV)
===================  ========  ========  ========  ========  =========  ===========
tt                   -0.314    -0.311    -0.311    -0.311    0.314      0.004
ss_cold              -0.240    -0.232    -0.229    -0.229    0.240      0.012
ff_hot               -0.408    -0.404    -0.404    -0.428    0.428      0.023
tt, seed 1           -0.053    -0.057    -0.057    -0.049    0.057      0.008
tt, seed 2           -1.404    -1.381    -1.346    -1.357    1.404      0.059
===================  ========  ========  ========  ========  =========  ===========

The thresholds are in mV of differential input. The seeds are those of `--samples 2`.

These runs were made with the first output latch, whose NOR gates loaded the regeneration
nodes according to the held decision: with the latch set the other way (dout high) the
thresholds at tt were +0.314, +0.311, +0.311 and +0.311 mV (same deck with the .ic reversed,
through python -m sapmon.spice). The latch now buffers op and on into a NAND latch, and the
same pair of runs reads -0.025 and +0.025 mV (note on the latch's decision memory), so the
nominal thresholds above are that memory, not an offset. The figures of the present latch
are in the datasheet. The 0.5 to 1 mV offset at 0 V common mode of the first cut did not
appear in these runs, where the thresholds change by at most 0.06 mV across common mode.

Spread over mismatch seeds
--------------------------

`make comparator-offset-spread` runs the bench at tt on seeds 1 to 50, three ngspice runs
side by side through sapmon.spice, and prints the mean and standard deviation of each figure,
with the table of every seed in build/comparator_offset_spread/thresholds.csv. The run of
2026-12-25 (present latch, schematic cells, DAC array extracted, about 25 minutes) read:

==================  ========  ==================
Figure              Mean      Standard deviation
==================  ========  ==================
threshold_600_mv    -0.721    2.634
threshold_500_mv    -0.716    2.616
threshold_250_mv    -0.710    2.592
threshold_000_mv    -0.715    2.607
offset_mv           2.112     1.709
offset_change_mv    0.035     0.028
==================  ========  ==================

offset_mv is the largest threshold magnitude of a seed, so its mean is not that of a signed
offset. The thresholds ran from -7.22 mV (seed 30) to +4.26 mV, and every seed stayed inside
the +-8 mV window. With a standard deviation near 2.6 mV that window reaches about 3 sigma,
so a seed outside it is possible on other seeds; the driver then reports the other seeds and
exits with an error. The input-referred offset of 2.6 mV (1.3 LSB) is within the 4 LSB of the
untrimmed-offset stretch goal at one sigma, not at three.
