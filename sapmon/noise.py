"""Comparator noise estimate from the preamplifier's .noise spectra."""

import math
import os
import sys
from pathlib import Path

import numpy as np


def integrate(frequency, density):
    """RMS of a one-sided noise density (V/sqrt(Hz)) over its frequency points, by trapezoids."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("frequency and density must be equal-length lists of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("noise data must be finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise ValueError("frequency must rise from zero or above")
    if np.any(density < 0):
        raise ValueError("a noise density cannot be negative")
    squares = density**2
    return math.sqrt(float(np.sum(np.diff(frequency) * (squares[1:] + squares[:-1]) / 2)))


def read_spectrum(path):
    """A wrdata file of frequency and output density, as ngspice writes it."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable noise data ({error})") from None
    if data.shape[1] < 2 or len(data) < 2:
        raise ValueError(f"{path}: expected frequency and density columns")
    return data[:, 0], data[:, 1]


def comparator(folder):
    """Input-referred noise at each input common mode listed in levels.txt, and the worst."""
    folder = Path(folder)
    levels = folder / "levels.txt"
    if not levels.exists():
        raise ValueError(f"{levels} was not written")
    rows = [line.split() for line in levels.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 4 for row in rows):
        raise ValueError(f"{levels}: expected rows of index, common mode, gain and bandwidth")
    worst = 0.0
    for index, level, gain, bandwidth in rows:
        gain, bandwidth = float(gain), float(bandwidth)
        if not gain > 0 or not bandwidth > 0:
            raise ValueError(f"{levels}: gain and bandwidth must be positive")
        frequency, density = read_spectrum(folder / f"spectrum_{index}")
        inside = frequency <= bandwidth
        if inside.sum() < 2:
            raise ValueError(f"spectrum {index} ends below the regeneration bandwidth")
        referred = integrate(frequency[inside], density[inside]) / gain
        print(f"input common mode {level} V: {referred * 1e3:.4f} mV rms input-referred (estimate)")
        worst = max(worst, referred)
    print("estimate only: preamplifier output noise up to the latch regeneration bandwidth over the gain")
    print(f"noise_mv = {worst * 1e3:.6g}")
    return worst


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("usage: python -m sapmon.noise FOLDER (or SIGNOFF_DIR set)")
    comparator(folder)


if __name__ == "__main__":
    sys.exit(main())
