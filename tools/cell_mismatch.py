"""Delay cell mismatch by Monte Carlo"""

import argparse
import math
import re
import sys
from pathlib import Path

from tekmel import bench

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cell_mismatch.sp"
PULSE_DECK = ROOT / "benches" / "cell_pulse.sp"
CELL = ROOT / "cells" / "delay_cell.spice"
LINE = ROOT / "cells" / "delay_line.spice"
DEVICE = re.compile(r"^(x\w+)\s.*\bsg13_lv_[np]mos\b")

# 40 MHz over the line's 16 cells
TARGET_CELL = 25e-9 / 16
FIRST_CURRENTS = (20e-6, 60e-6)


def mismatch_copy(text):
    """The delay cell as delay_cell_mc, each device's mismatch on its own mm_NAME parameter"""
    names = []
    lines = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            name = match.group(1)[1:]
            names.append(name)
            line = f"{line} mm_ok={{mm_{name}}}"
        lines.append(line)
    if not names:
        raise ValueError("no MOS device found in the delay cell")
    text = "\n".join(lines) + "\n"
    header = re.compile(r"^\.subckt delay_cell (.*)$", re.M)
    if not header.search(text):
        raise ValueError("no .subckt delay_cell line")
    params = " ".join(f"mm_{name}=0" for name in names)
    text = header.sub(lambda m: f".subckt delay_cell_mc {m.group(1)} {params}", text)
    text = text.replace(".ends delay_cell", ".ends delay_cell_mc")
    return text + masters(lines), names


def masters(lines):
    """One copy of each starving device, gate and drain tied, without mismatch"""
    out = []
    for gate in ("vbn", "vbp"):
        found = [line.split() for line in lines if DEVICE.match(line) and line.split()[2] == gate]
        if len(found) != 1:
            raise ValueError(f"expected one device on {gate}, found {len(found)}")
        name, _, _, source, bulk, *rest = found[0]
        rest = [word for word in rest if not word.startswith("mm_ok=")]
        out += [f".subckt delay_cell_master_{gate} d g s b",
                f"{name} d g s b {' '.join(rest)} mm_ok=0",
                f".ends delay_cell_master_{gate}"]
    return "\n".join(out) + "\n"


def mismatch_header(text):
    """The corner header with the kit's mismatch sections of the MOS libraries"""
    out, count = re.subn(r"^(\.lib \S+cornerMOS[lh]v\.lib mos_\w+)$", r"\1_mismatch", text, flags=re.M)
    if count != 2:
        raise ValueError(f"expected two MOS library lines, found {count}")
    return re.sub(r"^\.option seed=\S+\n", "", out, flags=re.M)


def quiet_load(text):
    """The line's tap load as delay_line_tap_mc, without mismatch, so that only xdut varies"""
    match = re.search(r"^\.subckt delay_line_tap .*?^\.ends delay_line_tap$", text, re.M | re.S)
    if not match:
        raise ValueError("no delay_line_tap subcircuit")
    lines = []
    for line in match.group(0).splitlines():
        if DEVICE.match(line):
            line += " mm_ok=0"
        lines.append(line.replace("delay_line_tap", "delay_line_tap_mc"))
    return "\n".join(lines) + "\n"


def cell_delay(figures):
    """Mean of the falling and rising cell delays in seconds, from the delay deck's figures"""
    try:
        fall, rise = figures["cell_fall_ps"], figures["cell_rise_ps"]
    except KeyError as missing:
        raise ValueError(f"delay deck printed no {missing.args[0]}") from None
    if not all(math.isfinite(v) and v > 0 for v in (fall, rise)):
        raise ValueError(f"cell delays not positive: fall {fall} ps, rise {rise} ps")
    return (fall + rise) / 2 * 1e-12


def find_current(delay_at, target=TARGET_CELL, first=FIRST_CURRENTS, tolerance=0.002, limit=6):
    """Cell current whose delay is target, by secant steps on log delay against log current"""
    points = []

    # Time the two first currents
    for current in first:
        points.append((current, delay_at(current)))

    for _ in range(limit):
        for current, delay in points:
            if not (math.isfinite(delay) and delay > 0):
                raise ValueError(f"cell delay {delay} s at {current * 1e6:.3g} uA")

        # Fit the two points nearest the target with delay = a * I**-b
        (i1, d1), (i2, d2) = sorted(points, key=lambda p: abs(math.log(p[1] / target)))[:2]
        if i1 == i2 or d1 == d2:
            raise ValueError("two equal points, the delay does not follow the current")
        slope = math.log(d1 / d2) / math.log(i2 / i1)
        if slope <= 0:
            raise ValueError(f"cell delay rises with current (exponent {-slope:.3g})")

        # Step to the predicted current, at most a factor of 4 from the nearest point
        current = i1 * (d1 / target) ** (1 / slope)
        current = min(max(current, i1 / 4), i1 * 4)
        delay = delay_at(current)
        points.append((current, delay))
        if math.isfinite(delay) and abs(delay / target - 1) <= tolerance:
            return current, delay, points
    raise ValueError(f"no current within {tolerance:.1%} of {target * 1e9:.4g} ns after {len(points)} runs")


def write_current(folder, current, runs=0, period=40e-9):
    Path(folder, "operating.spice").write_text(f".param ib={current:.6g} mc_runs={runs} period={period:.6g}\n")


def main():
    parser = argparse.ArgumentParser(description="delay cell mismatch by Monte Carlo")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    parser.add_argument("--out", default=None)
    parser.add_argument("--deck", default=DECK, type=Path)
    parser.add_argument("--cell", default=CELL, type=Path)
    parser.add_argument("--period", default=40e-9, type=float, help="reference period of the deck in seconds")
    parser.add_argument("--no-monte-carlo", action="store_true", help="stop after the current, delay law and pulse")
    args = parser.parse_args()

    folder = Path(args.out or ROOT / "build" / "bench" / f"cell_mismatch-{args.corner}")
    bench.prepare(folder, args.corner, cells=["delay_cell", "delay_line"])
    header = folder / "header.spice"
    header.write_text(mismatch_header(header.read_text()))
    copy, names = mismatch_copy(args.cell.read_text())
    (folder / "cell_mc.spice").write_text(copy + quiet_load(LINE.read_text()))
    print(f"running cell_mismatch at {args.corner} in {folder}, devices {', '.join(names)}", flush=True)

    # Find the 40 MHz cell current on the deck without mismatch
    def delay_at(current):
        write_current(folder, current, period=args.period)
        delay = cell_delay(bench.run_deck(args.deck, folder)[0])
        print(f"  {current * 1e6:.3f} uA: {delay * 1e9:.4f} ns a cell", flush=True)
        return delay

    current, delay, _ = find_current(delay_at)
    print(f"ib_ua = {current * 1e6:.4g}")

    # Time the delay law at 1.5 and 2 times that current
    for name, factor in (("1_5x", 1.5), ("2x", 2)):
        ratio = delay / delay_at(current * factor)
        print(f"delay_ratio_{name} = {ratio:.4g}")
    # Pass a 40 % high and a 40 % low pulse through 17 cells at 40 MHz
    write_current(folder, current, period=16 * TARGET_CELL)
    for phase, duty in (("high", 0.4), ("low", 0.6)):
        (folder / "pulse.spice").write_text(f".param duty={duty}\n")
        pulse = bench.run_deck(PULSE_DECK, folder)[0]
        for tap, key in (("tap0", "pulse_in_pct"), ("tap16", "pulse_out_pct")):
            if key not in pulse:
                raise ValueError(f"pulse deck printed no {key}")
            width = pulse[key] if phase == "high" else 100 - pulse[key]
            print(f"pulse_{phase}_{tap}_pct = {width:.2f}", flush=True)
    if args.no_monte_carlo:
        return

    write_current(folder, current, runs=4, period=args.period)
    figures, _ = bench.run_deck(args.deck, folder)
    if not figures:
        sys.exit("cell_mismatch printed no figure")
    for key, value in figures.items():
        print(f"{key} = {value:g}")


if __name__ == "__main__":
    main()
