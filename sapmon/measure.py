"""Measurements of converter records: sine fit, line fit, bisection."""

import math

import numpy as np


def _array(values, name, minimum=2):
    data = np.asarray(values, dtype=float)
    if data.ndim != 1 or len(data) < minimum:
        raise ValueError(f"{name}: need at least {minimum} values")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{name}: values must be finite")
    return data


def sine_fit(samples, cycles, refine=True):
    """Fit offset + amplitude sine to a record of `cycles` periods and return the fit.

    The frequency starts at the coherent value and is refined by Gauss-Newton steps
    (four-parameter fit) when refine is set.
    """
    data = _array(samples, "samples", minimum=8)
    index = np.arange(len(data))
    omega = 2 * math.pi * cycles / len(data)
    if not 0 < omega < math.pi:
        raise ValueError("cycles must lie between 0 and half the record length")

    def linear(frequency):
        basis = np.column_stack([np.cos(frequency * index), np.sin(frequency * index), np.ones_like(data)])
        weights, *_ = np.linalg.lstsq(basis, data, rcond=None)
        return weights, basis @ weights

    weights, fitted = linear(omega)
    if refine:
        for _ in range(8):
            a, b, _ = weights
            derivative = (-a * np.sin(omega * index) + b * np.cos(omega * index)) * index
            basis = np.column_stack([np.cos(omega * index), np.sin(omega * index), np.ones_like(data), derivative])
            step, *_ = np.linalg.lstsq(basis, data, rcond=None)
            omega += step[3]
            weights, fitted = linear(omega)
            if abs(step[3]) < 1e-12:
                break

    residual = data - fitted
    amplitude = math.hypot(weights[0], weights[1])
    noise = math.sqrt(np.mean(residual**2))
    sndr = 20 * math.log10(amplitude / math.sqrt(2) / noise) if noise > 0 else math.inf
    return {
        "amplitude": amplitude,
        "phase": math.atan2(-weights[1], weights[0]),
        "offset": weights[2],
        "cycles": omega * len(data) / (2 * math.pi),
        "noise_rms": noise,
        "sndr_db": sndr,
    }


def endpoint_fit_error(inputs, codes):
    """Deviation in LSB of each code from the line through the codes of the outer two inputs."""
    x = _array(inputs, "inputs", minimum=3)
    y = _array(codes, "codes", minimum=3)
    if len(x) != len(y):
        raise ValueError("inputs and codes differ in length")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if x[-1] == x[0] or y[-1] == y[0]:
        raise ValueError("outer inputs or codes are equal, no line")
    line = y[0] + (y[-1] - y[0]) * (x - x[0]) / (x[-1] - x[0])
    return y - line


def worst(values):
    """Entry of largest magnitude, with its sign."""
    data = _array(values, "values", minimum=1)
    return float(data[np.argmax(np.abs(data))])


class Bisection:
    """Threshold search over a window by a fixed number of comparator decisions.

    Each decision compares the input applied at the middle of the current interval:
    a decision of 1 means the input was above the threshold.
    """

    def __init__(self, centre, width, steps):
        if width <= 0 or steps < 1:
            raise ValueError("window width and step count must be positive")
        self.low = centre - width / 2
        self.high = centre + width / 2
        self.edges = (self.low, self.high)
        self.steps = steps
        self.decisions = []

    @property
    def next_input(self):
        return (self.low + self.high) / 2

    def decide(self, decision):
        if decision not in (0, 1):
            raise ValueError(f"decision must be 0 or 1, not {decision!r}")
        if len(self.decisions) == self.steps:
            raise ValueError("bisection already finished")
        middle = self.next_input
        if decision:
            self.high = middle
        else:
            self.low = middle
        self.decisions.append(decision)

    @property
    def threshold(self):
        if len(self.decisions) != self.steps:
            raise ValueError(f"{len(self.decisions)} of {self.steps} decisions made")
        if self.low == self.edges[0] or self.high == self.edges[1]:
            raise ValueError("threshold at the window edge, outside the search window")
        return (self.low + self.high) / 2


def threshold_from_decisions(centre, width, decisions):
    search = Bisection(centre, width, len(decisions))
    for decision in decisions:
        search.decide(decision)
    return search.threshold
