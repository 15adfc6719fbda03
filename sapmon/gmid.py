"""gm/ID tables of the kit's devices from ngspice DC sweeps."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from sapmon import spice

DEVICES = {
    "lv_nmos": ("sg13_lv_nmos", +1, [0.13, 0.25, 0.5, 1.0, 2.0]),
    "lv_pmos": ("sg13_lv_pmos", -1, [0.13, 0.25, 0.5, 1.0, 2.0]),
    "hv_nmos": ("sg13_hv_nmos", +1, [0.45, 1.0, 2.0]),
}
WIDTH_UM = 1.0
STEP = 0.01
COLUMNS = ["l_um", "vgs", "id_per_um", "gm_id", "gds_id", "gm_gds"]

DECK = """gmid {model}
Xd d g 0 0 {model} w={width}u l={length}u ng=1
Vd d 0 {vds}
Vg g 0 0
.control
dc Vg 0 {vmax} {step}
let id = -i(Vd)
wrdata {data_gs} id
alter Vd {vds2}
dc Vg 0 {vmax} {step}
let id = -i(Vd)
wrdata {data_ds} id
.endc
.end
"""


def sweep(device, corner, folder):
    """Rows of gm/ID against gate voltage for each length, drain at half the supply."""
    model, sign, lengths = DEVICES[device]
    vdd = spice.corners()[corner]["vdd"]
    vds = sign * vdd / 2
    delta = 0.05
    rows = []
    for length in lengths:
        run_folder = Path(folder) / f"{device}_{corner}_l{length}"
        deck = DECK.format(
            model=model, width=WIDTH_UM, length=length, vds=vds, vds2=vds + sign * delta,
            vmax=sign * vdd, step=sign * STEP, data_gs="gs.txt", data_ds="ds.txt",
        )
        title, _, body = deck.partition("\n")
        spice.run(f"{title}\n{spice.header(corner)}{body}", run_folder)
        gate, current = read_wrdata(run_folder / "gs.txt")
        _, current_ds = read_wrdata(run_folder / "ds.txt")
        current = sign * current
        current_ds = sign * current_ds
        gm = np.gradient(current, np.abs(gate))
        gds = (current_ds - current) / delta
        for vgs, drain, transconductance, output in zip(np.abs(gate), current, gm, gds):
            if drain <= 0:
                continue
            rows.append([length, vgs, drain / WIDTH_UM, transconductance / drain, output / drain,
                         transconductance / output if output > 0 else float("inf")])
    return rows


def read_wrdata(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 3:
        raise ValueError(f"{path}: no sweep data")
    return data[:, 0], data[:, 1]


def write_table(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows([[f"{value:.6g}" for value in row] for row in rows])


def main(argv=None):
    parser = argparse.ArgumentParser(description="build gm/ID tables at the sign-off corners")
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args(argv)
    out = Path(args.out)
    for corner in spice.corners():
        for device in DEVICES:
            rows = sweep(device, corner, out / "runs")
            write_table(rows, out / f"{device}_{corner}.csv")
            print(f"{device} {corner}: {len(rows)} points")


if __name__ == "__main__":
    sys.exit(main())
