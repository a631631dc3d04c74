"""Tuning curves of the delay path"""

import argparse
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


def main():
    parser = argparse.ArgumentParser(description="delay against vc in every band at three corners")
    parser.add_argument("--out", default=str(ROOT / "build" / "tuning"))
    parser.add_argument("--png", default=str(ROOT / "doc" / "img" / "tuning.png"))
    parser.add_argument("--corners", nargs="+", default=list(STYLES), choices=list(STYLES))
    args = parser.parse_args()

    # Sweep the corners side by side
    with ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
        tables = dict(zip(args.corners, pool.map(lambda c: run_corner(c, args.out), args.corners)))

    # Plot delay against vc, one colour a band and one line style a corner
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, rows in tables.items():
        np.savetxt(Path(args.out) / f"tuning_{corner}.txt", rows, fmt="%.6g",
                   header="band vc_v delay_s")
        for band in range(BANDS):
            mine = rows[rows[:, 0] == band]
            axes.plot(mine[:, 1], mine[:, 2] * 1e9, STYLES[corner], color=f"C{band}",
                      label=f"band {band}" if corner == "tt" else None)
    for period in (16.0, 25.0):
        axes.axhline(period, color="grey", linewidth=0.5)
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("tap 0 to tap 16 delay (ns)")
    axes.set_title("First edge through a quiet line: tt solid, slow dashed, fast dotted", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}", flush=True)


if __name__ == "__main__":
    main()
