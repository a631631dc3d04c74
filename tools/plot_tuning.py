"""Tuning curves of the delay path"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tekmel import bench  # noqa: E402

BANDS = 4
POINTS = 9
STYLES = {"tt": "-", "slow": "--", "fast": ":"}


def sweep_control(vdd):
    """Control block timing one edge at every band and vc"""
    vcs = " ".join(f"{v:.4f}" for v in np.linspace(0, vdd, POINTS))
    return f""".control
let half = {vdd / 2}
foreach b 0 1 2 3
  let t1 = floor($b/2)*{vdd}
  let t0 = ($b - 2*floor($b/2))*{vdd}
  alter vt1 dc = $&t1
  alter vt0 dc = $&t0
  foreach x {vcs}
    alter vc dc = $x
    * Let the step follow the print step of 100 ps, which reads the delay within about 10 ps
    tran 100p 100n
    let d = -1
    meas tran d trig v(tap0) val=$&half rise=1 targ v(tap16) val=$&half rise=1
    echo "tuning $b $x $&d"
    destroy $curplot
  end
end
.endc
.end
"""


def deck(vdd):
    """The VIC and line bench with its control block swapped for the sweep"""
    text = (ROOT / "benches" / "vic_line.sp").read_text()
    circuit = text[:text.index(".control")]
    # Gmin stepping, as in the loop bench: direct Newton put band 1 at vc = VDD on a
    # second operating point of the VIC, 7.63 ns at tt against 5.86 ns
    return circuit + ".option noopiter\n" + sweep_control(vdd)


def run_corner(corner, out):
    """Sweep one corner in its own folder and return rows of band, vc, delay"""
    folder = bench.prepare(Path(out) / corner, corner)
    path = folder / "tuning.sp"
    path.write_text(deck(bench.CORNERS[corner]["vdd"]))
    print(f"sweeping {corner} in {folder}", flush=True)
    _, log = bench.run_deck(path, folder, measures_may_fail=True)
    return parse(log)


def parse(log):
    """Rows of the sweep, one for every band and vc, failed measures as nan"""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "tuning":
            try:
                delay = float(words[3])
            except ValueError:
                delay = float("nan")
            rows.append((int(words[1]), float(words[2]), delay if delay > 0 else float("nan")))
    if len(rows) != BANDS * POINTS:
        raise RuntimeError(f"the sweep printed {len(rows)} rows, {BANDS * POINTS} expected")
    return np.array(rows)


def commit():
    """Short hash of the checked-out design, marked when the tree has changes"""
    def git(*words):
        return subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True,
                              text=True, check=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    return head + ("+changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def main():
    parser = argparse.ArgumentParser(description="delay against vc in every band at three corners")
    parser.add_argument("--out", default=str(ROOT / "build" / "tuning"))
    parser.add_argument("--png", default=str(ROOT / "doc" / "img" / "tuning.png"))
    parser.add_argument("--corners", nargs="+", default=list(STYLES), choices=list(STYLES))
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2, 3),
                        help="ngspice runs at once")
    args = parser.parse_args()
    run = commit()
    print(f"tuning sweep on commit {run}", flush=True)

    # Sweep the corners side by side
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        tables = dict(zip(args.corners, pool.map(lambda c: run_corner(c, args.out), args.corners)))

    # Plot delay against vc, one colour a band and one line style a corner
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, rows in tables.items():
        np.savetxt(Path(args.out) / f"tuning_{corner}.txt", rows, fmt="%.6g",
                   header=f"vic_line tuning sweep, {corner}, commit {run}\nband vc_v delay_s")
        for band in range(BANDS):
            mine = rows[rows[:, 0] == band]
            axes.plot(mine[:, 1], mine[:, 2] * 1e9, STYLES[corner], color=f"C{band}",
                      label=f"band {band}" if corner == "tt" else None)
    for period in (16.0, 25.0):
        axes.axhline(period, color="grey", linewidth=0.5)
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("tap 0 to tap 16 delay (ns)")
    names = {"tt": "tt solid", "slow": "slow dashed", "fast": "fast dotted"}
    axes.set_title("First edge through a quiet line, vic_line bench, commit "
                   f"{run}\n" + ", ".join(names[corner] for corner in tables), fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}", flush=True)


if __name__ == "__main__":
    main()
