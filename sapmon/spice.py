"""Corner headers and batch ngspice runs for design sweeps outside sign-off."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sapmon.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice"
STDCELL_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

CELLS = ["sar_bootstrap", "sar_dac", "sar_driver", "sar_sampling_driver", "sar_preamp", "sar_latch", "sar_bias"]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
setcs sourcepath = ( $sourcepath '{root}' )
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:[0-9.]+(?:[eE][-+]?[0-9]+)?|nan|inf))(?:\s+.*)?$")
FAILURE = re.compile(r"^\s*Error:|simulation\(s\) aborted|[Tt]imestep too small", re.M)
TIMESTEP = re.compile(r"[Tt]imestep too small")


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(name, seed=None):
    """Model libraries and parameters of one corner, written as the sign-off decks load them."""
    corner = corners()[name]
    process = corner["process"]
    suffix = "_mismatch" if seed else ""
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    models = MODELS / "models"
    lines = [
        f"* run at {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{res}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{cap}{suffix}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}{suffix}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".option seed={seed or 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    Path(folder, ".spiceinit").write_text(SPICEINIT.format(osdi=MODELS / "osdi", root=ROOT))


def run(deck_text, folder, timeout=3600):
    """Run one deck in batch mode and return the figures it printed as name = value."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text(deck_text)
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)

    # Trapezoidal steps are a third faster, but on some mismatch draws they stop at a clock
    # edge with a time step too small; such a run is repeated with gear integration.
    if TIMESTEP.search(log) and "method=gear" not in deck_text:
        (folder / "run_trapezoidal.log").write_text(log)
        print(f"{folder.name}: trapezoidal integration stopped on a small time step, rerun with gear")
        return run(deck_text.replace(".option ", ".option method=gear ", 1), folder, timeout)
    if result.returncode != 0 or FAILURE.search(log):
        raise SimulationError(f"ngspice failed in {folder}, see run.log")
    return parse_figures(log)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a deck at one corner outside sign-off")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(corners()))
    parser.add_argument("--seed", type=int)
    parser.add_argument("--folder", required=True)
    args = parser.parse_args(argv)

    text = Path(args.deck).read_text()
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", str(KIT.parent))
    own = {f".include cells/{cell}.spice" for cell in CELLS}
    text = "\n".join(line for line in text.splitlines() if line.strip() not in own) + "\n"
    title, _, body = text.partition("\n")
    includes = "".join(f".include {ROOT}/cells/{cell}.spice\n" for cell in CELLS)
    figures = run(f"{title}\n{header(args.corner, args.seed)}{includes}{body}", args.folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
