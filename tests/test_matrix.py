import numpy as np
import pytest

from sapmon import matrix, measure, spice
from sapmon.converter import PERIOD, STIMULI, UNIT_SHIFT_LSB, WINDOW_LSB

VDD = 1.2


def frames_record(decisions, finish_at=12):
    """The tester's record lines: count and last_decision change together, one frame of three clocks apart."""
    steps = 8
    clocks = 3 * (len(decisions) + 2)
    time = np.arange(clocks * steps) * PERIOD / steps
    count = np.zeros(len(time), dtype=int)
    finished = np.zeros(len(time))
    last = np.zeros(len(time))
    for index, decision in enumerate(decisions, start=1):
        after = time >= 3 * index * PERIOD
        count[after] = index % 16
        last[after] = decision
        if index == finish_at:
            finished[after] = 1
    wave = {"time": time, "v(finished_l)": VDD * finished, "v(last_decision_l)": VDD * last}
    for bit in range(4):
        wave[f"v(count{bit}_l)"] = VDD * ((count >> bit) & 1)
    return wave


def decisions_for(threshold, centre):
    search = measure.Bisection(0.0, WINDOW_LSB, 12)
    for _ in range(12):
        search.decide(int(centre + search.next_input > threshold))
    return search.decisions


@pytest.mark.parametrize("stimulus, threshold", [("reset", 1.37), ("p8", 262.5), ("n3", -8.9)])
def test_threshold_from_a_known_record(stimulus, threshold):
    centre = matrix.centre_lsb(stimulus)
    wave = frames_record(decisions_for(threshold, centre))
    assert matrix.read_threshold(wave, VDD, stimulus) == pytest.approx(threshold, abs=WINDOW_LSB / 4096)


@pytest.mark.parametrize("count", [11, 13])
def test_a_record_of_the_wrong_length_fails(count):
    decisions = ([1, 0] * 7)[:count]
    wave = frames_record(decisions, finish_at=min(count, 12))
    with pytest.raises(spice.SimulationError):
        matrix.read_threshold(wave, VDD, "reset")


def test_centre_follows_the_measured_unit_shift_and_side():
    assert matrix.centre_lsb("reset") == 0.0
    assert matrix.centre_lsb("p8") == pytest.approx(256 * UNIT_SHIFT_LSB)
    assert matrix.centre_lsb("n8") == pytest.approx(-256 * UNIT_SHIFT_LSB)
    assert matrix.centre_lsb("p0") == pytest.approx(UNIT_SHIFT_LSB)
    # the C8 search is centred within 1 LSB of the 263.15 LSB shift that the matrix bench
    # measured on the extracted array at tt
    assert abs(matrix.centre_lsb("p8") - 263.15) < 1


def test_entries_are_shifts_from_the_reset_threshold():
    thresholds = {name: 0.0 for name in STIMULI}
    thresholds.update({"reset": 0.5, "p8": 267.0, "n0": -0.5})
    entries = matrix.entries(thresholds)
    assert entries["reset"] == 0.5
    assert entries["p8"] == pytest.approx(266.5)
    assert entries["n0"] == pytest.approx(-1.0)
