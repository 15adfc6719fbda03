Crossings of the ranges
=======================

The shortest bench of each block was run at the crossings of supply, temperature and process
that the specification's ranges allow, by make crossings on 2026-12-25. The cells are schematics
and the DAC array is extracted. This note is written by that target (sapmon/crossings.py),
with "missed" beside a figure outside the limit of its row and "failed" where the run did not
finish.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_cold_high
     - ff
     - 1.32 V
     - 0 C
     - bcs
   * - ss_fast_passives
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_slow_passives
     - ff
     - 1.32 V
     - 85 C
     - wcs

Results
-------

==============================  =======  ========  =======  ==========  ============  ================  ================
Figure                          Limit    ss_cold   ss_hot   ff_hot_low  ff_cold_high  ss_fast_passives  ff_slow_passives
==============================  =======  ========  =======  ==========  ============  ================  ================
settling.error_lsb              <= 0.25  0.009564  0.01064  0.005176    0.003767      0.004385          0.003997
switch_stress.thin_oxide_max_v  <= 1.65  1.137     1.126    1.115       1.363         1.137             1.358
switch_stress.lowest_node_v     >= -0.3  -0.1253   -0.1188  -0.1267     -0.1857       -0.1285           -0.1731
pedestal.odd_deviation_lsb      <= 0.25  0.006754  0.01321  0.02505     0.03991       0.005257          0.03568
pedestal.opening_delay_ns       printed  0.269     0.309    0.227       0.145         0.267             0.178
hold_droop.droop_lsb            <= 0.25  0.03574   0.03257  0.0555      0.05714       0.05428           0.03349
switch_ron.worst_ron_kohm       printed  7.105     7.252    4.016       1.548         7.391             2.028
comparator_noise.noise_mv       <= 0.5   0.1518    0.1752   0.1887      0.1504        0.1628            0.1682
comparator_noise.gain           >= 3     4.653     4.662    4.504       5.26          4.548             4.972
bias_startup.startup_ua         >= 0.2   0.3872    0.4909   0.6238      0.5373        0.4681            0.55
bias_startup.bias_ua            printed  0.3872    0.4909   0.6238      0.5373        0.4681            0.55
==============================  =======  ========  =======  ==========  ============  ================  ================

Runs that did not finish:

Every run finished.
