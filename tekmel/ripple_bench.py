"""Supply-ripple bench"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from tekmel import bench, loop, measure, rawfile

PS = 1e-12

# 20 mV of amplitude, 40 mV peak to peak, the harder reading of the specification
RIPPLE_V = 20e-3
RIPPLE_F = 1e6

# Start from the lock point, let the first error decay for four counted cycles,
# then take the baseline from eight cycles before the ripple begins
SETTLE = 4
BASELINE = 8

SUPPLY_LINE = "vsupply vdd 0 {vdd}"
RIPPLE_LINE = "vsupply vdd 0 dc {vdd} sin({vdd} {ripple_v} {ripple_f} {ripple_at})"


def ripple_cycles(f_ref, f_ripple=RIPPLE_F):
    """Whole reference cycles that cover one ripple period"""
    if not f_ref > 0 or not f_ripple > 0:
        raise ValueError(f"frequencies {f_ref!r} and {f_ripple!r} must be positive")
    return math.ceil(f_ref / f_ripple - 1e-9)


def ripple_deck(loop_deck=loop.BENCHES / "loop_closed.sp"):
    """The closed-loop deck with its supply rippled, read from the loop bench's own deck"""
    text = Path(loop_deck).read_text()
    replacements = [
        ("Tekmel closed loop at one reference, preset off lock, PFD armed by run",
         "Tekmel closed loop with supply ripple, started at the lock point, PFD armed by run"),
        (".include loop_closed_params.spice", ".include ripple_closed_params.spice"),
        (SUPPLY_LINE, RIPPLE_LINE),
    ]
    for old, new in replacements:
        if text.count(old) != 1:
            raise ValueError(f"{loop_deck} must hold exactly one {old!r}")
        text = text.replace(old, new)
    return text


def ripple_values(setup, band, lock, code, f_ref):
    """Loop values from the lock point, run through the baseline and one ripple period"""
    period = 1 / f_ref
    start = loop.WARMUP + SETTLE + BASELINE
    values = loop.loop_values(setup, band, lock, code)
    values.update({
        "ripple_v": RIPPLE_V,
        "ripple_f": RIPPLE_F,
        "ripple_at": loop.FIRST_EDGE + start * period,
        "stop": loop.FIRST_EDGE + (start + ripple_cycles(f_ref) + 1.5) * period,
    })
    return values


def cycle_spread(t_tap0, t_out, first, count):
    """Spread of the output's rising-edge periods over count cycles from cycle first

    Each cycle runs from one tap 0 rise to the next, moved by the output's latency
    less a sixteenth of a period, and must hold exactly eight output rises. The
    period from a cycle's last rise to the next cycle's first is counted too.
    """
    t_tap0 = measure._checked_edges(t_tap0, "tap 0 edges")
    t_out = measure._checked_edges(t_out, "output rising edges")
    if first < 0 or count < 1:
        raise ValueError(f"cycles {first} to {first + count - 1} are not a count of cycles")
    if t_tap0.size < first + count + 2:
        raise ValueError(f"{t_tap0.size} tap 0 edges, {first + count + 2} needed")
    period = float(np.median(np.diff(t_tap0)))

    # Place the cycle windows on the output as the loop bench does
    later = t_out[t_out > t_tap0[first]]
    if later.size == 0:
        raise ValueError("no output edge after the first counted cycle starts")
    starts = t_tap0 + float(later[0] - t_tap0[first]) - period / 16
    windows = measure._cycle_edges(t_out, starts[first:first + count + 1], period)
    for n, edges in enumerate(windows[:count]):
        if edges.size != 8:
            raise ValueError(f"cycle {first + n} has {edges.size} output rises, 8 expected")
    if windows[count].size == 0:
        raise ValueError(f"no output rise after cycle {first + count - 1}")

    edges = np.concatenate(windows[:count] + [windows[count][:1]])
    return float(np.ptp(np.diff(edges)))


def ripple_figures(t_tap0, t_out, baseline_first, baseline, ripple_first, ripple):
    """Spread of the periods before and during the ripple, and what the ripple adds"""
    if ripple_first < baseline_first + baseline:
        raise ValueError("the ripple cycles overlap the baseline")
    base = cycle_spread(t_tap0, t_out, baseline_first, baseline)
    rippled = cycle_spread(t_tap0, t_out, ripple_first, ripple)
    return {"dj_base_ps": base / PS, "dj_ripple_ps": rippled / PS,
            "dj_added_ps": (rippled - base) / PS}


def figures_of(data, vdd, f_ref):
    """Ripple figures from the saved traces, counted from the first tap 0 rise after run rises"""
    t = data["time"]
    half = vdd / 2
    tap0 = measure.crossings(t, data["v(xcore.tap0)"], half, "rise")
    tap0 = tap0[tap0 > loop.arm_time()]
    rise = measure.crossings(t, data["v(far)"], half, "rise")
    return ripple_figures(tap0, rise, SETTLE, BASELINE, SETTLE + BASELINE, ripple_cycles(f_ref))


def main():
    parser = argparse.ArgumentParser(description="supply-ripple bench")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    parser.add_argument("--out", default=None)
    parser.add_argument("--gain", type=int, default=None,
                        help="gain code to run at, skipping the calibration run")
    args = parser.parse_args()

    if "SIGNOFF_DIR" in os.environ:
        setup = loop.from_signoff()
    else:
        folder = args.out or loop.ROOT / "build" / "ripple" / args.corner
        setup = loop.standalone(args.corner, folder, set())
    f_ref = loop.F_REF
    print(f"ripple bench at {setup.corner}, {setup.vdd} V, {f_ref / 1e6:g} MHz, "
          f"{RIPPLE_V * 1e3:g} mV at {RIPPLE_F / 1e6:g} MHz, in {setup.folder}", flush=True)

    # Set the gain code and find the lock point as the loop bench does
    if args.gain is None:
        count, code = loop.transistor_calibration(setup)
        print(f"cal_count = {count}")
    else:
        code = args.gain
        print(f"calibration skipped: gain code {code} given with --gain", flush=True)
    print(f"gain_code = {code}", flush=True)
    band, lock, _, _, _ = loop.choose_preset(setup, 1 / f_ref, code)
    print(f"band {band}, lock near {lock:.4f} V", flush=True)

    # Run the loop from the lock point, ripple after the baseline
    deck = setup.folder / "ripple_closed.sp"
    deck.write_text(ripple_deck())
    values = ripple_values(setup, band, lock, code, f_ref)
    folder, _ = loop.spice(setup, "ripple", deck, values, "ripple transient")
    result = figures_of(rawfile.read(folder / "loop.raw"), setup.vdd, f_ref)

    print(f"band = {band}")
    print(f"vc_preset_v = {lock:.4f}")
    print(f"ripple_cycles = {ripple_cycles(f_ref)}")
    for key in ("dj_base_ps", "dj_ripple_ps", "dj_added_ps"):
        print(f"{key} = {result[key]:.6g}")
    bench.print_cpu(setup.cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
