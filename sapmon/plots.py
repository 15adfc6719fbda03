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
SPECTRUM_CYCLES = 2039


def two_panels(title, shared=True):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=shared)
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


def dc_plot(codes_file, dnl_file, out, label):
    data = np.loadtxt(codes_file, ndmin=2)
    if data.shape[1] != 3 or len(data) < 10:
        raise ValueError(f"{codes_file}: expected input, transistor code and model code columns")
    inputs, codes, modelled = data[:, 0], data[:, 1], data[:, 2]
    dnl = np.loadtxt(dnl_file)
    if dnl.shape != (1024,):
        raise ValueError(f"{dnl_file}: expected the DNL of 1024 codes")
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[1], inl[-2], 1024)

    figure, top, bottom = two_panels(f"DC transfer (transistors and model) and INL (model)\n{label}", shared=False)
    top.plot(inputs, codes, "o", markersize=5, label="transistors, extracted array")
    top.plot(inputs, modelled, "x", markersize=6, label="model")
    top.plot([-1, 1], [0, 1023], ":", linewidth=0.8, label="ideal")
    top.legend(fontsize=7)
    top.set_ylabel("code")
    top.set_xlabel("differential input (V)")
    bottom.plot(inl, linewidth=0.8)
    bottom.set_xlabel("code")
    bottom.set_ylabel("INL, end points (LSB)")
    save(figure, (top, bottom), out)


def dnl_plot(folder, out, label):
    figure, top, bottom = two_panels(f"DNL and INL of the model, eight draws of the array and comparator\n{label}")
    for run in sorted(Path(folder).glob("seed_*")):
        dnl = np.loadtxt(run / "dnl.txt")
        inl = np.cumsum(dnl)
        inl -= np.linspace(inl[1], inl[-2], len(inl))
        top.plot(dnl, linewidth=0.5)
        bottom.plot(inl, linewidth=0.5)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    save(figure, (top, bottom), out)


def spectrum_plot(codes_file, cycles, out, label):
    codes = np.loadtxt(codes_file)
    fit = measure.sine_fit(codes, cycles, refine=False)
    window = np.hanning(len(codes))
    spectrum = np.abs(np.fft.rfft((codes - codes.mean()) * window)) / (window.sum() / 2)
    level = 20 * np.log10(np.maximum(spectrum, 1e-9) / 512)
    frequency = np.arange(len(level)) / len(codes) * 100
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.set_title(f"model output spectrum, {len(codes)} samples, SNDR {fit['sndr_db']:.1f} dB\n{label}", fontsize=9)
    axis.plot(frequency, level, linewidth=0.6)
    axis.set_xlabel("frequency (kHz at 100 kS/s)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-140, 5)
    save(figure, (axis,), out)


def offset_plot(folder, out, label):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.set_title(f"comparator threshold against input common mode\n{label}", fontsize=9)
    for run in sorted(Path(folder).glob("seed_*")):
        data = np.loadtxt(run / "thresholds.txt", ndmin=2)
        order = np.argsort(data[:, 0])
        axis.plot(data[order, 0], 1e3 * data[order, 1], "o-", markersize=3, linewidth=0.8, label=run.name.replace("_", " "))
    nominal = np.loadtxt(Path(folder) / "nominal" / "thresholds.txt", ndmin=2)
    order = np.argsort(nominal[:, 0])
    axis.plot(nominal[order, 0], 1e3 * nominal[order, 1], "k--", linewidth=1.2, label="nominal")
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("threshold (mV)")
    axis.legend(fontsize=6, ncol=3)
    save(figure, (axis,), out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from the tt runs of one sign-off run")
    parser.add_argument("--spec", required=True, help="the spec folder of a sign-off run of the converter")
    parser.add_argument("--label", required=True, help="the run that made the records")
    parser.add_argument("--out", default="doc/figures")
    args = parser.parse_args(argv)
    spec = Path(args.spec)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    sine_plot(spec / "sine" / "tt" / "codes.txt", out / "sine.png", args.label)
    dc_plot(spec / "dc_codes" / "tt" / "codes.txt", spec / "dnl" / "tt" / "nominal" / "dnl.txt",
            out / "dc_transfer.png", args.label)
    dnl_plot(spec / "dnl" / "tt", out / "dnl.png", args.label)
    spectrum_plot(spec / "sndr" / "tt" / "codes.txt", SPECTRUM_CYCLES, out / "spectrum.png", args.label)
    offset_plot(spec / "dnl" / "tt", out / "comparator_offset.png", args.label)


if __name__ == "__main__":
    sys.exit(main())
