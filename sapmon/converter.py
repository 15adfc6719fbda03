"""Whole-converter transients: sapmon_core with its logic through d_cosim, at one corner."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from sapmon import spice

ROOT = spice.ROOT
COSIM = ROOT / "build" / "cosim"
CELLS = spice.CELLS
LEVELS = ["sar_comparator", "sapmon_core"]

PERIOD = 1 / 1.2e6
CLOCKS = 12
LSB = 2.0 / 1024
CMODE = 0.5
SOURCE_OHMS = 10e3
EDGE = 100e-12
WINDOW_LSB = 64
STEPS = 12
WEIGHTS = [2**bit for bit in range(8, -1, -1)]
NOMINAL_GAIN = 0.965

SIDES = ["p", "n"]
BITS = list(range(8, -1, -1))
SWITCHES = [f"d{side}{bit}" for side in SIDES for bit in BITS]
STIMULI = ["reset"] + [f"{side}{bit}" for side in SIDES for bit in BITS]

LOGIC_INPUTS = ["rst_n", "start", "test_mode", "code_sdi", "code_load", "comp"]
LOGIC_OUTPUTS = ["track"] + SWITCHES + [f"code{bit}" for bit in range(9, -1, -1)] + ["done", "comp_out"]
TESTER_INPUTS = ["tester_reset", "port_mode"] + [f"index{bit}" for bit in range(4, -1, -1)] + ["decision", "done"]
TESTER_OUTPUTS = (["t_track", "t_start", "t_test_mode", "t_code_sdi", "t_code_load", "finished"]
                  + [f"stimulus{bit}" for bit in range(4, -1, -1)]
                  + [f"count{bit}" for bit in range(3, -1, -1)]
                  + ["last_decision"] + [f"probe{bit}" for bit in range(11, -1, -1)])


class Corner:
    """Corner values from the sign-off environment, or from the locked corners when run alone."""

    def __init__(self, name=None, seed=None):
        if os.environ.get("SIGNOFF_HEADER"):
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vref = float(os.environ["SIGNOFF_VREF"])
            self.header = f".include {os.environ['SIGNOFF_HEADER']}\n"
            self.cells = f".include {os.environ['SIGNOFF_NETLIST']}\n"
            self.seed = os.environ.get("SIGNOFF_SEED") or None
        else:
            corner = spice.corners()[name]
            self.name = name
            self.vdd = corner["vdd"]
            self.vref = corner["params"]["vref"]
            self.seed = seed
            self.header = spice.header(name, seed)
            self.cells = "".join(f".include {ROOT}/cells/{cell}.spice\n" for cell in CELLS)


def folder_for(default):
    return Path(os.environ.get("SIGNOFF_DIR") or default)


def nodes(names, suffix=""):
    return " ".join(f"{name}{suffix}" for name in names)


def preamble(title, corner):
    levels = "".join(f".include {ROOT}/cells/{level}.spice\n" for level in LEVELS)
    return (
        f"{title}\n{corner.header}{corner.cells}{levels}.include {spice.STDCELL_SPICE}\n"
        f"* trapezoidal steps of at most a twentieth of a clock, and 1 Tohm on every node for the\n"
        f"* operating point, in which the top plates float\n"
        f".option reltol=1e-4 rshunt=1e12\n\n"
        f"* supplies through bench impedance and decoupling\n"
        f"vsupply vdd_ext 0 {corner.vdd}\nrsupply vdd_ext vdd 1\ncsupply vdd 0 1n\n"
        f"vreference vref_ext 0 {corner.vref}\nrreference vref_ext vref 5\ncreference vref 0 1n\n\n"
        f"* clock from a 100 ohm source into a stdcell clock buffer\n"
        f"vclock clk_ext 0 pulse(0 {corner.vdd} {PERIOD / 4:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})\n"
        f"rclock clk_ext clk_pad 100\n"
        f"xclock clk clk_pad vdd 0 sg13g2_buf_4\n\n"
        f".model to_digital adc_bridge in_low={corner.vdd / 2} in_high={corner.vdd / 2} rise_delay=10p fall_delay=10p\n"
        f".model to_analog dac_bridge out_low=0 out_high={corner.vdd} t_rise={EDGE} t_fall={EDGE}\n"
        f"aclock [clk] [clk_d] to_digital\n"
    )


def core(inputs):
    """The core, with every control line through a stdcell buffer from the logic side."""
    lines = ["* core controls through stdcell buffers"]
    for name in ["track"] + SWITCHES:
        lines.append(f"x{name}_buffer {name} {inputs[name]} vdd 0 sg13g2_buf_2")
    lines.append(f"xcore vinp vinn track {nodes(SWITCHES)} clk dout vref vdd 0 sapmon_core")
    lines.append("acomparator [dout] [dout_d] to_digital")
    return "\n".join(lines) + "\n"


def source_resistors():
    return f"rsource_p src_p vinp {SOURCE_OHMS}\nrsource_n src_n vinn {SOURCE_OHMS}\n"


def input_network(positive, negative):
    return "* input through the source resistance\n" + f"{positive}\n{negative}\n" + source_resistors()


def constant(name, level, vdd):
    """A bench source held at a logic level, with its digital node."""
    return f"v{name} {name}_a 0 {level * vdd}\na{name} [{name}_a] [{name}_d] to_digital\n"


def logic(inputs):
    """sar_logic through d_cosim; inputs maps each logic input to a digital node."""
    lines = [
        f".model sar_logic d_cosim simulation=\"{COSIM}/sar_logic_cosim.so\"",
        f"alogic [clk_d {' '.join(inputs[name] for name in LOGIC_INPUTS)}] [{nodes(LOGIC_OUTPUTS, '_d')}] sar_logic",
        f"alogic_out [{nodes(LOGIC_OUTPUTS, '_d')}] [{nodes(LOGIC_OUTPUTS, '_l')}] to_analog",
    ]
    return "\n".join(lines) + "\n"


def pwl_sources(name, events, vdd):
    """A logic-level bench source with real edges from (time, level) events."""
    points = ["0 0"]
    level = 0
    for time, value in events:
        points.append(f"{time:.6e} {level * vdd}")
        points.append(f"{time + EDGE:.6e} {value * vdd}")
        level = value
    return f"v{name} {name}_a 0 pwl({' '.join(points)})\na{name} [{name}_a] [{name}_d] to_digital\n"


def control(stop, vectors, data="wave.txt", step=None):
    step = step or PERIOD / 20
    return (
        f".control\nset wr_singlescale\nset wr_vecnames\n"
        f"save {' '.join(vectors)}\n"
        f"tran {step:.4e} {stop:.6e}\n"
        f"wrdata {data} {' '.join(vectors)}\n"
        f".endc\n.end\n"
    )


def read_wave(path):
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 10:
        raise spice.SimulationError(f"{path}: garbled waveform data")
    return {name: data[:, index] for index, name in enumerate(names)}


def sample(wave, name, times):
    return np.interp(times, wave["time"], wave[name])


def rising_edges(wave, name, threshold):
    signal = wave[name] > threshold
    index = np.nonzero(signal[1:] & ~signal[:-1])[0] + 1
    return wave["time"][index]


def codes_at_done(wave, vdd):
    """Code presented at each done strobe, read a quarter clock after done rises."""
    times = rising_edges(wave, "v(done_l)", vdd / 2) + PERIOD / 4
    bits = np.array([sample(wave, f"v(code{bit}_l)", times) > vdd / 2 for bit in range(9, -1, -1)])
    weights = 2 ** np.arange(9, -1, -1)
    return times, (bits.T * weights).sum(axis=1)


def conversions(corner, folder, inputs, title, back_to_back=False, idle_clocks=None, extra=""):
    """Convert a list of differential DC inputs (volts); returns (codes, run figures)."""
    idle_clocks = idle_clocks or {}
    reset_clocks = 4
    start_events = []
    level_events = []
    time = reset_clocks * PERIOD
    for index, value in enumerate(inputs):
        time += idle_clocks.get(index, 0) * PERIOD
        level_events.append((time, value))
        if back_to_back:
            if index == 0:
                start_events.append((time, 1))
            time += CLOCKS * PERIOD
        else:
            start_events.append((time, 1))
            start_events.append((time + PERIOD, 0))
            time += (CLOCKS + 1) * PERIOD
    stop = time + 3 * PERIOD

    # input steps land a quarter clock before the start edge, so each sample tracks one clock
    points = []
    previous = level_events[0][1]
    for when, value in level_events:
        at = when - PERIOD * 0.75
        points.append((max(at, 0), previous))
        points.append((max(at, 0) + 1e-9, value))
        previous = value
    positive = "vsource_p src_p 0 pwl(" + " ".join(
        f"{when:.6e} {CMODE + value / 2:.6f}" for when, value in points) + ")"
    negative = "vsource_n src_n 0 pwl(" + " ".join(
        f"{when:.6e} {CMODE - value / 2:.6f}" for when, value in points) + ")"
    return run_logic(corner, folder, title, positive, negative, start_events, stop, extra)


def run_logic(corner, folder, title, positive, negative, start_events, stop, extra="", vectors=()):
    deck = preamble(title, corner)
    deck += pwl_sources("rst_n", [(2 * PERIOD, 1)], corner.vdd)
    deck += pwl_sources("start", start_events, corner.vdd)
    deck += constant("low", 0, corner.vdd)
    deck += logic({"rst_n": "rst_n_d", "start": "start_d", "test_mode": "low_d", "code_sdi": "low_d",
                   "code_load": "low_d", "comp": "dout_d"})
    deck += core({name: f"{name}_l" for name in ["track"] + SWITCHES})
    deck += input_network(positive, negative)
    deck += extra
    saved = ["v(done_l)"] + [f"v(code{bit}_l)" for bit in range(9, -1, -1)] + list(vectors)
    deck += control(stop, saved)
    figures = spice.run(deck, folder)
    wave = read_wave(Path(folder) / "wave.txt")
    times, codes = codes_at_done(wave, corner.vdd)
    return times, codes, wave, figures


def ideal_code(value):
    return int(min(max(math.floor(value / LSB) + 512, 0), 1023))


def main(argv=None):
    parser = argparse.ArgumentParser(description="convert one differential input on the transistor converter")
    sub = parser.add_subparsers(dest="job", required=True)
    convert = sub.add_parser("convert")
    convert.add_argument("--corner", default="tt")
    convert.add_argument("--input", type=float, default=0.3, help="differential input in volts")
    convert.add_argument("--folder", default="build/run")
    args = parser.parse_args(argv)

    corner = Corner(args.corner)
    times, codes, _, _ = conversions(corner, args.folder, [args.input], "sapmon conversion")
    if len(codes) != 1:
        raise SystemExit(f"expected one conversion, read {len(codes)}")
    print(f"input {args.input:+.4f} V at {corner.name}: code {int(codes[0])} (ideal {ideal_code(args.input)})")


if __name__ == "__main__":
    sys.exit(main())
