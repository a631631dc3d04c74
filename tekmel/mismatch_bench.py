"""Mismatch jitter bench"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tekmel import bench, bias_path, loop, measure, rawfile

PS = 1e-12
ROOT = Path(__file__).resolve().parent.parent
DECK = "mismatch_line.sp"
RAW = "mismatch_line.raw"
REFERENCES = (62.5e6, 40e6)
TAPS = 17
EDGES = 8
FIRST_EDGE = 2e-9
WORKERS = 2

# Time the delay and the output cycle on the third reference edge, as the loop
# bench times its delay points. At tt in band 3 the delay of the second edge read
# within 0.4 ps of the third, but the last period of the second cycle 6 ps off.
TIMED_EDGE = 3

# Stop once the output edge that follows the next tap 0 edge is out: tap 0 trails
# the reference by three cells, and the combiner, buffer and spine add about 1.2 ns
# at tt at 62.5 MHz. The first edge comes 2 ns in, after the operating point.
STOP_PERIODS = 0.25
STOP_MARGIN = 2e-9

# Take 100 steps an output cycle, 20 ps at 62.5 MHz, as the loop bench does for its
# jitter. A 40 ps step moved single periods by up to 4 ps at tt.
STEPS_PER_OUTPUT_CYCLE = 100

# Gain codes of the loop bench's calibration at tt. The code scales only the VIC's
# Icp branch, which feeds the pump and not the line, so its 1.8 CPU-minute run is
# not repeated here.
GAIN_CODES = {62.5e6: 10, 40e6: 5}

# Search vc on a count of runs. Lock is accepted within 3 ps of the period, and
# the rest is taken out of the periods as the loop bench takes out its decay.
RUNS = 6
LOCK_TOLERANCE = 3 * PS
LOCK_LIMIT = 10 * PS

# Decide a band from the typical model only when its delay at V_lo misses the
# period, or passes it, by more than this share. The search runs a band at V_lo
# otherwise. At tt the model's bands are 14 % and more from the period, except
# band 3 at 62.5 MHz, which is 3 % long in the model and 0.7 % short in this bench.
DECIDED_SHARE = 0.08

# Start each search at the band, lock point and slope of log delay that this bench
# found at tt without mismatch. The model's lock points were 280 to 300 ps off.
START = {62.5e6: (2, 0.4825, -2.07), 40e6: (1, 0.4052, -2.80)}


# Figure
def cycle_periods(rises, output, edge):
    """Eight output periods of the cycle that tap 0 starts on its rise number edge (from 1)

    Output rise j of the cycle is the first output rise after its firing tap 2j,
    and the cycle ends on the first output rise after the next tap 0 rise. Also
    returns the phase error t(tap 16) - t(next tap 0) of that edge.
    """
    if len(rises) != TAPS:
        raise ValueError(f"need the rises of {TAPS} taps, have {len(rises)}")
    tap0 = measure._checked_edges(rises[0], "tap 0 rises")
    output = measure._checked_edges(output, "output rises")
    if edge < 1 or tap0.size < edge + 1:
        raise ValueError(f"tap 0 rose {tap0.size} times, edges {edge} and {edge + 1} needed")
    start, following = float(tap0[edge - 1]), float(tap0[edge])
    period = following - start

    # Fire each output edge from its even tap
    fired = bias_path.follow_edge(rises, start)
    if fired[-1] >= following + period / 2:
        raise ValueError(f"tap 16 rose {(fired[-1] - following) / PS:.0f} ps after the next tap 0 rise")
    times = np.append(fired[:EDGES], following)
    out = []
    for tap_time in times:
        later = output[output > tap_time]
        if later.size == 0:
            raise ValueError(f"no output rise after the tap rise at {tap_time:.6g} s")
        out.append(float(later[0]))
    out = np.array(out)

    # An output rise must follow its own tap within one output period
    latency = out - times
    if np.any(latency >= period / EDGES) or np.any(np.diff(out) <= 0):
        raise ValueError(f"output rises lie {latency.min() / PS:.0f} to {latency.max() / PS:.0f} ps"
                         f" after their taps, an output period is {period / EDGES / PS:.0f} ps")
    return np.diff(out), float(fired[-1] - following)


def locked_periods(periods, error):
    """Periods as a line of exactly one reference period would give them

    The line's extra delay stretches each cell pair by an eighth of it and
    shortens the period that closes the cycle by the other seven eighths.
    """
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (EDGES,) or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError(f"need {EDGES} positive periods, have {periods}")
    if not np.isfinite(error):
        raise ValueError(f"phase error {error} is not finite")
    corrected = periods - error / EDGES
    corrected[-1] += error
    return corrected


def spread_ps(periods):
    """Peak-to-peak spread of the periods, in ps"""
    periods = np.asarray(periods, dtype=float)
    if periods.size != EDGES or not np.all(np.isfinite(periods)):
        raise ValueError(f"need {EDGES} finite periods, have {periods}")
    return float(np.ptp(periods)) / PS


def trace_edges(path, vdd):
    """Rises of every tap and of the spine's far end"""
    data = rawfile.read(path)
    names = ["time", "v(far)"] + [f"v(tap{k})" for k in range(TAPS)]
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    half = vdd / 2
    rises = [measure.crossings(data["time"], data[f"v(tap{k})"], half, "rise") for k in range(TAPS)]
    return rises, measure.crossings(data["time"], data["v(far)"], half, "rise")


def run_figures(path, vdd, edge=TIMED_EDGE, limit=LOCK_LIMIT):
    """Delays up to the timed edge, its phase error, and the cycle's raw and locked periods

    A line far from lock has no clean output cycle, because the last latch is
    still set when the next cycle begins, so its periods are None.
    """
    rises, output = trace_edges(path, vdd)
    delays = bias_path.edge_delays(rises, edge)
    tap0 = rises[0]
    if tap0.size <= edge:
        raise ValueError(f"tap 0 rose {tap0.size} times, edge {edge + 1} needed")
    error = float(tap0[edge - 1] + delays[-1] - tap0[edge])
    if abs(error) > limit:
        return delays, error, None, None
    periods, error = cycle_periods(rises, output, edge)
    return delays, error, periods, locked_periods(periods, error)


# Search
@dataclass
class Run:
    band: int
    vc: float
    delay: float
    error: float
    periods: np.ndarray
    locked: np.ndarray
    drift: float


@dataclass
class Reference:
    f_ref: float
    code: int
    band: int = None
    runs: list = field(default_factory=list)

    @property
    def period(self):
        return 1 / self.f_ref

    @property
    def label(self):
        return f"{self.f_ref / 1e6:g} MHz"

    @property
    def best(self):
        own = [run for run in self.runs if run.band == self.band]
        return min(own, key=lambda run: abs(run.error))


def window(vdd):
    return tuple(share * vdd for share in loop.WINDOW)


def first_band(period, vdd, corner):
    """Fastest band that the typical model does not rule out, and whether it surely holds the period"""
    from model import tekmel_model

    params = tekmel_model.nominal()
    low, _ = window(vdd)
    for band in range(3, 0, -1):
        delay = params.band_delay(band, low)
        if corner == "tt" and delay < (1 - DECIDED_SHARE) * period:
            print(f"band {band} skipped: the typical model gives {delay * 1e9:.2f} ns at V_lo"
                  f" against {period * 1e9:.2f} ns", flush=True)
            continue
        return band, corner == "tt" and delay > (1 + DECIDED_SHARE) * period
    return 0, False


def guess(f_ref, band, vdd):
    """Start of a band's search: this bench's typical lock point, else the model's"""
    from model import tekmel_model

    low, high = window(vdd)
    if f_ref in START and START[f_ref][0] == band:
        return float(np.clip(START[f_ref][1], low, high)), START[f_ref][2]
    params = tekmel_model.nominal()
    vc = params.lock_vc(band, 1 / f_ref)
    vc = low if vc is None else float(np.clip(vc, low, high))
    return vc, float(params.delay_slope(band, vc) / params.band_delay(band, vc))


def values(setup, reference, band, vc):
    """Deck parameters, with the stop time stretched for a line that the model finds slow"""
    from model import tekmel_model

    period = reference.period
    longer = max(0.0, 1.1 * tekmel_model.nominal().band_delay(band, vc) - period)
    stop = FIRST_EDGE + (TIMED_EDGE + STOP_PERIODS) * period + STOP_MARGIN + longer
    step = period / EDGES / STEPS_PER_OUTPUT_CYCLE
    result = {"vdd": setup.vdd, "period": period, "first_edge": FIRST_EDGE, "vc": vc,
              "max_step": step, "stop": stop}
    result.update(loop.trim_levels(band, setup.vdd))
    result.update(dict(loop.gain_levels(reference.code, setup.vdd)))
    return result


def simulate(setup, reference, band, vc):
    """One running line at a held vc, with its figures"""
    name = f"f{reference.f_ref / 1e6:g}_b{band}_{vc * 1e3:.3f}mv"
    folder, _ = loop.spice(setup, name, DECK, values(setup, reference, band, vc), reference.label)
    try:
        delays, error, periods, locked = run_figures(folder / RAW, setup.vdd)
    except ValueError as error:
        raise RuntimeError(f"{reference.label}, band {band}, vc {vc:.5f} V: {error}") from None
    run = Run(band, vc, float(delays[-1]), error, periods, locked, float(delays[-1] - delays[-2]))
    reference.runs.append(run)
    spread = "" if locked is None else f", spread {spread_ps(locked):.2f} ps"
    print(f"{reference.label}, band {band}, vc {vc:.5f} V: delay {run.delay * 1e9:.4f} ns"
          f" ({run.drift / PS:+.1f} ps on the edge before), error {error / PS:+.1f} ps{spread}",
          flush=True)
    return run


def next_vc(runs, target, low, high, slope):
    """vc for the target delay, from the two runs nearest to it, or one run and the slope"""
    if len(runs) == 1:
        vc = runs[0].vc + (np.log(target) - np.log(runs[0].delay)) / slope
    else:
        near = sorted(runs, key=lambda run: abs(run.delay - target))[:2]
        (v0, d0), (v1, d1) = [(run.vc, run.delay) for run in near]
        if v0 == v1 or d0 == d1:
            raise RuntimeError(f"two runs at {v0:.5f} and {v1:.5f} V give no slope")
        rate = (np.log(d1) - np.log(d0)) / (v1 - v0)
        vc = v0 + (np.log(target) - np.log(d0)) / rate
    return float(np.clip(vc, low, high))


def search(setup, reference):
    """Band as the logic's search picks it, then vc for lock, on a count of runs

    The first band is tried at V_lo, where the logic's search fails it, unless
    the typical model holds the period there by a wide margin. A slower band
    starts at its guessed lock point, and fails in turn only if its own search
    ends at V_lo with the line still short of the period.
    """
    period = reference.period
    low, high = window(setup.vdd)
    band, holds = first_band(period, setup.vdd, setup.corner)
    vc, slope = guess(reference.f_ref, band, setup.vdd)
    if not holds:
        vc = low
    while True:
        if len(reference.runs) >= RUNS:
            break
        run = simulate(setup, reference, band, vc)
        if abs(run.error) <= LOCK_TOLERANCE:
            break

        # Step to the next slower band when this one is short of the period at V_lo
        if run.delay < period and run.vc <= low:
            if band == 0:
                raise RuntimeError(f"{reference.label}: band 0 is faster than the period at V_lo")
            band -= 1
            vc, slope = guess(reference.f_ref, band, setup.vdd)
            continue

        # Aim at the period from this band's runs
        own = [other for other in reference.runs if other.band == band]
        vc = next_vc(own, period, low, high, slope)
        if any(abs(other.vc - vc) < 1e-6 for other in own):
            if vc >= high:
                raise RuntimeError(f"{reference.label}: band {band} is slower than the period at V_hi")
            break
    reference.band = band

    best = reference.best
    if abs(best.error) > LOCK_LIMIT:
        raise RuntimeError(f"{reference.label}: lock missed by {best.error / PS:+.1f} ps after"
                           f" {len(reference.runs)} runs")
    return reference


def make_setup(args):
    """Views from sign-off, or the schematics here"""
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise FileNotFoundError(f"no file {path}")
        bench.write_spiceinit(folder)
        return loop.Setup(folder, header, netlist, [ROOT / "cells" / "delay_line.spice"],
                          float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])
    setup = loop.standalone(args.corner, args.out or ROOT / "build" / "mismatch" / args.corner, set())
    setup.hierarchy = [ROOT / "cells" / "delay_line.spice"]
    return setup


def main():
    parser = argparse.ArgumentParser(description="mismatch jitter bench")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    try:
        setup = make_setup(args)
    except FileNotFoundError as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        return 1
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    print(f"mismatch bench at {setup.corner}, {setup.vdd} V, seed {seed}, in {setup.folder}", flush=True)
    started = time.time()

    # Search both references side by side
    references = [Reference(f_ref, GAIN_CODES[f_ref]) for f_ref in REFERENCES]
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            list(pool.map(lambda reference: search(setup, reference), references))
    except (RuntimeError, ValueError, OSError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        return 1

    # Report each reference, then the worse
    spreads = []
    for reference in references:
        best = reference.best
        tag = f"{reference.f_ref / 1e6:g}".replace(".", "p")
        spread = spread_ps(best.locked)
        spreads.append(spread)
        periods = ", ".join(f"{p / PS:.1f}" for p in best.locked)
        print(f"{reference.label}: band {reference.band}, code {reference.code}, vc {best.vc:.5f} V,"
              f" {len(reference.runs)} runs, periods {periods} ps", flush=True)
        print(f"band_{tag}mhz = {reference.band}")
        print(f"vc_{tag}mhz_v = {best.vc:.5f}")
        print(f"lock_error_{tag}mhz_ps = {best.error / PS:.3f}")
        print(f"dj_raw_{tag}mhz_ps = {spread_ps(best.periods):.3f}")
        print(f"dj_{tag}mhz_ps = {spread:.3f}")
    print(f"dj_pp_ps = {measure.worst(spreads):.3f}")
    bench.print_cpu(setup.cpu)
    print(f"mismatch bench done in {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
