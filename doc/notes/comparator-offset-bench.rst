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

The systematic offset depends on the state that the NOR latch holds from the previous
decision. With the latch set the other way (dout high) the thresholds at tt are +0.314,
+0.311, +0.311 and +0.311 mV (same deck with the .ic reversed, through `python -m
sapmon.spice`). After a low decision the threshold lies 0.31 mV below zero and after a high
one 0.31 mV above, so the comparator leans towards the opposite of its previous decision by
about 0.62 mV (0.32 LSB) in all. The model's comparator must carry this offset as a function
of the previous decision. The 0.5 to 1 mV offset at 0 V common mode of the first cut did not
appear in these runs, where the thresholds change by at most 0.06 mV across common mode.

Spread over mismatch seeds
--------------------------

`make comparator-offset-spread` runs the bench at tt on seeds 1 to 50, one ngspice run at a
time through sapmon.spice, and prints the mean and standard deviation of each figure. A run
takes 70 to 100 s on a shared machine, so the whole target takes one to one and a half hours.
The first run of the target was stopped after ten seeds, with these figures (schematic,
seeds 1 to 10):

==================  ========  ==================
Figure              Mean      Standard deviation
==================  ========  ==================
threshold_600_mv    -0.391    2.549
threshold_500_mv    -0.388    2.530
threshold_250_mv    -0.383    2.508
threshold_000_mv    -0.389    2.528
offset_mv           1.707     1.851
offset_change_mv    0.032     0.028
==================  ========  ==================

The largest threshold was -6.38 mV (seed 5). With a standard deviation near 2.5 mV the
+-8 mV window reaches about 3.2 sigma, so about one run of 50 seeds in fifteen will have a
seed outside it. The driver then reports the other seeds and exits with an error.
