import math

import numpy as np
import pytest

from sapmon import measure


def quantised_sine(bits=10, length=64, cycles=31, amplitude_fs=0.944):
    index = np.arange(length)
    full = 2 ** (bits - 1)
    wave = full + amplitude_fs * full * np.sin(2 * math.pi * cycles * index / length + 0.3)
    return np.clip(np.floor(wave), 0, 2**bits - 1), amplitude_fs * full


def test_sine_fit_known_sndr():
    codes, amplitude = quantised_sine(length=4096, cycles=2011)
    fit = measure.sine_fit(codes, 2011)
    assert fit["amplitude"] == pytest.approx(amplitude, rel=1e-3)
    ideal = 6.02 * 10 + 1.76 + 20 * math.log10(0.944)
    assert fit["sndr_db"] == pytest.approx(ideal, abs=0.5)


def test_sine_fit_halved_noise_moves_six_db():
    index = np.arange(64)
    clean = 400 * np.sin(2 * math.pi * 31 * index / 64)
    noise = np.random.default_rng(3).normal(0, 1, 64)
    loud = measure.sine_fit(clean + 2 * noise, 31)["sndr_db"]
    quiet = measure.sine_fit(clean + noise, 31)["sndr_db"]
    assert quiet - loud == pytest.approx(6.02, abs=0.3)


def test_sine_fit_offset_sign():
    index = np.arange(64)
    fit = measure.sine_fit(-5 + 100 * np.sin(2 * math.pi * 29 * index / 64), 29)
    assert fit["offset"] == pytest.approx(-5, abs=1e-6)


def test_sine_fit_refines_frequency():
    index = np.arange(256)
    fit = measure.sine_fit(100 * np.sin(2 * math.pi * 31.2 * index / 256), 31)
    assert fit["cycles"] == pytest.approx(31.2, abs=1e-6)
    assert fit["sndr_db"] > 100


@pytest.mark.parametrize("bad", [[], [1.0, 2.0], [1.0] * 10 + [float("nan")], [[1, 2], [3, 4]] * 5])
def test_sine_fit_rejects_garbled(bad):
    with pytest.raises(ValueError):
        measure.sine_fit(bad, 3)


def test_endpoint_fit_error_known_bow():
    inputs = [-0.875, -0.5, 0.0, 0.5, 0.875]
    codes = [64, 256, 514, 768, 960]
    error = measure.endpoint_fit_error(inputs, codes)
    assert error[0] == 0 and error[-1] == 0
    assert error[2] == pytest.approx(2.0)
    assert measure.worst(error) == pytest.approx(2.0)


def test_endpoint_fit_error_sorts_inputs():
    forward = measure.endpoint_fit_error([0, 1, 2], [0, 11, 20])
    backward = measure.endpoint_fit_error([2, 1, 0], [20, 11, 0])
    assert forward[1] == pytest.approx(1.0)
    assert sorted(backward) == sorted(forward)


def test_endpoint_fit_error_finds_the_outer_inputs_anywhere_in_the_list():
    error = measure.endpoint_fit_error([1, 0, 2], [11, 0, 20])
    assert list(error) == pytest.approx([0.0, 1.0, 0.0])


def test_endpoint_fit_error_rejects_garbled():
    with pytest.raises(ValueError):
        measure.endpoint_fit_error([0, 1], [0, 1])
    with pytest.raises(ValueError):
        measure.endpoint_fit_error([0, 1, 2], [0, 1])
    with pytest.raises(ValueError):
        measure.endpoint_fit_error([0, 1, 2], [5, 5, 5])


def test_worst_picks_magnitude_in_both_orders():
    assert measure.worst([0.1, -0.7, 0.5]) == -0.7
    assert measure.worst([0.5, -0.7, 0.1]) == -0.7
    assert measure.worst([0.7, -0.2]) == 0.7
    assert measure.worst([-0.2, 0.7]) == 0.7
    with pytest.raises(ValueError):
        measure.worst([])


@pytest.mark.parametrize("threshold", [-20.3, 0.0, 3.14159, 31.0])
def test_bisection_finds_threshold(threshold):
    search = measure.Bisection(0.0, 64.0, 12)
    for _ in range(12):
        search.decide(int(search.next_input > threshold))
    assert search.threshold == pytest.approx(threshold, abs=64 / 4096)
    assert search.high - search.low == pytest.approx(64 / 4096)


def test_bisection_sign_of_decision():
    above = measure.threshold_from_decisions(0, 64, [1] + [0] * 11)
    below = measure.threshold_from_decisions(0, 64, [0] + [1] * 11)
    assert above < 0 < below


def test_bisection_rejects_edge_and_garble():
    with pytest.raises(ValueError):
        measure.threshold_from_decisions(0, 64, [1] * 12)
    with pytest.raises(ValueError):
        measure.threshold_from_decisions(0, 64, [0] * 12)
    search = measure.Bisection(0, 64, 12)
    with pytest.raises(ValueError):
        search.decide(2)
    with pytest.raises(ValueError):
        search.threshold
