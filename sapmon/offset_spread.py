"""Comparator threshold spread over mismatch seeds, one ngspice run at a time."""

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sapmon import spice

DECK = spice.ROOT / "benches" / "comparator_offset.sp"
LEVELS = ["threshold_600_mv", "threshold_500_mv", "threshold_250_mv", "threshold_000_mv"]
FIGURES = LEVELS + ["offset_mv", "offset_change_mv"]


def statistics(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise ValueError("a spread needs two or more seeds")
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return mean, math.sqrt(variance)


def seed_run(corner, seed, folder):
    result = subprocess.run(
        [sys.executable, "-m", "sapmon.spice", str(DECK), "--corner", corner,
         "--seed", str(seed), "--folder", str(folder)],
        cwd=spice.ROOT, capture_output=True, text=True,
    )
    if result.returncode != 0:
        raise spice.SimulationError(f"seed {seed} failed, see {folder}/run.log")
    figures = spice.parse_figures(result.stdout)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise spice.SimulationError(f"seed {seed} printed no {', '.join(missing)}, see {folder}/run.log")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator offset over mismatch seeds")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--seeds", type=int, default=50)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs side by side, one thread each")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    seeds = range(1, args.seeds + 1)
    with ThreadPoolExecutor(args.workers) as pool:
        jobs = {seed: pool.submit(seed_run, args.corner, seed, folder / f"seed_{seed}") for seed in seeds}
    rows = []
    failed = []
    for seed, job in jobs.items():
        try:
            figures = job.result()
        except spice.SimulationError as error:
            print(f"seed {seed}: {error}", flush=True)
            failed.append(seed)
            continue
        rows.append([seed] + [figures[name] for name in FIGURES])
        print(f"seed {seed}: " + ", ".join(f"{name} {figures[name]:.4f}" for name in FIGURES), flush=True)

    table = folder / "thresholds.csv"
    lines = ["seed," + ",".join(FIGURES)]
    lines += [",".join(f"{value:.6g}" for value in row) for row in rows]
    table.write_text("\n".join(lines) + "\n")

    print(f"{args.seeds} seeds at {args.corner}, schematic, table in {table}")
    for column, name in enumerate(FIGURES, start=1):
        mean, deviation = statistics([row[column] for row in rows])
        stem = name.removesuffix("_mv")
        print(f"{stem}_mean_mv = {mean:.4f}")
        print(f"{stem}_sigma_mv = {deviation:.4f}")
    if failed:
        # a threshold outside the window is a result too, so the other seeds still report
        print(f"failed seeds: {' '.join(str(seed) for seed in failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
