Design review
=============

The plan of the converter was reviewed before design work began, by reading the specification and the plan and working concrete cases by hand. A second reading found four more cases (C1 to C4). Each finding is listed below with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. "Pending" names the part that the coverage waits for, and every pending item stands in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R1
     - A noisy model bisected against noiseless transistor transients misses 0.25 LSB on some matrix entry in most runs.
     - serious
     - Model noise is a switch, off for the matrix, test-mode and DC comparisons and on for SNDR only.
     - pending, waits for the model
   * - R2
     - A forced code that moves on the edge that opens the switches loses about 1 LSB of top-plate charge for each nanosecond of overlap, and code_load held high mid-frame shifts the applied code.
     - serious
     - The forced code reaches the drivers at the falling edge of clock 1. The code is copied from the shift register at start, and code_load, test_mode and start are ignored until done.
     - RTL testbench cases for the half clock and for inputs toggled mid-frame; the test_mode row
   * - R3
     - A thin-oxide sampling switch leaks tens of nanoamperes at 85 C, so the held input droops by tens of LSB over a conversion.
     - serious
     - Hold droop budget of 0.25 LSB differential over ten clocks at ff_hot. The switch device is chosen from the hold-droop bench.
     - hold-droop make target (recorded in the switch-choice note); the conversion_corners row at ff_hot
   * - R4
     - A boost capacitor that charges only while the switch is open is empty after reset and drains during long idle, so the first conversion samples through a switch that is barely on.
     - serious
     - The switches are open while idle and in reset. Tracking is limited to clock 0, and to clock 11 as well when conversions run back to back.
     - dc_codes bench, a conversion after reset and one after 100 us of idle, at every corner
   * - R5
     - The model misses the switch's off capacitance, the top-plate wiring and the comparator's input charge, each of which moves the C8 entry by tenths of an LSB.
     - serious
     - The model takes each top plate's charge against voltage from the assembled core, and the preamplifier outputs are shorted while tracking.
     - pending, waits for the model; the preamplifier short is in the schematic
   * - R6
     - The plan's CPU estimates disagreed by a factor of eight between benches, so a matrix run could exceed the sign-off time limit.
     - serious
     - Run time is budgeted in simulated core clocks, with the cost of one clock measured. Twelve frames a stimulus run in one transient with the bisection in a bench-side tester.
     - run-time table in the README
   * - R7
     - Integrating the input-referred noise density to the regeneration bandwidth reads 1 to 2 mV, because the density stays flat above the preamplifier's pole.
     - minor
     - The output noise is integrated and divided by the low-frequency gain.
     - test of the noise integration on an RC network against kT/C
   * - R8
     - A bias resistor above the diode leaves nearly vdd across the tail mirror.
     - minor
     - Diode-connected PMOS from vdd, with its gate and drain through rhigh to vss.
     - bias current printed by the comparator_noise bench at every corner
   * - C1
     - Top-plate parasitics attenuate the DAC steps but not the sampled input, so the array cancels only about 493 LSB and inputs beyond about +-0.96 V read 0 or 1023. No row saw it, since the DC inputs stop at 0.875 FS and the sine peaks at 0.944 V.
     - serious
     - Held, and worse than estimated: the first dc_codes run at tt (schematic) clipped at +-0.93 V. C5 and C4 (48 units a side) sample the input on their bottom plates while tracking and return to vref after the switches open, so full scale reaches about +-1.04 V at tt.
     - full_scale row: dc_codes converts +-0.995 V at every corner against the line through the DC sweep
   * - C2
     - The DNL draws only capacitor mismatch, while a latch offset divided by a preamplifier gain that changes with common mode moves the MSB threshold out of line with the later decisions and can leave a missing code at mid-scale.
     - serious
     - The model's DNL runs will give each seed a comparator offset against input common mode, from 0.5 V to 0 V, taken from a mismatch run of the comparator at the same corner. The DNL limit is kept.
     - pending, waits for the model
   * - C3
     - No bench held the sampled input to 0.25 LSB after one clock of tracking through the 10 kohm source.
     - serious
     - Held, by another mechanism than the time constant: the first switch kept about 0.8 mV a side of the previous sample in its turn-on charge (0.89 LSB at tt, settling bench, schematic). The switch was cut from 72 um to 4.5 um, and the worst corner reads 0.064 LSB (ff_hot) in the sign-off run of 2026-12-25 (schematic).
     - settling row at every corner (benches/settling.sp)
   * - C4
     - A code shifted in while test_mode is low would be lost if the shift register were clocked only in test mode.
     - serious
     - Already handled: the shift register is enabled by code_load and idle alone.
     - logic bench case that loads with test_mode low after normal conversions; the test_mode tester does the same on transistors; planted fault shift_needs_test_mode
