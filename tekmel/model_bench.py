"""Model bench"""

import argparse
import dataclasses
import math
import os
import re
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from model import sequencer, tekmel_model
from tekmel import bench, loop, measure, rawfile

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12

LEAVES = ["bias", "vic", "delay_cell", "combiner", "pfd", "cp", "window", "outbuf"]
CORE_PINS = ("ref fclk fmon pre run track fclk_en trim1 trim0 gcal gain3 gain2 gain1 gain0 bias_en "
             "vc_high vc_low vc vdd 0")
WORKERS = 4
FIRST_EDGE = 4e-9
LOGIC_OHMS = 2000
LOGIC_LOAD = "2f"

# Cap the time step at a hundredth of the reference period. At a fiftieth the
# first-cut line stopped on a time step too small at the reference input.
STEPS_PER_CYCLE = 100

# Staircase of vc, as fractions of VDD, slowest level last
LEVELS = (1.0, 0.6, 0.49, 0.45, 0.41, 0.37, 0.33, 0.29, 0.25, 0.0)
SETTLE_EDGES = 2
HOLD = 4
SLOW_HOLD = 5
KNEE_HOLD = 10
WARMUP = 3
LARGE_STEP = 0.2
KEPT_EDGES = 2
SETTLED_PCT = 1.0
WARMUP_PCT = 0.1
FLAT_PCT = 0.2
STEP_AFTER = 0.4e-9

# Two settled edges of a steady line differ by up to 37 ps at tt (band 1 at
# 0 V) under the simulator's own time-step control, so they need only agree
# within this much.
EDGE_NOISE = 40e-12

# Probe of the longest delay: a quiet line at vc = 0 with a long period. A step
# cap of 2 ns stopped band 2's probe on a time step too small at node fclk_en.
PROBE_PERIOD = 200e-9
PROBE_STEP = 0.5e-9
PROBE_EDGES = 3
PERIOD_MARGIN = 1.1

# Bias-path step: band 3 at 62.5 MHz, 10 mV at the window centre
LAG_BAND = 3
LAG_PERIOD = 16e-9
LAG_STEP_V = 0.010
LAG_WARMUP = 6
LAG_AFTER = 12
LAG_FINAL = 6
LAG_NOISE = 3 * PS
LAG_WHOLE = 0.995

# Phase errors at which the detector's transfer is taken, ps
DETECTOR_OFFSETS_PS = (-200, -50, -10, 0, 10, 50, 200)

# Window and knee as fractions of VDD, from the rppd ladders
WINDOW = (0.32, 0.46)
KNEE = 0.25
TRACK_V = 0.040

# Starts
STARTS = 200
F_LOW = 40e6
F_HIGH = 62.5e6
THRESHOLD_MOVE = 0.010
SLOW_EDGE_MARGIN = 5 * PS
SEED = 1


class Setup:
    """Where the decks get their models and views"""

    def __init__(self, folder, header, leaves, vdd, corner):
        self.folder = Path(folder)
        self.header = header
        self.leaves = leaves
        self.vdd = vdd
        self.corner = corner
        self.levels = LEVELS
        self.hold = HOLD
        self.slow_hold = SLOW_HOLD
        self.knee_hold = KNEE_HOLD
        self.settle = SETTLE_EDGES
        self.warmup = WARMUP
        self.chunk = len(LEVELS)
        self.lag_after = LAG_AFTER
        self.workers = WORKERS
        self.periods = {}

    def includes(self, core=True):
        lines = [f".include {self.header}", f".include {self.leaves}"]
        if core:
            lines += [f".include {ROOT / 'cells' / 'delay_line.spice'}",
                      f".include {ROOT / 'cells' / 'tekmel_core.spice'}"]
        return "\n".join(lines)


def from_signoff():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    bench.write_spiceinit(folder)
    return Setup(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                 float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])


def standalone(corner, folder):
    folder = Path(folder).resolve()
    bench.prepare(folder, corner, cells=[])
    views = [f".include {ROOT / 'cells' / (leaf + '.spice')}" for leaf in LEAVES]
    (folder / "leaves.spice").write_text("\n".join(views) + "\n")
    return Setup(folder, folder / "header.spice", folder / "leaves.spice",
                 bench.CORNERS[corner]["vdd"], corner)


def band_period(band):
    """Shortest reference period of a band's staircase, spread evenly over 16 to 25 ns"""
    return 16e-9 * (25.0 / 16.0) ** ((3 - band) / 3)


def reference_edges(count, period):
    """Falling edges of the reference source"""
    return FIRST_EDGE + np.arange(count) * period


def probe_arrivals(t_tap16, period, count=PROBE_EDGES):
    """Source edge to tap 16 rise of each probe edge, each inside its own period"""
    t_tap16 = np.asarray(t_tap16, dtype=float)
    if t_tap16.size != count:
        raise RuntimeError(f"probe: {t_tap16.size} tap 16 edges for {count} reference edges")
    arrivals = t_tap16 - reference_edges(count, period)
    if np.any(arrivals <= 0) or np.any(arrivals >= 0.9 * period):
        raise RuntimeError(f"probe: arrivals {np.round(arrivals * 1e9, 3)} ns do not fit "
                           f"a period of {period * 1e9:.0f} ns")
    return arrivals


def staircase_period(band, arrival):
    """Period that lets the slowest edge of the band finish before the next one starts"""
    period = max(band_period(band), PERIOD_MARGIN * arrival)
    return math.ceil(period / 1e-10) * 1e-10


def controls(vdd, band, run=0, pre=0, track=0, fclk_en=0, gain=loop.GAIN_MIDDLE):
    """Logic outputs with real edges behind their own resistance"""
    trim1 = vdd if band >= 2 else 0
    trim0 = vdd if band % 2 else 0
    lines = []
    for name, value in ([("run", run), ("pre", pre), ("track", track), ("fclk_en", fclk_en),
                        ("bias_en", vdd), ("trim1", trim1), ("trim0", trim0), ("gcal", 0)]
                       + loop.gain_levels(gain, vdd)):
        lines.append(f"v{name} {name}_drv 0 {value}")
        lines.append(f"r{name} {name}_drv {name} {LOGIC_OHMS}")
        lines.append(f"c{name} {name} 0 {LOGIC_LOAD}")
    return "\n".join(lines)


def loads():
    """Spine pi and the logic's inputs"""
    return "\n".join(["cnear fclk 0 1p", "rspine fclk far 50", "cfar far 0 1p",
                      "cmon fmon 0 5f", "chigh vc_high 0 5f", "clow vc_low 0 5f"])


def reference(vdd, period):
    return "\n".join([
        f"vsource src 0 pulse({vdd} 0 {FIRST_EDGE:.4e} 150p 150p "
        f"{period / 2 - 150e-12:.6e} {period:.6e})",
        "rsource src ref 100"])


# Delay staircase
def staircase(vdd, period, levels=LEVELS, hold=HOLD, slow_hold=SLOW_HOLD, warmup=WARMUP,
              knee_hold=KNEE_HOLD):
    """Level start times, holds and values; each step lands just after a reference edge"""
    schedule = []
    cycle = 0
    for index, share in enumerate(levels):
        length = hold

        # A large step of vc slews the bias path for several edges, so it gets the long hold
        if index and abs(share - levels[index - 1]) > LARGE_STEP:
            length = slow_hold

        # At the knee the bias path creeps for about 200 ns after the step
        if abs(share - KNEE) < 0.02:
            length = max(length, knee_hold)

        # The line starts quiet, so the first level also carries the warm-up
        if index == 0:
            length += warmup

        # Step after the source edge and ahead of its tap 0 edge, so that an edge
        # launched at the level's last reference edge finishes inside the level
        start = FIRST_EDGE + cycle * period + STEP_AFTER
        schedule.append((start, length, share * vdd))
        cycle += length
    stop = FIRST_EDGE + cycle * period + STEP_AFTER
    return schedule, stop


def probe_deck(setup, band):
    """Quiet line at vc = 0, a few edges a long period apart"""
    stop = FIRST_EDGE + PROBE_EDGES * PROBE_PERIOD
    step = PROBE_STEP
    return f"""tekmel longest delay band {band}
{setup.includes()}
{bench.OPTIONS}
vsupply vdd 0 {setup.vdd}
{reference(setup.vdd, PROBE_PERIOD)}
vvc vc 0 0
{controls(setup.vdd, band)}
xcore {CORE_PINS} tekmel_core
{loads()}
.control
set filetype=binary
save v(xcore.tap16)
tran {step:.4e} {stop:.6e} 0 {step:.4e}
rusage time tranpoints
write line.raw
.endc
.end
"""


def staircase_deck(setup, band, period, levels):
    schedule, stop = staircase(setup.vdd, period, levels, setup.hold, setup.slow_hold,
                               setup.warmup, setup.knee_hold)
    points = [f"0 {schedule[0][2]:.5f}"]
    for (start, _, value), (_, _, before) in zip(schedule[1:], schedule[:-1]):
        points.append(f"{start - 50e-12:.6e} {before:.5f} {start:.6e} {value:.5f}")

    # Cap the step by the band's shortest period, not the staircase's. At a hundredth
    # of 63 ns the settled edges of band 0 wandered by 80 ps.
    step = band_period(band) / STEPS_PER_CYCLE
    return f"""tekmel delay staircase band {band}
{setup.includes()}
{bench.OPTIONS}
vsupply vdd 0 {setup.vdd}
{reference(setup.vdd, period)}
vvc vc 0 pwl({' '.join(points)})
{controls(setup.vdd, band)}
xcore {CORE_PINS} tekmel_core
{loads()}
.control
set filetype=binary
save v(xcore.tap0) v(xcore.tap16)
tran {step:.4e} {stop:.6e} 0 {step:.4e}
rusage time tranpoints
write line.raw
.endc
.end
"""


def edge_delays(t_tap0, t_tap16, period):
    """Tap 0 to tap 16 delay of each edge, the k-th rises paired on a line that starts quiet"""
    t_tap0 = np.asarray(t_tap0, dtype=float)
    t_tap16 = np.asarray(t_tap16, dtype=float)
    if t_tap0.size == 0:
        raise ValueError("no edge reached tap 0")
    if t_tap16.size == 0:
        raise ValueError(f"{t_tap0.size} edges at tap 0 and none at tap 16: the edges die in the line")
    if t_tap16.size > t_tap0.size:
        raise ValueError(f"{t_tap16.size} tap 16 edges for {t_tap0.size} tap 0 edges")
    count = t_tap16.size
    delays = t_tap16 - t_tap0[:count]
    if np.any(delays <= 0):
        raise ValueError("a tap 16 edge comes before its tap 0 edge")

    # An edge lost in the line shifts the pairing by a whole period
    steps = np.abs(np.diff(t_tap0[:count]) - period)
    if np.any(steps > 0.25 * period):
        raise ValueError("tap 0 edges are not one period apart")
    return t_tap0[:count], delays


def level_delays(t_tap0, delays, schedule, stop, settle=SETTLE_EDGES):
    """Delay of each level from its last settled edges, with the edges after each step"""
    results = []
    bounds = [start for start, _, _ in schedule] + [stop]
    for index, (start, _, vc) in enumerate(schedule):
        end = bounds[index + 1]
        inside = np.flatnonzero((t_tap0 >= start) & (t_tap0 < end))
        finished = inside[t_tap0[inside] + delays[inside] <= end]
        settled = finished[finished >= inside[0] + settle] if inside.size else finished
        if settled.size == 0:
            raise RuntimeError(f"no settled edge at vc {vc:.3f} V: the hold of "
                               f"{len(inside)} edges is too short or the edge died")
        results.append((vc, float(np.mean(delays[settled[-KEPT_EDGES:]])), delays[inside],
                        t_tap0[inside[0]] - start, delays[settled]))
    return results


def check_settled(levels, band):
    """Last two settled edges of a level must agree, against the step, the warm-up or the noise"""
    for index, (vc, delay, _, _, settled) in enumerate(levels):
        if settled.size < 2:
            raise RuntimeError(f"band {band}, vc {vc:.3f} V: {settled.size} settled edge, "
                               f"two are needed to see that the level has settled")
        if index:
            step = abs(delay - levels[index - 1][1])
            allowed = max(SETTLED_PCT / 100 * step, EDGE_NOISE)
        else:
            step = delay
            allowed = max(WARMUP_PCT / 100 * delay, EDGE_NOISE)
        spread = abs(settled[-1] - settled[-2])
        if spread > allowed:
            raise RuntimeError(f"band {band}, vc {vc:.3f} V: settled edges differ by "
                               f"{spread / PS:.1f} ps against a step of {step / PS:.0f} ps")


def lag_deck(setup, stepped):
    """Running line at the window centre, with or without a small vc step"""
    vdd = setup.vdd
    vc = 0.5 * sum(WINDOW) * vdd
    at = lag_step_time()
    source = (f"pwl(0 {vc:.5f} {at - 20e-12:.6e} {vc:.5f} {at:.6e} {vc + LAG_STEP_V:.5f})"
              if stepped else f"{vc:.5f}")
    stop = FIRST_EDGE + (LAG_WARMUP + setup.lag_after + 3) * LAG_PERIOD
    step = LAG_PERIOD / STEPS_PER_CYCLE
    return f"""tekmel bias path step
{setup.includes()}
{bench.OPTIONS}
vsupply vdd 0 {vdd}
{reference(vdd, LAG_PERIOD)}
vvc vc 0 {source}
{controls(vdd, LAG_BAND)}
xcore {CORE_PINS} tekmel_core
{loads()}
.control
set filetype=binary
save v(xcore.tap0) v(xcore.tap16)
tran {step:.4e} {stop:.6e} 0 {step:.4e}
rusage time tranpoints
write line.raw
.endc
.end
"""


def lag_step_time():
    """Step just ahead of the tap 0 edge that follows the warm-up"""
    return FIRST_EDGE + LAG_WARMUP * LAG_PERIOD + 0.08 * LAG_PERIOD


def lag_shares(t_tap0, plain, stepped, at, after, final=LAG_FINAL):
    """Share of the final delay change carried by each edge from the first after the step"""
    first = int(np.searchsorted(t_tap0, at))
    last = first + after
    if plain.size < last or stepped.size < last:
        raise RuntimeError(f"need {last} edges in both runs, have {plain.size} and {stepped.size}")
    change = stepped[:last] - plain[:last]
    settled = change[last - final:last]
    total = float(np.mean(settled))
    if abs(total) < 1 * PS:
        raise RuntimeError(f"the vc step moved the delay by only {total / PS:.2f} ps")

    # Judge the trend of the last edges against its own uncertainty, since a running
    # line wobbles by several ps from edge to edge and the two runs do not wobble alike
    n = np.arange(final, dtype=float)
    slope, offset = np.polyfit(n, settled, 1)
    residual = settled - (offset + slope * n)
    error = math.sqrt(float(np.sum(residual ** 2)) / (final - 2) / float(np.sum((n - n.mean()) ** 2)))
    span = final - 1
    if abs(slope) * span > SETTLED_PCT / 100 * abs(total) + max(3 * error * span, LAG_NOISE):
        raise RuntimeError(f"the delay change still moves over the last {final} edges: "
                           f"{np.round(settled / PS, 2)} ps")

    # Keep the edges up to the first that carries the whole change
    shares = change[first:last - final] / total
    whole = np.flatnonzero(shares >= LAG_WHOLE)
    if whole.size:
        shares = shares[:whole[0] + 1]
    return shares, t_tap0[first] - at, total


def monotonic(vc, delay, band):
    """Delay must fall with vc; flat stretches below the knee may wobble by simulator noise"""
    delay = np.array(delay)
    for k in range(1, delay.size):
        if delay[k] > delay[k - 1]:
            if delay[k] > delay[k - 1] * (1 + FLAT_PCT / 100):
                raise RuntimeError(f"band {band} delay rises from {delay[k - 1] * 1e9:.3f} ns to "
                                   f"{delay[k] * 1e9:.3f} ns at {vc[k]:.3f} V")
            delay[k] = delay[k - 1]
    return delay


# Pump, node, detector and comparator decks
def pump_deck(setup):
    vdd = setup.vdd
    return f"""tekmel pump current against vc
{setup.includes(core=False)}
vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
xbias bias_en nbias pbias vdd 0 bias
vvc vc 0 {0.4 * vdd}
vsense_up vc_up vc 0
vsense_dn vc vc_dn 0
xvic_up vc 0 0 vdd 0 0 0 nbias vbn_up vbp_up icp_up vdd 0 vic
xcp_up vdd 0 0 vdd 0 0 icp_up pbias vc_up vdd 0 cp
xvic_dn vc 0 0 vdd 0 0 0 nbias vbn_dn vbp_dn icp_dn vdd 0 vic
xcp_dn 0 vdd vdd 0 0 0 icp_dn pbias vc_dn vdd 0 cp
.control
dc vvc 0 {vdd} {vdd / 48:.6f}
print i(vsense_up) i(vsense_dn) > pump.txt
.endc
.end
"""


def node_deck(setup):
    """Leakage of vc in the idle core, and the capacitance that a current step sees"""
    vdd = setup.vdd
    return f"""tekmel control node
{setup.includes()}
{bench.OPTIONS}
vsupply vdd 0 {vdd}
vsource ref 0 {vdd}
{controls(vdd, 2)}
vvc vc 0 {0.4 * vdd}
xcore {CORE_PINS} tekmel_core
{loads()}
.control
dc vvc 0 {vdd} {vdd / 24:.6f}
print i(vvc) > leak.txt
.endc
.end
"""


def cap_deck(setup):
    vdd = setup.vdd
    return f"""tekmel loop capacitance
{setup.includes()}
{bench.OPTIONS}
vsupply vdd 0 {vdd}
vsource ref 0 {vdd}
{controls(vdd, 2)}
ipush 0 vc pwl(0 0 20n 0 20.1n 10u 80n 10u 80.1n 0)
xcore {CORE_PINS} tekmel_core
{loads()}
.ic v(vc)={0.33 * vdd:.4f}
.control
tran 50p 100n 0 50p
meas tran va find v(vc) at=30n
meas tran vb find v(vc) at=70n
let cap = 10u*40n/(vb - va)
echo "loop_cap = $&cap"
.endc
.end
"""


def offset_name(offset_ps):
    return f"m{-offset_ps}" if offset_ps < 0 else f"p{offset_ps}"


def pfd_deck(setup):
    """Pump gate widths against phase error, tap-like edges into a detector and pump for each offset

    Each feedback edge lags its reference edge by the offset, so a positive offset asks for UP.
    The shot pulse swallows the first reference edge, so the third pair is the one timed.
    """
    vdd = setup.vdd
    lines = []
    for offset in DETECTOR_OFFSETS_PS:
        k = offset_name(offset)
        lines += [
            f"vr_{k} sr_{k} 0 pulse(0 {vdd} 4n 1n 1n 7n 16n)",
            f"rr_{k} sr_{k} ref_{k} 200",
            f"vf_{k} sf_{k} 0 pulse(0 {vdd} {4e-9 + offset * PS:.5e} 1n 1n 7n 16n)",
            f"rf_{k} sf_{k} fb_{k} 200",
            f"xpfd_{k} ref_{k} fb_{k} run up_{k} upb_{k} dn_{k} dnb_{k} vdd 0 pfd",
            f"iref_{k} vdd icp_{k} 15u",
            f"xcp_{k} up_{k} upb_{k} dn_{k} dnb_{k} 0 0 icp_{k} pbias vc vdd 0 cp",
        ]
    measures = []
    for offset in DETECTOR_OFFSETS_PS:
        k = offset_name(offset)
        measures += [
            f"meas tran wu_{k} trig v(upb_{k}) val=$&half fall=1 td=30n "
            f"targ v(upb_{k}) val=$&half rise=1 td=30n",
            f"meas tran wd_{k} trig v(dn_{k}) val=$&half rise=1 td=30n "
            f"targ v(dn_{k}) val=$&half fall=1 td=30n",
            f"let width = (wu_{k} - wd_{k})*1e12",
            f'echo "width_{k}_ps = $&width"',
        ]
    body = "\n".join(lines)
    timing = "\n".join(measures)
    return f"""tekmel detector transfer
{setup.includes(core=False)}
{bench.OPTIONS}
vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
xbias bias_en nbias pbias vdd 0 bias
vrun run 0 pwl(0 0 2n 0 2.1n {vdd})
vvc vc 0 {0.39 * vdd:.4f}
{body}
.control
tran 5p 38n
let half = {vdd / 2}
{timing}
let up_ps = wu_p0*1e12
let dn_ps = wd_p0*1e12
echo "reset_up_ps = $&up_ps"
echo "reset_dn_ps = $&dn_ps"
.endc
.end
"""


def detector_table(printed):
    """Phase errors and UP less DN gate widths, in seconds, from the detector deck"""
    errors = np.array(DETECTOR_OFFSETS_PS, dtype=float) * PS
    widths = np.array([need(printed, f"width_{offset_name(k)}_ps", "pfd")
                       for k in DETECTOR_OFFSETS_PS]) * PS
    return errors, widths


def window_deck(setup):
    """Slow ramps through each trip point, with track low and high"""
    vdd = setup.vdd
    lo, hi = (share * vdd for share in WINDOW)
    lo_a, lo_b = lo - TRACK_V - 0.03, lo + 0.03
    hi_a, hi_b = hi - 0.03, hi + TRACK_V + 0.03
    ramp = (f"0 0.2 1u 0.2 3u {lo_a:.4f} 23u {lo_b:.4f} 25u {hi_a:.4f} 45u {hi_b:.4f} "
            f"47u 0.8 48u 0.8 50u {hi_b:.4f} 70u {hi_a:.4f} 72u {lo_b:.4f} 92u {lo_a:.4f} "
            f"94u 0.2")
    return f"""tekmel window trip points
{setup.includes(core=False)}
{bench.OPTIONS}
vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
xbias bias_en nbias pbias vdd 0 bias
vvc vc 0 pwl({ramp})
vt0 t0 0 0
rt0 t0 track0 {LOGIC_OHMS}
vt1 t1 0 {vdd}
rt1 t1 track1 {LOGIC_OHMS}
xw0 vc track0 nbias hi0 lo0 vdd 0 window
xw1 vc track1 nbias hi1 lo1 vdd 0 window
ch0 hi0 0 5f
cl0 lo0 0 5f
ch1 hi1 0 5f
cl1 lo1 0 5f
.control
tran 1n 94u 0 10n
let half = {vdd / 2}
meas tran t_hi_r when v(hi0)=$&half rise=1
meas tran t_hi_f when v(hi0)=$&half fall=1
meas tran t_lo_f when v(lo0)=$&half rise=1 td=1.5u
meas tran t_lo_r when v(lo0)=$&half fall=1 td=1.5u
meas tran t_hit_r when v(hi1)=$&half rise=1
meas tran t_lot_r when v(lo1)=$&half fall=1 td=1.5u
meas tran hi_rise find v(vc) at=t_hi_r
meas tran hi_fall find v(vc) at=t_hi_f
meas tran lo_rise find v(vc) at=t_lo_r
meas tran lo_fall find v(vc) at=t_lo_f
meas tran hi_track find v(vc) at=t_hit_r
meas tran lo_track find v(vc) at=t_lot_r
echo "v_hi_rise = $&hi_rise"
echo "v_hi_fall = $&hi_fall"
echo "v_lo_rise = $&lo_rise"
echo "v_lo_fall = $&lo_fall"
echo "v_hi_track = $&hi_track"
echo "v_lo_track = $&lo_track"
.endc
.end
"""


def read_table(path, columns):
    """Rows of an ngspice print file: index, sweep, then the columns asked for"""
    rows = []
    for line in Path(path).read_text().splitlines():
        tokens = line.split()
        if not tokens or not tokens[0].isdigit():
            continue
        try:
            values = [float(x) for x in tokens[1:]]
        except ValueError:
            raise RuntimeError(f"{path}: unreadable row {line!r}") from None
        if len(values) != columns + 1:
            raise RuntimeError(f"{path}: row {line!r} has {len(values)} values")
        rows.append(values)
    if len(rows) < 3:
        raise RuntimeError(f"{path}: {len(rows)} rows")
    return np.array(rows)


def simulate(setup, name, text):
    """Run one deck in its own folder"""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    bench.write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    started = time.time()
    try:
        figures, _ = bench.run_deck(deck, folder)
    except RuntimeError:
        # Retry a transient that stopped on a collapsed time step, once, with a quarter of
        # the step cap. Any other failure, or a second one, stops the bench.
        log = (folder / "ngspice.log").read_text()
        finer = finer_steps(text)
        if "Timestep too small" not in log or finer is None:
            raise
        print(f"{name}: time step too small, rerun with a quarter of the step cap", flush=True)
        (folder / "ngspice_first.log").write_text(log)
        deck.write_text(finer)
        figures, _ = bench.run_deck(deck, folder)
    cpu = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log_text(folder))
    spent = f", {float(cpu.group(1)):.0f} s of analysis" if cpu else ""
    print(f"{name} done in {time.time() - started:.0f} s{spent}", flush=True)
    return folder, figures


def log_text(folder):
    path = folder / "ngspice.log"
    return path.read_text() if path.exists() else ""


def finer_steps(text):
    """The same deck with a quarter of its transient step cap"""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) == 5 and tokens[0] == "tran":
            try:
                step = float(tokens[1]) / 4
            except ValueError:
                return None
            lines[index] = f"tran {step:.4e} {tokens[2]} 0 {step:.4e}"
            return "\n".join(lines) + "\n"
    return None


def need(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise RuntimeError(f"{deck}: no {name} printed")
    return figures[name]


def line_edges(folder, vdd, period):
    data = rawfile.read(folder / "line.raw")
    half = vdd / 2
    t_tap0 = measure.crossings(data["time"], data["v(xcore.tap0)"], half, "rise")
    t_tap16 = measure.crossings(data["time"], data["v(xcore.tap16)"], half, "rise")
    return edge_delays(t_tap0, t_tap16, period)


def longest_arrival(setup, band, index):
    """Source edge to tap 16 at vc = 0, from the last probe edge"""
    folder, _ = simulate(setup, f"probe_b{band}_{index}", probe_deck(setup, band))
    data = rawfile.read(folder / "line.raw")
    t_tap16 = measure.crossings(data["time"], data["v(xcore.tap16)"], setup.vdd / 2, "rise")
    arrivals = probe_arrivals(t_tap16, PROBE_PERIOD)
    print(f"band {band} probe at 0 V: tap 16 rises {' '.join(f'{a * 1e9:.3f}' for a in arrivals)} "
          f"ns after the reference edges", flush=True)
    return float(arrivals[-1])


def delay_chunk(setup, band, index, levels):
    """Delays at a run of levels in one transient, at a period that holds the band's slowest edge"""
    period = staircase_period(band, longest_arrival(setup, band, index))
    setup.periods[band] = period
    print(f"band {band} staircase at {period * 1e9:.1f} ns", flush=True)
    folder, _ = simulate(setup, f"stair_b{band}_{index}", staircase_deck(setup, band, period, levels))
    t_tap0, delays = line_edges(folder, setup.vdd, period)
    schedule, stop = staircase(setup.vdd, period, levels, setup.hold, setup.slow_hold,
                               setup.warmup, setup.knee_hold)
    found = level_delays(t_tap0, delays, schedule, stop, setup.settle)
    for vc, delay, edges, _, _ in found:
        print(f"band {band}, vc {vc:.3f} V: {delay * 1e9:.4f} ns, edges "
              f"{' '.join(f'{d * 1e9:.4f}' for d in edges)}", flush=True)
    check_settled(found, band)
    return [(vc, delay) for vc, delay, *_ in found]


def lag_run(setup, stepped):
    name = "lag_step" if stepped else "lag_plain"
    folder, _ = simulate(setup, name, lag_deck(setup, stepped))
    return line_edges(folder, setup.vdd, LAG_PERIOD)


def small_decks(setup):
    """Pump, node, detector and comparator, one after another"""
    results = {}
    folder, _ = simulate(setup, "pump", pump_deck(setup))
    table = read_table(folder / "pump.txt", 2)
    results["pump"] = table
    folder, _ = simulate(setup, "leak", node_deck(setup))
    results["leak"] = read_table(folder / "leak.txt", 1)
    _, results["cap"] = simulate(setup, "cap", cap_deck(setup))
    _, results["pfd"] = simulate(setup, "pfd", pfd_deck(setup))
    _, results["window"] = simulate(setup, "window", window_deck(setup))
    return results


def build_params(setup, bands, blocks, lag, header):
    vdd = setup.vdd
    delay = []
    for band, levels in enumerate(bands):
        points = sorted(levels)
        vc = np.array([p[0] for p in points])
        delay.append((vc, monotonic(vc, [p[1] for p in points], band)))

    # Pump: UP sources into vc, DN sinks from it
    pump = blocks["pump"]
    icp_vc, icp_up, icp_dn = pump[:, 0], pump[:, 1], pump[:, 2]
    if np.any(icp_up < -1e-9) or np.any(icp_dn < -1e-9):
        raise RuntimeError("a pump current flows the wrong way")
    icp_up, icp_dn = np.maximum(icp_up, 0), np.maximum(icp_dn, 0)

    leak = blocks["leak"]
    lo, hi = (share * vdd for share in WINDOW)
    leak_a = float(np.interp(0.5 * (lo + hi), leak[:, 0], leak[:, 1]))

    cap = need(blocks["cap"], "loop_cap", "cap")
    pfd = blocks["pfd"]
    reset = 0.5 * (need(pfd, "reset_up_ps", "pfd") + need(pfd, "reset_dn_ps", "pfd")) * PS
    detector = detector_table(pfd)

    window = blocks["window"]
    v_hi = need(window, "v_hi_rise", "window")
    v_lo = need(window, "v_lo_rise", "window")
    hyst = 0.5 * ((v_hi - need(window, "v_hi_fall", "window"))
                  + (v_lo - need(window, "v_lo_fall", "window")))
    track = 0.5 * ((need(window, "v_hi_track", "window") - v_hi)
                   + (v_lo - need(window, "v_lo_track", "window")))

    shares, offset, change = lag
    lag_list = [float(min(max(x, 0.0), 1.2)) for x in shares]

    extra = {
        "corner": setup.corner,
        "leak_range_a": [float(leak[:, 1].min()), float(leak[:, 1].max())],
        "lag_step_ahead_of_tap0_ps": float(offset / PS),
        "lag_delay_change_ps": float(change / PS),
        "reset_up_ps": need(pfd, "reset_up_ps", "pfd"),
        "reset_dn_ps": need(pfd, "reset_dn_ps", "pfd"),
        "band_periods_ns": [setup.periods[b] * 1e9 for b in range(4)],
    }
    return tekmel_model.Params(
        delay=delay, icp_vc=icp_vc, icp_up=icp_up, icp_dn=icp_dn, leak_a=leak_a, cap_f=cap,
        reset_s=reset, v_lo=v_lo, v_hi=v_hi, hyst_v=max(hyst, 0.0), track_v=max(track, 0.0),
        v0=KNEE * vdd, vdd=vdd, lag=lag_list, detector_error_s=detector[0],
        detector_width_s=detector[1], header=header, extra=extra)


# Model figures
def bandwidths(params, count=10):
    """Exact 3 dB points over the references and every band that holds them in the window"""
    low, high = params.v_lo - params.track_v, params.v_hi + params.track_v
    found = []
    for f_ref in np.linspace(F_LOW, F_HIGH, count):
        for band in range(tekmel_model.BANDS):
            beta_low, vc = tekmel_model.loop_beta(params, band, f_ref, pump="min")
            if vc is None or not low < vc < high:
                continue
            beta_high, _ = tekmel_model.loop_beta(params, band, f_ref, pump="max")
            found.append((f_ref, band, vc,
                          tekmel_model.bandwidth_hz(beta_low, f_ref, params.lag),
                          tekmel_model.bandwidth_hz(beta_high, f_ref, params.lag),
                          beta_low, beta_high))
    if not found:
        raise RuntimeError("no band holds any reference inside the window")
    covered = {f for f, *_ in found}
    if len(covered) < count:
        print(f"{count - len(covered)} of {count} references have no band inside the window",
              flush=True)
    return found


def start_list(params):
    """Fixed cases first, then random references; every start gets its own seed"""
    cases = []
    moves = (-THRESHOLD_MOVE, 0.0, THRESHOLD_MOVE)
    for f_ref in (F_LOW, F_HIGH):
        for low in moves:
            for high in moves:
                cases.append((f_ref, low, high, "range end"))

    # Just above each band's slow edge, where the next slower band must take over
    for band in range(1, tekmel_model.BANDS):
        period = params.band_delay(band, params.v_lo) + SLOW_EDGE_MARGIN
        if 1 / F_HIGH <= period <= 1 / F_LOW:
            for low in moves:
                cases.append((1 / period, low, 0.0, f"slow edge of band {band}"))
    rng = np.random.default_rng(SEED)
    while len(cases) < STARTS:
        cases.append((float(rng.uniform(F_LOW, F_HIGH)), 0.0, 0.0, "random"))
    return cases


def run_starts(params):
    rng = np.random.default_rng(SEED + 1)
    results = []
    for index, (f_ref, low, high, kind) in enumerate(start_list(params)):
        moved = dataclasses.replace(params, v_lo=params.v_lo + low, v_hi=params.v_hi + high)
        vc0 = float(rng.uniform(0, params.vdd))
        phase0 = float(rng.uniform(0, 1 / f_ref))
        divider = int(rng.integers(8))
        start = sequencer.wake_up(moved, f_ref, vc0, phase0, seed=index, divider_phase=divider)
        results.append((f_ref, low, high, kind, start))
        if start.outcome != "locked" or index % 25 == 0:
            print(f"start {index}: {f_ref / 1e6:.3f} MHz, thresholds {low * 1e3:+.0f}/"
                  f"{high * 1e3:+.0f} mV, {kind}: {start.outcome} in band {start.band} after "
                  f"{start.lock_time_s * 1e6:.2f} us, {start.trials} trials", flush=True)
    return results


def model_figures(params):
    found = bandwidths(params)
    low = min(found, key=lambda item: item[3])
    high = max(found, key=lambda item: item[4])
    print(f"lowest bandwidth at {low[0] / 1e6:.2f} MHz in band {low[1]}, vc {low[2]:.3f} V, "
          f"beta {low[5]:.3f}", flush=True)
    print(f"highest bandwidth at {high[0] / 1e6:.2f} MHz in band {high[1]}, vc {high[2]:.3f} V, "
          f"beta {high[6]:.3f}", flush=True)
    starts = run_starts(params)
    outcomes = [s.outcome for *_, s in starts]
    return {
        "lock_time_us": max(s.lock_time_s for *_, s in starts) * 1e6,
        "false_locks": sum(o != "locked" for o in outcomes),
        "harmonic_locks": outcomes.count("harmonic"),
        "cal_fails": outcomes.count("cal_fail"),
        "no_locks": outcomes.count("no_lock"),
        "starts": len(starts),
        "bw_min_mhz": low[3] / 1e6,
        "bw_max_mhz": high[4] / 1e6,
        "beta_min": low[5],
        "beta_max": high[6],
    }


def measure_corner(setup):
    """Every block figure of the corner, four ngspice processes at most"""
    chunks = []
    for band in range(tekmel_model.BANDS):
        for index in range(0, len(setup.levels), setup.chunk):
            chunks.append((band, index, setup.levels[index:index + setup.chunk]))

    # Start the bias-path and block runs first, so that their failures show early
    with ThreadPoolExecutor(max_workers=setup.workers) as pool:
        lag_jobs = [pool.submit(lag_run, setup, stepped) for stepped in (False, True)]
        block_job = pool.submit(small_decks, setup)
        delay_jobs = [pool.submit(delay_chunk, setup, *chunk) for chunk in chunks]

        # Stop at the first failure rather than after every run
        jobs = delay_jobs + lag_jobs + [block_job]
        done, _ = wait(jobs, return_when=FIRST_EXCEPTION)
        failed = [job for job in done if job.exception() is not None]
        if failed:
            for job in jobs:
                job.cancel()
            raise failed[0].exception()
        bands = [[] for _ in range(tekmel_model.BANDS)]
        for (band, _, _), job in zip(chunks, delay_jobs):
            bands[band] += job.result()
        (t_tap0, plain), (_, stepped) = [job.result() for job in lag_jobs]
        blocks = block_job.result()

    shares, offset, change = lag_shares(t_tap0, plain, stepped, lag_step_time(), setup.lag_after)
    print(f"bias path: {change / PS:.2f} ps for {LAG_STEP_V * 1e3:.0f} mV, edges after the step "
          f"carry {', '.join(f'{100 * x:.1f} %' for x in shares)}; step {offset / PS:.0f} ps "
          f"ahead of tap 0", flush=True)
    return bands, blocks, (shares, offset, change)


def corner_params(folder, header, leaves, vdd, corner, workers=WORKERS):
    """Measured parameters of one corner, for a bench that goes on to compare with the model"""
    setup = Setup(folder, header, leaves, vdd, corner)
    setup.workers = workers
    bands, blocks, lag = measure_corner(setup)
    text = (f"generated by tekmel.model_bench.corner_params at {corner} from the corner's "
            f"schematic block simulations")
    params = build_params(setup, bands, blocks, lag, text)
    params.save(setup.folder / "params.json")
    return params


def report_params(params):
    for band in range(tekmel_model.BANDS):
        d = [params.band_delay(band, v) * 1e9 for v in (0, params.v_lo, params.v_hi, params.vdd)]
        print(f"band {band}: {d[0]:.3f} ns at 0 V, {d[1]:.3f} at V_lo, {d[2]:.3f} at V_hi, "
              f"{d[3]:.3f} at VDD", flush=True)
    i_up, i_dn = params.icp(params.v_lo)
    print(f"Icp at V_lo: up {i_up * 1e6:.2f} uA, dn {i_dn * 1e6:.2f} uA", flush=True)
    lines = {
        "icp_up_vlo_ua": i_up * 1e6,
        "icp_dn_vlo_ua": i_dn * 1e6,
        "loop_cap_pf": params.cap_f * 1e12,
        "leak_na": params.leak_a * 1e9,
        "reset_ps": params.reset_s / PS,
        "v_lo_v": params.v_lo,
        "v_hi_v": params.v_hi,
        "hyst_mv": params.hyst_v * 1e3,
        "track_mv": params.track_v * 1e3,
        "lag_first_pct": 100 * params.lag[0],
        "lag_second_pct": 100 * params.lag[1] if len(params.lag) > 1 else 100.0,
    }
    for key, value in lines.items():
        print(f"{key} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description="block figures of one corner, then the loop model")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    parser.add_argument("--out", default=None)
    parser.add_argument("--params", default=None,
                        help="model these saved parameters instead of simulating")
    parser.add_argument("--save", default=None, help="also write the parameters here")
    parser.add_argument("--hold", type=int, default=HOLD,
                        help="reference cycles at each vc level of the staircase")
    parser.add_argument("--slow-hold", type=int, default=SLOW_HOLD,
                        help="cycles at a level after a step of more than 0.2 VDD")
    parser.add_argument("--knee-hold", type=int, default=KNEE_HOLD,
                        help="cycles at the level at the knee, where the bias path creeps")
    parser.add_argument("--settle", type=int, default=SETTLE_EDGES,
                        help="edges after a step that are left out of the level's delay")
    parser.add_argument("--warmup", type=int, default=WARMUP,
                        help="cycles added to the first level of each transient")
    parser.add_argument("--chunk", type=int, default=None,
                        help="levels in one transient; 1 starts every level from its operating point")
    parser.add_argument("--lag-after", type=int, default=LAG_AFTER,
                        help="edges simulated after the bias-path step")
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help="ngspice processes side by side")
    parser.add_argument("--levels", default=None,
                        help="comma-separated vc levels as fractions of VDD, highest first")
    args = parser.parse_args()

    if args.params:
        params = tekmel_model.Params.load(args.params)
        print(f"model bench on {args.params}", flush=True)
    else:
        if "SIGNOFF_DIR" in os.environ:
            setup = from_signoff()
        else:
            setup = standalone(args.corner, args.out or ROOT / "build" / "model" / args.corner)
        setup.hold, setup.slow_hold, setup.settle = args.hold, args.slow_hold, args.settle
        setup.knee_hold = args.knee_hold
        if args.levels:
            setup.levels = tuple(float(x) for x in args.levels.split(","))
        setup.chunk = args.chunk or len(setup.levels)
        setup.lag_after = args.lag_after
        setup.warmup = args.warmup
        setup.workers = min(max(args.workers, 1), WORKERS)
        print(f"model bench at {setup.corner}, {setup.vdd} V, in {setup.folder}", flush=True)
        bands, blocks, lag = measure_corner(setup)
        command = " ".join(["python3 -m tekmel.model_bench"] + sys.argv[1:])
        header = (f"generated by {command} from the {setup.corner} corner's schematic block "
                  f"simulations")
        params = build_params(setup, bands, blocks, lag, header)
        params.save(setup.folder / "params.json")
        if args.save:
            params.save(args.save)
    report_params(params)

    figures = model_figures(params)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
