import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def module(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    loaded = importlib.util.module_from_spec(spec)
    sys.modules[name] = loaded
    spec.loader.exec_module(loaded)
    return loaded


own_rules = module("layout/own_rules.py", "own_rules")
layouts = module("tests/cases/own_rules_layouts.py", "own_rules_layouts")


def figures(text):
    return {name.strip(): float(value) for name, _, value in
            (line.partition("=") for line in text.splitlines() if "=" in line)}


@pytest.mark.parametrize("name", sorted(layouts.CASES))
def test_each_case_gives_its_known_count(name, tmp_path, capsys):
    path = tmp_path / f"{name}.gds"
    lu_b, spacing = layouts.write(name, path)
    assert own_rules.main([str(path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["lu_b_violations"] == lu_b
    assert printed["wide_space_violations"] == spacing


def test_worst_distances(tmp_path, capsys):
    layouts.write("lu_b_far", tmp_path / "far.gds")
    own_rules.main([str(tmp_path / "far.gds")])
    assert figures(capsys.readouterr().out)["lu_b_worst_um"] == pytest.approx(24.0, abs=0.01)
    layouts.write("metal1_wide", tmp_path / "metal1.gds")
    own_rules.main([str(tmp_path / "metal1.gds")])
    assert figures(capsys.readouterr().out)["wide_space_margin_um"] == pytest.approx(-0.02, abs=0.001)
    layouts.write("clean", tmp_path / "clean.gds")
    own_rules.main([str(tmp_path / "clean.gds")])
    assert figures(capsys.readouterr().out)["wide_space_margin_um"] == pytest.approx(0.0, abs=0.001)


def test_missing_file_fails(tmp_path):
    assert own_rules.main([str(tmp_path / "missing.gds")]) != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03this is not a stream file" * 4)
    assert own_rules.main([str(path)]) != 0


def test_netlist_of_another_layout_fails(tmp_path, capsys):
    layouts.write("clean", tmp_path / "clean.gds")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sar_dac a b\nX0 a b cap_cmim l=2u w=2u\n.ends\n")
    assert own_rules.main([str(tmp_path / "clean.gds"), "--netlist", str(netlist)]) != 0
    assert own_rules.main([str(tmp_path / "clean.gds"), "--netlist", str(tmp_path / "missing.spice")]) != 0


def test_netlist_of_the_same_layout_passes(tmp_path, capsys):
    path = tmp_path / "units.gds"
    layouts.write("two_units", path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sar_dac a b\nX0 a b cap_cmim l=2u w=2u\nX1 a b cap_cmim l=2u w=2u\n.ends\n")
    assert own_rules.main([str(path), "--netlist", str(netlist)]) == 0
    assert figures(capsys.readouterr().out)["mim_units"] == 2
