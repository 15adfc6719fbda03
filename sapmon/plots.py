"""Datasheet plots from the codes that the sine and dc_codes benches leave in their run folders."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sapmon import measure

CYCLES = 31


def two_panels(title):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.set_title(title, fontsize=9)
    return figure, top, bottom


def save(figure, axes, out):
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def sine_plot(codes_file, out, label):
    codes = np.loadtxt(codes_file)
    if codes.ndim != 1 or len(codes) < 8:
        raise ValueError(f"{codes_file}: expected a column of codes")
    fit = measure.sine_fit(codes, CYCLES, refine=False)
    index = np.arange(len(codes))
    omega = 2 * math.pi * CYCLES / len(codes)
    basis = np.column_stack([np.cos(omega * index), np.sin(omega * index), np.ones(len(codes))])
    weights, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    fitted = basis @ weights
    order = np.argsort(fitted)

    figure, top, bottom = two_panels(f"near-Nyquist sine, {len(codes)} conversions, SNDR {fit['sndr_db']:.1f} dB\n{label}")
    top.plot(fitted[order], codes[order], ".", markersize=4)
    top.set_ylabel("code")
    bottom.plot(fitted[order], (codes - fitted)[order], ".", markersize=5)
    bottom.set_xlabel("fitted sine (code)")
    bottom.set_ylabel("error (LSB)")
    save(figure, (top, bottom), out)


def dc_plot(codes_file, out, label):
    data = np.loadtxt(codes_file, ndmin=2)
    if data.shape[1] != 2 or len(data) < 10:
        raise ValueError(f"{codes_file}: expected input and code columns")
    inputs, codes = data[:, 0], data[:, 1]
    sweep = slice(2, 10)
    error = measure.endpoint_fit_error(inputs[sweep], codes[sweep])

    figure, top, bottom = two_panels(f"DC transfer\n{label}")
    top.plot(inputs, codes, "o", markersize=4)
    top.plot([-1, 1], [0, 1023], ":", linewidth=0.8, label="ideal")
    top.legend(fontsize=8)
    top.set_ylabel("code")
    bottom.plot(inputs[sweep], error, "o-", markersize=4)
    bottom.set_xlabel("differential input (V)")
    bottom.set_ylabel("error from end-point line (LSB)")
    save(figure, (top, bottom), out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--sine", required=True, help="codes.txt of a sine run")
    parser.add_argument("--dc", required=True, help="codes.txt of a dc_codes run")
    parser.add_argument("--label", required=True, help="the run that made the codes")
    parser.add_argument("--out", default="doc/figures")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    sine_plot(args.sine, out / "sine.png", args.label)
    dc_plot(args.dc, out / "dc_transfer.png", args.label)


if __name__ == "__main__":
    sys.exit(main())
