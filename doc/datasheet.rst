sapmon datasheet
================

sapmon is a 10-bit, 100 kS/s differential SAR ADC for IHP SG13G2. It samples the input on the
top plates of a binary-weighted cap_cmim array through bootstrapped thick-oxide switches,
switches the bottom plates monotonically from the reference to ground, and decides with a
PMOS-input preamplifier and a StrongARM latch. A test mode applies a code loaded through a
serial port for one decision, so that a tester can bisect the threshold shift of each capacitor.

Every figure below names its source. The DAC array is drawn, and every converter bench
simulates it as Magic extracts it (capacitance only); such figures are labelled extracted.
The other blocks are transistor-level schematics of the kit's models with estimated wire
loads, and figures of a block bench without the array are labelled schematic. The real-number
model is not built, so no figure is labelled model.

Operating conditions
--------------------

=====================  ===============================================
Supply (vdd)           1.08 to 1.32 V
Reference (vref)       1.0 V
Temperature            0 to 85 C
Clock                  1.2 MHz, twelve clocks a conversion
Input                  +-1.0 V differential, 0.5 V common mode
Source resistance      10 kohm a side
=====================  ===============================================

Ports
-----

==============  =========  ==========================================================================
Pin             Direction  Function
==============  =========  ==========================================================================
vinp, vinn      analog in  input
vref            analog in  reference, supply of the bottom-plate drivers
vdd, vss        supply
clk             in         conversion clock
rst_n           in         asynchronous reset, active low, released synchronously inside
start           in         a conversion, or a test frame when test_mode is high, begins at the next rising edge
test_mode       in         selects the three-clock test frame
code_sdi        in         serial data of the forced code
code_load       in         while high and the converter is idle, each rising edge shifts code_sdi in
code[9:0]       out        conversion result, valid while done is high and held until the next
done            out        one-clock strobe at the end of a conversion or test frame
comp_out        out        comparator decision of the last test frame, 0 in normal mode
==============  =========  ==========================================================================

Normal operation
----------------

A conversion begins at the rising edge after start is sampled high while the converter is
idle. The switches track for one clock (clock 0) and open at the next rising edge. The latch
decides in the low half of each clock, and from clock 2 on each rising edge registers one
decision and switches one capacitor of the higher side down. The last decision is registered
with the code at the rising edge that opens clock 11, and done is high during clock 11. Start held high runs conversions back to back,
twelve clocks apart, and the switches then also track during clock 11. While idle and in reset
the switches are open.

The transfer is offset binary. The bottom plates of C5 and C4 also sample the input, which
makes up for the attenuation of the top-plate parasitics: the gain is 496.6 codes per volt at tt
(dc_codes bench, extracted array, sign-off run in CI of 2026-12-25), so full scale lies slightly
beyond +-1.0 V (about +-1.03 V) and the codes at +-0.995 V are 18 and 1007.

Test mode
---------

The forced code has 18 bits, P side C8 to C0 followed by N side C8 to C0, shifted in most
significant bit first while code_load is high and the converter is idle. test_mode may be low or
high while the code is loaded. start with test_mode high then runs a three-clock frame: the
switches track in clock 0 and open at the rising edge of clock 1, the forced code reaches the
bottom plates at the falling edge of clock 1, the latch decides in the low half of clock 2, and
comp_out and done follow at the rising edge of clock 3. The code is copied at start, and
code_load, test_mode and start are ignored until done.

A tester bisects the input over twelve frames for each of 19 stimuli (the reset state, then
each capacitor alone) with a window of 64 LSB. The threshold of the reset state is the offset,
and the shift of each other stimulus from it is that capacitor's weight.

Performance
-----------

Figures from the sign-off run in CI on 2026-12-25 unless the last column names another run.
"extracted" marks a bench that simulates the drawn array from its extraction; the other blocks
are schematics in every bench. The whole-converter transients carry no device noise, since
ngspice's devices are silent in a transient.

======================================  =========  =========  =========  ==============  ==============================
Figure                                  tt         ss_cold    ff_hot     Limit           Source
======================================  =========  =========  =========  ==============  ==============================
SNDR, near-Nyquist sine, -0.5 dBFS      59.7 dB    60.4 dB    59.8 dB    at least 56 dB  extracted, sine
Second harmonic                         -74.1 dBc  -83.7 dBc  -83.6 dBc                  extracted, sine
Third harmonic                          -66.6 dBc  -68.5 dBc  -66.9 dBc                  extracted, sine
Fifth harmonic                          -74.6 dBc  -73.3 dBc  -72.5 dBc                  extracted, sine
DC fit error, 8 inputs                  0.56 LSB   0.71 LSB   0.50 LSB   at most 1.5     extracted, dc_codes
Codes at +-0.995 V off the line         0.41 LSB   0.31 LSB   0.00 LSB   at most 1.5     extracted, dc_codes
Gain                                    496.6      494.3      500.0                      codes per volt, dc_codes
First conversion after reset            0.56 LSB   -0.07 LSB  0.50 LSB                   off the line, dc_codes
Highest comparator common mode          0.543 V    0.544 V    0.542 V                    in a conversion, dc_codes
Settling after an opposite sample       0.005 LSB  0.010 LSB  0.004 LSB  at most 0.25    extracted, settling
Thin-oxide terminal pair, largest       1.24 V     1.14 V     1.36 V     at most 1.65 V  extracted, switch_stress
Lowest node in the switches             -0.14 V    -0.13 V    -0.17 V    at least -0.3   extracted, switch_stress
Pedestal, odd part off its line         0.037 LSB  0.007 LSB  0.042 LSB  at most 0.25    extracted, pedestal
Comparator noise, input-referred        0.16 mV    0.15 mV    0.18 mV    at most 0.5 mV  schematic estimate
Preamplifier gain, worst common mode    4.99       4.65       4.88       at least 3      schematic, comparator_noise
Bias current after start-up             0.49 uA    0.39 uA    0.66 uA    at least 0.2    schematic, bias_startup
Comparator threshold, nominal           0.025 mV   0.006 mV   0.045 mV   stretch 7.8 mV  schematic, comparator_offset
Offset, nominal                         0.09 LSB   0.09 LSB   0.09 LSB                   extracted, matrix
C8 threshold shift                      263.2 LSB  264.7 LSB  261.3 LSB                  extracted, matrix
Test mode against the direct entries    0.00 LSB                         at most 0.5     extracted, test_mode
Supply power                            3.15 uW    2.22 uW    5.03 uW                    extracted, power
Reference power                         1.43 uW    1.43 uW    1.43 uW                    extracted, power
Transistor power                        4.59 uW    3.65 uW    6.46 uW    at most 8 uW    extracted, power
Hold droop over ten clocks                                    0.055 LSB  budget 0.25     extracted, make hold-droop
======================================  =========  =========  =========  ==============  ==============================

The power row of the specification (under 8 uW at tt) counts the transistors' supply and
reference power and the logic's power from OpenSTA with the bench's activity. The logic power is
not computed yet, so that row is open with 4.59 uW of transistor power at tt; the own row
power_corners holds the transistor power under 8 uW at every corner. The supply figure includes
the standard-cell buffers that drive the analog blocks and the clock. The reference power is
mostly the charging of the drawn bottom-plate buses (0.8 to 2.4 pF a net). With mismatch, the
converter's offset read -1.45 LSB and +1.38 LSB on the two seeds at tt (matrix bench, stretch
goal +-4 LSB), and the comparator's threshold +0.25 mV and -1.10 mV, changing by at most
0.05 mV across common mode 0 to 0.6 V (comparator_offset bench). Over
50 seeds at tt the comparator's threshold had a mean of -0.72 mV and a sigma of 2.63 mV (make
comparator-offset-spread, recorded in its design note).

What limits the SNDR: at tt the sine fit leaves 0.34 LSB rms. An ideal quantizer of the same
64 samples at the same amplitude leaves 0.29 LSB rms and reads 61.3 to 62.0 dB over five
phases of the sine (sapmon.measure.sine_fit on computed codes), and the harmonics of the run
sum to -65.3 dBc, mostly the third (-66.6 dBc, 0.22 LSB in amplitude). Quantization and the
third harmonic, which the design note on the switch's turn-off charge traces to the sampling
switches behind the 10 kohm source, set the figure; the even harmonics stay below -74 dBc.

.. image:: figures/sine.png

.. image:: figures/dc_transfer.png

Layout
------

The array holds 32 x 32 units of cap_cmim, 2.0 x 2.0 um, in cells of 3.5 x 5.2 um inside a
ring of dummy units, 39,365 um2 in all (sar_dac.area_um2 of the sign-off run). P units lie in
the north-east and south-west quadrants and N units in the other two, mirrored, so that every
capacitor's centroid sits at the array's centre (C0 and the terminating unit share one
mirrored pair of positions). Each row's top plate is one TopMetal1 strip over its own units,
grounded TopMetal1 lines separate the sides, the bottom plates are Metal5 over a grounded Metal4
sheet, and the bottom-plate buses run on Metal3 tracks below. A ptap ring surrounds the array.
The layout is written by layout/sar_dac.py and checked by signoff/sar_dac.toml (KLayout DRC,
LVS against cells/sar_dac.spice, and the own check of LU.b and the wide-line spacing).

.. image:: figures/sar_dac_layout.png

The extracted array (weights bench of signoff/sar_dac.toml, small-signal, in the sign-off run in
CI of 2026-12-25; the top plate to everything is the 512 units of a side and the parasitic):

================================================  ===============  ===============  ===============
Figure, extracted                                 tt               ss_cold          ff_hot
================================================  ===============  ===============  ===============
Unit capacitor, P and N                           6.71 fF          7.31 fF          6.11 fF
Top plate to everything, P / N                    3594 / 3579 fF   3900 / 3886 fF   3287 / 3273 fF
Top-plate parasitic beyond the capacitors, P / N  158 / 144 fF     158 / 144 fF     158 / 144 fF
C8 against the rest of its side, worse side       0.021 LSB        0.020 LSB        0.024 LSB
================================================  ===============  ===============  ===============

One simulated converter clock with the extracted array cost 2.6 to 3.4 s of one core in that
CI run, with up to eight runs sharing the machine (seconds_per_clock of the dc_codes, sine and
power runs), and 2.4 s in a lone run of the sine at ss_cold (signoff sim of 2026-12-25).

Design notes
------------

There is no feedback amplifier in the converter, so no stability margin applies. The bias is a
constant-gm loop whose gain at the operating point is 0.29 to 0.30 over the three corners
(from the voltage across its resistor in the bias_startup bench, schematic, as the note on the
constant-gm bias works it out), below one, so it needs no compensation; its zero-current state
is left through a start-up device that is off once the loop runs, and the bias_startup row
holds that at every corner. At every track start the C5 and C4 bottom plates, charged to vref,
join the input pins and throw them by up to 0.8 V for about 1 ns (switch stress deck at tt,
schematic), which a source driving the pins must tolerate. The notes in doc/notes record each design
failure met so far, with its cause and fix.
