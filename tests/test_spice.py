import numpy as np
import pytest

from sapmon import converter, spice


def test_figures_with_and_without_trailing_text():
    text = "noise_mv = 0.21\nsupply_avg          =  -2.887881e-06 from=  2.3e-05 to=  8.3e-05\n"
    figures = spice.parse_figures(text)
    assert figures == {"noise_mv": 0.21, "supply_avg": -2.887881e-06}


def test_garbled_figures_are_not_read():
    assert spice.parse_figures("noise_mv = \nheld_gain = abc\n= 3\n") == {}


def test_error_lines_mark_a_failed_run():
    assert spice.FAILURE.search("x\nError: measure  one  find(AT) : out of interval\n")
    assert spice.FAILURE.search("doAnalyses: TRAN:  Timestep too small; time = 1e-06")
    assert not spice.FAILURE.search("error_lsb = 0.07\nWarning: singular matrix\n")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        converter.read_wave(tmp_path / "wave.txt")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(done_l)\n" + "0 1 2\n" * 20)
    with pytest.raises((spice.SimulationError, ValueError)):
        converter.read_wave(path)


def test_codes_read_at_each_done_strobe():
    period = converter.PERIOD
    time = [index * period / 8 for index in range(80)]
    wave = {"time": np.array(time)}
    done = [1.2 if 16 <= index < 24 or 56 <= index < 64 else 0.0 for index in range(80)]
    wave["v(done_l)"] = np.array(done)
    for bit in range(10):
        first = (645 >> bit) & 1
        second = (18 >> bit) & 1
        wave[f"v(code{bit}_l)"] = np.array(
            [1.2 * (first if index < 40 else second) for index in range(80)])
    _, codes = converter.codes_at_done(wave, 1.2)
    assert list(codes) == [645, 18]
