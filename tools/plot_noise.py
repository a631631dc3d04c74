"""Phase noise plot by source"""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tekmel import noise  # noqa: E402

SOURCES = {"line": "Delay line", "buffer": "Output buffer", "pump": "Pump",
           "vic": "VIC", "reference": "Reference (assumed floor)"}


def read_spectra(path):
    """Frequency and the density of each source from the bench's noise_spectra.csv"""
    with open(path) as handle:
        header = handle.readline().strip().split(",")
    table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if header[0] != "frequency_hz" or table.shape[1] != len(header):
        raise ValueError(f"{path}: unexpected columns {header}")
    names = [column.removesuffix("_s2_per_hz") for column in header[1:]]
    missing = set(SOURCES) - set(names)
    if missing:
        raise ValueError(f"{path}: no column for {', '.join(sorted(missing))}")
    return table[:, 0], {name: table[:, i + 1] for i, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser(description="plot the noise bench's phase noise by source")
    parser.add_argument("spectra", help="noise_spectra.csv from a noise bench run")
    parser.add_argument("--f-out", type=float, default=500e6)
    parser.add_argument("--f-ref", type=float, default=62.5e6)
    parser.add_argument("--run", required=True,
                        help="bench, corner and commit of the run, such as 'noise bench, tt, commit 95dc957'")
    parser.add_argument("--out", default="doc/img/noise_tt.png")
    args = parser.parse_args()

    # Read the run
    if not args.run.strip():
        parser.error("--run must name the bench, corner and commit of the spectra")
    print(f"reading {args.spectra}")
    f, densities = read_spectra(args.spectra)
    total = sum(densities[name] for name in SOURCES)

    # Draw each source where it is not zero, and the sum
    figure, axis = plt.subplots(figsize=(8, 5))
    for name, label in SOURCES.items():
        kept = densities[name] > 0
        axis.semilogx(f[kept], noise.phase_noise_dbc(densities[name][kept], args.f_out), label=label)
    kept = total > 0
    axis.semilogx(f[kept], noise.phase_noise_dbc(total[kept], args.f_out), "k", linewidth=2, label="Sum")

    # Mark where the sources sampled once a reference cycle end
    axis.axvline(args.f_ref / 2, color="grey", linestyle=":", label="Half the reference rate")
    axis.set_xlabel("Offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise estimate at {args.f_out / 1e6:g} MHz by source\n{args.run.strip()}",
                   fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left", fontsize="small")
    figure.tight_layout()
    figure.savefig(args.out, dpi=120)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
