import pytest

from sapmon import spice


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


def test_kit_path_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.header("tt")
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(spice.SimulationError):
        spice.stdcell_spice()


def test_step_limit_of_a_repeat():
    deck = "title\n.control\ntran 41.667n 235.833u\n.endc\n"
    repeated = spice.scaled_step(deck, 0.5)
    assert "tran 2.083350e-08 235.833u\n" in repeated
    assert spice.scaled_step("title\ntran 4e-08 3.5e-05\n", 2.0) == "title\ntran 8.000000e-08 3.5e-05\n"


def test_step_limit_needs_a_tran_line():
    with pytest.raises(spice.SimulationError):
        spice.scaled_step("title\n.op\n", 0.5)
