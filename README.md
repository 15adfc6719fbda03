# sapmon

sapmon is a 10-bit, 100 kS/s differential successive-approximation ADC for IHP SG13G2, the
telemetry converter of an optical-link transceiver. It digitizes laser bias, photodiode monitor
and temperature voltages within a budget of 8 uW, and has a test mode in which a production tester
measures the capacitor weights of each die. Offsets are untrimmed.

The input (+-1.0 V differential at 0.5 V common mode, 10 kohm a side) is sampled on the top
plates of a binary-weighted cap_cmim array by two bootstrapped switches. The bottom plates
switch monotonically from the reference to ground, one capacitor per clock, while a PMOS-input
preamplifier and a StrongARM latch decide. The bottom plates of C5 and C4 also sample the input,
so that full scale reaches past 1.0 V despite the top-plate parasitics. A synchronous
SystemVerilog controller runs the twelve-clock conversion and the three-clock test frame, and
reaches the analog blocks through sg13g2 standard cells.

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

Figures from `signoff run signoff/sapmon.toml` in CI on 2026-12-25. Every analog figure is
from the schematic with estimated wire loads. Nothing is drawn or extracted yet, and the model
is not built, so no figure comes from a layout or from the model.

| Row | Worst figure | Limit | Corners | Source |
|---|---|---|---|---|
| conversion_typical | 58.4 dB SNDR | at least 56 dB | tt | schematic |
| conversion_corners | 1.14 LSB (ff_hot) | at most 1.5 LSB | tt, ss_cold, ff_hot | schematic |
| full_scale (own) | 0.59 LSB (ff_hot) | at most 1.5 LSB | tt, ss_cold, ff_hot | schematic |
| settling (own) | 0.064 LSB (ff_hot) | at most 0.25 LSB | tt, ss_cold, ff_hot | schematic |
| comparator_noise | 0.27 mV rms (ff_hot) | at most 0.5 mV | tt, ss_cold, ff_hot | schematic, estimate |
| test_mode | 0.00 LSB | at most 0.5 LSB | tt | schematic DAC, not extracted |
| logic_reset | 0 unknown outputs | 0 | once | Icarus |
| power | 3.69 uW of transistors, no logic power yet | under 8 uW | tt | schematic, not met |

The transfer-matrix, DC-against-model, DNL and SNDR rows wait for the model, the power row for
the logic power from OpenSTA, and the flow rows for the flow script. These and every other part
of the specification that is not built yet stand in signoff/pending with their reasons, and CI
prints that list. The datasheet (doc/datasheet.rst) has the figures at each corner.

## Getting started

The tools are those of the machine: ngspice 45 with its Verilator code-model generator
(vlnggen), Verilator, Icarus Verilog, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11,
and the sign-off command `signoff`. The project needs `signoff` for its checks, and only a run
whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

Convert a default input (+0.3 V differential at tt) on the transistor converter and print the
code:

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
| benches/ | ngspice decks, and the bench-side tester in SystemVerilog |
| rtl/ | sar_logic and its d_cosim wrapper |
| sapmon/ | Python package: gm/ID tables, whole-converter benches, measurements |
| tests/ | pytest, the logic testbench, planted faults |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | datasheet, design review, design notes |

## Make targets

| Target | What it does |
|---|---|
| run | one conversion at tt, printing the code |
| test | pytest, rtl-test, signoff, then the pending list |
| cosim | Verilator libraries of the logic and the bench tester for d_cosim |
| gmid | gm/ID tables of sg13_lv_nmos, sg13_lv_pmos and sg13_hv_nmos at tt, ss_cold and ff_hot, in build/gmid |
| hold-droop | droop of the held input over ten clocks at ff_hot (recorded in doc/notes) |
| switch-ron | on-resistance of the sampling switch at ss_cold (recorded in doc/notes) |
| rtl-test | the self-checking logic testbench in Icarus |

## Run time

A whole-converter transient costs about 0.9 s of one core for each simulated clock with the
logic in d_cosim (sine bench at tt, 787 clocks in 682 s, under the load of a full sign-off
run). The bench times below are from one CI run on 2026-12-25 and the totals from the CI run
that followed it, both .ci/run in a fresh clone, with one ngspice thread a run and up to eight
runs side by side.

| Run | Simulated clocks | Wall time |
|---|---|---|
| sine, tt | 787 | 682 s |
| matrix, one corner or sample (19 transients) | 798 | 804 to 874 s, 1082 s at ss_cold with three runs repeated with gear |
| test_mode, tt (three direct and three port transients) | 492 | 422 s |
| dc_codes, one corner | 283 | 205 to 213 s |
| power, tt | 112 | 100 s |
| settling, one corner (no logic) | 48 | 16 s |
| `signoff run`, spec group | | 1068 s |
| .ci/run, fresh clone, empty HOME | | 1119 s (18.7 min) |
