import math

import pytest

from sapmon import offset_spread


def test_statistics_of_a_known_set():
    mean, deviation = offset_spread.statistics([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert deviation == pytest.approx(math.sqrt(5 / 3))


def test_statistics_need_two_seeds():
    with pytest.raises(ValueError):
        offset_spread.statistics([1.0])


def test_a_seed_without_figures_fails(monkeypatch, tmp_path):
    class Finished:
        returncode = 0
        stdout = "threshold_600_mv = 0.1\n"

    monkeypatch.setattr(offset_spread.subprocess, "run", lambda *args, **kwargs: Finished())
    with pytest.raises(offset_spread.spice.SimulationError):
        offset_spread.seed_run("tt", 1, tmp_path)
