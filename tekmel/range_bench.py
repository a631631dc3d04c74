"""Range bench"""

import argparse
import os
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from tekmel import bench, loop, measure, rawfile
from tekmel.range_figures import (
    BANDS, PulseLost, first_delay, narrowest_pulse, range_figures, running_delay, trip_points,
    window_guess,
)

ROOT = Path(__file__).resolve().parent.parent
POINT_DECK = ROOT / "benches" / "range_point.sp"
TRIP_DECK = ROOT / "benches" / "range_trips.sp"
LEAVES = ["bias", "vic", "delay_cell", "combiner", "window"]

WORKERS = 2
FIRST_EDGE = 4e-9
EDGE_TIME = 150e-12
STEPS_PER_CYCLE = 50

# Cap the step at 100 ps. In band 0 at 0 V a 20 ps cap read the settled delay
# within 10 ps of this one in 2.4 times the run time. A 300 ps cap at band 0 at
# V_lo' took 25 % more CPU time, with three times the rejected steps.
MAX_STEP = 100e-12

# Time the first edge through a quiet line, then run the line at that period,
# and again at the running delay found while the two differ by more than the
# tolerance. A period well short of the delay kills the pulse at low current,
# where the trailing edge crosses the line faster than the leading one.
QUIET_STOP = {"vdd": 64e-9, "hi": 64e-9, "lo": 100e-9, "zero": 128e-9}
TIMED_EDGE = 2
RUNS = 3
REFERENCE_EDGES = 3

# Accept a run whose period is within 5 % of its running delay. At fast a period
# 3.6 to 8 % short moved the delay of band 0 and band 1 in the window by 0.02 to
# 0.06 %. At slow the line has not settled by the second edge, and band 2 at V_hi'
# moved 0.09 % for each % of period, so a run at the tolerance can move a delay
# by about 0.45 % there.
PERIOD_TOLERANCE = 0.05

# Skip the quiet edge at V_hi' and V_lo' in bands 0 to 2, and start their timed run
# at a period guessed from their own quiet edges at VDD and 0 V, shaped like the
# running delays of the next faster band. Shaped like band 3 alone, the guess fell
# up to 8 % short at fast, and scaled from 0 V alone it came 14 % long at slow.
GUESSED = [(band, name) for band in BANDS[:-1] for name in ("hi", "lo")]

# Stop a run once tap 16 has passed the last counted edge. Tap 16 follows the
# reference by about 1.15 delays, because three cells lie ahead of tap 0.
FLIGHT = 1.25
FLIGHT_MARGIN = 0.5e-9

# Pulse width at each band's V_lo', with the short reference phase high and then low
# One run per band has long low phases in the first two periods, so the high
# phases between them are short, and a short low phase in the third. The first
# short high phase is counted, because it ends on a long low one, which the line
# still passes where it loses short pulses, so its end stays readable. Each
# counted pulse enters a line that has already carried one edge of each sign.
PULSE_PHASE = 0.4
PULSE_PERIOD_CAP = 25e-9
PULSE_FLIGHT = 1.35
REFERENCE_PHASES = ("high", "low")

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
    guess: float = None

    @property
    def label(self):
        return f"band {self.band} at {POINT_NAMES[self.name]}"

    @property
    def quiet(self):
        """Delay of the quiet edge, once it has run"""
        if self.runs and self.runs[0].period is None:
            return self.runs[0].delay
        return None

    @property
    def folder_name(self):
        return f"b{self.band}_{self.name}_r{len(self.runs) + 1}"


@dataclass
class Pulse:
    band: int
    phase: str
    period: float = float("nan")
    width: float = float("nan")
    lost: str = ""

    @property
    def label(self):
        return f"band {self.band}, reference {self.phase} for {100 * PULSE_PHASE:.0f} %"

    @property
    def pct(self):
        return 100 * self.width / self.period


class Runner:
    """ngspice processes side by side, each in its own folder, stopped together on a failure"""

    def __init__(self):
        self.processes = set()
        self.lock = threading.Lock()
        self.stopping = False
        self.runs = 0
        self.seconds = 0.0
        self.cpu = {}

    def run(self, folder, deck, params, part="other runs"):
        """Copy a deck of benches/ into the folder beside its parameter include, and run it

        The run's CPU time is counted under part.
        """
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        bench.write_spiceinit(folder)
        deck = Path(deck)
        shutil.copyfile(deck, folder / deck.name)
        (folder / f"{deck.stem}.spice").write_text(params)
        with self.lock:
            if self.stopping:
                raise RuntimeError("bench stopped")
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, text=True,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
            self.processes.add(process)
        started = time.time()
        cpu = 0.0
        try:
            log = process.stdout.read()
            process.stdout.close()

            # Reap the child here to read its own CPU time
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            cpu = usage.ru_utime + usage.ru_stime
        finally:
            with self.lock:
                self.processes.discard(process)
                self.runs += 1
                self.seconds += time.time() - started
                self.cpu[part] = self.cpu.get(part, 0.0) + cpu
        (folder / "ngspice.log").write_text(log)
        if process.returncode != 0 or bench.failures(log):
            raise RuntimeError(f"ngspice failed on {deck.name}, see {folder / 'ngspice.log'}")
        return log

    def stop(self):
        with self.lock:
            self.stopping = True
            for process in self.processes:
                process.kill()


class Setup:
    """Run folder, corner header, leaf cells and supply"""

    def __init__(self, folder, header, leaves, vdd, corner):
        self.folder = Path(folder)
        self.header = Path(header)
        self.leaves = leaves
        self.vdd = vdd
        self.corner = corner

    def includes(self):
        lines = [f".include {self.header}"]
        lines += [f".include {path}" for path in self.leaves]
        lines.append(f".include {ROOT / 'cells' / 'delay_line.spice'}")
        return "\n".join(lines)


def setup_from_signoff():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"no file {path}")
    return Setup(folder, header, [netlist], float(os.environ["SIGNOFF_VDD"]),
                 os.environ["SIGNOFF_CORNER"])


def standalone(corner, folder):
    folder = Path(folder).resolve()
    bench.prepare(folder, corner, cells=[])
    leaves = [ROOT / "cells" / f"{name}.spice" for name in LEAVES]
    return Setup(folder, folder / "header.spice", leaves, bench.CORNERS[corner]["vdd"], corner)


def time_step(period):
    return min(period / STEPS_PER_CYCLE, MAX_STEP)


def train(period, low_phases):
    """Fall and rise times of the reference, one period apart, with the given low phases"""
    falls = [FIRST_EDGE + k * period for k in range(len(low_phases))]
    return falls, [fall + low for fall, low in zip(falls, low_phases)]


def point_params(setup, band, vc, period, low_phases, stop):
    """Parameter include of range_point.sp; no period means one falling edge alone"""
    single = period is None
    if single:
        falls = [FIRST_EDGE] + [2.0 * k for k in range(1, REFERENCE_EDGES)]
        rises = [2.0 * k + 1 for k in range(REFERENCE_EDGES)]
        step = MAX_STEP
    else:
        if len(low_phases) != REFERENCE_EDGES:
            raise ValueError(f"{len(low_phases)} low phases, the deck takes {REFERENCE_EDGES}")
        falls, rises = train(period, low_phases)
        step = time_step(period)
    levels = {f"trim{bit}": setup.vdd if band >> bit & 1 else 0 for bit in (1, 0)}
    levels.update(loop.gain_levels(loop.GAIN_MIDDLE, setup.vdd))
    names = " ".join(f"{name}={value}" for name, value in levels.items())
    edges = "\n".join(f".param fall{k + 1}={fall:.6e} rise{k + 1}={rise:.6e}"
                      for k, (fall, rise) in enumerate(zip(falls, rises)))
    return f"""* range point, band {band}, vc {vc:.5f} V, corner {setup.corner}
{setup.includes()}
.param vdd={setup.vdd} {names}
.param vc={vc:.5f} edge={EDGE_TIME:.4e}
{edges}
.param tstep={step:.4e} tstop={stop:.6e} single={int(single)}
"""


def trip_params(setup):
    low, high = (share * setup.vdd for share in WINDOW)
    sweep = 2 * RAMP_SPAN / RAMP_SLOPE
    return f"""* range trip points, corner {setup.corner}
.include {setup.header}
{"".join(f".include {path}{chr(10)}" for path in setup.leaves)}.param vdd={setup.vdd} lo={low:.5f} hi={high:.5f} span={RAMP_SPAN:.4e}
.param sweep={sweep:.6e} tstep={RAMP_STEP:.4e}
"""


def measure_trips(runner, setup):
    folder = setup.folder / "trips"
    started = time.time()
    runner.run(folder, TRIP_DECK, trip_params(setup), "trip points")
    data = rawfile.read(folder / "range_trips.raw")
    trips = trip_points(data["time"], data["v(vc)"], data["v(vc_high)"], data["v(vc_low)"],
                        setup.vdd)
    print(f"trip points done in {time.time() - started:.0f} s", flush=True)
    return trips


def rising_edges(folder, vdd):
    data = rawfile.read(folder / "range_point.raw")
    half = vdd / 2
    return (measure.crossings(data["time"], data["v(tap0)"], half, "rise"),
            measure.crossings(data["time"], data["v(tap16)"], half, "rise"))


def timed_stop(period, edges):
    """Stop time that lets tap 16 pass rising edge number edges"""
    return FIRST_EDGE + (edges - 1 + FLIGHT) * period + FLIGHT_MARGIN


def measure_point(runner, setup, point, period, edges):
    """Run one point once and time its rising edge number edges"""
    folder = setup.folder / point.folder_name
    stop = FIRST_EDGE + QUIET_STOP[point.name] if period is None else timed_stop(period, edges)
    started = time.time()
    halves = None if period is None else [period / 2] * REFERENCE_EDGES
    part = "quiet edges" if period is None else "timed runs"
    runner.run(folder, POINT_DECK, point_params(setup, point.band, point.vc, period, halves, stop),
               part)

    # Time the rising edges of tap 0 and tap 16
    tap0, tap16 = rising_edges(folder, setup.vdd)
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
    if period is not None and point.guess == period:
        reference += " (guessed)"
    print(f"{point.label} ({point.vc:.4f} V), run {len(point.runs)}: {reference},"
          f" delay {delay * 1e9:.3f} ns on edge {edges}{change}, {time.time() - started:.0f} s",
          flush=True)
    return point


def next_run(point):
    """Period and edge count of the point's next run, or None when it is done"""
    if not point.runs:
        return (point.guess, TIMED_EDGE) if point.guess else (None, 1)
    last = point.runs[-1]
    if last.period is None:
        return last.delay, TIMED_EDGE
    if abs(last.period / last.delay - 1) <= PERIOD_TOLERANCE:
        return None
    if sum(run.period is not None for run in point.runs) >= RUNS:
        raise RuntimeError(f"{point.label}: the period ({last.period * 1e9:.3f} ns) is still not"
                           f" near the delay ({last.delay * 1e9:.3f} ns) after {RUNS} runs")
    return last.delay, TIMED_EDGE


def settled(point):
    """Running delay of a point whose last timed run is near its period, else None"""
    if not point.runs or point.runs[-1].period is None:
        return None
    last = point.runs[-1]
    if abs(last.period / last.delay - 1) > PERIOD_TOLERANCE:
        return None
    return last.delay


def pulse_period(band, delay):
    """Slowest reference that a band serves: 40 MHz in band 0, else its own V_lo' delay"""
    if band == 0:
        return PULSE_PERIOD_CAP
    return min(delay, PULSE_PERIOD_CAP)


def pulse_plan(period):
    """Low phases of the reference, the counted pulses of each short phase, and their end

    A short high phase comes out of the line as a low pulse and a short low
    phase as a high one. Each entry gives that level, the first counted pulse
    of it at tap 0 and the count.
    """
    short, wide = PULSE_PHASE * period, (1 - PULSE_PHASE) * period
    low_phases = [wide, wide, short]
    counted = {"high": ("low", 0, 1), "low": ("high", 2, 1)}
    last = FIRST_EDGE + 2 * period + short
    return low_phases, counted, last


def measure_pulses(runner, setup, band, vc, delay, pulses):
    """Narrowest tap 16 pulse of one band at V_lo', for a short high and a short low phase"""
    folder = setup.folder / f"pulse_b{band}"
    period = pulse_period(band, delay)
    low_phases, counted, last = pulse_plan(period)
    stop = last + PULSE_FLIGHT * delay + FLIGHT_MARGIN
    started = time.time()
    runner.run(folder, POINT_DECK, point_params(setup, band, vc, period, low_phases, stop),
               "pulse runs")

    # Read both edges of tap 0 and tap 16
    data = rawfile.read(folder / "range_point.raw")
    half = setup.vdd / 2
    edges = [measure.crossings(data["time"], data[name], half, edge)
             for name in ("v(tap0)", "v(tap16)") for edge in ("rise", "fall")]
    for phase in REFERENCE_PHASES:
        pulse = pulses[band, phase]
        pulse.period = period
        level, first, count = counted[phase]
        try:
            pulse.width, tap0_width = narrowest_pulse(*edges, level, period, delay, first, count)
        except PulseLost as lost:
            pulse.width, pulse.lost = 0.0, str(lost)
            print(f"{pulse.label}, period {period * 1e9:.3f} ns: pulse lost before tap 16"
                  f" ({lost})", flush=True)
            continue
        except ValueError as error:
            raise RuntimeError(f"{pulse.label}: {error}") from None
        print(f"{pulse.label}, period {period * 1e9:.3f} ns: {tap0_width * 1e9:.3f} ns at"
              f" tap 0, {pulse.width * 1e9:.3f} ns ({pulse.pct:.1f} %) at tap 16", flush=True)
    print(f"band {band} pulse run done in {time.time() - started:.0f} s", flush=True)
    return band


def sweep(setup, workers=WORKERS, pulses_only=False):
    """Trip points and every band at four values of vc, side by side

    With pulses_only, every band at V_lo' alone, each from its own quiet edge,
    and then the pulse widths there.
    """
    runner = Runner()
    names = ("lo",) if pulses_only else tuple(QUIET_STOP)
    points = {(band, name): Point(band, name) for band in BANDS for name in names}
    pulses = {}
    if pulses_only:
        pulses = {(band, phase): Pulse(band, phase) for band in BANDS for phase in REFERENCE_PHASES}
    else:
        for band in BANDS:
            points[band, "vdd"].vc = setup.vdd
            points[band, "zero"].vc = 0.0

    pool = ThreadPoolExecutor(max_workers=workers)
    pending = {}

    # Guess the window points of bands 0 to 2 once the next faster band has settled there
    waiting = set() if pulses_only else set(GUESSED)

    def release():
        for band, name in sorted(waiting, reverse=True):
            own = {key: points[band, key].quiet for key in ("vdd", "zero")}
            faster = {key: settled(points[band + 1, key]) for key in ("vdd", name, "zero")}
            if None in own.values() or None in faster.values() or trips is None:
                continue
            waiting.discard((band, name))
            points[band, name].guess = window_guess(own, faster, name)
            submit(points[band, name])

    def submit(point):
        plan = next_run(point)
        if plan is not None:
            pending[pool.submit(measure_point, runner, setup, point, *plan)] = point
        elif pulses:
            job = pool.submit(measure_pulses, runner, setup, point.band, point.vc,
                              point.runs[-1].delay, pulses)
            pending[job] = "pulses"

    # Queue the trip points first, because the window points wait for them
    trips = None
    try:
        pending[pool.submit(measure_trips, runner, setup)] = None
        for name in ("zero", "vdd"):
            for band in BANDS:
                if (band, name) in points:
                    submit(points[band, name])
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                item = pending.pop(future)
                result = future.result()
                if isinstance(item, Point):
                    submit(result)
                    release()
                    continue
                if item == "pulses":
                    continue

                # Start the window points once the trip points are known
                trips = result
                low, high = trips.worst()
                print(f"worst trip points {low:.4f} V and {high:.4f} V", flush=True)
                for name, vc in (("lo", low), ("hi", high)):
                    for band in BANDS:
                        if (band, name) not in points:
                            continue
                        points[band, name].vc = vc
                        if (band, name) not in waiting:
                            submit(points[band, name])
                release()
    except BaseException:
        runner.stop()
        for future in pending:
            future.cancel()
        raise
    finally:
        pool.shutdown(wait=True)
    print(f"{runner.runs} ngspice runs took {runner.seconds:.0f} s in all", flush=True)
    parts = ", ".join(f"{part} {cpu / 60:.2f}" for part, cpu in sorted(runner.cpu.items()))
    print(f"simulator CPU-minutes by part: {parts}, in all {sum(runner.cpu.values()) / 60:.2f}",
          flush=True)
    return trips, points, pulses



def report_trips(trips):
    low, high = trips.worst()
    print(f"v_lo_rise_v = {trips.lo_rise:.5f}")
    print(f"v_lo_fall_v = {trips.lo_fall:.5f}")
    print(f"v_hi_rise_v = {trips.hi_rise:.5f}")
    print(f"v_hi_fall_v = {trips.hi_fall:.5f}")
    print(f"hysteresis_lo_mv = {trips.lo_hysteresis * 1e3:.3f}")
    print(f"hysteresis_hi_mv = {trips.hi_hysteresis * 1e3:.3f}")
    print(f"v_lo_worst_v = {low:.5f}")
    print(f"v_hi_worst_v = {high:.5f}")


def report_points(points):
    for (band, name), point in sorted(points.items()):
        last = point.runs[-1]
        print(f"d_b{band}_{name}_ns = {last.delay * 1e9:.4f}")
        print(f"period_b{band}_{name}_ns = {last.period * 1e9:.4f}")
    drift = max(abs(point.runs[-1].drift) for point in points.values())
    print(f"last_edge_change_ps = {drift * 1e12:.2f}")


def report(setup, trips, points):
    """Range figures from the delays of every band at its four points"""
    figures = range_figures({key: point.runs[-1].delay for key, point in points.items()})
    report_trips(trips)
    report_points(points)
    for key in ("fout_low_mhz", "fout_high_mhz", "overlap_pct", "start_min_ratio",
                "start_max_ratio"):
        print(f"{key} = {figures[key]:.6g}")
    return figures


def report_pulses(setup, trips, points, pulses):
    """Every pulse width, and the narrowest, with a plain line for each pulse lost in the line"""
    missing = sorted(set((band, phase) for band in BANDS for phase in REFERENCE_PHASES) - set(pulses))
    if missing:
        raise ValueError(f"no pulse width for {missing}")
    report_trips(trips)
    report_points(points)
    for (band, phase), pulse in sorted(pulses.items()):
        if not pulse.period > 0 or not 0 <= pulse.width < float("inf"):
            raise ValueError(f"{pulse.label}: period {pulse.period!r} and width {pulse.width!r}")
        print(f"pulse_b{band}_{phase}_pct = {pulse.pct:.4g}")
    for pulse in pulses.values():
        if pulse.lost:
            print(f"pulse lost: {pulse.label} at {pulse.period * 1e9:.3f} ns, {pulse.lost}")
    narrowest = min(pulse.pct for pulse in pulses.values())
    print(f"pulse_min_pct = {narrowest:.6g}")
    return {"pulse_min_pct": narrowest}


def main():
    parser = argparse.ArgumentParser(description="range bench")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    parser.add_argument("--out", default=None)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--pulses", action="store_true",
                        help="time every band at V_lo' alone and print the pulse widths there")
    args = parser.parse_args()
    if not 1 <= args.workers <= WORKERS:
        parser.error(f"--workers must be 1 to {WORKERS}")

    # Take the corner from sign-off, or make it here
    if "SIGNOFF_DIR" in os.environ:
        setup = setup_from_signoff()
    else:
        name = "range_pulse" if args.pulses else "range"
        setup = standalone(args.corner, args.out or ROOT / "build" / name / args.corner)
    kind = "pulse widths" if args.pulses else "range"
    print(f"{kind} bench at {setup.corner}, {setup.vdd} V, in {setup.folder}", flush=True)

    started = time.time()
    trips, points, pulses = sweep(setup, args.workers, pulses_only=args.pulses)
    if args.pulses:
        report_pulses(setup, trips, points, pulses)
    else:
        report(setup, trips, points)
    print(f"cpu_minutes = {bench.cpu_minutes():.3f}")
    print(f"{kind} bench done in {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
