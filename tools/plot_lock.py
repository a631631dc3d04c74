"""Lock transient plot"""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tekmel import loop, measure, rawfile  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot a loop run's phase error and vc")
    parser.add_argument("run", help="run folder of the loop bench, or its loop folder holding loop.raw")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="Loop at 62.5 MHz")
    parser.add_argument("--source", required=True,
                        help="the run drawn: bench, corner and commit, printed under the title")
    parser.add_argument("--out", default="doc/img/lock_tt.png")
    args = parser.parse_args()

    # Read the run
    raw = Path(args.run) / "loop.raw"
    if not raw.exists():
        raw = Path(args.run) / "loop" / "loop.raw"
    data = rawfile.read(raw)
    t = data["time"]
    half = args.vdd / 2
    tap0 = measure.crossings(t, data["v(xcore.tap0)"], half, "rise")
    tap0 = tap0[tap0 > loop.arm_time()]
    tap16 = measure.crossings(t, data["v(xcore.tap16)"], half, "rise")
    errors = measure.phase_errors(tap0[:loop.CYCLES + 1], tap16)
    fit = measure.fit_decay(errors, last=loop.CYCLES - 1)
    cycles = np.arange(errors.size)

    # Draw phase error and control voltage
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=False)
    top.plot(cycles, errors * 1e12, "o", markersize=3, label="tap 16 - next tap 0")
    fitted = cycles[fit.first:fit.last + 1]
    top.plot(fitted, (fit.s + fit.amplitude * (1 - fit.beta) ** fitted) * 1e12, "-",
             label=f"fit over cycles {fit.first} to {fit.last}, s = {fit.s * 1e12:.1f} ps, beta = {fit.beta:.3f}")
    top.set_xlabel("reference cycle")
    top.set_ylabel("phase error (ps)")
    top.legend(fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.plot(t * 1e9, data["v(vc)"] * 1e3)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("vc (mV)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(f"{args.title}\n{args.source}", fontsize=9)
    figure.tight_layout()

    # Write a small PNG
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
