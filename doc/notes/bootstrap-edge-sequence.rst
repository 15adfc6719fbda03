Edge sequence of the bootstrapped switch
========================================

Design
------

sar_bootstrap boosts the gate of the thick-oxide switch XMS to the input plus about vdd by
connecting a 2.4 pF capacitor (XCB) between the bottom plate node, tied to the input through
XMI, and the gate, through XMG. The cell orders its two edges so that the bottom plate is
never left floating while the gate takes or gives charge, and so that the input is never tied
to ground through XMI.

At track start, track rises and trackb falls.

1. XMD releases the gate, and the falling trackb kicks control down through XCK while XMT
   ties control to the bottom plate, which XMB still holds at ground.
2. XMG connects the boost node to the gate, and the gate rises past the switch threshold, so
   XMI and XMS conduct.
3. The gate sense inverter (XMLP, XMLN) sees the gate high and turns XMB off. XMI lifts the
   bottom plate to the input and the gate follows to the input plus the boost.

At hold, track falls and trackb rises.

1. The rising trackb kicks control up through XCK, which turns XMG off, and XMD pulls the gate
   to ground through XMP.
2. The gate falls below the input plus the threshold, so XMS and XMI open with the bottom plate
   still at the input. XMX then holds control at the boost node and XMC connects it to vdd.
3. The gate sense inverter sees the gate low and XMB grounds the bottom plate. XMC recharges
   the capacitor over the hold time.

The gate sense, not a delay, sets step 3 of both edges, so the order holds at every corner.
While the gate falls at hold the boost node still sits at the input plus vdd (up to 2.32 V),
so XMC, XMG and XMX are sg13_hv_pmos, and XMT, whose gate is at track, is sg13_hv_nmos. The
thin-oxide devices left are the track inverter, XMB and XMD, and none of them sees the boost.
No device was added on the top plate, which keeps XMS as its only leakage path. A 150 fF
MIM (XCBB) from the bottom plate to vss holds the bottom plate against the charge that the
falling gate couples into it at hold (section on the bottom plate at high supply).

Step delays from the pedestal bench (benches/pedestal.sp, schematic), worst over the five input
levels, measured from the 50% edge of track:

=============================================  ==========  ==========  ==========
Step                                           tt          ss_cold     ff_hot
=============================================  ==========  ==========  ==========
Track start, gate past the switch threshold    0.76 ns     1.56 ns     0.43 ns
Track start, bottom plate released             1.33 ns     2.47 ns     0.92 ns
Hold, switch open                              0.20 ns     0.27 ns     0.19 ns
Hold, bottom plate grounded                    0.70 ns     1.32 ns     0.49 ns
=============================================  ==========  ==========  ==========

The bottom plate is released at least 0.45 ns (ff_hot) after the gate has passed the threshold.
The switch is taken as open when its gate is less than the threshold above the lower of its two
channel terminals. The threshold is that of a 4.5 um by 0.6 um sg13_hv_nmos at zero body bias
and 100 nA times W/L with 50 mV on the drain (0.64 V at tt, 0.71 V at ss_cold, 0.53 V at
ff_hot), which overstates the delay at high inputs, where the body effect raises the threshold.

Cause
-----

In the first cut, trackb drove XMB directly. At track start XMB released the bottom plate
before XMI had connected it to the input, and the boost charge taken by the gate pulled the
floating bottom plate and control below ground. At hold XMB grounded the bottom plate while the
gate was still boosted, so XMI pulled the input pin down, and the gate pull-down had to drain
the boost capacitor through XMG before the switch could open. The opening delay then ran from
about 2 ns at 0 V input to a fraction of a nanosecond at 1.0 V, and the held pedestal picked
up an odd, input-dependent part.

Fix
---

XMB follows the switch gate through the gate sense inverter, XCK turns XMG off at the hold
edge, and the devices that see the boost node while the gate falls are thick oxide. XMB is
4 um wide, so it holds the bottom plate while the gate takes its charge.

Figures
-------

Every figure below is from ``signoff sim signoff/sapmon.toml BENCH --corner CORNER`` on the
schematic cells, with ``--at`` where shown. The first-cut figures are from the same benches
run on the first-cut cell with the DAC as a schematic with estimated wire loads; the figures
of the present cell are on the DAC array as extracted, and the crossings are in the crossings
note (make crossings).

Switch stress (benches/switch_stress.sp), largest terminal-pair voltage of a thin-oxide device
and lowest node voltage in either switch:

==========================  =================  =================  ===============  ===============
Run                         First cut, oxide   First cut, lowest  Oxide            Lowest node
==========================  =================  =================  ===============  ===============
tt                          1.67 V (XMT)       -0.54 V            1.24 V           -0.14 V
ss_cold                     1.57 V             -0.54 V            1.14 V           -0.13 V
ff_hot                      1.77 V (XMT)       -0.53 V            1.36 V           -0.17 V
ss_cold, vdd=1.32           not run            not run            1.37 V           -0.15 V
==========================  =================  =================  ===============  ===============

Pedestal (benches/pedestal.sp), worst opening delay, and deviation of the held pedestal from
its best straight line over 0, 0.25, 0.5, 0.75 and 1.0 V (1 LSB is 1.953 mV). The first-cut
deck held the two inputs at mirror levels; the present deck holds them equal (note on the
pedestal bench).

====================  ==========  ==========  ==========  ==========  ==========  ==========
Run                   First cut                           Present cell
--------------------  ----------------------------------  ----------------------------------
\                     Delay       One side    Odd part    Delay       One side    Odd part
====================  ==========  ==========  ==========  ==========  ==========  ==========
tt                    1.68 ns     0.31 LSB    0.33 LSB    0.20 ns     0.028 LSB   0.037 LSB
ss_cold               2.26 ns     0.43 LSB    0.22 LSB    0.27 ns     0.014 LSB   0.007 LSB
ff_hot                2.13 ns     0.48 LSB    0.60 LSB    0.18 ns     0.030 LSB   0.042 LSB
====================  ==========  ==========  ==========  ==========  ==========  ==========

The settling row (benches/settling.sp) read 0.0023 LSB at tt, 0.0004 LSB at ss_cold and
0.0007 LSB at ff_hot on the schematic DAC, against 0.025, 0.019 and 0.064 LSB with the first
cut. The on-resistance at ss_cold (make switch-ron) is 2.24, 3.75 and 7.10 kohm at 0, 0.5 and
1.0 V, since XMS and its gate level are unchanged.

Bottom plate at high supply
---------------------------

Without XCBB the lowest node reached -0.32 V at ss, 1.32 V, 0 C (below the -0.3 V of the
stress row) and -0.298 V at ff, 1.32 V, 0 C. The node was the bottom plate at the hold edge
with 0 V input. The falling gate couples into the boost node and bottom plate, which float
together with only junction capacitance to ground, since cap_cmim carries no bottom-plate
parasitic, and XMI, still on at 0 V input, passes part of the dip to the input pin. XMB cannot
ground the bottom plate earlier without doing so while XMI conducts at inputs just above 0 V,
and a stronger XMC raised the node by only 0.025 V. XCBB divides the coupled charge: with it
the same run reads -0.154 V, the bottom plate itself -0.042 V, and the lowest node is the vin
pin. A 37 fF capacitor read -0.20 V there.
