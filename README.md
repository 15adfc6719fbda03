# sapmon

sapmon is a 10-bit, 100 kS/s differential successive-approximation ADC for IHP SG13G2, the
telemetry converter of an optical-link transceiver. It digitizes laser bias, photodiode monitor
and temperature voltages, draws under 8 uW, and has a test mode in which a production tester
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

Figures from the sign-off configuration signoff/sapmon.toml. Every analog figure here is from
the schematic with estimated wire loads; nothing is drawn or extracted yet, and the model is
not built.

| Row | Figure | Limit | Corners | Source | Run |
|---|---|---|---|---|---|
| conversion_typical | RESULT_SINE | at least 56 dB | tt | schematic | RUN |
| conversion_corners | RESULT_DC | at most 1.5 LSB | tt, ss_cold, ff_hot | schematic | RUN |
| full_scale (own) | RESULT_FULL | at most 1.5 LSB | tt, ss_cold, ff_hot | schematic | RUN |
| settling (own) | RESULT_SETTLING | at most 0.25 LSB | tt, ss_cold, ff_hot | schematic | RUN |
| comparator_noise | RESULT_NOISE | at most 0.5 mV | tt, ss_cold, ff_hot | schematic, estimate | RUN |
| test_mode | RESULT_TEST | at most 0.5 LSB | tt | schematic DAC | RUN |
| power | RESULT_POWER | under 8 uW | tt | schematic, without logic power | RUN |
| logic_reset | RESULT_RESET | 0 | once | Icarus | RUN |

Every row that is not met, and every part of the specification that is not built yet, stands in
signoff/pending with its reason; CI prints that list.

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
| rtl-test | the self-checking logic testbench in Icarus |

## Run time

RUNTIME_TABLE
