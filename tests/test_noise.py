import math
import subprocess

import numpy as np
import pytest

from sapmon import noise, spice

BOLTZMANN = 1.380649e-23


def rc_density(frequency, resistance, capacitance, kelvin=300.15):
    """Output density of a resistor's thermal noise across a capacitor."""
    white = math.sqrt(4 * BOLTZMANN * kelvin * resistance)
    return white / np.sqrt(1 + (2 * math.pi * frequency * resistance * capacitance) ** 2)


def test_rc_integrates_to_kt_over_c():
    frequency = np.concatenate([[0.0], np.logspace(0, 12, 3000)])
    density = rc_density(frequency, 10e3, 1e-12)
    expected = math.sqrt(BOLTZMANN * 300.15 / 1e-12)
    assert noise.integrate(frequency, density) == pytest.approx(expected, rel=0.01)


def test_rc_noise_does_not_depend_on_resistance():
    frequency = np.concatenate([[0.0], np.logspace(0, 13, 3000)])
    low = noise.integrate(frequency, rc_density(frequency, 1e3, 1e-12))
    high = noise.integrate(frequency, rc_density(frequency, 100e3, 1e-12))
    assert low == pytest.approx(high, rel=0.01)


def test_band_below_the_pole_gives_white_noise():
    frequency = np.linspace(0, 1e3, 101)
    density = rc_density(frequency, 10e3, 1e-12)
    white = math.sqrt(4 * BOLTZMANN * 300.15 * 10e3 * 1e3)
    assert noise.integrate(frequency, density) == pytest.approx(white, rel=1e-4)


def test_ngspice_rc_noise_against_kt_over_c(tmp_path):
    deck = (
        "rc noise\n"
        "vin in 0 dc 0 ac 1\n"
        "r1 in out 10k\n"
        "c1 out 0 1p\n"
        ".temp 27\n"
        ".control\n"
        "noise v(out) vin dec 100 1 1e12\n"
        "setplot noise1\n"
        "wrdata spectrum.txt onoise_spectrum\n"
        ".endc\n.end\n"
    )
    (tmp_path / "rc.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, density = noise.read_spectrum(tmp_path / "spectrum.txt")
    expected = math.sqrt(BOLTZMANN * 300.15 / 1e-12)
    assert noise.integrate(frequency, density) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("frequency, density", [
    ([0, 1, 2], [1, 1]),
    ([0, 2, 1], [1, 1, 1]),
    ([0, 1, 2], [1, float("nan"), 1]),
    ([0, 1, 2], [1, -1, 1]),
    ([1], [1]),
])
def test_garbled_spectra_fail(frequency, density):
    with pytest.raises(ValueError):
        noise.integrate(frequency, density)


def test_comparator_picks_the_worst_level_in_either_order(tmp_path, capsys):
    frequency = np.linspace(0, 1e6, 11)
    for index, value in enumerate([1e-6, 3e-6]):
        np.savetxt(tmp_path / f"spectrum_{index}", np.column_stack([frequency, np.full(11, value)]))
    (tmp_path / "levels.txt").write_text("0 0.5 2 1e6\n1 0 2 1e6\n")
    noise.comparator(tmp_path)
    first = capsys.readouterr().out
    (tmp_path / "levels.txt").write_text("1 0 2 1e6\n0 0.5 2 1e6\n")
    noise.comparator(tmp_path)
    second = capsys.readouterr().out
    expected = 3e-6 * 1e3 / 2 * 1e3
    for text in (first, second):
        assert spice.parse_figures(text)["noise_mv"] == pytest.approx(expected, rel=1e-6)


def test_comparator_fails_on_a_missing_spectrum(tmp_path):
    (tmp_path / "levels.txt").write_text("0 0.5 2 1e6\n")
    with pytest.raises(ValueError):
        noise.comparator(tmp_path)


def test_comparator_fails_on_a_garbled_level_table(tmp_path):
    (tmp_path / "levels.txt").write_text("0 0.5 2\n")
    with pytest.raises(ValueError):
        noise.comparator(tmp_path)


def test_comparator_cuts_the_band_below_the_end_of_the_spectrum(tmp_path, capsys):
    frequency = np.linspace(0, 4e6, 41)
    np.savetxt(tmp_path / "spectrum_0", np.column_stack([frequency, np.full(41, 2e-6)]))
    (tmp_path / "levels.txt").write_text("0 0.5 4 1e6\n")
    noise.comparator(tmp_path)
    expected = 2e-6 * 1e3 / 4 * 1e3
    assert spice.parse_figures(capsys.readouterr().out)["noise_mv"] == pytest.approx(expected, rel=1e-6)
