"""Command benches of the whole transistor converter, one corner a run."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from sapmon import converter, measure, spice
from sapmon.converter import CLOCKS, CMODE, PERIOD

SINE_CONVERSIONS = 64
SINE_CYCLES = 31
SINE_AMPLITUDE = 10 ** (-0.5 / 20)
DC_POINTS = 8
DC_SPAN = 0.875
FULL_SCALE = 0.995
IDLE_CLOCKS = 120
POWER_CONVERSIONS = 8


def report(name, value):
    print(f"{name} = {value:.6g}")


def sine(corner, folder):
    """64 back-to-back conversions of a coherent near-Nyquist sine, SNDR from a sine fit."""
    frequency = SINE_CYCLES / SINE_CONVERSIONS / (CLOCKS * PERIOD)
    amplitude = SINE_AMPLITUDE / 2
    first = 4 * PERIOD
    stop = first + (SINE_CONVERSIONS + 1) * CLOCKS * PERIOD + 3 * PERIOD
    positive = f"vsource_p src_p 0 sin({CMODE} {amplitude} {frequency:.6e} 0 0 0)"
    negative = f"vsource_n src_n 0 sin({CMODE} {-amplitude} {frequency:.6e} 0 0 0)"
    wall = time.time()
    times, codes, _, _ = converter.run_logic(corner, folder, "sapmon sine", positive, negative,
                                             [(first, 1)], stop)
    elapsed = time.time() - wall
    if len(codes) < SINE_CONVERSIONS:
        raise spice.SimulationError(f"{len(codes)} conversions of {SINE_CONVERSIONS}")
    codes = codes[:SINE_CONVERSIONS]
    fit = measure.sine_fit(codes, SINE_CYCLES, refine=False)
    clocks = stop / PERIOD
    report("sndr_db", fit["sndr_db"])
    report("amplitude_codes", fit["amplitude"])
    report("offset_codes", fit["offset"] - 511.5)
    report("seconds_per_clock", elapsed / clocks)
    np.savetxt(Path(folder) / "codes.txt", codes, fmt="%d")


def dc_inputs():
    values = list(np.linspace(-DC_SPAN, DC_SPAN, DC_POINTS))
    return [0.6, -0.6] + values + [FULL_SCALE, -FULL_SCALE]


def dc_codes(corner, folder):
    """A conversion after reset, one after 100 us of idle, eight DC inputs, then both ends of the range."""
    inputs = dc_inputs()
    times, codes, _, _ = converter.conversions(corner, folder, inputs, "sapmon dc codes",
                                               idle_clocks={1: IDLE_CLOCKS})
    if len(codes) != len(inputs):
        raise spice.SimulationError(f"{len(codes)} conversions of {len(inputs)}")
    for value, code in zip(inputs, codes):
        print(f"input {value:+.4f} V: code {int(code)}, ideal {converter.ideal_code(value)}")

    sweep = np.array(inputs[2:2 + DC_POINTS])
    swept = codes[2:2 + DC_POINTS]
    error = measure.endpoint_fit_error(sweep, swept)
    slope = (swept[-1] - swept[0]) / (sweep[-1] - sweep[0])
    others = np.array(inputs[:2] + inputs[2 + DC_POINTS:])
    line = swept[0] + slope * (others - sweep[0])
    deviation = np.concatenate([codes[:2], codes[2 + DC_POINTS:]]) - line
    report("worst_fit_error_lsb", abs(measure.worst(np.concatenate([error, deviation[:2]]))))
    report("after_reset_error_lsb", deviation[0])
    report("after_idle_error_lsb", deviation[1])
    report("full_scale_error_lsb", abs(measure.worst(deviation[2:])))
    report("gain_codes_per_volt", slope)
    np.savetxt(Path(folder) / "codes.txt", np.column_stack([inputs, codes]), fmt=["%.4f", "%d"])


def power(corner, folder):
    """Supply and reference power of the transistors over back-to-back conversions."""
    start = 4 * PERIOD
    stop = start + (POWER_CONVERSIONS + 1) * CLOCKS * PERIOD
    begin = start + 2 * CLOCKS * PERIOD
    measured = f".meas tran supply_avg avg i(vsupply) from={begin:.6e} to={stop - CLOCKS * PERIOD:.6e}\n" \
               f".meas tran reference_avg avg i(vreference) from={begin:.6e} to={stop - CLOCKS * PERIOD:.6e}\n"
    frequency = 3 / POWER_CONVERSIONS / (CLOCKS * PERIOD)
    positive = f"vsource_p src_p 0 sin({CMODE} 0.4 {frequency:.6e} 0 0 0)"
    negative = f"vsource_n src_n 0 sin({CMODE} -0.4 {frequency:.6e} 0 0 0)"
    _, codes, _, figures = converter.run_logic(corner, folder, "sapmon power", positive, negative,
                                               [(start, 1)], stop, extra=measured,
                                               vectors=("i(vsupply)", "i(vreference)"))
    if "supply_avg" not in figures or "reference_avg" not in figures:
        raise spice.SimulationError("power measures missing from the run")
    supply = -figures["supply_avg"] * corner.vdd * 1e6
    reference = -figures["reference_avg"] * corner.vref * 1e6
    report("supply_uw", supply)
    report("reference_uw", reference)
    report("transistor_uw", supply + reference)


JOBS = {"sine": sine, "dc_codes": dc_codes, "power": power}


def main(argv=None):
    parser = argparse.ArgumentParser(description="whole-converter bench")
    parser.add_argument("bench", choices=sorted(JOBS) + ["matrix", "test_mode"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    corner = converter.Corner(args.corner, args.seed)
    folder = converter.folder_for(args.folder or f"build/benches/{args.bench}/{corner.name}")
    folder.mkdir(parents=True, exist_ok=True)
    if args.bench in JOBS:
        JOBS[args.bench](corner, folder)
    else:
        from sapmon import matrix
        getattr(matrix, args.bench)(corner, folder)


if __name__ == "__main__":
    sys.exit(main())
