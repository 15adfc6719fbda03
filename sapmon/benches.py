"""Command benches of the transistor core that bisect across runs: matrix and test_mode."""

import argparse
import sys

from sapmon import converter, matrix

JOBS = {"matrix": matrix.matrix, "test_mode": matrix.test_mode}


def main(argv=None):
    parser = argparse.ArgumentParser(description="whole-converter command bench")
    parser.add_argument("bench", choices=sorted(JOBS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    corner = converter.Corner(args.corner, args.seed)
    folder = converter.folder_for(args.folder or f"build/benches/{args.bench}/{corner.name}")
    folder.mkdir(parents=True, exist_ok=True)
    JOBS[args.bench](corner, folder)


if __name__ == "__main__":
    sys.exit(main())
