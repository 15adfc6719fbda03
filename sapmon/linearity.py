"""Model records against the transistors: ramp DNL, transfer-matrix entries and DC codes."""

import math

import numpy as np

from sapmon import matrix, measure
from sapmon.converter import STEPS, STIMULI, WINDOW_LSB

CODES = 1024

# one hit more or less moves a code's DNL by 1/hits, so below 16 hits a code on average the
# step reaches 0.06 LSB and the figure is too coarse against the specification's 0.8 LSB
MINIMUM_HITS = 16


def _codes(values, name):
    data = np.asarray(values)
    if data.ndim != 1 or len(data) == 0:
        raise ValueError(f"{name}: need a list of one or more codes")
    if not np.issubdtype(data.dtype, np.number):
        raise ValueError(f"{name}: codes must be numbers")
    if not np.all(np.isfinite(data)) or np.any(data != np.round(data)):
        raise ValueError(f"{name}: codes must be whole numbers")
    if data.min() < 0 or data.max() > CODES - 1:
        raise ValueError(f"{name}: codes outside 0 to {CODES - 1}")
    return data.astype(int)


def dnl(codes):
    """Histogram DNL of a slow ramp that overdrives both ends, with the end codes dropped."""
    hits = np.bincount(_codes(codes, "ramp"), minlength=CODES)
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("the ramp does not reach both end codes")

    inner = hits[1:-1]
    mean = inner.mean()
    if mean < MINIMUM_HITS:
        raise ValueError(f"{mean:.1f} hits a code on average, {MINIMUM_HITS} needed")

    values = np.full(CODES, np.nan)
    values[1:-1] = inner / mean - 1
    worst_code = 1 + int(np.argmax(np.abs(values[1:-1])))
    return {
        "dnl": values,
        "worst_lsb": abs(values[worst_code]),
        "worst_code": worst_code,
        "missing": [int(code) for code in np.flatnonzero(inner == 0) + 1],
    }


def bisect(decide, stimulus):
    """The tester's twelve-decision search for one stimulus, against decide(stimulus, input in LSB)."""
    if stimulus not in STIMULI:
        raise ValueError(f"unknown stimulus {stimulus!r}")
    search = measure.Bisection(matrix.centre_lsb(stimulus), WINDOW_LSB, STEPS)
    for _ in range(STEPS):
        search.decide(decide(stimulus, search.next_input))
    return search.decisions


def thresholds(decisions):
    """Threshold of each stimulus in LSB of input, from its twelve logged decisions."""
    if not isinstance(decisions, dict) or set(decisions) != set(STIMULI):
        raise ValueError(f"need decisions for exactly the stimuli {', '.join(STIMULI)}")

    found = {}
    for stimulus in STIMULI:
        logged = decisions[stimulus]
        if not hasattr(logged, "__len__") or len(logged) != STEPS:
            raise ValueError(f"{stimulus}: need {STEPS} decisions")
        found[stimulus] = measure.threshold_from_decisions(matrix.centre_lsb(stimulus), WINDOW_LSB, list(logged))
    return found


def matrix_entries(decisions):
    """Offset, then each capacitor's shift of the threshold, from logged decisions."""
    return matrix.entries(thresholds(decisions))


def worst_entry_error(model, transistors):
    """Entry of largest |model - transistors| and its signed error in LSB."""
    for name, entries in (("model", model), ("transistors", transistors)):
        if not isinstance(entries, dict) or set(entries) != set(STIMULI):
            raise ValueError(f"{name}: need exactly the entries {', '.join(STIMULI)}")
        for stimulus in STIMULI:
            value = entries[stimulus]
            if isinstance(value, bool) or not isinstance(value, (int, float, np.number)) or not math.isfinite(value):
                raise ValueError(f"{name}: entry {stimulus} is {value!r}")

    errors = {stimulus: float(model[stimulus] - transistors[stimulus]) for stimulus in STIMULI}
    stimulus = max(STIMULI, key=lambda name: abs(errors[name]))
    return stimulus, errors[stimulus]


def worst_code_error(model_codes, transistor_codes):
    """Index of the input with the largest |model - transistors| code difference, and that signed difference."""
    model = _codes(model_codes, "model codes")
    transistors = _codes(transistor_codes, "transistor codes")
    if len(model) != len(transistors):
        raise ValueError(f"{len(model)} model codes against {len(transistors)} transistor codes")

    errors = model - transistors
    index = int(np.argmax(np.abs(errors)))
    return index, int(errors[index])
