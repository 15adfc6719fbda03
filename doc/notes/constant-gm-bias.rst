Constant-gm bias and preamplifier headroom
==========================================

Design
------

sar_bias is a constant-gm loop. Eight PMOS units (XMP2 to XMP9) share their gate with the
diode-connected unit XMP1, and their common source reaches vdd through an rppd resistor of
about 290 kOhm (four segments of 141 um). The NMOS mirror XMN1 and XMN2 forces equal currents
in the two branches. The units run in weak inversion with their wells at vdd, so the
resistor carries VT ln(8), and the loop current is I = VT ln(8)/R, about 0.22 uA at tt. The
preamplifier tail is eight copies of XMP1, 2 uA at tt.

In weak inversion each input device has gm = I_tail/(2 n VT), and the gain is gm RL. With
I_tail = 8 VT ln(8)/R, the gain is 4 ln(8) RL/(n R), a ratio of two rppd resistors that
leaves only the slope factor n. The loads are rppd for this reason, four segments of 83 um
(about 170 kOhm) a side, which sets the output common mode to 0.17 V at tt. rhigh was not
used, because its sheet resistance spans 1020 to 1700 Ohm between the corners and falls by
2300 ppm/K, whereas rppd spans 234 to 286 Ohm and rises by 170 ppm/K. The current still
follows absolute temperature through VT, about 23 % from 0 to 85 C.

Start-up
--------

The loop has a second operating point with no current, in which vbias sits at vdd and vbn at
vss. There the loop gain approaches 8, but every transconductance is that of a leakage
current, so the loop would take far too long to leave it unaided. Three devices remove this
state:

============  ====================================================================
Device        Function
============  ====================================================================
XMS1          long PMOS from vdd to kick, 12 to 46 nA over the corners
XMS2          NMOS on vbn, sinks a copy of the loop current from kick
XMS3          NMOS from vbias to vbn, gate on kick
============  ====================================================================

With no loop current XMS2 is off and XMS1 pulls kick to vdd. XMS3 then conducts from vbias
to vbn, which lowers the PMOS gates and raises the NMOS gates, and the loop current builds
up. Once it runs, XMS2 sinks about 0.2 uA against the tens of nA of XMS1, kick falls to about
10 mV, and XMS3 has its gate about 0.3 V below its source and is off. XMS1 is all that
start-up draws afterwards.

At the operating point a change of the diode current by dI moves vbias by dI/gm of XMP1, and
the eight degenerated units pass it on with a gain of 1/(1 + I R/VT), since their source
transconductance is I/VT with the wells held at vdd. The NMOS mirror returns it with a gain
of one. The loop gain is therefore 1/(1 + I R/VT), about 1/(1 + ln 8) = 0.32 ideally. The
bias_startup bench measures 61.5 mV across the resistor at tt (I R/VT = 2.38, loop gain
0.30), 54.7 mV at ss_cold (0.30) and 74.6 mV at ff_hot (0.29). A loop gain below one makes
the operating point stable without compensation.

The bias_startup bench starts two copies of bias and preamplifier, one with the supply
ramped from 0 in 10 us, one at full supply with vbias, vbn and kick forced to the
zero-current state by .ic. It prints the settled bias current (50 to 60 us) and the time
after which the current stays within 5 % of it. The bias_startup row requires at least
0.2 uA, half of the lowest nominal bias current.

==========================  ========  ============  ===========  ===================
Run of bias_startup         Settled   Ramped        Held         Current at release
==========================  ========  ============  ===========  ===================
tt                          0.491 uA  15.1 us       8.7 us       23.3 nA
ss_cold                     0.387 uA  20.8 us       14.9 us      13.5 nA
ff_hot                      0.659 uA  6.8 us        5.1 us       45.7 nA
ff_hot, vdd=1.08            0.624 uA  7.3 us        6.3 us       27.4 nA
ss_cold, vdd=1.32           0.422 uA  16.0 us       9.0 us       26.8 nA
ff_hot, temp=0              0.537 uA  12.5 us       5.6 us       45.5 nA
ss_cold, temp=85            0.491 uA  14.6 us       13.3 us      11.8 nA
==========================  ========  ============  ===========  ===================

The ramped times count from the start of the ramp, which ends at 10 us. Both copies settle
to the same current to four digits at every run, and the current at release is that of
XMS1 alone.

Preamplifier headroom
---------------------

The tail must stay saturated with the inputs at 0.6 V, since the first decisions of a
conversion see about 0.545 V after C5 and C4 return to vref. The input pair is now two
16 um by 0.5 um devices a side in place of one 8 um by 1 um device, which lowers its
source-gate voltage. A single 32 um device would not do, since in the kit's model the
source-gate voltage rises again above 16 um of width (at ss_cold and 0.8 uA, 0.402 V at
16 um and 0.494 V at 32 um, a sweep outside sign-off). The wells stay at vdd, because their
body effect raises the source-gate voltage at 0 V input, where the pair's drains at the
output common mode need it.

The comparator_noise bench sweeps the input common mode over 0.6, 0.5, 0.25 and 0 V and
prints the lowest gain and the lowest tail headroom. The comparator_gain row requires a gain
of at least 3.

Before and after
----------------

The bias current (uA) is the supply current of sar_bias, the power (uW) that of sar_bias and
sar_preamp, the gain the lowest over the four common modes, and the noise (mV rms) the
input-referred estimate. Before is the first cut (main at 6d8d3d5) in the same
comparator_noise deck, after is the design above. Every figure is from `signoff sim
signoff/sapmon.toml comparator_noise` at the corner named, with `--at` for the crossings,
schematic.

=================  ===========  ==========  ============  ===========  ===========  ==========  ============  ===========
Corner             Bias before  Bias after  Power before  Power after  Gain before  Gain after  Noise before  Noise after
=================  ===========  ==========  ============  ===========  ===========  ==========  ============  ===========
tt                 0.493        0.491       2.94          2.97         4.33         4.99        0.213         0.158
ss_cold            0.299        0.387       1.58          2.08         3.95         4.65        0.201         0.152
ff_hot             0.910        0.659       6.04          4.46         3.77         4.88        0.268         0.181
ff_hot, vdd=1.08   0.708        0.624       3.81          3.45         3.22         4.50        0.292         0.189
ss_cold, vdd=1.32  0.400        0.422       2.63          2.77         5.30         5.17        0.174         0.143
ff_hot, temp=0     0.718        0.537       4.75          3.57         4.76         5.26        0.203         0.151
ss_cold, temp=85   0.390        0.491       2.08          2.69         3.33         4.66        0.259         0.175
=================  ===========  ==========  ============  ===========  ===========  ==========  ============  ===========

Between 1.08 and 1.32 V the bias current now changes by 6 % at ff_hot and 9 % at ss_cold
(29 % and 34 % before), and 13 nA of the 35 nA at ss_cold is XMS1. From 0 to 85 C it still
rises by 23 % at ff and 27 % at ss (27 % and 30 % before), as VT does. The power across the
corners and crossings spans 2.1 to 4.5 uW (1.6 to 6.0 uW before), and the gain 4.50 to 5.26
(3.22 to 5.30 before). At 0.6 V and ss_cold the tail headroom is 0.097 V (0.064 V before) and
the gain 4.65, against 4.82 at 0 V.

The input pair's gate area is 16 um2 a side in place of 8 um2, which adds to the top-plate
capacitance that the converter benches see. The whole-converter benches were not rerun with
this design.
