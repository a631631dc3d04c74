"""Mismatch jitter bench"""

import argparse
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tekmel import bench, bias_path, loop, measure, rawfile

PS = 1e-12
ROOT = Path(__file__).resolve().parent.parent
DECK = "mismatch_line.sp"
RAW = "mismatch_line.raw"
BIAS_RAW = "mismatch_bias.raw"
REFERENCES = (62.5e6, 40e6)
TAPS = 17
EDGES = 8
FIRST_EDGE = 2e-9

# Time the delay and the output cycle on the third reference edge. Without
# mismatch at tt the second cycle's corrected spread read within 0.21 ps of the
# third at both references, but with mismatch it read 44.22 ps at 62.5 MHz and
# 76.28 ps at 40 MHz in sample 1, against 47.15 and 77.39 ps on the third, more
# than the correction's bounds. Tap 0 was still 7 to 12 ps off the period on
# the second edge.
TIMED_EDGE = 3

# Stop once the output edge that follows the next tap 0 edge is out: tap 0 trails
# the reference by three cells, and the combiner, buffer and spine add about 1.2 ns
# at tt at 62.5 MHz. A run that stops too early has no closing edge and fails.
STOP_PERIODS = 0.25
STOP_MARGIN = 2e-9

# Take 100 steps an output cycle, 20 ps at 62.5 MHz, as the loop bench does for its
# jitter. A 40 ps step moved single periods by up to 4 ps at tt, and at 40 MHz
# in band 1 a 62.5 ps step read 33.06 ps against 36.70 ps on the same cycle.
STEPS_PER_OUTPUT_CYCLE = 100

# Probe a band at V_lo on the second edge at a 100 ps step, for its delay
# alone. At tt in band 3 the second edge read 16.0129 ns at that step against
# 16.0121 ns at 20 ps, for 64 % of the CPU time a ns. A probe stops once a line
# of 1.5 periods would have passed the edge; a band that slow at V_lo fails it.
# A probe holds fclk_en low, as the logic does while it searches, so that the
# spine stays quiet: at tt band 3 then read 6.8 ps longer for 35 % less CPU.
PROBE_EDGE = 2
PROBE_STEP = 100e-12
PROBE_DELAY_PERIODS = 1.5

# Sweep vc over the window in 4 mV steps for the cells' bias, once a band that
# is aimed in; the aim interpolates between the points. A sweep takes about
# 10 CPU-seconds, so the line runs read their own vbn at t = 0 instead.
BIAS_STEP = 4e-3

# Hold the gain code at the calibration's starting code. The code only selects
# which Icp copy sources icp_ref into the pump's reference diode, and the line
# takes its current from the band legs, so it leaves the line's bias unchanged.
# The copies' gate load on the masters was not run against the figure.
GAIN_CODE = loop.GAIN_MIDDLE

# Trust the correction for a residual of up to a quarter of a cell delay. The
# printed bound grows with the residual; a timed run further off fails the bench.
NEAR_SHARE = 1 / 64

# Take a band as short at the longer period from a run at the shorter one only
# when it misses the longer period by 10 %. A reference change moves the
# running delay far less than a quiet line's first edge differs from a running
# line (6.8 % in the first cut). The rule only saves a run: a band inside the
# margin is run at its own reference.
SHORT_MARGIN = 0.10


# Figure
def cycle_periods(rises, output, edge):
    """Eight output periods of the cycle that tap 0 starts on its rise number edge (from 1)

    Output rise j of the cycle is the first output rise after its firing tap 2j,
    and the cycle ends on the first output rise after the next tap 0 rise. Also
    returns the phase error t(tap 16) - t(next tap 0) of that edge and the rises
    of the even taps.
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
    return np.diff(out), float(fired[-1] - following), fired


def _checked_cycle(periods, evens, error):
    periods = np.asarray(periods, dtype=float)
    evens = np.asarray(evens, dtype=float)
    if periods.shape != (EDGES,) or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError(f"need {EDGES} positive periods, have {periods}")
    if evens.shape != (EDGES + 1,) or not np.all(np.isfinite(evens)) or np.any(np.diff(evens) <= 0):
        raise ValueError(f"need {EDGES + 1} rising even-tap times, have {evens}")
    if not np.isfinite(error):
        raise ValueError(f"phase error {error} is not finite")
    return periods, evens, float(error)


def locked_periods(periods, evens, error):
    """Periods as the line would give them with its delay moved onto the period

    The loop would move vc until tap 16 meets the next tap 0. To first order
    every cell's delay then scales by the same factor (D - e)/D, so each tap
    moves by its own delay from tap 0 times e/D, and tap 0 and the reference
    stay. The period that closes the cycle on the next tap 0 takes up the rest.
    """
    periods, evens, error = _checked_cycle(periods, evens, error)
    pairs = np.diff(evens)
    delay = evens[-1] - evens[0]
    corrected = periods.copy()
    corrected[:-1] -= pairs[:-1] * error / delay
    corrected[-1] += (delay - pairs[-1]) * error / delay
    return corrected


def correction_bound_ps(periods, evens, error):
    """Bound of the error that the correction can leave in the spread, in ps

    Two terms are left out. The cells need not share the change in proportion
    to their delays: an even share of e/8 a pair differs from it by e times the
    pairs' spread over D. The exiting edge's kicks also move by e against the
    entering edge: a kick pattern of spread S that changes over no less than one
    cell delay moves by at most S·|e| over that delay.
    """
    periods, evens, error = _checked_cycle(periods, evens, error)
    pairs = np.diff(evens)
    delay = evens[-1] - evens[0]
    sharing = abs(error) * float(np.ptp(pairs)) / delay
    kicks = spread_ps(locked_periods(periods, evens, error)) * PS * abs(error) / (delay / (TAPS - 1))
    return (sharing + kicks) / PS


def spread_ps(periods):
    """Peak-to-peak spread of the periods, in ps"""
    periods = np.asarray(periods, dtype=float)
    if periods.size != EDGES or not np.all(np.isfinite(periods)):
        raise ValueError(f"need {EDGES} finite periods, have {periods}")
    return float(np.ptp(periods)) / PS


def worse(figures):
    """Spread and bound of the reference with the larger spread"""
    figures = [(float(spread), float(bound)) for spread, bound in figures]
    spread = measure.worst([spread for spread, _ in figures])
    return next(figure for figure in figures if figure[0] == spread)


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


def finished_delays(rises, count):
    """Tap 0 to tap 16 delay of each of the first count edges that reached tap 16"""
    tap0 = measure._checked_edges(rises[0], "tap 0 rises")
    delays = []
    for start in tap0[:count]:
        try:
            delays.append(bias_path.follow_edge(rises, start)[-1] - start)
        except ValueError:
            break
    return np.array(delays)


def run_figures(path, vdd, edge, limit=None):
    """Delays up to the timed edge, its phase error, and the cycle's raw and locked periods

    A run whose timed edge never reached tap 16 gives the delays it has and no
    error. A run further than limit from lock gives no periods, because its
    output cycle is not trusted.
    """
    rises, output = trace_edges(path, vdd)
    delays = finished_delays(rises, edge)
    tap0 = rises[0]
    if delays.size < edge or tap0.size <= edge:
        return delays, None, None, None, None
    error = float(tap0[edge - 1] + delays[-1] - tap0[edge])
    if limit is not None and abs(error) > limit:
        return delays, error, None, None, None
    periods, error, evens = cycle_periods(rises, output, edge)
    return delays, error, periods, locked_periods(periods, evens, error), evens


def start_bias(path):
    """vbn of a line run at its operating point, before the first edge"""
    data = rawfile.read(path)
    if "time" not in data or "v(vbn)" not in data:
        raise ValueError(f"{path}: need time and v(vbn), have {', '.join(data)}")
    time0, vbn = float(data["time"][0]), float(data["v(vbn)"][0])
    if time0 != 0 or not np.isfinite(vbn):
        raise ValueError(f"{path}: first point at {time0:.3g} s has vbn {vbn}")
    return vbn


def bias_curve(path):
    """vc of the sweep and the cells' vbn at each, vbn rising with vc"""
    data = rawfile.read(path)
    sweeps = [name for name in data if name.endswith("-sweep)")]
    if len(sweeps) != 1 or "v(vbn)" not in data:
        raise ValueError(f"{path}: need one sweep and v(vbn), have {', '.join(data)}")
    vc = np.asarray(data[sweeps[0]], dtype=float)
    vbn = np.asarray(data["v(vbn)"], dtype=float)
    if vc.size < 2 or not np.all(np.isfinite(vbn)) or np.any(np.diff(vc) <= 0):
        raise ValueError(f"{path}: no usable sweep of vc")
    if np.any(np.diff(vbn) <= 0):
        raise ValueError(f"{path}: vbn does not rise with vc")
    return vc, vbn


def aim_vc(slow, fast, target, vc, vbn):
    """vc at which a band's line should take the target delay

    slow and fast are (vbn, delay) of two runs on either side of the target.
    The line's delay follows the cells' bias whichever band sets it, so the
    log of the delay is taken as straight in vbn between them, and the band's
    own sweep turns that vbn into vc.
    """
    (vbn_slow, slow_delay), (vbn_fast, fast_delay) = slow, fast
    if not fast_delay < target <= slow_delay:
        raise ValueError(f"{fast_delay * 1e9:.4f} and {slow_delay * 1e9:.4f} ns do not bracket"
                         f" {target * 1e9:.4f} ns")
    if vbn_fast <= vbn_slow:
        raise ValueError(f"the faster run has the lower vbn ({vbn_fast:.4f} against {vbn_slow:.4f} V)")
    share = (np.log(target) - np.log(slow_delay)) / (np.log(fast_delay) - np.log(slow_delay))
    wanted = vbn_slow + share * (vbn_fast - vbn_slow)
    if not vbn[0] <= wanted <= vbn[-1]:
        raise ValueError(f"vbn {wanted:.4f} V lies outside the band's {vbn[0]:.4f} to {vbn[-1]:.4f} V")
    return float(np.interp(wanted, vbn, vc))


# Runs
@dataclass
class Run:
    f_ref: float
    band: int
    vc: float
    vbn: float
    delay: float
    error: float
    periods: np.ndarray
    locked: np.ndarray
    evens: np.ndarray


@dataclass
class Reference:
    f_ref: float
    band: int = None
    kept: Run = None
    runs: list = field(default_factory=list)

    @property
    def period(self):
        return 1 / self.f_ref

    @property
    def label(self):
        return f"{self.f_ref / 1e6:g} MHz"

    @property
    def tag(self):
        return f"{self.f_ref / 1e6:g}".replace(".", "p")


def window(vdd):
    return tuple(share * vdd for share in loop.WINDOW)


def values(setup, period, band, vc, kind):
    """Deck parameters of a probe, a timed run or a bias sweep"""
    low, high = window(setup.vdd)
    step = stop = 0.0
    if kind == "probe":
        stop = FIRST_EDGE + (PROBE_EDGE - 1 + PROBE_DELAY_PERIODS) * period + STOP_MARGIN
        step = PROBE_STEP
    elif kind == "timed":
        stop = FIRST_EDGE + (TIMED_EDGE + STOP_PERIODS) * period + STOP_MARGIN
        step = period / EDGES / STEPS_PER_OUTPUT_CYCLE
    elif kind != "sweep":
        raise ValueError(f"no run of kind {kind}")
    result = {"vdd": setup.vdd, "period": period, "first_edge": FIRST_EDGE, "vc": vc,
              "line_step": step, "line_stop": stop, "sweep_low": low, "sweep_high": high,
              "sweep_step": BIAS_STEP if kind == "sweep" else 0.0,
              "fclk_en": 0.0 if kind == "probe" else setup.vdd}
    result.update(loop.trim_levels(band, setup.vdd))
    result.update(dict(loop.gain_levels(GAIN_CODE, setup.vdd)))
    return result


def sweep(setup, band):
    """The band's vbn over the window, from a bias sweep alone"""
    parameters = values(setup, 1 / REFERENCES[0], band, 0.0, "sweep")
    folder, _ = loop.spice(setup, f"b{band}_sweep", DECK, parameters, "bias sweeps")
    try:
        curve = bias_curve(folder / BIAS_RAW)
    except ValueError as problem:
        raise RuntimeError(f"band {band} bias sweep: {problem}") from None
    print(f"band {band}: vbn {curve[1][0]:.4f} to {curve[1][-1]:.4f} V over the window", flush=True)
    return curve


def simulate(setup, reference, band, vc, probe=False):
    """One running line at a held vc, with its figures and its vbn before the first edge

    A probe gives the delay of its edge alone; a timed run also gives the
    output cycle when it is near lock.
    """
    kind = "probe" if probe else "timed"
    name = f"f{reference.f_ref / 1e6:g}_b{band}_{vc * 1e3:.3f}mv_{kind}"
    folder, _ = loop.spice(setup, name, DECK, values(setup, reference.period, band, vc, kind),
                           f"{reference.label} {kind} runs")
    where = f"{reference.label}, band {band}, vc {vc:.5f} V, {kind}"
    edge = PROBE_EDGE if probe else TIMED_EDGE
    try:
        if probe:
            delays = finished_delays(trace_edges(folder / RAW, setup.vdd)[0], edge)
            error = periods = locked = evens = None
        else:
            delays, error, periods, locked, evens = run_figures(
                folder / RAW, setup.vdd, edge, limit=NEAR_SHARE * reference.period)
        vbn = start_bias(folder / RAW)
    except ValueError as problem:
        raise RuntimeError(f"{where}: {problem}") from None
    if delays.size < edge:
        raise RuntimeError(f"{where}: edge {edge} had not reached tap 16 when the run stopped")
    run = Run(reference.f_ref, band, vc, vbn, float(delays[-1]), error, periods, locked, evens)
    reference.runs.append(run)
    text = f"{where}: vbn {vbn:.4f} V, delay {run.delay * 1e9:.4f} ns on edge {delays.size}"
    if error is not None:
        text += f", error {error / PS:+.1f} ps"
    if locked is not None:
        text += f", spread {spread_ps(locked):.2f} ps"
    print(text, flush=True)
    return run


def shown_short(runs, band, period):
    """Whether a run of the band at another reference misses this period by the margin"""
    return any(run.band == band and run.delay < (1 - SHORT_MARGIN) * period for run in runs)


def locate(setup, reference, earlier, sweeps):
    """Band as the logic's search picks it, then one timed run near lock

    The bands are probed at V_lo from the fastest, as the logic tries them,
    and the first whose line is at least the period there is taken. vc is then
    aimed from the two runs of this sample nearest the period on either side,
    through the cells' bias. sweeps holds the bias sweep of every band
    already aimed in, and gains the band's own.
    """
    period = reference.period
    low, high = window(setup.vdd)
    near = NEAR_SHARE * period

    # Step down from band 3 at V_lo
    band = 3
    while True:
        if band < 0:
            raise RuntimeError(f"{reference.label}: band 0 is faster than the period at V_lo")
        if shown_short([run for run in earlier if run.vc == low], band, period):
            print(f"{reference.label}: band {band} skipped, short of the period at V_lo"
                  f" at a shorter period", flush=True)
            band -= 1
            continue
        run = simulate(setup, reference, band, low, probe=True)
        if run.delay < period:
            band -= 1
            continue
        break
    reference.band = band

    # Bracket the period with the sample's runs, and aim
    every = earlier + reference.runs
    fast = [other for other in every if other.delay < period]
    if not fast:
        other = simulate(setup, reference, band, high, probe=True)
        if other.delay >= period:
            raise RuntimeError(f"{reference.label}: band {band} is slower than the period at V_hi")
        fast = [other]
    slow = min([other for other in every if other.delay >= period], key=lambda other: other.delay)
    fast = max(fast, key=lambda other: other.delay)
    if band not in sweeps:
        sweeps[band] = sweep(setup, band)
    try:
        vc = aim_vc((slow.vbn, slow.delay), (fast.vbn, fast.delay), period, *sweeps[band])
    except ValueError as problem:
        raise RuntimeError(f"{reference.label}, band {band}: {problem}") from None
    run = simulate(setup, reference, band, vc)
    if run.locked is None:
        missed = "no timed edge" if run.error is None else f"{run.error / PS:+.1f} ps"
        raise RuntimeError(f"{reference.label}: the aimed run at {vc:.5f} V is {missed} off lock,"
                           f" more than the {near / PS:.0f} ps that the correction is trusted for")
    reference.kept = run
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

    # Locate each reference in turn, the shorter period first
    references = [Reference(f_ref) for f_ref in sorted(REFERENCES, reverse=True)]
    earlier = []
    sweeps = {}
    try:
        for reference in references:
            locate(setup, reference, earlier, sweeps)
            earlier += reference.runs
    except (RuntimeError, ValueError, OSError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        return 1

    # Report each reference, then the worse
    figures = []
    for reference in references:
        kept = reference.kept
        spread = spread_ps(kept.locked)
        bound = correction_bound_ps(kept.periods, kept.evens, kept.error)
        figures.append((spread, bound))
        periods = ", ".join(f"{p / PS:.1f}" for p in kept.locked)
        print(f"{reference.label}: band {reference.band}, code {GAIN_CODE}, vc {kept.vc:.5f} V,"
              f" {len(reference.runs)} runs, periods {periods} ps", flush=True)
        tag = reference.tag
        print(f"band_{tag}mhz = {reference.band}")
        print(f"runs_{tag}mhz = {len(reference.runs)}")
        print(f"vc_{tag}mhz_v = {kept.vc:.5f}")
        print(f"lock_error_{tag}mhz_ps = {kept.error / PS:.3f}")
        print(f"dj_raw_{tag}mhz_ps = {spread_ps(kept.periods):.3f}")
        print(f"dj_{tag}mhz_ps = {spread:.3f}")
        print(f"dj_bound_{tag}mhz_ps = {bound:.3f}")
    spread, bound = worse(figures)
    print(f"dj_pp_ps = {spread:.3f}")
    print(f"dj_pp_bound_ps = {bound:.3f}")
    bench.print_cpu(setup.cpu)
    print(f"mismatch bench done in {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
