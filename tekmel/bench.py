"""Block bench runner"""

import argparse
import os
import resource
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
    "slow_cold": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "fast_hot": dict(process="ff", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "slow_bcs": dict(process="ss", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "fast_wcs": dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
}

# Start the operating point with gmin stepping. Direct Newton from zero failed
# at slow in the closed-loop deck (time step too small at t = 0 on node run) and
# drove the VIC's rppd nodes to NaN at band 3 near V_lo in a delay deck.
OPTIONS = ".option method=trap noopiter"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not models.is_dir():
        sys.exit(f"no ihp-sg13g2 ngspice models under PDK_ROOT ({models})")
    return models


def cpu_minutes():
    """CPU time of this process and every simulator it has waited for, in minutes"""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def print_cpu(parts):
    """CPU seconds of each part, largest first, then the bench's whole CPU-minutes"""
    for part, seconds in sorted(parts.items(), key=lambda item: -item[1]):
        print(f"CPU for {part}: {seconds / 60:.2f} min")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


def write_spiceinit(folder):
    """Load the kit's compact models, one thread a run"""
    osdi = kit_models() / "osdi"
    lines = ["set num_threads=1"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi '{osdi / name}'")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def corner_header(corner, seed=1):
    """Model sections, temperature and supply of one corner"""
    c = CORNERS[corner]
    models = kit_models() / "models"
    mos = f"mos_{c['process']}"
    dio = "dio_" + {"tt": "tt", "ss": "ss", "ff": "ff"}.get(c["process"], "tt")
    lines = [
        f"* corner {corner}",
        f".lib {models / 'cornerMOSlv.lib'} {mos}",
        f".lib {models / 'cornerMOShv.lib'} {mos}",
        f".lib {models / 'cornerRES.lib'} res_{c['res']}",
        f".lib {models / 'cornerCAP.lib'} cap_{c['cap']}",
        f".lib {models / 'cornerHBT.lib'} hbt_{c['hbt']}",
        f".lib {models / 'cornerDIO.lib'} {dio}",
        f".option seed={seed}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def cells_netlist(names=None):
    """Every leaf cell of cells/, or the ones named"""
    files = sorted((ROOT / "cells").glob("*.spice"))
    if names:
        files = [f for f in files if f.stem in names]
    return "".join(f".include {f}\n" for f in files)


def prepare(folder, corner, cells=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "header.spice").write_text(corner_header(corner))
    (folder / "cells.spice").write_text(cells_netlist(cells))
    return folder


def failures(log, measures_may_fail=False):
    """Error lines of an ngspice log, less the measures that a search expects to miss"""
    lines = [line for line in log.splitlines()
             if re.match(r"^\s*(Error|ERROR)\b", line) or re.search(r"Timestep too small|simulation\(s\) aborted", line)]
    if measures_may_fail:
        lines = [line for line in lines if not re.match(r"^\s*Error: measure\b", line)]
    return lines


def run_deck(deck, folder, measures_may_fail=False):
    """Run one deck in batch mode and return its figures"""
    deck = Path(deck)
    target = Path(folder) / deck.name
    if deck.resolve() != target.resolve():
        target.write_text(deck.read_text())
    proc = subprocess.run(
        ["ngspice", "-b", target.name],
        cwd=folder, capture_output=True, text=True,
    )
    log = proc.stdout + proc.stderr
    (Path(folder) / "ngspice.log").write_text(log)
    if proc.returncode != 0 or failures(log, measures_may_fail):
        raise RuntimeError(f"ngspice failed on {deck.name}, see {folder}/ngspice.log")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log


def main():
    parser = argparse.ArgumentParser(description="run one block bench at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    name = Path(args.deck).stem
    folder = Path(args.out or ROOT / "build" / "bench" / f"{name}-{args.corner}")
    prepare(folder, args.corner)
    print(f"running {name} at {args.corner} in {folder}", flush=True)
    figures, _ = run_deck(args.deck, folder)
    for key, value in figures.items():
        print(f"{key} = {value:g}")


if __name__ == "__main__":
    main()
