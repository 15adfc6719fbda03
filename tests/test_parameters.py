import numpy as np
import pytest

from sapmon import converter, parameters, spice
from sapmon.converter import SWITCHES

LEAKAGE = 3e-10


def stepped_wave(charge_down, charge_up, points):
    """Capacitance deck record: each bottom plate falls by 1 V over 10 ns and comes back with its
    top plate held, the source giving charge_down(name) and taking charge_up(name) back."""
    time = np.linspace(0, (2 * len(SWITCHES) + 1) * parameters.STEP_HOLD, points)
    wave = {"time": time, "i(vforce_p)": np.full(len(time), LEAKAGE), "i(vforce_n)": np.full(len(time), LEAKAGE)}
    times = {}
    for index, name in enumerate(SWITCHES):
        rise = (index * 2 + 1) * parameters.STEP_HOLD
        fall = rise + parameters.STEP_HOLD
        times[name] = (rise, fall, fall + parameters.STEP_HOLD)
        falling = np.clip((time - rise) / 10e-9, 0, 1)
        rising = np.clip((time - fall) / 10e-9, 0, 1)
        wave[f"v(xcore.b{name[1:]})"] = 1.0 - falling + rising
        # the source current is the negative of the charge it puts on the top plate
        current = charge_down(name) * np.gradient(falling, time) - charge_up(name) * np.gradient(rising, time)
        wave[f"i(vforce_{name[1]})"] = wave[f"i(vforce_{name[1]})"] - current
    return wave, times


def test_capacitances_of_known_steps():
    values = {name: 6.7e-15 * 2 ** int(name[2:]) * (1.01 if name[1] == "p" else 0.99) for name in SWITCHES}
    wave, times = stepped_wave(values.get, values.get, 200001)
    found = parameters.read_capacitances(wave, times)
    for name in SWITCHES:
        assert found[name] == pytest.approx(values[name], rel=1e-3, abs=0)


def test_capacitance_steps_that_disagree_fail():
    # the plate takes charge as the bottom falls but gives none back when it rises
    wave, times = stepped_wave(lambda name: 1e-13, lambda name: 0.0, 20001)
    with pytest.raises(spice.SimulationError):
        parameters.read_capacitances(wave, times)


def charge_functions():
    """Top-plate charges of a known network: linear capacitors, a cross capacitance and a bump
    in the P plate's capacitance where the plates balance."""
    def charge_p(p, n):
        return 3.6e-12 * p - 20e-15 * n + 30e-15 * 0.05 * np.arctan((p - n) / 0.05)

    def charge_n(p, n):
        return 3.5e-12 * n - 20e-15 * p

    return charge_p, charge_n


def sweep_wave(charge_p, charge_n, leakage=LEAKAGE, points_per_volt=2000):
    times, path = parameters.sweep_path()
    settle = 500e-9
    pieces = [np.linspace(0, settle, 50, endpoint=False)]
    for t0, t1 in zip(times, times[1:]):
        count = max(2, int((t1 - t0) * parameters.SWEEP_RATE * points_per_volt))
        pieces.append(settle + np.linspace(t0, t1, count, endpoint=False))
    time = np.concatenate(pieces + [[settle + times[-1]]])
    p = np.interp(time, settle + times, path[:, 0])
    n = np.interp(time, settle + times, path[:, 1])
    wave = {"time": time}
    for side, function in (("p", charge_p), ("n", charge_n)):
        # source current is the negative of the charge it puts on the plate, plus a leakage drain
        wave[f"i(vforce_{side})"] = -np.gradient(function(p, n), time) + leakage
    return wave, settle


def test_charge_tables_of_a_known_network():
    charge_p, charge_n = charge_functions()
    wave, settle = sweep_wave(charge_p, charge_n)
    tables = parameters.read_charge(wave, settle)
    grid = parameters.TOP_GRID
    top_p, top_n = np.meshgrid(grid, grid)
    for side, function in (("p", charge_p), ("n", charge_n)):
        expected = function(top_p, top_n) - function(0.5, 0.5)
        found = tables[side] - tables[side][np.argmin(abs(grid - 0.5)), np.argmin(abs(grid - 0.5))]
        # within 0.5 fC everywhere, a thousandth of a plate's charge over the range
        assert np.max(np.abs(found - expected)) < 0.5e-15


def test_charge_tables_keep_the_sign_and_scale():
    charge_p, charge_n = charge_functions()
    wave, settle = sweep_wave(lambda p, n: 2 * charge_p(p, n), charge_n)
    tables = parameters.read_charge(wave, settle)
    grid = parameters.TOP_GRID
    row = np.argmin(abs(grid - 0.5))
    slope = np.gradient(tables["p"][row], grid)
    assert slope[row] == pytest.approx(2 * (3.6e-12 + 30e-15), rel=0.01, abs=0)


def test_held_voltages_put_the_n_side_in_input_order():
    count = len(parameters.INPUT_GRID)
    samples = (np.arange(count) + 0.5) * 1e-6
    time = np.linspace(0, count * 1e-6, 100 * count + 1)
    held = 0.05 + 0.9 * parameters.INPUT_GRID
    level = np.minimum((time / 1e-6).astype(int), count - 1)
    # the N input runs from the top of the grid down, as in the deck
    wave = {"time": time, "v(xcore.topp)": held[level], "v(xcore.topn)": held[::-1][level]}
    found = parameters.read_hold(wave, samples)
    assert np.allclose(found["p"], held)
    assert np.allclose(found["n"], held)


def test_thresholds_read_from_the_log():
    log = "\n".join(f"common mode {level} V, threshold {0.1 * index - 0.2:.4f} mV"
                    for index, level in enumerate(parameters.OFFSET_LEVELS))
    found = parameters.read_thresholds(log)
    assert found == pytest.approx([(0.1 * index - 0.2) * 1e-3 for index in range(len(parameters.OFFSET_LEVELS))])


@pytest.mark.parametrize("damage", ["drop", "error", "garble"])
def test_thresholds_missing_or_failed_fail(damage):
    lines = [f"common mode {level} V, threshold 0.1000 mV" for level in parameters.OFFSET_LEVELS]
    if damage == "drop":
        lines = lines[1:]
    elif damage == "error":
        lines.append("Error: no decision at input common mode 0.3 V")
    else:
        lines[2] = "common mode 0.3 V, threshold nan-ish mV"
    with pytest.raises(spice.SimulationError):
        parameters.read_thresholds("\n".join(lines))


def test_mismatch_header_of_a_corner():
    header = (
        "* ss_cold\n.lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n"
        ".lib /kit/cornerDIO.lib dio_ss\n.option seed=1 reltol=1e-4\n.temp 0\n"
    )
    found = converter.mismatch_header(header, 7).splitlines()
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch" in found
    assert ".lib /kit/cornerRES.lib res_wcs_mismatch" in found
    assert ".lib /kit/cornerDIO.lib dio_ss" in found
    assert ".option seed=7 reltol=1e-4" in found


def test_mismatch_header_of_a_sample_keeps_one_suffix():
    found = converter.mismatch_header(".lib /kit/cornerCAP.lib cap_typ_mismatch\n", 3)
    assert ".lib /kit/cornerCAP.lib cap_typ_mismatch\n" in found
    assert ".option seed=3" in found
