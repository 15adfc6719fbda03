from sapmon import crossings


def test_verdict_on_each_side_of_a_limit():
    assert crossings.verdict(0.3, None, 0.25) == "missed"
    assert crossings.verdict(0.2, None, 0.25) == ""
    assert crossings.verdict(-0.31, -0.3, None) == "missed"
    assert crossings.verdict(-0.29, -0.3, None) == ""
    assert crossings.verdict(None, None, 0.25) == "missing"


def test_table_marks_misses_failures_and_missing_figures():
    results = {("settling", "ss_cold"): {"error_lsb": 0.3}, ("settling", "ss_hot"): {"error_lsb": 0.01},
               ("switch_stress", "ss_cold"): {"thin_oxide_max_v": 1.2}}
    lines = crossings.table(results).splitlines()
    settling = next(line for line in lines if line.startswith("settling.error_lsb")).split()
    assert settling[3:6] == ["0.3", "missed", "0.01"]
    assert settling[6] == "failed"
    lowest = next(line for line in lines if line.startswith("switch_stress.lowest_node_v")).split()
    assert lowest[3] == "missing"


def test_every_crossing_has_a_full_corner():
    for name in crossings.CROSSINGS:
        corner = crossings.corner_of(name)
        assert {"process", "vdd", "temp", "res", "cap", "hbt", "params"} <= set(corner)
