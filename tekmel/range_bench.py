"""Range bench"""

import argparse
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from tekmel import bench, loop, measure, rawfile
from tekmel.range_figures import BANDS, first_delay, range_figures, running_delay, trip_points

ROOT = Path(__file__).resolve().parent.parent

WORKERS = 4
FIRST_EDGE = 4e-9
EDGE_TIME = 150e-12
SOURCE_OHMS = 100
STEPS_PER_CYCLE = 50

# Cap the step at 100 ps. In band 0 at 0 V a 20 ps cap read the settled delay
# within 10 ps of this one in 2.4 times the run time, and 800 ps (a fiftieth
# of the period) aborted on a combiner latch node.
MAX_STEP = 100e-12

# Time the first edge through a quiet line, then run the line at that period,
# and again at the running delay found while the two differ by more than the
# tolerance. A period well short of the delay kills the pulse at low current,
# where the trailing edge crosses the line faster than the leading one.
QUIET_STOP = {"vdd": 64e-9, "hi": 64e-9, "lo": 100e-9, "zero": 128e-9}
TIMED_EDGES = 6
FLIGHT = 1.5
RUNS = 4
PERIOD_TOLERANCE = 0.03

# Window levels that the ramp is centred on, as shares of VDD
WINDOW = (0.32, 0.46)
RAMP_SPAN = 40e-3
RAMP_SLOPE = 4e3
RAMP_STEP = 25e-9

POINT_NAMES = {"vdd": "VDD", "hi": "V_hi'", "lo": "V_lo'", "zero": "0 V"}


@dataclass
class Run:
    period: float
    edges: int
    delay: float
    drift: float


@dataclass
class Point:
    band: int
    name: str
    vc: float = float("nan")
    runs: list = field(default_factory=list)

    @property
    def label(self):
        return f"band {self.band} at {POINT_NAMES[self.name]}"

    @property
    def folder_name(self):
        return f"b{self.band}_{self.name}_r{len(self.runs) + 1}"


class Runner:
    """ngspice processes side by side, each in its own folder, stopped together on a failure"""

    def __init__(self):
        self.processes = set()
        self.lock = threading.Lock()
        self.stopping = False
        self.runs = 0
        self.seconds = 0.0

    def run(self, folder, name, text):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        bench.write_spiceinit(folder)
        (folder / name).write_text(text)
        with self.lock:
            if self.stopping:
                raise RuntimeError("bench stopped")
            process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, text=True,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
            self.processes.add(process)
        started = time.time()
        try:
            log, _ = process.communicate()
        finally:
            with self.lock:
                self.processes.discard(process)
                self.runs += 1
                self.seconds += time.time() - started
        (folder / "ngspice.log").write_text(log)
        if process.returncode != 0 or bench.failures(log):
            raise RuntimeError(f"ngspice failed on {name}, see {folder / 'ngspice.log'}")
        return log

    def stop(self):
        with self.lock:
            self.stopping = True
            for process in self.processes:
                process.kill()


def setup_from_signoff():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    hierarchy = [ROOT / "cells" / "delay_line.spice", ROOT / "cells" / "tekmel_core.spice"]
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"no file {path}")
    return loop.Setup(folder, header, netlist, hierarchy,
                      float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])


def controls(setup, band, reference):
    """Supply, reference, held loop controls and the band's trim bits"""
    trim1 = setup.vdd if band >= 2 else 0
    trim0 = setup.vdd if band % 2 else 0
    gains = "\n".join(f"v{name} {name} 0 {value}"
                      for name, value in loop.gain_levels(loop.GAIN_MIDDLE, setup.vdd))
    return f"""vsupply vdd 0 {setup.vdd}
vsource src 0 {reference}
rsource src ref {SOURCE_OHMS}
vrun run 0 0
vpre pre 0 0
vtrack track 0 0
ven fclk_en 0 {setup.vdd}
vbias bias_en 0 {setup.vdd}
vtrim1 trim1 0 {trim1}
vtrim0 trim0 0 {trim0}
vgcal gcal 0 0
{gains}"""


def time_step(period):
    return min(period / STEPS_PER_CYCLE, MAX_STEP)


def delay_deck(setup, band, vc, period, stop):
    """Line at one band and vc, with a reference at the given period or one edge alone"""
    if period is None:
        reference = (f"pwl(0 {setup.vdd} {FIRST_EDGE:.4e} {setup.vdd} "
                     f"{FIRST_EDGE + EDGE_TIME:.4e} 0)")
        step = MAX_STEP
    else:
        reference = (f"pulse({setup.vdd} 0 {FIRST_EDGE:.4e} {EDGE_TIME:.4e} {EDGE_TIME:.4e} "
                     f"{period / 2 - EDGE_TIME:.6e} {period:.6e})")
        step = time_step(period)
    return f"""tekmel range point
{setup.includes()}
{bench.OPTIONS}
{controls(setup, band, reference)}
* Hold vc through 10 ohm, as the loop bench's delay points do
vvc vc_hold 0 {vc:.5f}
rhold vc_hold vc 10
xcore {loop.CORE_PINS} tekmel_core
{loop.loads()}
.control
set filetype=binary
save v(xcore.tap0) v(xcore.tap16)
tran {step:.4e} {stop:.6e} 0 {step:.4e}
write point.raw
.endc
.end
"""


def ramp(vdd):
    """vc slow through each threshold, up then down, and fast between them"""
    low, high = (share * vdd for share in WINDOW)
    slow = 2 * RAMP_SPAN / RAMP_SLOPE
    fast = 1e-6
    corners = [(0, low - RAMP_SPAN), (2e-6, low - RAMP_SPAN)]
    for start, end in ((low - RAMP_SPAN, low + RAMP_SPAN), (high - RAMP_SPAN, high + RAMP_SPAN),
                       (high + RAMP_SPAN, high - RAMP_SPAN), (low + RAMP_SPAN, low - RAMP_SPAN)):
        t = corners[-1][0]
        corners.append((t + fast, start))
        corners.append((t + fast + slow, end))
    return corners


def trip_deck(setup):
    """Quiet line, vc ramped through both window thresholds with track low"""
    corners = ramp(setup.vdd)
    pwl = " ".join(f"{t:.4e} {v:.5f}" for t, v in corners)
    stop = corners[-1][0]
    return f"""tekmel range trip points
{setup.includes()}
{bench.OPTIONS}
{controls(setup, 0, setup.vdd)}
vvc vc 0 pwl({pwl})
xcore {loop.CORE_PINS} tekmel_core
{loop.loads()}
.control
set filetype=binary
save v(vc) v(vc_high) v(vc_low)
tran {RAMP_STEP:.4e} {stop:.6e} 0 {RAMP_STEP:.4e}
write trips.raw
.endc
.end
"""


def measure_trips(runner, setup):
    folder = setup.folder / "trips"
    started = time.time()
    runner.run(folder, "trips.sp", trip_deck(setup))
    data = rawfile.read(folder / "trips.raw")
    trips = trip_points(data["time"], data["v(vc)"], data["v(vc_high)"], data["v(vc_low)"],
                        setup.vdd)
    print(f"trip points done in {time.time() - started:.0f} s", flush=True)
    return trips


def measure_point(runner, setup, point, period, edges):
    """Run one point once and time its rising edge number edges"""
    folder = setup.folder / point.folder_name
    if period is None:
        stop = FIRST_EDGE + QUIET_STOP[point.name]
    else:
        stop = FIRST_EDGE + (edges - 1 + FLIGHT) * period + 2e-9
    started = time.time()
    runner.run(folder, "point.sp", delay_deck(setup, point.band, point.vc, period, stop))

    # Time the rising edges of tap 0 and tap 16
    data = rawfile.read(folder / "point.raw")
    half = setup.vdd / 2
    tap0 = measure.crossings(data["time"], data["v(xcore.tap0)"], half, "rise")
    tap16 = measure.crossings(data["time"], data["v(xcore.tap16)"], half, "rise")
    try:
        if period is None:
            delay, drift = first_delay(tap0, tap16), float("nan")
            reference = "one edge"
        else:
            delay, each = running_delay(tap0, tap16, period, edges)
            drift = each[-1] - each[-2]
            reference = f"period {period * 1e9:.3f} ns"
    except ValueError as error:
        raise RuntimeError(f"{point.label}, run {len(point.runs) + 1}: {error}") from None
    point.runs.append(Run(period, edges, delay, drift))
    change = "" if period is None else f", {drift * 1e12:+.1f} ps against the edge before"
    print(f"{point.label} ({point.vc:.4f} V), run {len(point.runs)}: {reference},"
          f" delay {delay * 1e9:.3f} ns on edge {edges}{change}, {time.time() - started:.0f} s",
          flush=True)
    return point


def next_run(point):
    """Period and edge count of the point's next run, or None when it is done"""
    if not point.runs:
        return None, 1
    last = point.runs[-1]
    if len(point.runs) == 1:
        return last.delay, TIMED_EDGES
    if abs(last.period / last.delay - 1) <= PERIOD_TOLERANCE:
        return None
    if len(point.runs) >= RUNS:
        raise RuntimeError(f"{point.label}: the period ({last.period * 1e9:.3f} ns) is still not"
                           f" near the delay ({last.delay * 1e9:.3f} ns) after {RUNS} runs")
    return last.delay, TIMED_EDGES


def sweep(setup, workers=WORKERS):
    """Trip points, then every band at four values of vc, side by side"""
    runner = Runner()
    points = {(band, name): Point(band, name) for band in BANDS for name in QUIET_STOP}
    for band in BANDS:
        points[band, "vdd"].vc = setup.vdd
        points[band, "zero"].vc = 0.0

    pool = ThreadPoolExecutor(max_workers=workers)
    pending = {}

    def submit(point):
        plan = next_run(point)
        if plan is not None:
            pending[pool.submit(measure_point, runner, setup, point, *plan)] = point

    # Queue the trip points first, because the window points wait for them
    trips = None
    try:
        pending[pool.submit(measure_trips, runner, setup)] = None
        for name in ("zero", "vdd"):
            for band in BANDS:
                submit(points[band, name])
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                point = pending.pop(future)
                result = future.result()
                if point is not None:
                    submit(result)
                    continue

                # Start the window points once the trip points are known
                trips = result
                low, high = trips.worst()
                print(f"worst trip points {low:.4f} V and {high:.4f} V", flush=True)
                for name, vc in (("lo", low), ("hi", high)):
                    for band in BANDS:
                        points[band, name].vc = vc
                        submit(points[band, name])
    except BaseException:
        runner.stop()
        for future in pending:
            future.cancel()
        raise
    finally:
        pool.shutdown(wait=True)
    print(f"{runner.runs} ngspice runs took {runner.seconds:.0f} s in all", flush=True)
    return trips, points


def report(setup, trips, points):
    low, high = trips.worst()
    delays = {key: point.runs[-1].delay for key, point in points.items()}
    figures = range_figures(delays)

    print(f"v_lo_rise_v = {trips.lo_rise:.5f}")
    print(f"v_lo_fall_v = {trips.lo_fall:.5f}")
    print(f"v_hi_rise_v = {trips.hi_rise:.5f}")
    print(f"v_hi_fall_v = {trips.hi_fall:.5f}")
    print(f"hysteresis_lo_mv = {trips.lo_hysteresis * 1e3:.3f}")
    print(f"hysteresis_hi_mv = {trips.hi_hysteresis * 1e3:.3f}")
    print(f"v_lo_worst_v = {low:.5f}")
    print(f"v_hi_worst_v = {high:.5f}")
    for (band, name), point in sorted(points.items()):
        last = point.runs[-1]
        print(f"d_b{band}_{name}_ns = {last.delay * 1e9:.4f}")
        print(f"period_b{band}_{name}_ns = {last.period * 1e9:.4f}")
    drift = max(abs(point.runs[-1].drift) for point in points.values())
    print(f"last_edge_change_ps = {drift * 1e12:.2f}")
    for key in ("fout_low_mhz", "fout_high_mhz", "overlap_pct", "start_min_ratio",
                "start_max_ratio"):
        print(f"{key} = {figures[key]:.6g}")
    return figures


def main():
    parser = argparse.ArgumentParser(description="range bench")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    parser.add_argument("--out", default=None)
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args()
    if not 1 <= args.workers <= WORKERS:
        parser.error(f"--workers must be 1 to {WORKERS}")

    # Take the corner from sign-off, or make it here
    if "SIGNOFF_DIR" in os.environ:
        setup = setup_from_signoff()
    else:
        setup = loop.standalone(args.corner, args.out or ROOT / "build" / "range" / args.corner,
                                set())
    print(f"range bench at {setup.corner}, {setup.vdd} V, in {setup.folder}", flush=True)

    started = time.time()
    trips, points = sweep(setup, args.workers)
    report(setup, trips, points)
    print(f"range bench done in {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
