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

The transfer is offset binary. Because the top-plate parasitics attenuate the array, the gain
is about 491 codes per volt at tt (dc_codes bench, schematic), so full scale lies slightly
beyond +-1.0 V and the codes at +-1.0 V lie about ten codes inside the ends of the range.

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
The whole-converter transients carry no device noise, since ngspice's devices are silent in a
transient.

======================================  =========  =========  =========  ==============  ==========================
Figure                                  tt         ss_cold    ff_hot     Limit           Source
======================================  =========  =========  =========  ==============  ==========================
SNDR, near-Nyquist sine, -0.5 dBFS      58.4 dB                          at least 56 dB  schematic, sine bench
DC fit error, 8 inputs                  0.71 LSB   0.57 LSB   1.14 LSB   at most 1.5     schematic, dc_codes
Codes at +-0.995 V off the line         0.10 LSB   0.49 LSB   0.59 LSB   at most 1.5     schematic, dc_codes
Gain                                    491        487        497                        codes per volt, dc_codes
First conversion after reset            -0.01 LSB  0.04 LSB   0.56 LSB                   off the line, dc_codes
Settling after an opposite sample       0.025 LSB  0.019 LSB  0.064 LSB  at most 0.25    schematic, settling
Comparator noise, input-referred        0.21 mV    0.19 mV    0.27 mV    at most 0.5 mV  schematic estimate
Preamplifier gain, worst common mode    4.33       4.25       3.77                       schematic, comparator_noise
Bias current                            0.49 uA    0.30 uA    0.91 uA                    schematic, comparator_noise
Offset, nominal                         0.16 LSB   0.13 LSB   0.26 LSB                   schematic, matrix
C8 threshold shift                      266.4 LSB  269.2 LSB  262.9 LSB                  schematic, matrix
Hold droop over ten clocks                                    0.094 LSB  budget 0.25     schematic, make hold-droop
Test mode against the direct entries    0.00 LSB                         at most 0.5     schematic DAC, test_mode
Supply power                            3.46 uW                                          schematic, power
Reference power                         0.23 uW                                          schematic, power
======================================  =========  =========  =========  ==============  ==========================

The power row of the specification (under 8 uW) counts the transistors' supply and reference
power and the logic's power from OpenSTA with the bench's activity. The logic power is not
computed yet, so the row is open with 3.69 uW of transistor power. The supply figure includes
the standard-cell buffers that drive the analog blocks and the clock. The offset with mismatch
read -2.04 LSB and +0.40 LSB in the two seeds at tt (stretch goal +-4 LSB).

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

Design notes
------------

There is no feedback amplifier in the converter, so no stability margin applies. The bias is a
constant-gm loop whose gain at the operating point is 0.30 to 0.32, below one, so it needs no
compensation; its zero-current state is left through a start-up device that is off once the
loop runs, and the bias_startup row holds that at every corner. At every track start the C5 and
C4 bottom plates, charged to vref, join the input pins and throw them by up to 0.8 V for about
1 ns, which a source driving the pins must tolerate. The notes in doc/notes record each design
failure met so far, with its cause and fix.
