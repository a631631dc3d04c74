"""Delay cell mismatch by Monte Carlo"""

import argparse
import re
import sys
from pathlib import Path

from tekmel import bench

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cell_mismatch.sp"
CELL = ROOT / "cells" / "delay_cell.spice"
LINE = ROOT / "cells" / "delay_line.spice"
DEVICE = re.compile(r"^(x\w+)\s.*\bsg13_lv_[np]mos\b")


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


def main():
    parser = argparse.ArgumentParser(description="delay cell mismatch by Monte Carlo")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    parser.add_argument("--out", default=None)
    parser.add_argument("--deck", default=DECK, type=Path)
    args = parser.parse_args()

    folder = Path(args.out or ROOT / "build" / "bench" / f"cell_mismatch-{args.corner}")
    bench.prepare(folder, args.corner, cells=["delay_cell", "delay_line"])
    header = folder / "header.spice"
    header.write_text(mismatch_header(header.read_text()))
    copy, names = mismatch_copy(CELL.read_text())
    (folder / "cell_mc.spice").write_text(copy + quiet_load(LINE.read_text()))
    print(f"running cell_mismatch at {args.corner} in {folder}, devices {', '.join(names)}", flush=True)

    figures, _ = bench.run_deck(args.deck, folder)
    if not figures:
        sys.exit("cell_mismatch printed no figure")
    for key, value in figures.items():
        print(f"{key} = {value:g}")


if __name__ == "__main__":
    main()
