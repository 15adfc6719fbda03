# sapmon

sapmon is a 10-bit, 100 kS/s differential successive-approximation ADC for IHP SG13G2, the
telemetry converter of an optical-link transceiver. It digitizes laser bias, photodiode monitor
and temperature voltages within a budget of 8 uW, and has a test mode in which a production tester
measures the capacitor weights of each die. Offsets are untrimmed.

The input (+-1.0 V differential at 0.5 V common mode, 10 kohm a side) is sampled on the top
plates of a binary-weighted cap_cmim array by two bootstrapped switches. The bottom plates
switch monotonically from the reference to ground, one capacitor per clock, while a PMOS-input
preamplifier and a StrongARM latch decide. The bottom plates of C5 and C4 also sample the input,
so that full scale reaches past 1.0 V despite the top-plate parasitics. A constant-gm loop
biases the preamplifier, so its gain is a ratio of resistors. A synchronous SystemVerilog
controller runs the twelve-clock conversion and the three-clock test frame, and reaches the
analog blocks through sg13g2 standard cells. The DAC array is drawn by a script, checked by DRC
and LVS, and simulated from its extraction in every converter bench.

```
 vinp --10k--+--[sar_bootstrap]--+ topp                          vref
             |                   |                                 |
             +------------------ | ---- C5, C4 bottom plates --[sar_sampling_driver x4]
             |          [sar_dac, 9 capacitors and a unit a side]--[sar_driver x14]
             |                   |                                 ^
 vinn --10k--+--[sar_bootstrap]--+ topn                            |
                                 |                                 |
         topp, topn --> [sar_preamp] --> [sar_latch] --> decision  |
                             ^ [sar_bias]                   |      |
                                                            v      |
 clk, rst_n, start, test_mode, code_sdi, code_load --> [sar_logic] + (sg13g2 buffers)
                              code[9:0], done, comp_out <---+
```

## Results

All figures below are from the sign-off run in CI of 2026-12-25 (`make test` in a fresh clone,
`signoff run signoff/sapmon.toml` and `signoff run signoff/sar_dac.toml`), unless a line names
another run. "Extracted" marks a bench that simulates the DAC array as Magic extracts it from
the drawn layout (capacitance only); the switches, drivers, comparator and logic buffers are
schematics with estimated wire loads in every bench. No figure comes from a model yet: the
real-number model is not built. That run ended SIGNOFF OPEN for the converter (all that failed
is on the pending list) and SIGNOFF PASS for the drawn array.

| Figure | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|
| SNDR, near-Nyquist sine, -0.5 dBFS, 64 conversions | 59.7 dB | 60.4 dB | 59.8 dB | at least 56 dB | extracted, sine |
| DC fit error, 8 inputs | 0.56 LSB | 0.71 LSB | 0.50 LSB | at most 1.5 LSB | extracted, dc_codes |
| Transistor power (supply and reference) | 4.59 uW | 3.65 uW | 6.46 uW | 8 uW with the logic | extracted, power |
| Comparator noise, input-referred | 0.16 mV | 0.15 mV | 0.18 mV | at most 0.5 mV | schematic, comparator_noise |
| Test mode against the direct thresholds | 0.00 LSB | | | at most 0.5 LSB | extracted, test_mode |
| Converter offset, two mismatch seeds | -1.45, +1.38 LSB | | | stretch +-4 LSB | extracted, matrix |

The drawn array, extracted (signoff/sar_dac.toml, weights bench):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Unit capacitor, P and N | 6.71 fF | 7.31 fF | 6.11 fF |
| Top plate to everything, P / N | 3594 / 3579 fF | 3900 / 3886 fF | 3287 / 3273 fF |
| Top-plate parasitic (beyond the capacitors), P / N | 158 / 144 fF | 158 / 144 fF | 158 / 144 fF |
| C8 against the rest of its side, worse side | 0.021 LSB | 0.020 LSB | 0.024 LSB |
| Area | 39,365 um2 | | |

One simulated converter clock with the extracted array cost 2.6 to 3.4 s of one core in CI,
with up to eight runs sharing the machine (seconds_per_clock of the dc_codes, sine and power
runs at the three corners), and 2.4 s in a lone run of the sine at ss_cold (`signoff sim` of
2026-12-25). A full
conversion is twelve clocks.

The datasheet (doc/datasheet.rst) holds every figure at each corner, and signoff/pending lists
what is not met or not built: the power row waits for the logic power from OpenSTA, and the
rows that compare the model with the transistors wait for the model.

## Getting started

The tools are those of the machine: ngspice 45 with its Verilator code-model generator
(vlnggen), Verilator, Icarus Verilog, Magic, Netgen and KLayout, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11, and the sign-off command `signoff`. The project needs `signoff` for
its checks, and only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list. The Python environment takes numpy, scipy,
matplotlib, pytest, gdstk and klayout from PyPI.

Draw the array and convert twelve DC inputs at tt on the transistor converter, printing each
input and its code:

    python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && make run

Run the tests as CI does (pytest, the logic bench, then `signoff run` on every configuration
in signoff/, then the pending list):

    make test

`.ci/run` installs what is missing, builds the Python environment and calls `make test` in a
fresh clone.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one analog block a file; sar_dac.spice is typed out by sar_dac.py |
| benches/ | ngspice decks with their shared converter include, and the bench-side tester in SystemVerilog |
| rtl/ | sar_logic and its d_cosim wrapper |
| layout/ | the gdstk script of the DAC array, its plot, and the own check of LU.b and the wide-line spacing |
| sapmon/ | Python package: gm/ID tables, command benches, post scripts, measurements, crossings |
| tests/ | pytest, the logic testbench, planted faults, and small layouts of known violations (tests/cases) |
| signoff/ | sign-off configurations, locked limits, pending list |
| doc/ | datasheet, design review, design notes |

## Make targets

| Target | What it does |
|---|---|
| run | the dc_codes deck at tt, then its inputs and codes |
| test | the model, pytest, the logic bench, the flow and the logic's activity side by side, then signoff and the pending list |
| cosim | Verilator libraries of the logic and the bench tester for d_cosim |
| gds | build/gds/sar_dac.gds from layout/sar_dac.py |
| extract | the array as Magic extracts it, for the design runs below |
| layout-png | doc/figures/sar_dac_layout.png from the GDS |
| plots | the datasheet curves in doc/figures from the tt records of the last `make signoff` (LABEL names the run) |
| gmid | gm/ID tables of sg13_lv_nmos, sg13_lv_pmos and sg13_hv_nmos at tt, ss_cold and ff_hot, in build/gmid |
| hold-droop | droop of the held input over ten clocks at ff_hot (recorded in doc/notes) |
| switch-ron | on-resistance of the sampling switch at ss_cold (recorded in doc/notes) |
| crossings | each block's shortest bench at six crossings of the ranges, written to doc/notes/crossings.rst |
| comparator-offset-spread | comparator thresholds on 50 mismatch seeds at tt (recorded in doc/notes) |
| model | the model's record bench in Verilator and Icarus, and the parameter file of an ideal converter |
| logic-bench | the self-checking logic bench around the model in Icarus |
| logic-vcd | build/logic/power.vcd, the logic's activity over the power bench's conversions |
| flow | the logic through the stock ORFS flow into build/flow, then its slack and violations |
| logic-power | the routed logic's power at tt from OpenSTA with that activity |
| time-step | three matrix thresholds at tt with the benches' time steps and with steps of at most 0.5 ns |

## Run time

`.ci/run` took 3,976 s (66 minutes) in a fresh clone on an otherwise idle machine of 8 cores
on 2026-12-25, of which `make test` took 3,944 s. The spec check of the converter's sign-off
took 3,831 s of it: the three sine runs (38 to 39 minutes each, sharing the cores with the
other benches) started 23 to 26 minutes in, after the runs of the locked rows, and ended last.
pytest took 0.7 s, and the checks of signoff/sar_dac.toml about 30 s (DRC 13 s).
That is more than twice the 30 minutes that the specification aims at, and the miss is listed
in signoff/pending (ci_wall_time).
