import math

import numpy as np
import pytest

from sapmon import converter, linearity, matrix, measure, model, parameters
from sapmon.converter import LSB, STIMULI

UNIT = 6.7e-15


def ideal_parameters(path, extra_p8=0, noise=False, comparator_noise=0.0):
    """A unit-gain converter: 512 units a side and nothing else on the top plates, so one unit
    moves the differential input by one LSB. extra_p8 units move from the terminating unit to C8."""
    grid = parameters.TOP_GRID
    top_p, top_n = np.meshgrid(grid, grid)
    capacitances = {f"d{side}{bit}": UNIT * 2**bit for side in "pn" for bit in range(9)}
    capacitances["dp8"] += extra_p8 * UNIT
    total = 512 * UNIT
    measured = {
        "capacitances": capacitances,
        "charge": {"p": total * top_p, "n": total * top_n},
        "hold": {"p": parameters.INPUT_GRID.copy(), "n": parameters.INPUT_GRID.copy()},
        "offset": [0.0] * len(parameters.OFFSET_LEVELS),
    }
    model.write(measured, model.IdealCorner, path, noise=noise, seed=1, comparator_noise=comparator_noise)


@pytest.fixture(autouse=True)
def built():
    if not model.BENCH.exists():
        pytest.fail(f"{model.BENCH} is missing: run make model before the tests")


def ideal_entry(name):
    return 0.0 if name == "reset" else (2 ** int(name[1]) if name[0] == "p" else -(2 ** int(name[1])))


def test_ideal_matrix(tmp_path):
    ideal_parameters(tmp_path / "model.txt")
    entries = matrix.entries(model.thresholds(tmp_path / "model.txt", tmp_path))
    for name in STIMULI:
        assert entries[name] == pytest.approx(ideal_entry(name), abs=1 / 64)


def test_runs_without_noise_are_identical(tmp_path):
    ideal_parameters(tmp_path / "model.txt", noise=False)
    first = model.thresholds(tmp_path / "model.txt", tmp_path)
    second = model.thresholds(tmp_path / "model.txt", tmp_path)
    assert first == second


def test_one_heavier_unit_moves_only_its_entry(tmp_path):
    ideal_parameters(tmp_path / "model.txt", extra_p8=1)
    entries = matrix.entries(model.thresholds(tmp_path / "model.txt", tmp_path))
    for name in STIMULI:
        expected = ideal_entry(name) + (1 if name == "p8" else 0)
        assert entries[name] == pytest.approx(expected, abs=1 / 64)


def test_ideal_codes_and_dnl(tmp_path):
    ideal_parameters(tmp_path / "model.txt")
    inputs = np.array([-0.3, 0.0005, 0.1, 0.7])
    codes = model.codes(tmp_path / "model.txt", tmp_path, inputs)
    assert list(codes) == [int(math.floor(value / LSB)) + 512 for value in inputs]

    ramp = np.arange(-1.01, 1.01, LSB / 20)
    found = linearity.dnl(model.codes(tmp_path / "model.txt", tmp_path, ramp))
    assert found["worst_lsb"] < 0.1
    assert not found["missing"]


def test_heavier_msb_widens_the_mid_code(tmp_path):
    ideal_parameters(tmp_path / "model.txt", extra_p8=1)
    ramp = np.arange(-1.01, 1.01, LSB / 20)
    found = linearity.dnl(model.codes(tmp_path / "model.txt", tmp_path, ramp))
    assert found["worst_code"] == 512
    assert found["dnl"][512] == pytest.approx(1.0, abs=0.1)


def sine_codes(folder, noise, comparator_noise):
    ideal_parameters(folder / "model.txt", noise=noise, comparator_noise=comparator_noise)
    index = np.arange(4096)
    inputs = 0.944 * np.sin(2 * np.pi * 2039 * index / 4096 + 0.3)
    return model.codes(folder / "model.txt", folder, inputs)


def test_comparator_noise_of_known_rms(tmp_path):
    # a quarter LSB of comparator noise adds to quantization as input noise would; kT/C of
    # 3.43 pF at 27 C (35 uV a side) is small against both
    noisy = measure.sine_fit(sine_codes(tmp_path, True, 0.25 * LSB), 2039)["sndr_db"]
    signal = 0.944 / math.sqrt(2) / LSB
    expected = 20 * math.log10(signal / math.sqrt(1 / 12 + 0.25**2))
    assert noisy == pytest.approx(expected, abs=0.4)


def test_noise_switch_off_ignores_the_noise_figures(tmp_path):
    quiet = sine_codes(tmp_path, False, 1.0 * LSB)
    silent = sine_codes(tmp_path, False, 0.0)
    assert np.array_equal(quiet, silent)
    signal = 0.944 / math.sqrt(2) / LSB
    ideal = 20 * math.log10(signal / math.sqrt(1 / 12))
    assert measure.sine_fit(quiet, 2039)["sndr_db"] == pytest.approx(ideal, abs=0.3)


@pytest.mark.parametrize("damage", ["missing key", "short table", "unknown key"])
def test_garbled_parameters_fail(tmp_path, damage):
    ideal_parameters(tmp_path / "model.txt")
    lines = (tmp_path / "model.txt").read_text().splitlines()
    if damage == "missing key":
        lines = [line for line in lines if not line.startswith("comparator_noise")]
    elif damage == "short table":
        lines = [" ".join(line.split()[:-3]) if line.startswith("held_n") else line for line in lines]
    else:
        lines.append("gain 2")
    (tmp_path / "model.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError):
        model.codes(tmp_path / "model.txt", tmp_path, [0.1])
