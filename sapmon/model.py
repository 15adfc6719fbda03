"""The real-number model: its parameter file from the block simulations, and its records."""

import re
import subprocess
from pathlib import Path

import numpy as np

from sapmon import converter, linearity, matrix, parameters
from sapmon.converter import STIMULI

BENCH = converter.ROOT / "build" / "model" / "model_bench"
CODE = re.compile(r"^code (\d+)$")
DECISIONS = re.compile(r"^decisions (\d+)((?: [01])*)$")


class ModelError(RuntimeError):
    pass


def numbers(values):
    return " ".join(f"{value:.10e}" for value in np.ravel(values))


def write(measured, corner, path, noise=False, seed=1, comparator_noise=0.0, capacitors=None):
    """Parameter file of the model. The charge of everything on a top plate besides the switched
    capacitors is the measured charge less theirs, with their bottom plates at the reference."""
    capacitors = capacitors or measured["capacitances"]
    grid = parameters.TOP_GRID
    top_p, top_n = np.meshgrid(grid, grid)
    switched_p = sum(measured["capacitances"][f"dp{bit}"] for bit in range(9))
    switched_n = sum(measured["capacitances"][f"dn{bit}"] for bit in range(9))
    fixed_p = measured["charge"]["p"] - switched_p * (top_p - corner.vref)
    fixed_n = measured["charge"]["n"] - switched_n * (top_n - corner.vref)
    lines = [
        f"temperature {corner.temperature}",
        f"noise {int(noise)}",
        f"seed {seed}",
        "capacitors_p " + numbers([capacitors[f"dp{bit}"] for bit in range(8, -1, -1)]),
        "capacitors_n " + numbers([capacitors[f"dn{bit}"] for bit in range(8, -1, -1)]),
        f"top_grid {grid[0]} {grid[1] - grid[0]:.6f} {len(grid)}",
        "fixed_charge_p " + numbers(fixed_p),
        "fixed_charge_n " + numbers(fixed_n),
        f"input_grid {parameters.INPUT_GRID[0]} {parameters.INPUT_GRID[1] - parameters.INPUT_GRID[0]:.6f} "
        f"{len(parameters.INPUT_GRID)}",
        "held_p " + numbers(measured["hold"]["p"]),
        "held_n " + numbers(measured["hold"]["n"]),
        f"offset_common_mode {len(parameters.OFFSET_LEVELS)} " + numbers(sorted(parameters.OFFSET_LEVELS)),
        "offset_threshold " + numbers([measured["offset"][parameters.OFFSET_LEVELS.index(level)]
                                       for level in sorted(parameters.OFFSET_LEVELS)]),
        f"comparator_noise {comparator_noise:.6e}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def run(parameter_file, mode, folder, extra=()):
    """One run of the Verilator build of the model bench; returns the lines it recorded."""
    if not BENCH.exists():
        raise ModelError(f"{BENCH} is missing, run make model first")
    folder = Path(folder)
    output = folder / f"{mode}.txt"
    command = [str(BENCH), f"+sapmon_parameters={parameter_file}", f"+mode={mode}", f"+output={output}", *extra]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / f"{mode}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.exists():
        raise ModelError(f"the model bench failed in {folder}, see {mode}.log")
    return output.read_text().splitlines()


def thresholds(parameter_file, folder):
    """Transfer-matrix thresholds of the model in LSB, bisected through its test frames."""
    centres = [f"+centre{index}={matrix.centre_lsb(name):.6f}" for index, name in enumerate(STIMULI)]
    decisions = {}
    for line in run(parameter_file, "matrix", folder, centres):
        match = DECISIONS.match(line)
        if not match:
            raise ModelError(f"unreadable record line {line!r}")
        decisions[STIMULI[int(match.group(1))]] = [int(bit) for bit in match.group(2).split()]
    return linearity.thresholds(decisions)


def codes(parameter_file, folder, differential, common_mode=0.5):
    """Codes of the model for a list of differential inputs in volts."""
    folder = Path(folder)
    inputs = folder / "inputs.txt"
    inputs.write_text("".join(f"{value:.9f} {common_mode}\n" for value in differential))
    found = []
    for line in run(parameter_file, "codes", folder, [f"+inputs={inputs}"]):
        match = CODE.match(line)
        if not match:
            raise ModelError(f"unreadable record line {line!r}")
        found.append(int(match.group(1)))
    if len(found) != len(differential):
        raise ModelError(f"{len(found)} codes for {len(differential)} inputs")
    return np.array(found)


class IdealCorner:
    vref = 1.0
    temperature = 27.0


def ideal(path, unit=6.7e-15, parasitic=150e-15):
    """Parameters of an ideal converter for logic benches: binary capacitors, a linear top plate,
    the input held as it is, no offset and no noise."""
    grid = parameters.TOP_GRID
    top_p, top_n = np.meshgrid(grid, grid)
    total = (512 * unit + parasitic)
    measured = {
        "capacitances": {f"d{side}{bit}": unit * 2**bit for side in "pn" for bit in range(9)},
        "charge": {"p": total * (top_p - 0.5), "n": total * (top_n - 0.5)},
        "hold": {"p": parameters.INPUT_GRID.copy(), "n": parameters.INPUT_GRID.copy()},
        "offset": [0.0] * len(parameters.OFFSET_LEVELS),
    }
    write(measured, IdealCorner, path)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="parameter file of an ideal converter for the logic bench")
    parser.add_argument("path")
    args = parser.parse_args(argv)
    ideal(args.path)


if __name__ == "__main__":
    main()
