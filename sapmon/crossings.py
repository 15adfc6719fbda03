"""Each block's shortest bench at the crossings of the supply, temperature and process ranges."""

import argparse
import datetime
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sapmon import spice

CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 1.08, "temp": 0, "res": "wcs", "cap": "wcs"},
    "ss_hot": {"process": "ss", "vdd": 1.08, "temp": 85, "res": "wcs", "cap": "wcs"},
    "ff_hot_low": {"process": "ff", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs"},
    "ff_cold_high": {"process": "ff", "vdd": 1.32, "temp": 0, "res": "bcs", "cap": "bcs"},
    "ss_fast_passives": {"process": "ss", "vdd": 1.08, "temp": 0, "res": "bcs", "cap": "bcs"},
    "ff_slow_passives": {"process": "ff", "vdd": 1.32, "temp": 85, "res": "wcs", "cap": "wcs"},
}

# bench, its post command (run in the run folder's parent), and the figures tabulated with their limits
BENCHES = [
    ("settling", None, [("error_lsb", None, 0.25)]),
    ("switch_stress", None, [("thin_oxide_max_v", None, 1.65), ("lowest_node_v", -0.3, None)]),
    ("pedestal", None, [("odd_deviation_lsb", None, 0.25), ("opening_delay_ns", None, None)]),
    ("hold_droop", None, [("droop_lsb", None, 0.25)]),
    ("switch_ron", None, [("worst_ron_kohm", None, None)]),
    ("comparator_noise", "sapmon.noise", [("noise_mv", None, 0.5), ("gain", 3.0, None)]),
    ("bias_startup", None, [("startup_ua", 0.2, None), ("bias_ua", None, None)]),
]


def corner_of(crossing):
    values = dict(CROSSINGS[crossing])
    values["hbt"] = values["res"]
    values["params"] = {"vref": 1.0}
    return values


def run_one(bench, post, crossing, folder):
    folder = Path(folder)
    corner = corner_of(crossing)
    figures = spice.run(spice.prepare(f"benches/{bench}.sp", crossing, corner=corner), folder)
    if post:
        result = subprocess.run([sys.executable, "-m", post, str(folder)], capture_output=True, text=True,
                                cwd=spice.ROOT)
        (folder / "post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise spice.SimulationError(f"{post} failed in {folder}, see post.log")
        figures.update(spice.parse_figures(result.stdout))
    return figures


def verdict(value, low, high):
    if value is None:
        return "missing"
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return ""


def table(results):
    """reStructuredText table: one row a figure, one column a crossing."""
    header = ["Figure", "Limit"] + list(CROSSINGS)
    rows = []
    for bench, _, figures in BENCHES:
        for name, low, high in figures:
            limit = " ".join(filter(None, [f">= {low:g}" if low is not None else "",
                                           f"<= {high:g}" if high is not None else ""])) or "printed"
            row = [f"{bench}.{name}", limit]
            for crossing in CROSSINGS:
                if (bench, crossing) not in results:
                    row.append("failed")
                    continue
                value = results[(bench, crossing)].get(name)
                row.append(f"{value:.4g} {verdict(value, low, high)}".strip() if value is not None else "missing")
            rows.append(row)
    widths = [max(len(line[index]) for line in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in rows:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="shortest bench of each block at the crossings of the ranges")
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--note", default="doc/notes/crossings.rst")
    args = parser.parse_args(argv)

    jobs = {}
    with ThreadPoolExecutor(args.workers) as pool:
        for bench, post, _ in BENCHES:
            for crossing in CROSSINGS:
                folder = Path(args.folder) / bench / crossing
                jobs[(bench, crossing)] = pool.submit(run_one, bench, post, crossing, folder)
    results, failures = {}, []
    for key, job in jobs.items():
        try:
            results[key] = job.result()
        except spice.SimulationError as error:
            failures.append(f"{key[0]} at {key[1]}: {error}")

    text = table(results)
    print(text)
    for failure in failures:
        print(failure)
    write_note(args.note, text, failures)
    return 1 if failures else 0


def write_note(path, text, failures):
    corners = "\n".join(
        f"   * - {name}\n     - {values['process']}\n     - {values['vdd']} V\n     - {values['temp']} C\n"
        f"     - {values['res']}"
        for name, values in CROSSINGS.items())
    failed = "".join(f"\n* {failure}" for failure in failures) or "\nEvery run finished."
    Path(path).write_text(NOTE.format(date=datetime.date.today().isoformat(), corners=corners,
                                      table=text, failures=failed))


NOTE = """Crossings of the ranges
=======================

The shortest bench of each block was run at the crossings of supply, temperature and process
that the specification's ranges allow, by make crossings on {date}. The cells are schematics
and the DAC array is extracted. This note is written by that target (sapmon/crossings.py),
with "missed" beside a figure outside the limit of its row and "failed" where the run did not
finish.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
{corners}

Results
-------

{table}

Runs that did not finish:
{failures}
"""


if __name__ == "__main__":
    sys.exit(main())
