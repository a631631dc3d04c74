"""Tuning curves from the model bench's parameter files"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.tekmel_model import Params  # noqa: E402

STYLES = {"tt": "-", "slow": "--", "fast": ":"}
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red"]


def main():
    parser = argparse.ArgumentParser(description="plot delay against vc for every band")
    parser.add_argument("params", nargs="+", help="CORNER=FILE, parameters saved by the model bench")
    parser.add_argument("--out", default="doc/img/tuning.png")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for item in args.params:
        corner, _, path = item.partition("=")
        if not path:
            sys.exit(f"expected CORNER=FILE, got {item!r}")
        params = Params.load(path)
        print(f"{corner}: {path}")

        # Plot every band's running delay as the output frequency it locks
        for band, (vc, delay) in enumerate(params.delay):
            label = f"band {band}" if corner == "tt" else None
            axis.plot(vc, 8e-6 / delay, STYLES.get(corner, "-."), color=COLOURS[band], label=label)
        axis.axvspan(params.v_lo, params.v_hi, color="0.9" if corner == "tt" else "none")

    # Mark the output range
    for f in (320, 500):
        axis.axhline(f, color="0.5", linewidth=0.8)
    axis.set_xlabel("vc (V)")
    axis.set_ylabel("8 / delay (MHz)")
    axis.set_title("Running tap 0 to tap 16 delay (tt solid, slow dashed, fast dotted)")
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
