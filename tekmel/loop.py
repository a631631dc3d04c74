"""Closed-loop bench"""

import argparse
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import calibration
from tekmel import bench, measure, rawfile

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

LEAVES = ["bias", "vic", "delay_cell", "combiner", "pfd", "cp", "window", "outbuf"]
F_REF = 62.5e6

# Count 40 cycles after the warm-up, as the specification runs the loop, and fit
# cycles 5 to 39. The last ten cycles give the jitter, spur and power.
CYCLES = 40
DELAY_ERROR = -0.3e-9

# Shares of the first error that the fitted decay must carry with its sign,
# and that s may keep, for the loop to have removed its start
START_CARRIED = 2 / 3
START_LEFT = 0.1

# Let the line run four edges before it counts. At tt in band 3 the running
# delay settled within 1 ps of the ninth edge's by the third edge, at every vc
# from V_lo to V_hi.
WARMUP = 4

# Time each delay point on the third edge. At tt in band 3 it read within 1.2 ps
# of the fifth at all four points (V_lo, V_hi, lock and preset), which moves the
# preset by 0.03 mV. The model takes these points directly, and its step_error_pct
# read 6.18 against 6.86 on the fifth edge, a change of the size that rounding the
# points to 1 ps also makes.
DELAY_EDGE = 3
FIRST_EDGE = 4e-9
NGSPICE_AT_ONCE = 2
LOGIC_EDGE = 100e-12

# Time running lines at a 40 ps step, 50 steps of an output cycle, as for any
# frequency figure. At tt in band 3 the four delay points read within 2 ps of
# a 20 ps step.
LINE_STEP = 40e-12

# Stop the loop half a period after the reference edge of the last counted tap 0
# edge. The spine's first rise of that cycle, the last edge that the figures read,
# comes about 4 ns after that reference edge at 62.5 MHz.
LOOP_TAIL = 0.5

# Run the loop at a 20 ps step. At tt from one preset it read spe_ps 9.35 ps and
# dj_pp_ps 31.39 ps against 9.52 and 31.33 ps at 10 ps, every error within
# 0.63 ps, for 58 % of the CPU time.
MAX_STEP = 20e-12

# Let the calibration take 0.25 ns steps: the count resolves 16 ns, and only
# the pump, VIC and comparators run. At tt vc_high falls within 3 ps of a reference
# edge, and 1 ns steps read it 1.5 ps after that edge, one count short.
CAL_STEP = 0.25e-9
WINDOW = (0.32, 0.46)
TAPS = 17
GAIN_MIDDLE = calibration.CAL_CODE
PRE_CYCLES = 4
CAL_BAND = 3
DETECTOR_OFFSETS_PS = (-200, -50, -10, 0, 10, 50, 200)

# Time the detector on its first pair after arming, at a 10 ps step. At tt every
# width read within 0.2 ps of the second pair's at 5 ps, for 37 % of the CPU time.
DETECTOR_STEP = 10e-12

# Stop 2 ns after that pair's reference edge starts to rise. Its widest pulse, the
# 200 ps offset and the reset, is over about 1 ns after it, and a width that the
# run cuts off fails its measure and the bench.
DETECTOR_STOP = 22e-9
DETECTOR_TIMED_AFTER = 14e-9
GAIN_SPAN = 10e-12

# Take the bias path's final change from the mean of edges 4 to 6 after the step,
# against the mean of the three settled edges before it, in one stepped run. At tt
# the six shares read within 0.5 points of two runs' (plain and stepped, edges 6 to
# 10), and the first two within 0.3.
LAG_FINAL_EDGES = (3, 5)
LAG_PRINTED = 6
PUMP_COLUMNS = 5

# The start rules keep every band's delay at 0 V under two periods, and the
# edge reaches tap 0 three cells after the reference
MAX_DELAY_PERIODS = 2.5

# Give up on the calibration once vc has had five ladder-top windows to cross;
# the descent from VDD to V_hi takes under four of them
CAL_LIMIT_CYCLES = 5 * calibration.thresholds()[-1]

CORE_PINS = ("ref fclk fmon pre run track fclk_en trim1 trim0 gcal gain3 gain2 gain1 gain0 bias_en "
             "vc_high vc_low vc vdd 0")


class Setup:
    """Where the decks get their models and views, and what their runs cost"""

    def __init__(self, folder, header, leaves, hierarchy, vdd, corner):
        self.folder = Path(folder)
        self.header = header
        self.leaves = leaves
        self.hierarchy = hierarchy
        self.vdd = vdd
        self.corner = corner
        self.cpu = {}
        self._lock = threading.Lock()

        # Hold the ngspice count here, not in the module: run with -m, this module
        # is loaded twice, once as __main__ and once through the bias-path bench
        self.slots = threading.BoundedSemaphore(NGSPICE_AT_ONCE)

    def includes(self):
        lines = [f".include {self.header}", f".include {self.leaves}"]
        lines += [f".include {path}" for path in self.hierarchy]
        return "\n".join(lines)

    def charge(self, part, seconds):
        with self._lock:
            self.cpu[part] = self.cpu.get(part, 0.0) + seconds


def from_signoff():
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench.write_spiceinit(folder)
    hierarchy = [ROOT / "cells" / "delay_line.spice", ROOT / "cells" / "tekmel_core.spice"]
    return Setup(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                 hierarchy, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])


def standalone(corner, folder, behavioural):
    """Schematic views, or behavioural ones for the blocks named"""
    folder = Path(folder).resolve()
    bench.prepare(folder, corner, cells=[])
    views = []
    for leaf in LEAVES:
        source = "behav" if leaf in behavioural else "cells"
        views.append(f".include {ROOT / source / (leaf + '.spice')}")
    (folder / "leaves.spice").write_text("\n".join(views) + "\n")
    line = "behav" if "delay_cell" in behavioural else "cells"
    hierarchy = [ROOT / line / "delay_line.spice", ROOT / "cells" / "tekmel_core.spice"]
    vdd = bench.CORNERS[corner]["vdd"]
    return Setup(folder, folder / "header.spice", folder / "leaves.spice", hierarchy, vdd, corner)


def loads():
    """Spine pi, logic inputs"""
    return "\n".join([
        "cnear fclk 0 1p",
        "rspine fclk far 50",
        "cfar far 0 1p",
        "cmon fmon 0 5f",
        "chigh vc_high 0 5f",
        "clow vc_low 0 5f",
    ])


def gain_levels(code, vdd):
    """Gain code bits as logic levels, gain3 first"""
    if not 0 <= code <= 15:
        raise ValueError(f"gain code {code} is outside 0 to 15")
    return [(f"gain{bit}", vdd if code >> bit & 1 else 0) for bit in (3, 2, 1, 0)]


def trim_levels(band, vdd):
    """Band as the two trim bits' logic levels"""
    if not 0 <= band <= 3:
        raise ValueError(f"band {band} is outside 0 to 3")
    return {"trim1": vdd if band >= 2 else 0, "trim0": vdd if band % 2 else 0}


def param_text(values):
    """A .param line for each value, in the order given"""
    lines = []
    for name, value in values.items():
        value = float(value)
        if not np.isfinite(value):
            raise ValueError(f"parameter {name} is {value}")
        lines.append(f".param {name}={value:.9g}")
    return "\n".join(lines) + "\n"


def spice(setup, name, deck, values, part, measures_may_fail=False):
    """Run one deck of benches/ in its own folder, beside its views and parameters

    The folder holds everything that a designer needs to rerun the deck by hand.
    """
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    bench.write_spiceinit(folder)
    source = BENCHES / deck
    (folder / "views.spice").write_text(setup.includes() + "\n")
    (folder / f"{source.stem}_params.spice").write_text(param_text(values))
    (folder / source.name).write_text(source.read_text())

    # Reap the child with wait4, so that its own CPU time is known
    with setup.slots:
        started = time.time()
        with open(folder / "ngspice.log", "w") as log_file:
            process = subprocess.Popen(["ngspice", "-b", source.name], cwd=folder,
                                       stdout=log_file, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    setup.charge(part, seconds)
    log = (folder / "ngspice.log").read_text(errors="replace")
    if process.returncode != 0 or bench.failures(log, measures_may_fail):
        raise RuntimeError(f"ngspice failed on {deck}, see {folder / 'ngspice.log'}")
    print(f"{name} done in {time.time() - started:.0f} s, {seconds:.0f} s of CPU", flush=True)
    figures = {}
    for line in log.splitlines():
        match = bench.FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return folder, figures



# Running line
def line_values(setup, band, vc, stop, code, step_at=0.0, step_v=0.0, max_step=LINE_STEP,
                halt_rises=0):
    """Parameters of loop_line.sp; with halt_rises the run ends on that rise of tap 16"""
    values = {"vdd": setup.vdd, "period": 1 / F_REF, "first_edge": FIRST_EDGE, "vc": vc,
              "step_at": step_at, "step_v": step_v, "max_step": max_step, "stop": stop,
              "halt_rises": halt_rises}
    values.update(trim_levels(band, setup.vdd))
    values.update(gain_levels(code, setup.vdd))
    return values


def line_rises(setup, name, values, part):
    """Rising crossings of every tap of a running line"""
    folder, _ = spice(setup, name, "loop_line.sp", values, part)
    data = rawfile.read(folder / "line.raw")
    half = setup.vdd / 2
    return [measure.crossings(data["time"], data[f"v(tap{n})"], half, "rise") for n in range(TAPS)]


def chain_delay(times, period):
    """Tap 0 to tap 16 delay from the rises of the even taps, or an error naming the lost pulse"""
    times = np.asarray(times, dtype=float)
    if times.size != TAPS // 2 + 1 or not np.all(np.isfinite(times)) or np.any(times <= 0):
        raise RuntimeError(f"no delay: the even taps' rises are {times}")
    # Allow a hop up to half a period, four times the longest line's two-cell delay
    hops = np.diff(times)
    lost = np.nonzero((hops <= 0) | (hops > period / 2))[0]
    if lost.size:
        tap = 2 * int(lost[0])
        raise RuntimeError(f"the pulse was lost between tap {tap} and tap {tap + 2} "
                           f"({hops[lost[0]] * 1e9:.2f} ns)")
    return float(times[-1] - times[0])


def edge_delay(rises, edge, period):
    """Delay of the given tap 0 rise (counted from 1), followed down the even taps"""
    from tekmel import bias_path

    tap0 = np.asarray(rises[0], dtype=float)
    if tap0.size < edge:
        raise RuntimeError(f"no delay: tap 0 rose {tap0.size} times, edge {edge} needed")
    try:
        times = bias_path.follow_edge(rises, tap0[edge - 1])
    except ValueError as error:
        raise RuntimeError(f"no delay: {error}") from None
    return chain_delay(times, period)


def delays(setup, points, stop, edge, code):
    """Delay of one edge at each (band, vc), the runs side by side"""
    period = 1 / F_REF

    def one(point):
        band, vc = point
        name = f"delay_b{band}_{vc * 1e3:.1f}mv_e{edge}"
        values = line_values(setup, band, vc, stop, code, halt_rises=edge)
        return line_rises(setup, name, values, "delay points")

    with ThreadPoolExecutor(max_workers=NGSPICE_AT_ONCE) as pool:
        rises = list(pool.map(one, points))

    # A point without a delay means the edge died in the line or never arrived
    results = []
    for (band, vc), taps in zip(points, rises):
        try:
            delay = edge_delay(taps, edge, period)
        except RuntimeError as error:
            raise RuntimeError(f"edge {edge} at band {band}, vc {vc:.4f} V: {error}") from None
        print(f"band {band}, vc {vc:.4f} V, edge {edge}: {delay * 1e9:.3f} ns", flush=True)
        results.append(delay)
    return results


def aim(vcs, values, targets):
    """vc for each target delay between two points, straight on the log of the delay"""
    (v0, v1), (d0, d1) = vcs, values
    rate = (np.log(d1) - np.log(d0)) / (v1 - v0)
    return [float(np.clip(v0 + (np.log(target) - np.log(d0)) / rate, min(v0, v1), max(v0, v1)))
            for target in targets]


def slope_at(vcs, values, at):
    """dD/dvc at a point, from a parabola through the three points nearest to it"""
    vcs = np.asarray(vcs, dtype=float)
    values = np.asarray(values, dtype=float)
    if vcs.size < 3:
        raise ValueError("a slope needs three points")
    near = np.sort(np.argsort(np.abs(vcs - at))[:3])
    fit = np.polyfit(vcs[near], values[near], 2)
    return float(np.polyval(np.polyder(fit), at))


def choose_preset(setup, period, code=GAIN_MIDDLE):
    """Band as the logic's search finds it, then vc for lock and for the delay error"""
    ends = [share * setup.vdd for share in WINDOW]

    # Step down from the fastest band, as the search does, until the window holds the period
    # Every delay is timed on the edge after the warm-up, because the first edge
    # through a quiet line runs faster than a running line. A band slower than the
    # one chosen is never run, so its pulse cannot fail a search that never reaches it.
    edge = DELAY_EDGE
    stop = FIRST_EDGE + (DELAY_EDGE - 1 + MAX_DELAY_PERIODS) * period
    for band in range(3, -1, -1):
        # Time V_hi only in a band whose slowest delay reaches the period
        values = delays(setup, [(band, ends[0])], stop=stop, edge=edge, code=code)
        if values[0] < period:
            continue
        values += delays(setup, [(band, ends[1])], stop=stop, edge=edge, code=code)
        if values[1] >= values[0]:
            raise RuntimeError(f"delay of band {band} is not falling with vc: {values}")
        if values[1] > period:
            raise RuntimeError(f"{period * 1e9:.2f} ns falls between band {band} and band {band + 1}")

        # Time two more points where lock and preset should lie
        # A running line slows sharply once its delay nears the period, so
        # the window's ends alone misplace the preset.
        inner = aim(ends, values, [period, period + DELAY_ERROR])
        more = delays(setup, [(band, vc) for vc in inner], stop=stop, edge=edge, code=code)
        vcs = np.concatenate([ends, inner])
        values = np.concatenate([values, more])
        order = np.argsort(vcs)
        vcs, values = vcs[order], values[order]
        if np.any(np.diff(vcs) <= 0) or np.any(np.diff(values) >= 0):
            raise RuntimeError(f"delay of band {band} is not falling with vc: {values}")
        lock, preset = preset_points(vcs, values, period)
        if preset != preset:
            raise RuntimeError(f"band {band} has no preset for {DELAY_ERROR * 1e9:+.1f} ns")
        return band, lock, preset, slope_at(vcs, values, lock), (vcs, values)
    raise RuntimeError(f"no band reaches {period * 1e9:.2f} ns inside the window")


def preset_points(vcs, delays_s, period):
    """vc at which the delay equals the period, and vc for the start's delay error"""
    order = np.argsort(delays_s)
    x = np.asarray(delays_s)[order]
    y = np.asarray(vcs)[order]
    lock = float(np.interp(period, x, y, left=np.nan, right=np.nan))
    preset = float(np.interp(period + DELAY_ERROR, x, y, left=np.nan, right=np.nan))
    return lock, preset


# Gain calibration
def release_time():
    """Release pre and raise gcal after four reference cycles"""
    return FIRST_EDGE + PRE_CYCLES / F_REF


def loop_capacitor(netlist=ROOT / "cells" / "tekmel_core.spice"):
    """Width and length in metres of the core's two loop capacitors, by the rail each returns to"""
    text = Path(netlist).read_text()
    sizes = {}
    for rail in ("vss", "vdd"):
        found = re.findall(rf"^xcloop_{rail}\s+vc\s+{rail}\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s*$",
                           text, flags=re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise ValueError(f"{netlist} must hold exactly one xcloop_{rail} line of cap_cmim, found {len(found)}")
        sizes[rail] = tuple(float(size) * 1e-6 for size in found[0])
    return sizes


def cal_values(setup):
    values = {"vdd": setup.vdd, "period": 1 / F_REF, "first_edge": FIRST_EDGE,
              "release": release_time(), "max_step": CAL_STEP,
              "stop": release_time() + CAL_LIMIT_CYCLES / F_REF}
    for rail, (width, length) in loop_capacitor().items():
        values.update({f"loop_cap_{rail}_w": width, f"loop_cap_{rail}_l": length})
    values.update(trim_levels(CAL_BAND, setup.vdd))
    values.update(gain_levels(calibration.CAL_CODE, setup.vdd))
    return values


def cal_crossings(t, vc_high, vc_low, clock, vdd, release):
    """vc_high's fall and vc_low's rise after the release, and the clock's rising edges"""
    half = vdd / 2
    falls = measure.crossings(t, vc_high, half, "fall")
    falls = falls[falls > release]
    if falls.size == 0:
        raise ValueError("vc_high never fell after the release, so vc never came down through V_hi")
    rises = measure.crossings(t, vc_low, half, "rise")
    rises = rises[rises > release]
    if rises.size == 0:
        raise ValueError("vc_low never rose after the release, so vc never came down through V_lo")
    if rises[0] <= falls[0]:
        raise ValueError(f"vc_low rose at {rises[0]:.4e} s, before vc_high fell at {falls[0]:.4e} s")
    edges = measure.crossings(t, clock, half, "rise")
    return float(falls[0]), float(rises[0]), edges


def transistor_calibration(setup):
    """Count and code from the core's own pump, capacitor and window comparator"""
    folder, _ = spice(setup, "cal", "cal.sp", cal_values(setup), "calibration")
    data = rawfile.read(folder / "cal.raw")
    try:
        high_fall, low_rise, edges = cal_crossings(data["time"], data["v(vc_high)"], data["v(vc_low)"],
                                                   data["v(ref_clk)"], setup.vdd, release_time())
        count = calibration.count_cycles(high_fall, low_rise, edges)
    except ValueError as error:
        raise RuntimeError(f"calibration run: {error}") from None
    code, beyond = calibration.gain_code(count)
    print(f"calibration: vc_high fell at {high_fall * 1e9:.1f} ns, vc_low rose at "
          f"{low_rise * 1e9:.1f} ns", flush=True)
    if beyond:
        raise RuntimeError(f"calibration count {count} lies beyond the ladder "
                           f"({calibration.thresholds()[0]} to {calibration.thresholds()[-1] - 1})")
    return count, code


# Lock-point runs
@dataclass
class NearLock:
    icp: float
    cap: float
    lag: list
    detector: tuple
    sink_vc: np.ndarray = None
    sink: np.ndarray = None
    ratio: float = 1.0


def read_print(path, columns):
    """Rows of an ngspice print file: sweep value, then the columns asked for"""
    rows = []
    for line in Path(path).read_text().splitlines():
        tokens = line.split()
        if not tokens or not tokens[0].isdigit():
            continue
        try:
            values = [float(x) for x in tokens[1:]]
        except ValueError:
            raise ValueError(f"{path}: unreadable row {line!r}") from None
        if len(values) != columns + 1 or not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: row {line!r} does not hold {columns + 1} numbers")
        rows.append(values)
    if len(rows) < 3:
        raise ValueError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: the sweep does not rise")
    return table


def pump_figures(table, lock, centre):
    """Mean pump current at the lock point, the sink against vc, and the code's Icp factor

    Columns: vc, UP, DN, calibration sink, Icp branch at the code, at the calibration code.
    """
    vc = table[:, 0]
    if not vc[0] <= lock <= vc[-1] or not vc[0] <= centre <= vc[-1]:
        raise ValueError(f"the sweep from {vc[0]} to {vc[-1]} V misses the lock point or the centre")
    up = float(np.interp(lock, vc, table[:, 1]))
    down = float(np.interp(lock, vc, table[:, 2]))
    if not up > 0 or not down > 0:
        raise ValueError(f"pump currents at the lock point are {up:.4g} and {down:.4g} A")
    branch = float(np.interp(centre, vc, table[:, 4]))
    reference = float(np.interp(centre, vc, table[:, 5]))
    if not branch > 0 or not reference > 0:
        raise ValueError(f"Icp branch reads {branch:.4g} A at the code and {reference:.4g} A at "
                         f"the calibration code")
    return 0.5 * (up + down), vc, table[:, 3], branch / reference


def pump_values(setup, code):
    values = {"vdd": setup.vdd}
    values.update(gain_levels(code, setup.vdd))
    values.update({f"cal_{name}": level for name, level in gain_levels(calibration.CAL_CODE, setup.vdd)})
    return values


def core_values(setup, code):
    """Idle core at band 2 and the code, vc started at the window's low end"""
    values = {"vdd": setup.vdd, "vc_start": 0.33 * setup.vdd}
    values.update(trim_levels(2, setup.vdd))
    values.update(gain_levels(code, setup.vdd))
    return values


def offset_name(offset_ps):
    return f"m{-offset_ps}" if offset_ps < 0 else f"p{offset_ps}"


def detector_table(printed):
    """Phase errors and UP less DN gate widths, in seconds, from the detector deck"""
    errors = np.array(DETECTOR_OFFSETS_PS, dtype=float) * 1e-12
    widths = []
    for offset in DETECTOR_OFFSETS_PS:
        name = f"width_{offset_name(offset)}_ps"
        if name not in printed or not np.isfinite(printed[name]):
            raise RuntimeError(f"detector run printed no {name}")
        widths.append(printed[name] * 1e-12)
    return errors, np.array(widths)


def detector_gain(errors, widths, span=GAIN_SPAN):
    """Small-signal gain of the detector between -span and +span"""
    errors = np.asarray(errors, dtype=float)
    widths = np.asarray(widths, dtype=float)
    if errors.shape != widths.shape or errors.ndim != 1 or not np.all(np.isfinite(widths)):
        raise ValueError("the detector table must be matching finite points")
    if np.any(np.diff(errors) <= 0):
        raise ValueError("the detector's errors must rise")
    low = np.flatnonzero(np.isclose(errors, -span, rtol=0, atol=1e-15))
    high = np.flatnonzero(np.isclose(errors, span, rtol=0, atol=1e-15))
    if low.size != 1 or high.size != 1:
        raise ValueError(f"the detector table has no points at -{span / 1e-12:g} and +{span / 1e-12:g} ps")
    return float((widths[high[0]] - widths[low[0]]) / (2 * span))


def beta_small(gain, icp, slope, cap):
    """beta = G Icp |dD/dvc| / C"""
    if not cap > 0 or not icp > 0:
        raise ValueError(f"Icp {icp} A and C {cap} F must be positive")
    return gain * icp * abs(slope) / cap


def lag_runs(setup, band, lock, code):
    """Shares of a 10 mV step of vc that the edges after it carry, on a running line"""
    from tekmel import bias_path

    count = bias_path.STEP_EDGE + LAG_FINAL_EDGES[1] + 1
    values = bias_path.deck_values(setup, band, lock, bias_path.step_time(), code,
                                   final_edges=LAG_FINAL_EDGES)
    values["halt_rises"] = count
    stepped = bias_path.simulate(setup, "lag_step", values, part="bias path")
    shares, change = bias_path.settled_step_shares(bias_path.edge_delays(stepped, count),
                                                   bias_path.STEP_EDGE, final_edges=LAG_FINAL_EDGES)
    return [float(min(max(x, 0.0), 1.2)) for x in shares[:LAG_PRINTED]], change


def near_lock_runs(setup, band, lock, code):
    """Detector, pump, sink and Icp branch, loop capacitance and the bias path's step at the lock point"""
    detector = detector_run(setup, band, code)
    _, printed = spice(setup, "cap", "loop_cap.sp", core_values(setup, code), "capacitance")
    if not np.isfinite(printed.get("loop_cap", np.nan)):
        raise RuntimeError("capacitance run printed no loop_cap")
    cap = printed["loop_cap"]
    folder, _ = spice(setup, "pump", "loop_pump.sp", pump_values(setup, code), "pump")
    centre = 0.5 * sum(WINDOW) * setup.vdd
    icp, sink_vc, sink, ratio = pump_figures(read_print(folder / "pump.txt", PUMP_COLUMNS), lock, centre)
    lag, change = lag_runs(setup, band, lock, code)
    print(f"near lock: Icp {icp * 1e6:.2f} uA at code {code} ({ratio:.3f} of code "
          f"{calibration.CAL_CODE}), loop capacitance {cap * 1e12:.3f} pF, "
          f"bias path {', '.join(f'{100 * x:.1f} %' for x in lag)} of {change * 1e12:.1f} ps",
          flush=True)
    return NearLock(icp, cap, lag, detector, sink_vc, sink, ratio)


def detector_values(setup, band, code):
    values = {"vdd": setup.vdd, "max_step": DETECTOR_STEP, "stop": DETECTOR_STOP,
              "timed_after": DETECTOR_TIMED_AFTER}
    values.update(trim_levels(band, setup.vdd))
    values.update(gain_levels(code, setup.vdd))
    return values


def detector_run(setup, band, code):
    values = detector_values(setup, band, code)
    _, printed = spice(setup, "pfd", "loop_pfd.sp", values, "detector")
    detector = detector_table(printed)
    gains = np.diff(detector[1]) / np.diff(detector[0])
    print(f"detector gain {', '.join(f'{g:.2f}' for g in gains)} between "
          f"{', '.join(f'{e * 1e12:.0f}' for e in detector[0])} ps", flush=True)
    return detector


# Closed loop
def arm_time():
    """Raise run half a period before the first counted tap 0 edge"""
    return FIRST_EDGE + (WARMUP - 0.5) / F_REF


def loop_values(setup, band, preset, code, max_step=MAX_STEP):
    values = {"vdd": setup.vdd, "period": 1 / F_REF, "first_edge": FIRST_EDGE, "arm": arm_time(),
              "preset": preset, "max_step": max_step,
              "stop": FIRST_EDGE + (WARMUP + CYCLES + LOOP_TAIL) / F_REF}
    values.update(trim_levels(band, setup.vdd))
    values.update(gain_levels(code, setup.vdd))
    return values


def figures(setup, raw):
    return figures_of(rawfile.read(raw), setup.vdd)


def figures_of(data, vdd):
    """Loop figures from the saved traces, counted from the first tap 0 edge after run rises"""
    t = data["time"]
    half = vdd / 2
    tap0 = measure.crossings(t, data["v(xcore.tap0)"], half, "rise")
    tap0 = tap0[tap0 > arm_time()]
    tap16 = measure.crossings(t, data["v(xcore.tap16)"], half, "rise")

    # Take the output at the spine's far end, where the fabric sees it
    rise = measure.crossings(t, data["v(far)"], half, "rise")
    fall = measure.crossings(t, data["v(far)"], half, "fall")
    result = measure.loop_figures(tap0, tap16, rise, n_cycles=CYCLES, last=CYCLES - 1,
                                  t_out_fall=fall, start_error=DELAY_ERROR)

    settled = tap0[CYCLES - 10:CYCLES + 1]
    result["power_mw"] = measure.power_mw(t, data["i(vsupply)"], vdd, settled[0], settled[-1])

    # Hold lock to a loop that corrected its start. A loop that never corrects fits
    # a constant with no decay, so a dead pump or an unarmed PFD would read locked.
    first = float(result["errors_ps"][0])
    result["start_removed"] = int(removed_start(first, result["amplitude_ps"], result["s_ps"]))
    result["locked"] = int(result["locked"] and result["start_removed"])
    return result


def removed_start(first_error, amplitude, s):
    """True when the fitted decay carries two thirds of the first error and s under a tenth"""
    values = np.array([first_error, amplitude, s], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"first error {first_error}, amplitude {amplitude} and s {s} must be finite")
    if first_error == 0:
        raise ValueError("the first error is zero, so the loop had no start to remove")
    carried = amplitude / first_error
    return bool(carried >= START_CARRIED and abs(s) < START_LEFT * abs(first_error))


# Model
def model_params(setup, band, points, near, code):
    """The model near lock, with its pump at the calibration code and the code's own factor"""
    from model import tekmel_model

    vcs, values = points
    params = tekmel_model.near_lock(band, vcs, values, near.icp / near.ratio, near.cap, near.lag,
                                    setup.vdd, detector=near.detector,
                                    header=f"loop bench at {setup.corner}")
    if near.sink is not None:
        # The sink reads a nanoampere the wrong way at the rails, where it has no voltage left
        params.cal_sink_a = np.maximum(np.interp(params.icp_vc, near.sink_vc, near.sink), 0.0)
    ratios = [calibration.factor(g) for g in range(calibration.CODES)]
    ratios[code] = near.ratio
    params.gain_ratio = ratios
    params.check()
    return params


def model_response(params, band, e0, cycles, code):
    """The model's phase error, started from the transistor loop's first error, at a gain code"""
    from model import tekmel_model

    vc = params.lock_vc(band, 1 / F_REF + e0)
    if vc is None:
        raise ValueError(f"band {band} cannot start {e0 * 1e12:.0f} ps off the period")
    model = tekmel_model.Loop(params, F_REF, vc, 0.0)
    return np.array([model.cycle(pre=False, run=True, track=True, trim=band, gain=code).error_s
                     for _ in range(cycles)])


def agreement(params, band, result, code):
    """The model started from the transistor loop's first error, compared with it"""
    from model import tekmel_model

    e = np.asarray(result["errors_ps"]) * 1e-12
    e_model = model_response(params, band, float(e[0]), e.size, code)
    pct = tekmel_model.step_error_pct(e_model, e, result["s_ps"] * 1e-12)
    print("cycle  transistor  model (ps)")
    for n in range(0, e.size, 5):
        print(f"{n:5d}  {e[n] * 1e12:10.1f}  {e_model[n] * 1e12:10.1f}")
    return pct


def model_count(params):
    """The model's calibration count, or the reason it has none"""
    from model import tekmel_model

    try:
        count, code, fail = tekmel_model.calibrate(params, F_REF)
    except ValueError as error:
        return None, str(error)
    return (count, code, fail), ""


def main():
    parser = argparse.ArgumentParser(description="closed-loop bench")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    parser.add_argument("--out", default=None)
    parser.add_argument("--behavioural", default="",
                        help="comma-separated leaf blocks to take from behav/ (or 'all')")
    parser.add_argument("--gain", type=int, default=None,
                        help="gain code to run at, skipping the calibration run")
    parser.add_argument("--f-ref", type=float, default=F_REF,
                        help="reference frequency in Hz, 40e6 to 62.5e6")
    parser.add_argument("--workers", type=int, default=NGSPICE_AT_ONCE,
                        help="ngspice runs at once, 1 or 2")
    args = parser.parse_args()
    if not 40e6 <= args.f_ref <= 62.5e6:
        parser.error("--f-ref must lie in 40e6 to 62.5e6")
    if not 1 <= args.workers <= NGSPICE_AT_ONCE:
        parser.error(f"--workers must lie in 1 to {NGSPICE_AT_ONCE}")
    set_reference(args.f_ref)
    set_workers(args.workers)
    if args.gain is not None and not 0 <= args.gain < calibration.CODES:
        parser.error(f"--gain must lie in 0 to {calibration.CODES - 1}")

    if "SIGNOFF_DIR" in os.environ:
        setup = from_signoff()
    else:
        names = LEAVES if args.behavioural == "all" else [
            name for name in args.behavioural.split(",") if name]
        folder = args.out or ROOT / "build" / "loop" / args.corner
        setup = standalone(args.corner, folder, set(names))
    print(f"loop bench at {setup.corner}, {setup.vdd} V, {F_REF / 1e6:g} MHz, in {setup.folder}",
          flush=True)
    period = 1 / F_REF

    # Set the gain code as the logic does, from the calibration count
    if args.gain is None:
        count, code = transistor_calibration(setup)
        print(f"cal_count = {count}")
    else:
        code = args.gain
        print(f"calibration skipped: gain code {code} given with --gain", flush=True)
    print(f"gain_code = {code}", flush=True)

    # Find the band and the preset at that code
    band, lock, preset, slope, points = choose_preset(setup, period, code)
    print(f"band {band}, lock near {lock:.4f} V, preset {preset:.4f} V, "
          f"slope {slope * 1e9:.2f} ns/V", flush=True)

    # Run the loop, and beside it the lock-point figures that the model needs
    with ThreadPoolExecutor(max_workers=NGSPICE_AT_ONCE) as pool:
        near_job = pool.submit(near_lock_runs, setup, band, lock, code)
        spice(setup, "loop", "loop_closed.sp", loop_values(setup, band, preset, code), "loop transient")
        near = near_job.result()
    result = figures(setup, setup.folder / "loop" / "loop.raw")

    print(f"band = {band}")
    print(f"vc_preset_v = {preset:.4f}")
    print(f"delay_slope_ns_per_v = {slope * 1e9:.3f}")
    for key in ("locked", "spe_ps", "dj_pp_ps", "dj_raw_ps", "power_mw", "spur_dbc",
                "beta", "residual_ps", "tail30_ps", "amplitude_ps", "start_removed"):
        if key in result:
            print(f"{key} = {result[key]:.6g}")

    # Loop gain from the bench's own runs
    gain = detector_gain(*near.detector)
    print(f"detector_gain = {gain:.4f}")
    print(f"icp_lock_ua = {near.icp * 1e6:.3f}")
    print(f"loop_cap_pf = {near.cap * 1e12:.4f}")
    print(f"beta_small = {beta_small(gain, near.icp, slope, near.cap):.4f}")

    # Compare with the model at the transistor loop's code; a comparison that cannot be made prints no figure
    try:
        params = model_params(setup, band, points, near, code)
    except ValueError as error:
        print(f"no step_error_pct and no cal_count_model: {error}")
        params = None
    if params is not None:
        counted, reason = model_count(params)
        if counted is None:
            print(f"no cal_count_model: {reason}")
        else:
            print(f"cal_count_model = {counted[0]}")
            print(f"model gain code {counted[1]}{', cal_fail' if counted[2] else ''}")
        try:
            print(f"step_error_pct = {agreement(params, band, result, code):.4g}")
        except ValueError as error:
            print(f"no step_error_pct: {error}")

    # Report the cost
    bench.print_cpu(setup.cpu)
    return 0


def set_workers(count):
    """Run at most this many decks of this bench at once"""
    global NGSPICE_AT_ONCE
    NGSPICE_AT_ONCE = count


def set_reference(f_ref):
    """Run every deck of this bench, the bias-path step included, at another reference"""
    global F_REF
    F_REF = f_ref


if __name__ == "__main__":
    # Run the package's copy of this module, which tekmel.bias_path also reads
    from tekmel import loop as package_copy
    sys.exit(package_copy.main())
