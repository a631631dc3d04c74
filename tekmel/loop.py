"""Closed-loop bench"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from tekmel import bench, measure, rawfile

ROOT = Path(__file__).resolve().parent.parent

LEAVES = ["bias", "vic", "delay_cell", "combiner", "pfd", "cp", "window", "outbuf"]
F_REF = 62.5e6
CYCLES = 40
DELAY_ERROR = 0.3e-9
SWEEP_POINTS = (0.30, 0.34, 0.38, 0.42, 0.46, 0.50)
WINDOW = (0.32, 0.46)

CORE_PINS = ("ref fclk fmon pre run track fclk_en trim1 trim0 bias_en "
             "vc_high vc_low vc vdd 0")


class Setup:
    """Where the decks get their models and views"""

    def __init__(self, folder, header, leaves, hierarchy, vdd, corner):
        self.folder = Path(folder)
        self.header = header
        self.leaves = leaves
        self.hierarchy = hierarchy
        self.vdd = vdd
        self.corner = corner

    def includes(self):
        lines = [f".include {self.header}", f".include {self.leaves}"]
        lines += [f".include {path}" for path in self.hierarchy]
        return "\n".join(lines)


def from_signoff():
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench.write_spiceinit(folder)
    hierarchy = [ROOT / "cells" / "delay_line.spice", ROOT / "cells" / "tekmel_core.spice"]
    return Setup(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                 hierarchy, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])


def standalone(corner, folder, behavioural):
    """Schematic views, or behavioural ones for the blocks named"""
    folder = Path(folder)
    bench.prepare(folder, corner, cells=[])
    views = []
    for leaf in LEAVES:
        source = "behav" if leaf in behavioural else "cells"
        views.append(f".include {ROOT / source / (leaf + '.spice')}")
    (folder / "leaves.spice").write_text("\n".join(views) + "\n")
    line = "behav" if "delay_cell" in behavioural else "cells"
    hierarchy = [ROOT / line / "delay_line.spice", ROOT / "cells" / "tekmel_core.spice"]
    vdd = bench.CORNERS[corner]["vdd"]
    return Setup(folder, folder / "header.spice", folder / "leaves.spice", hierarchy, vdd, corner)


def loads():
    """Spine pi, logic inputs"""
    return "\n".join([
        "cnear fclk 0 1p",
        "rspine fclk far 50",
        "cfar far 0 1p",
        "cmon fmon 0 5f",
        "chigh vc_high 0 5f",
        "clow vc_low 0 5f",
    ])


def sweep_deck(setup):
    """Tap 0 to tap 16 delay against vc for every band, one reference edge"""
    steps = []
    for band in range(4):
        steps.append(f"alter vtrim1 dc = {setup.vdd if band >= 2 else 0}")
        steps.append(f"alter vtrim0 dc = {setup.vdd if band % 2 else 0}")
        for share in SWEEP_POINTS:
            point = setup.vdd * share
            steps += [
                f"alter vvc dc = {point:.4f}",
                "tran 20p 60n",
                "let delay = -1",
                f"meas tran delay trig v(xcore.tap0) val={setup.vdd / 2} rise=1 "
                f"targ v(xcore.tap16) val={setup.vdd / 2} rise=1",
                f'echo "sweep {band} {point:.4f} $&delay"',
                "destroy all",
            ]
    steps = "\n".join(steps)
    return f"""tekmel delay sweep
{setup.includes()}
.option method=trap
vsupply vdd 0 {setup.vdd}
vsource src 0 pwl(0 {setup.vdd} 2n {setup.vdd} 2.15n 0)
rsource src ref 100
vrun run 0 0
vpre pre 0 0
vtrack track 0 0
ven fclk_en 0 {setup.vdd}
vbias bias_en 0 {setup.vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vvc vc 0 {setup.vdd * 0.4}
xcore {CORE_PINS} tekmel_core
{loads()}
.control
{steps}
.endc
.end
"""


def parse_sweep(log):
    table = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "sweep":
            band, vc, delay = int(words[1]), float(words[2]), float(words[3])
            table.setdefault(band, []).append((vc, delay))
    if len(table) != 4:
        raise RuntimeError(f"delay sweep gave {len(table)} bands of 4")
    return table


def choose_preset(table, vdd, period):
    """Band whose lock point sits deepest in the window, vc for the delay error"""
    low, high = WINDOW[0] * vdd, WINDOW[1] * vdd
    centre = 0.5 * (low + high)
    best = None
    for band, rows in sorted(table.items()):
        rows = [(vc, delay) for vc, delay in rows if delay > 0]
        if len(rows) < 2:
            continue
        vcs = np.array([vc for vc, _ in rows])
        delays = np.array([delay for _, delay in rows])
        if np.any(np.diff(delays) >= 0) or not delays.min() < period < delays.max():
            continue
        order = np.argsort(delays)
        lock = float(np.interp(period, delays[order], vcs[order]))
        preset = float(np.interp(period + DELAY_ERROR, delays[order], vcs[order]))
        slope = float(np.polyfit(vcs, delays, 1)[0])
        score = abs(lock - centre)
        if low < lock < high and (best is None or score < best[0]):
            best = (score, band, lock, preset, slope)
    if best is None:
        raise RuntimeError("no band locks the reference with vc inside the window")
    return best[1:]


def loop_deck(setup, band, preset):
    period = 1 / F_REF
    stop = 4e-9 + (CYCLES + 1.5) * period
    trim1 = setup.vdd if band >= 2 else 0
    trim0 = setup.vdd if band % 2 else 0
    return f"""tekmel closed loop
{setup.includes()}
.option method=trap
vsupply vdd 0 {setup.vdd}
vsource src 0 pulse({setup.vdd} 0 4n 150p 150p {period / 2 - 150e-12:.6e} {period:.6e})
rsource src ref 100
vrun run 0 pwl(0 0 1n 0 1.1n {setup.vdd})
vpre pre 0 0
vtrack track 0 {setup.vdd}
ven fclk_en 0 {setup.vdd}
vbias bias_en 0 {setup.vdd}
vtrim1 trim1 0 {trim1}
vtrim0 trim0 0 {trim0}
xcore {CORE_PINS} tekmel_core
{loads()}
.ic v(vc)={preset:.5f}
.control
set filetype=binary
save v(xcore.tap0) v(xcore.tap16) v(far) v(vc) i(vsupply)
tran 10p {stop:.6e}
write loop.raw
.endc
.end
"""


def run(setup, name, text):
    deck = setup.folder / name
    deck.write_text(text)
    started = time.time()
    _, log = bench.run_deck(deck, setup.folder, timeout=3000)
    print(f"{name} done in {time.time() - started:.0f} s", flush=True)
    return log


def figures(setup, raw):
    data = rawfile.read(raw)
    t = data["time"]
    half = setup.vdd / 2
    tap0 = measure.crossings(t, data["v(xcore.tap0)"], half, "rise")
    tap16 = measure.crossings(t, data["v(xcore.tap16)"], half, "rise")
    rise = measure.crossings(t, data["v(far)"], half, "rise")
    fall = measure.crossings(t, data["v(far)"], half, "fall")
    result = measure.loop_figures(tap0, tap16, rise, n_cycles=CYCLES, t_out_fall=fall)

    settled = tap0[CYCLES - 10:CYCLES + 1]
    result["power_mw"] = measure.power_mw(t, data["i(vsupply)"], setup.vdd,
                                          settled[0], settled[-1])
    return result


def main():
    parser = argparse.ArgumentParser(description="closed-loop bench")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    parser.add_argument("--out", default=None)
    parser.add_argument("--behavioural", default="",
                        help="comma-separated leaf blocks to take from behav/ (or 'all')")
    args = parser.parse_args()

    if "SIGNOFF_DIR" in os.environ:
        setup = from_signoff()
    else:
        names = LEAVES if args.behavioural == "all" else [
            name for name in args.behavioural.split(",") if name]
        folder = args.out or ROOT / "build" / "loop" / args.corner
        setup = standalone(args.corner, folder, set(names))
    print(f"loop bench at {setup.corner}, {setup.vdd} V, in {setup.folder}", flush=True)

    # Sweep the line for band and preset
    log = run(setup, "sweep.sp", sweep_deck(setup))
    table = parse_sweep(log)
    for band, rows in sorted(table.items()):
        text = ", ".join(f"{vc:.3f} V {delay * 1e9:.2f} ns" for vc, delay in rows)
        print(f"band {band}: {text}", flush=True)
    band, lock, preset, slope = choose_preset(table, setup.vdd, 1 / F_REF)
    print(f"band {band}, lock near {lock:.4f} V, preset {preset:.4f} V, "
          f"slope {slope * 1e9:.2f} ns/V", flush=True)

    # Run the loop
    run(setup, "loop.sp", loop_deck(setup, band, preset))
    result = figures(setup, setup.folder / "loop.raw")

    print(f"band = {band}")
    print(f"vc_preset_v = {preset:.4f}")
    print(f"delay_slope_ns_per_v = {slope * 1e9:.3f}")
    for key in ("locked", "spe_ps", "dj_pp_ps", "dj_raw_ps", "power_mw", "spur_dbc",
                "beta", "residual_ps", "tail30_ps"):
        if key in result:
            print(f"{key} = {result[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
