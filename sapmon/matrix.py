"""Transfer-matrix thresholds of the transistor core by bench-side bisection, and test mode."""

from pathlib import Path

import numpy as np

from sapmon import converter, measure, spice
from sapmon.converter import (CMODE, LSB, PERIOD, STEPS, STIMULI, SWITCHES, TESTER_INPUTS,
                              TESTER_OUTPUTS, WEIGHTS, WINDOW_LSB, NOMINAL_GAIN)

THREE_ENTRIES = ["reset", "p8", "n8"]


def centre_lsb(stimulus):
    """Nominal threshold of a stimulus: a P-side capacitor switched down needs a higher input."""
    if stimulus == "reset":
        return 0.0
    weight = WEIGHTS[8 - int(stimulus[1])] * NOMINAL_GAIN
    return weight if stimulus[0] == "p" else -weight


def probe_source(vdd):
    """Differential input in LSB from the tester's stimulus index and probe bits."""
    level = vdd / 2
    index = " + ".join(f"(v(stimulus{bit}_l) > {level})*{2**bit}" for bit in range(5))
    probe = " + ".join(f"(v(probe{bit}_l) > {level})*{2**bit}" for bit in range(12))
    centre = "0"
    for number, stimulus in reversed(list(enumerate(STIMULI))):
        centre = f"(abs(index - {number}) < 0.5 ? {centre_lsb(stimulus):.4f} : {centre})"
    return (
        f"bindex index 0 v = {index}\n"
        f"bprobe probe 0 v = {probe}\n"
        f"bcentre centre 0 v = {centre.replace('index', 'v(index)')}\n"
        f"bsource_p src_p 0 v = {CMODE} + (v(centre) + (v(probe) - 2048) / {4096 / WINDOW_LSB}) * {LSB / 2}\n"
        f"bsource_n src_n 0 v = {CMODE} - (v(centre) + (v(probe) - 2048) / {4096 / WINDOW_LSB}) * {LSB / 2}\n"
    )


def tester(inputs):
    return (
        f".model sar_tester d_cosim simulation=\"{converter.COSIM}/sar_tester.so\"\n"
        f"atester [clk_d {' '.join(inputs[name] for name in TESTER_INPUTS)}] "
        f"[{converter.nodes([f't_code{bit}' for bit in range(17, -1, -1)], '_d')} "
        f"{converter.nodes(TESTER_OUTPUTS, '_d')}] sar_tester\n"
        f"atester_out [{converter.nodes(TESTER_OUTPUTS, '_d')}] [{converter.nodes(TESTER_OUTPUTS, '_l')}] to_analog\n"
        f"atester_code [{converter.nodes([f't_code{bit}' for bit in range(17, -1, -1)], '_d')}] "
        f"[{converter.nodes([f't_code{bit}' for bit in range(17, -1, -1)], '_l')}] to_analog\n"
    )


def constant(name, level, vdd):
    return f"v{name} {name}_a 0 {level * vdd}\na{name} [{name}_a] [{name}_d] to_digital\n"


def read_thresholds(wave, vdd, stimuli):
    """Decisions logged at each record of the tester, bisected again here."""
    level = vdd / 2
    time = wave["time"]
    count = sum((wave[f"v(count{bit}_l)"] > level) * 2**bit for bit in range(4))
    index = sum((wave[f"v(stimulus{bit}_l)"] > level) * 2**bit for bit in range(5))
    finished = wave["v(finished_l)"] > level
    state = count + 16 * index + 1024 * finished
    changes = np.nonzero(np.diff(state) != 0)[0] + 1
    # read each decision a quarter clock after the record edge, once the bridges have settled
    settled = []
    for position in changes:
        moment = time[position] + PERIOD / 4
        settled.append(int(np.interp(moment, time, wave["v(last_decision_l)"]) > level))
    if len(settled) != STEPS * len(stimuli):
        raise spice.SimulationError(f"{len(settled)} decisions logged, {STEPS * len(stimuli)} expected")
    thresholds = {}
    for number, stimulus in enumerate(stimuli):
        decisions = settled[number * STEPS:(number + 1) * STEPS]
        thresholds[stimulus] = centre_lsb(stimulus) + measure.threshold_from_decisions(0.0, WINDOW_LSB, decisions)
    return thresholds


def direct_thresholds(corner, folder, three=False):
    """sapmon_core driven by the tester: track and the stimulus code come straight from it."""
    stimuli = THREE_ENTRIES if three else STIMULI
    deck = converter.preamble("sapmon matrix", corner)
    deck += converter.pwl_sources("tester_reset", [(0, 1), (3 * PERIOD, 0)], corner.vdd)
    deck += constant("port_mode", 0, corner.vdd) + constant("three_entries", int(three), corner.vdd)
    deck += tester({"tester_reset": "tester_reset_d", "port_mode": "port_mode_d",
                    "three_entries": "three_entries_d", "decision": "dout_d", "done": "low_d"})
    deck += constant("low", 0, corner.vdd)
    lines = {"track": "t_track_l"}
    for bit, name in zip(range(17, -1, -1), SWITCHES):
        lines[name] = f"t_code{bit}_l"
    deck += converter.core(lines)
    deck += probe_source(corner.vdd)
    deck += f"rsource_p src_p vinp {converter.SOURCE_OHMS}\nrsource_n src_n vinn {converter.SOURCE_OHMS}\n"
    stop = 4 * PERIOD + len(stimuli) * STEPS * 3 * PERIOD + 2 * PERIOD
    vectors = ([f"v(count{bit}_l)" for bit in range(4)] + [f"v(stimulus{bit}_l)" for bit in range(5)]
               + ["v(finished_l)", "v(last_decision_l)"])
    deck += converter.control(stop, vectors)
    spice.run(deck, folder)
    return read_thresholds(converter.read_wave(Path(folder) / "wave.txt"), corner.vdd, stimuli)


def port_thresholds(corner, folder):
    """The whole converter in test mode: the tester loads each code through the serial port."""
    stimuli = THREE_ENTRIES
    deck = converter.preamble("sapmon test mode", corner)
    deck += converter.pwl_sources("tester_reset", [(0, 1), (3 * PERIOD, 0)], corner.vdd)
    deck += converter.pwl_sources("rst_n", [(2 * PERIOD, 1)], corner.vdd)
    deck += constant("port_mode", 1, corner.vdd) + constant("three_entries", 1, corner.vdd)
    deck += tester({"tester_reset": "tester_reset_d", "port_mode": "port_mode_d",
                    "three_entries": "three_entries_d", "decision": "comp_out_d", "done": "done_d"})
    deck += converter.logic({"rst_n": "rst_n_d", "start": "t_start_d", "test_mode": "t_test_mode_d",
                             "code_sdi": "t_code_sdi_d", "code_load": "t_code_load_d", "comp": "dout_d"})
    deck += converter.core({name: f"{name}_l" for name in ["track"] + SWITCHES})
    deck += probe_source(corner.vdd)
    deck += f"rsource_p src_p vinp {converter.SOURCE_OHMS}\nrsource_n src_n vinn {converter.SOURCE_OHMS}\n"
    frame_clocks = 7
    stop = 4 * PERIOD + len(stimuli) * (22 + STEPS * frame_clocks) * PERIOD
    vectors = ([f"v(count{bit}_l)" for bit in range(4)] + [f"v(stimulus{bit}_l)" for bit in range(5)]
               + ["v(finished_l)", "v(last_decision_l)"])
    deck += converter.control(stop, vectors)
    spice.run(deck, folder)
    return read_thresholds(converter.read_wave(Path(folder) / "wave.txt"), corner.vdd, stimuli)


def entries(thresholds):
    """Offset, then each capacitor's shift of the threshold from the reset state."""
    offset = thresholds["reset"]
    return {name: (value if name == "reset" else value - offset) for name, value in thresholds.items()}


def matrix(corner, folder):
    thresholds = direct_thresholds(corner, Path(folder))
    for name, value in thresholds.items():
        print(f"threshold_{name}_lsb = {value:.5f}")
    print(f"offset_lsb = {thresholds['reset']:.5f}")


def test_mode(corner, folder):
    folder = Path(folder)
    fixture = entries(direct_thresholds(corner, folder / "fixture", three=True))
    frames = entries(port_thresholds(corner, folder / "port"))
    for name in THREE_ENTRIES:
        print(f"{name}: test mode {frames[name]:+.4f} LSB, fixture {fixture[name]:+.4f} LSB")
    errors = [frames[name] - fixture[name] for name in THREE_ENTRIES]
    print(f"worst_error_lsb = {abs(measure.worst(errors)):.5f}")
