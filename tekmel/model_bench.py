"""Model bench"""

import argparse
import dataclasses
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from model import calibration, sequencer, tekmel_model
from tekmel import bench, loop, measure, rawfile

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
PS = 1e-12

LEAVES = ["bias", "vic", "delay_cell", "combiner", "pfd", "cp", "window", "outbuf"]
HIERARCHY = ["delay_line", "tekmel_core"]
CORE_PINS = ("ref fclk fmon pre run track fclk_en trim1 trim0 gcal gain3 gain2 gain1 gain0 bias_en "
             "vc_high vc_low vc vdd 0")
WORKERS = 2
FIRST_EDGE = 4e-9
LOGIC_OHMS = 2000
LOGIC_LOAD = "2f"
EDGE = 150e-12
LOGIC_EDGE = 100e-12

# Cap the time step at a hundredth of the band's period. At a fiftieth the
# first-cut line stopped on a time step too small at the reference input.
STEPS_PER_CYCLE = 100

# Delay levels of each band as fractions of VDD, each with its period as a
# share of the band's centre period and its hold in edges. The lowest sits
# above the knee, so that the step to it never hands sl from one op-amp to the
# other, which made the bias path creep for about 200 ns. Every band keeps its
# own levels: a curve of delay against vbn - vbp pooled from band 3 and band 0
# missed band 1's and band 2's own levels at tt by up to 4.4 % in delay and
# 10 % in slope, because the running line's delay depends on the band's legs
# and not only on the DC bias.
LINE_LEVELS = {band: ((0.50, 1.1, 4), (0.39, 1.4, 3), (0.28, 2.1, 3))
               for band in (3, 0, 1, 2)}

# VDD has a run of its own, band 3 and then band 1. Bands 0 and 2 borrow those
# two points above their own levels through their bias sweeps, which only
# shapes the curve where a trial starts. The VIC's op-amp leaves its rail
# slowly, so band 3 took more than three edges to settle at 0.5 VDD after it,
# and a step up to VDD at the end of a band's run sped the line up behind its
# own edges until the reference pulse died.
TOP_SHARE = 0.45
TOP_BANDS = (3, 1)
TOP_HOLDS = (4, 5)

# After a band switch at VDD the line moved by 130 ps an edge for three edges at
# tt, so the VDD delays, which only set where a trial starts, are taken from the
# last two of five edges and must agree within this share of the delay
TOP_SETTLED_PCT = 2.0
SETTLE_EDGES = 1
KEPT_EDGES = 2
SETTLED_PCT = 1.0

# The second edge after a step carries 98 to 103 % of the change at the three
# corners, so a level's two kept edges need only agree within this share of it
LEVEL_SETTLED_PCT = 3.0
WARMUP_PCT = 0.1
FLAT_PCT = 0.2
STEP_AFTER = 0.4e-9

# The line narrows the reference's low phase by about 0.34 ns for each ns of
# delay, so the reference stays low for the longest share that the
# specification allows.
LOW_SHARE = 0.6

# Each level's period must hold the edge's flight from the source through the
# three shaping cells to tap 16, about 1.2 times the tap 0 to tap 16 delay, so
# that the level's last edge ends before the next step. Band 0 is the steepest,
# with 1.03 and 1.51 times its centre period at 0.39 and 0.28 VDD at tt.

# Reference period at the window centre of each band, from the band gains m_b
CENTRE_PERIOD = 16e-9
BAND_GAINS = (0.55, 0.66, 0.812, 1.01)

# Two settled edges of a steady line differ by up to 37 ps at tt (band 1 at
# 0 V) under the simulator's own time-step control, so they need only agree
# within this much.
EDGE_NOISE = 40e-12

# Bias-path step: band 3 at 62.5 MHz, 10 mV at the window centre level
LAG_BAND = 3
LAG_LEVEL = 1
LAG_PERIOD = 16e-9
LAG_STEP_V = 0.010
LAG_SETTLE = 2
LAG_BEFORE = 3
LAG_AFTER = 7
LAG_FINAL = 3
LAG_NOISE = 3 * PS
LAG_WHOLE = 0.995

# Detector: pairs 3 ns apart, the first two untimed
DETECTOR_OFFSETS_PS = (-200, -50, -10, 0, 10, 50, 200)
PAIR_SPACING = 3e-9
PAIR_FIRST = 4e-9
UNTIMED_PAIRS = 2
PAIR_EDGE = 1e-9
PAIR_HIGH = 2e-9
DETECTOR_STEP = 10e-12

# Window and knee as fractions of VDD, from the rppd ladders
WINDOW = (0.32, 0.46)
KNEE = 0.25
TRACK_V = 0.040

# Window ramps: 11 uV/ns keeps a 50 ns comparator delay under 1 mV of trip error
RAMP_TIME = 10e-6
RAMP_STEP = 10e-9

# Precharge and comparator delays: pre rises at PRE_AT through the logic's drive
# and holds for PRECHARGE_TIME, long enough at every corner to bring vc from 0 V to
# within a few millivolts of VDD, then gcal rises and vc falls under the
# calibration sink in band 3 at code 8, as in benches/cal.sp. The descent from
# VDD to V_lo takes about 3 us; the run stops at vc_low's rise or at the limit.
PRE_AT = 2e-9
PRECHARGE_TIME = 300e-9
DESCENT_LIMIT = 8e-6
PRECHARGE_BAND = 3

# A step cap of 1 ns moved the four output delays by 0.3 ns at most against 0.25 ns
# at tt and slow, and took a quarter of the CPU time (13 s against 43 to 52 s)
PRECHARGE_STEP = 1e-9

# The curve is kept on a 1 ns grid (0.05 mV of interpolation error on the RC
# charge) up to 1 mV short of VDD, and must come within 20 mV of it before pre falls
CURVE_STEP = 1e-9
CURVE_GAP = 1e-3
CURVE_SHORT = 20e-3
CURVE_START_V = 0.005

# Periods at which the bench prints the curve, as the logic's 4-cycle precharge at 62.5 MHz
PRINT_PERIOD = 16e-9
PRINT_PERIODS = 4

# DC sweeps, and the small-signal frequency of the capacitance
SWEEP_POINTS = 48
CAP_HZ = 1e6

# Equal gain codes, as on a VIC whose gain ports are unused, differ by DC noise only
GAIN_NOISE = 1e-4

# A calibration sink below this is taken as absent, not divided by
CAL_SINK_MIN = 0.1e-6

# Operating points of the DC decks go straight to source stepping. Both kinds of
# gmin stepping fail on the VIC and pump at the window centre and cost about
# 30 s before source stepping solves it in 3 s, at every point where a gain
# bit jumps. A deck that fails this way is run again with gmin stepping.
SOURCE_STEPPING = ".option gminsteps=0"

# The line and detector transients use KLU, which took 16 % less time than the
# default solver on the line deck and moved its tap edges by 8 ps at most, well
# inside the run's own edge noise
KLU = ".option klu"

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
        self.header = Path(header)
        self.leaves = Path(leaves)
        self.vdd = vdd
        self.corner = corner
        self.workers = WORKERS
        self.calibrated = True
        self._tap_loads = None

    def tap_loads(self):
        """Load copy of every tap from the combiner among the leaves, made once"""
        if self._tap_loads is None:
            self._tap_loads = tap_load_lines(self.leaves)
        return self._tap_loads

    def views(self):
        """Header and netlist includes that every deck of benches/ reads"""
        cells = [f".include {self.leaves}"]
        cells += [f".include {ROOT / 'cells' / (name + '.spice')}" for name in HIERARCHY]
        return f".include {self.header}\n", "\n".join(cells) + "\n"

    def includes(self, core=True):
        lines = [f".include {self.header}", f".include {self.leaves}"]
        if core:
            lines += [f".include {ROOT / 'cells' / (name + '.spice')}" for name in HIERARCHY]
        return "\n".join(lines)


def from_signoff():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    return Setup(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                 float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])


def standalone(corner, folder):
    folder = Path(folder).resolve()
    bench.prepare(folder, corner, cells=[])
    views = [f".include {ROOT / 'cells' / (leaf + '.spice')}" for leaf in LEAVES]
    (folder / "leaves.spice").write_text("\n".join(views) + "\n")
    return Setup(folder, folder / "header.spice", folder / "leaves.spice",
                 bench.CORNERS[corner]["vdd"], corner)


# Parameter files of the decks
def include_text(params, lines=(), method="trap", source_stepping=False, klu=False):
    """A deck's .include: integration method, netlist and control-side parameters, and sources"""
    text = [f".option method={method}"]
    if source_stepping:
        text.append(SOURCE_STEPPING)
    if klu:
        text.append(KLU)
    for name, value in params.items():
        text.append(f".param {name}={value:.6g}")
        text.append(f".csparam {name}_v={value:.6g}" if name in ("vdd", "vc_centre")
                    else f".csparam {name}={value:.6g}")
    text += list(lines)
    return "\n".join(text) + "\n"


def pwl(points):
    """PWL source text from (time, value) pairs, five to a line"""
    body = [f"{t:.6e} {v:.6g}" for t, v in points]
    rows = [" ".join(body[k:k + 5]) for k in range(0, len(body), 5)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def logic(name, value):
    """A logic output with real edges behind its own resistance"""
    return [f"v{name} {name}_drv 0 {value:.6g}", f"r{name} {name}_drv {name} {LOGIC_OHMS}",
            f"c{name} {name} 0 {LOGIC_LOAD}"]


def gain_bits(code, vdd):
    """Gain code bits as logic levels, gain3 first"""
    if not 0 <= code < calibration.CODES:
        raise ValueError(f"gain code {code} is outside 0 to {calibration.CODES - 1}")
    return [(f"gain{bit}", vdd if code >> bit & 1 else 0.0) for bit in (3, 2, 1, 0)]


# Tap loads of the combiner
# The line deck carries a copy of what each tap drives in the combiner netlist that
# the bench is given: the two stages of the tap buffer, every capacitor on their
# nets with its far end taken as ground, and the gates that the buffer's output
# drives, their other terminals on their bulk rail. The latches and the tree stay
# out, so the copy follows any resizing without a size written here.
LOAD_STAGES = 2
COMBINER = "combiner"


def netlist_lines(path, seen=None):
    """Lines of a netlist and of every file it includes, continuations joined, comments dropped"""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    if not path.exists():
        raise RuntimeError(f"netlist {path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].split("$ ")[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
            continue
        words = stripped.split()
        if words[0].lower() == ".include":
            name = words[1].strip("'\"")
            lines += netlist_lines(path.parent / name, seen)
            continue
        lines.append(stripped)
    return lines


def subcircuits(lines):
    """Ports and body lines of every subcircuit"""
    found = {}
    current = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def flat_elements(cells, name, nets=None, prefix=""):
    """Kit devices and two-terminal elements of a subcircuit with its instances expanded

    Each element is (kind, name, nets, rest), with nets renamed to the top level.
    """
    ports, body = cells[name]
    nets = nets or {port: port for port in ports}

    def outer(net):
        net = net.lower()
        return nets[net] if net in nets else f"{prefix}{net}"

    elements = []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            plain = [w for w in words[1:] if "=" not in w]
            model = plain[-1].lower()
            pins = plain[:-1]
            rest = [model] + [w for w in words[1:] if "=" in w]
            if model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(pins):
                    raise RuntimeError(f"{words[0]} has {len(pins)} pins, {model} {len(inner_ports)}")
                mapping = {port: outer(pin) for port, pin in zip(inner_ports, pins)}
                elements += flat_elements(cells, model, mapping, f"{prefix}{words[0].lower()}.")
            else:
                elements.append(("x", prefix + words[0].lower(), [outer(p) for p in pins], rest))
        elif kind in "cr":
            elements.append((kind, prefix + words[0].lower(), [outer(words[1]), outer(words[2])],
                             words[3:]))
        else:
            raise RuntimeError(f"{name}: no load copy for element {words[0]}")
    return elements


def mos(element):
    kind, _, nets, rest = element
    return kind == "x" and len(nets) == 4 and ("nmos" in rest[0] or "pmos" in rest[0])


def tap_load_lines(netlist):
    """SPICE lines of a load copy for every tap, from the combiner in the netlist"""
    cells = subcircuits(netlist_lines(netlist))
    if COMBINER not in cells:
        raise RuntimeError(f"{netlist} holds no {COMBINER} subcircuit")
    ports = cells[COMBINER][0]
    taps = [port for port in ports if re.fullmatch(r"tap\d+", port)]
    if len(taps) != 17 or "vdd" not in ports or "vss" not in ports:
        raise RuntimeError(f"the {COMBINER} ports {ports} lack tap0 to tap16, vdd or vss")
    elements = flat_elements(cells, COMBINER)
    # Refuse a tap that reaches anything but a gate or a capacitor
    for element in elements:
        if element[0] == "x" and not mos(element) and set(element[2]) & set(taps):
            raise RuntimeError(f"no load copy for {element[1]} on a tap")
        if mos(element) and {element[2][0], element[2][2]} & set(taps):
            raise RuntimeError(f"{element[1]} has its channel on a tap")
        if element[0] == "r" and set(element[2]) & set(taps):
            raise RuntimeError(f"no load copy for resistor {element[1]} on a tap")
    rails = {"vdd": "vdd", "vss": "0"}

    lines = []
    for tap in taps:
        def local(net, tap=tap):
            if net in rails:
                return rails[net]
            if net == tap:
                return tap
            return f"l{tap[3:]}_" + re.sub(r"[^a-z0-9_]", "_", net)

        # Follow the buffer's stages from the tap
        nets, devices, front = {tap}, [], {tap}
        for _ in range(LOAD_STAGES):
            stage = [e for e in elements if mos(e) and e[2][1] in front and e not in devices]
            devices += stage
            front = {net for e in stage for net in (e[2][0], e[2][2])
                     if net not in rails and net not in nets}
            nets |= front
        if len(devices) < 2 * LOAD_STAGES:
            raise RuntimeError(f"{tap} drives {len(devices)} devices in the {COMBINER}")
        gates = [e for e in elements if mos(e) and e[2][1] in nets and e not in devices]
        if any(set(e[2]) & set(taps) - {tap} for e in devices):
            raise RuntimeError(f"the buffer of {tap} reaches another tap")

        lines.append(f"* load copy of {tap}")
        for kind, name, pins, rest in devices:
            mapped = [local(net) for net in pins]
            lines.append(f"x{tap}_{name.replace('.', '_')} {' '.join(mapped)} {' '.join(rest)}")
        for kind, name, pins, rest in gates:
            bulk = local(pins[3]) if pins[3] in rails else "0"
            mapped = [bulk, local(pins[1]), bulk, bulk]
            lines.append(f"x{tap}_{name.replace('.', '_')} {' '.join(mapped)} {' '.join(rest)}")
        for kind, name, pins, rest in elements:
            if kind != "c" or not set(pins) & nets:
                continue
            mapped = [local(net) if net in nets or net in rails else "0" for net in pins]
            if mapped[0] != mapped[1]:
                lines.append(f"c{tap}_{name.replace('.', '_')} {' '.join(mapped)} {' '.join(rest)}")
    return lines


# Running line: levels, reference edges and the bias-path step
def band_period(band):
    """Reference period at a band's window centre, from its gain against band 3's"""
    return CENTRE_PERIOD * BAND_GAINS[3] / BAND_GAINS[band]


def line_schedule(vdd, band, lag=False):
    """Levels (start, hold, vc), reference falling edges with their periods, stop, and the lag step

    Each level starts just after a reference edge and ahead of its tap 0 edge. The
    lag level is split in two at its 10 mV step, and the second half is left out
    of the delay curve.
    """
    levels, curve, sources, periods = [], [], [], []
    t = FIRST_EDGE
    lag_at = None
    for index, (share, period_share, hold) in enumerate(LINE_LEVELS[band]):
        period = round(band_period(band) * period_share / 1e-10) * 1e-10
        vc = share * vdd
        if lag and index == LAG_LEVEL:
            period = LAG_PERIOD
            before = LAG_SETTLE + LAG_BEFORE
            lag_at = t + before * period + STEP_AFTER
            curve.append(len(levels))
            levels.append((t + STEP_AFTER, before, vc))
            levels.append((lag_at, LAG_AFTER, vc + LAG_STEP_V))
            hold = before + LAG_AFTER
        else:
            curve.append(len(levels))
            levels.append((t + STEP_AFTER, hold, vc))
        sources += [t + k * period for k in range(hold)]
        periods += [period] * hold
        t += hold * period
    return levels, curve, np.array(sources), np.array(periods), t + STEP_AFTER, lag_at


def top_schedule(vdd):
    """The top bands at VDD in one run, band 3 first; the band switches just after a reference edge"""
    levels, sources, periods, bands = [], [], [], []
    t = FIRST_EDGE
    for band, hold in zip(TOP_BANDS, TOP_HOLDS):
        period = round(band_period(band) * TOP_SHARE / 1e-10) * 1e-10
        levels.append((t + STEP_AFTER, hold, vdd))
        bands.append(band)
        sources += [t + k * period for k in range(hold)]
        periods += [period] * hold
        t += hold * period
    return levels, bands, np.array(sources), np.array(periods), t + STEP_AFTER


def reference_source(vdd, sources, periods):
    """Reference falling at each edge and low for its low share"""
    edges = [(0.0, vdd)]
    for t, period in zip(sources, periods):
        low = t + LOW_SHARE * period
        edges += [(t, vdd), (t + EDGE, 0.0), (low, 0.0), (low + EDGE, vdd)]
    return f"vsource src 0 {pwl(edges)}"


def line_include(vdd, band, lag=False, loads=()):
    levels, _, sources, periods, stop, lag_at = line_schedule(vdd, band, lag)

    # vc steps between levels in 50 ps
    points = [(0.0, levels[0][2])]
    for (start, _, value), (_, _, before) in zip(levels[1:], levels[:-1]):
        points += [(start - 50e-12, before), (start, value)]
    lines = [f"vvc vc_hold 0 {pwl(points)}", reference_source(vdd, sources, periods)]
    lines += logic("trim1", vdd if band >= 2 else 0.0) + logic("trim0", vdd if band % 2 else 0.0)
    for name, value in gain_bits(calibration.CAL_CODE, vdd):
        lines += logic(name, value)
    lines += list(loads)
    step = round(band_period(band) / STEPS_PER_CYCLE / 1e-12) * 1e-12
    return include_text({"vdd": vdd, "tstep": step, "tstop": stop}, lines, klu=True)


def top_include(vdd, loads=()):
    levels, bands, sources, periods, stop = top_schedule(vdd)

    # Trim bits step with each band, behind the logic's resistance
    lines = [f"vvc vc_hold 0 {vdd:.6g}", reference_source(vdd, sources, periods)]
    for name, bit in (("trim1", 2), ("trim0", 1)):
        points = [(0.0, vdd if bands[0] & bit else 0.0)]
        for (start, _, _), band, before in zip(levels[1:], bands[1:], bands[:-1]):
            points += [(start - 50e-12, vdd if before & bit else 0.0),
                       (start, vdd if band & bit else 0.0)]
        lines += [f"v{name} {name}_drv 0 {pwl(points)}", f"r{name} {name}_drv {name} {LOGIC_OHMS}",
                  f"c{name} {name} 0 {LOGIC_LOAD}"]
    for name, value in gain_bits(calibration.CAL_CODE, vdd):
        lines += logic(name, value)
    lines += list(loads)
    step = round(band_period(tekmel_model.BANDS - 1) * TOP_SHARE / STEPS_PER_CYCLE / 1e-12) * 1e-12
    return include_text({"vdd": vdd, "tstep": step, "tstop": stop}, lines, klu=True)


def edge_delays(t_tap0, t_tap16, sources):
    """Tap 0 to tap 16 delay of each edge, the k-th rises paired with the k-th source edge"""
    t_tap0 = np.asarray(t_tap0, dtype=float)
    t_tap16 = np.asarray(t_tap16, dtype=float)
    sources = np.asarray(sources, dtype=float)
    if t_tap0.size == 0:
        raise ValueError("no edge reached tap 0")
    if t_tap16.size == 0:
        raise ValueError(f"{t_tap0.size} edges at tap 0 and none at tap 16: the edges die in the line")
    if t_tap16.size > t_tap0.size:
        raise ValueError(f"{t_tap16.size} tap 16 edges for {t_tap0.size} tap 0 edges")
    if t_tap0.size > sources.size:
        raise ValueError(f"{t_tap0.size} tap 0 edges for {sources.size} reference edges")

    # Each tap 0 edge must follow its own source edge within half the gap to the next
    gaps = np.diff(np.append(sources, np.inf))[:t_tap0.size]
    lead = t_tap0 - sources[:t_tap0.size]
    if np.any(lead <= 0) or np.any(lead >= 0.5 * gaps):
        raise ValueError("a tap 0 edge does not follow its reference edge: an edge was lost")
    count = t_tap16.size
    delays = t_tap16 - t_tap0[:count]
    if np.any(delays <= 0):
        raise ValueError("a tap 16 edge comes before its tap 0 edge")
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


def check_settled(levels, band, floor_pct=0.0):
    """Last two settled edges of a level must agree, against the step, the warm-up or the noise"""
    for index, (vc, delay, _, _, settled) in enumerate(levels):
        if settled.size < 2:
            raise RuntimeError(f"band {band}, vc {vc:.3f} V: {settled.size} settled edge, "
                               f"two are needed to see that the level has settled")
        if index:
            step = abs(delay - levels[index - 1][1])
            allowed = max(LEVEL_SETTLED_PCT / 100 * step, EDGE_NOISE, floor_pct / 100 * delay)
        else:
            step = delay
            allowed = max(WARMUP_PCT / 100 * delay, EDGE_NOISE)
        spread = abs(settled[-1] - settled[-2])
        if spread > allowed:
            raise RuntimeError(f"band {band}, vc {vc:.3f} V: settled edges differ by "
                               f"{spread / PS:.1f} ps against a step of {step / PS:.0f} ps")


def lag_shares(t_tap0, delays, at, before=LAG_BEFORE, after=LAG_AFTER, final=LAG_FINAL):
    """Share of the final delay change carried by each edge from the first after the step

    The change is taken against the mean of the settled edges just before the step.
    """
    t_tap0 = np.asarray(t_tap0, dtype=float)
    delays = np.asarray(delays, dtype=float)
    first = int(np.searchsorted(t_tap0, at))
    last = first + after
    if first < before or delays.size < last:
        raise RuntimeError(f"need {before} edges before the step and {after} after it, "
                           f"have {min(first, delays.size)} and {max(delays.size - first, 0)}")
    change = delays[first:last] - float(np.mean(delays[first - before:first]))
    settled = change[after - final:]
    total = float(np.mean(settled))
    if abs(total) < 1 * PS:
        raise RuntimeError(f"the vc step moved the delay by only {total / PS:.2f} ps")

    # Judge the trend of the last edges against its own uncertainty, since a running
    # line wobbles by several ps from edge to edge
    n = np.arange(final, dtype=float)
    slope, offset = np.polyfit(n, settled, 1)
    residual = settled - (offset + slope * n)
    error = math.sqrt(float(np.sum(residual ** 2)) / (final - 2) / float(np.sum((n - n.mean()) ** 2)))
    span = final - 1
    if abs(slope) * span > SETTLED_PCT / 100 * abs(total) + max(3 * error * span, LAG_NOISE):
        raise RuntimeError(f"the delay change still moves over the last {final} edges: "
                           f"{np.round(settled / PS, 2)} ps")

    # Keep the edges up to the first that carries the whole change
    shares = change[:after - final] / total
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


# Delay curve from the levels and the bias sweep
BIAS_NOISE_V = 0.5e-3


def bias_coordinate(table, band):
    """vbn less vbp against vc, which rises with the cell current; DC noise below the knee is clamped"""
    vc, vbn, vbp = table[:, 0], table[:, 1], table[:, 2]
    x = vbn - vbp
    if np.any(np.diff(vc) <= 0):
        raise RuntimeError(f"band {band} bias sweep: vc does not rise")
    drop = np.maximum.accumulate(x) - x
    if np.any(drop > BIAS_NOISE_V):
        k = int(np.argmax(drop))
        raise RuntimeError(f"band {band} bias falls by {drop[k] * 1e3:.2f} mV at {vc[k]:.3f} V "
                           f"as vc rises")
    return vc, np.maximum.accumulate(x)


def level_points(levels, table, band):
    """Levels of one band as (bias coordinate, delay), through that band's bias sweep"""
    vc_grid, x_grid = bias_coordinate(table, band)
    return [(float(np.interp(vc, vc_grid, x_grid)), delay) for vc, delay in levels]


def pooled_levels(measured, tables):
    """Levels taken in any band, (band, vc, delay), as (bias coordinate, delay)"""
    points = []
    for band, vc, delay in measured:
        if not 0 <= band < len(tables):
            raise RuntimeError(f"a level names band {band}, which has no bias sweep")
        points += level_points([(vc, delay)], tables[band], band)
    return points


def band_points(measured, top, tables, band):
    """A band's own levels, and the other bands' VDD levels above them, as (bias coordinate, delay)

    Both lists hold (band, vc, delay); measured has the line runs' levels and top the VDD run's.
    """
    own = level_points([(vc, d) for b, vc, d in measured + top if b == band], tables[band], band)
    if not own:
        raise RuntimeError(f"band {band} has no delay level of its own")
    highest = max(x for x, _ in own)
    others = pooled_levels([level for level in top if level[0] != band], tables)
    return own + [(x, d) for x, d in others if x > highest]


def band_curve(points, table, band):
    """D_b(vc) on the bias sweep's grid, from log delay against the bias coordinate

    The knee and the VIC's top end bend the bias against vc, but not the delay
    against the bias, so the few levels are joined in that coordinate. Below the
    lowest level the end segment's law is carried on, at most half a segment.
    """
    vc_grid, x_grid = bias_coordinate(table, band)
    points = sorted((float(x), delay) for x, delay in points)
    x = np.array([p[0] for p in points])
    log_delay = np.log([p[1] for p in points])
    if x.size < 3 or np.any(np.diff(x) <= 0):
        raise RuntimeError(f"band {band}: the levels do not give three distinct bias points")
    if np.any(np.diff(log_delay) >= 0):
        raise RuntimeError(f"band {band}: the delay does not fall as the cell current rises: "
                           f"{np.round(np.exp(log_delay) * 1e9, 3)} ns")
    slopes = tekmel_model.monotone_slopes(x, log_delay)
    reach = 0.5 * (x[1] - x[0])
    if x_grid[0] < x[0] - reach or x_grid[-1] > x[-1] + 1e-4:
        raise RuntimeError(f"band {band}: the bias sweep runs from {x_grid[0]:.4f} to "
                           f"{x_grid[-1]:.4f} V, beyond the levels' {x[0]:.4f} to {x[-1]:.4f} V")
    rate = (log_delay[1] - log_delay[0]) / (x[1] - x[0])
    delay = []
    for value in x_grid:
        if value < x[0]:
            delay.append(math.exp(log_delay[0] + rate * (value - x[0])))
        else:
            delay.append(math.exp(tekmel_model.monotone_cubic(x, log_delay, slopes, value)[0]))
    return vc_grid, monotonic(vc_grid, delay, band)


# Small decks
def sweep_step(vdd):
    return vdd / SWEEP_POINTS


def bias_include(vdd):
    return include_text({"vdd": vdd, "vc_step": sweep_step(vdd)}, source_stepping=True)


def pump_include(vdd):
    return include_text({"vdd": vdd, "vc_step": sweep_step(vdd)}, source_stepping=True)


def gain_include(vdd):
    return include_text({"vdd": vdd, "vc_centre": 0.5 * sum(WINDOW) * vdd}, source_stepping=True)


def node_include(vdd):
    centre = 0.5 * sum(WINDOW) * vdd
    lines = []
    for name, value in (("pre", 0.0), ("run", 0.0), ("track", 0.0), ("fclk_en", 0.0),
                        ("bias_en", vdd), ("trim1", vdd), ("trim0", 0.0), ("gcal", 0.0)):
        lines += logic(name, value)
    for name, value in gain_bits(calibration.CAL_CODE, vdd):
        lines += logic(name, value)
    return include_text({"vdd": vdd, "vc_step": sweep_step(vdd), "vc_centre": centre,
                         "ac_hz": CAP_HZ}, lines, source_stepping=True)


def window_include(vdd):
    lo, hi = (share * vdd for share in WINDOW)
    lo_a, lo_b = lo - TRACK_V - 0.03, lo + 0.03
    hi_a, hi_b = hi - 0.03, hi + TRACK_V + 0.03
    r = RAMP_TIME
    points = [(0, 0.2), (0.05 * r, 0.2), (0.15 * r, lo_a), (1.15 * r, lo_b), (1.25 * r, hi_a),
              (2.25 * r, hi_b), (2.35 * r, 0.8), (2.4 * r, 0.8), (2.5 * r, hi_b), (3.5 * r, hi_a),
              (3.6 * r, lo_b), (4.6 * r, lo_a), (4.7 * r, 0.2)]
    return include_text({"vdd": vdd, "tstep": RAMP_STEP / 10, "tstop": 4.7 * r,
                         "tmax": RAMP_STEP, "t_low": 0.075 * r},
                        [f"vvc vc 0 {pwl(points)}"])


def precharge_include(vdd):
    """pre from PRE_AT to the release, then gcal; the loop capacitor as the core has it"""
    release = PRE_AT + PRECHARGE_TIME
    edge = LOGIC_EDGE
    lines = [f"vpre pre_drv 0 {pwl([(0.0, 0.0), (PRE_AT, 0.0), (PRE_AT + edge, vdd), (release, vdd), (release + edge, 0.0)])}",
             f"rpre pre_drv pre {LOGIC_OHMS}", f"cpre pre 0 {LOGIC_LOAD}",
             f"vgcal gcal_drv 0 {pwl([(0.0, 0.0), (release, 0.0), (release + edge, vdd)])}",
             f"rgcal gcal_drv gcal {LOGIC_OHMS}", f"cgcal gcal 0 {LOGIC_LOAD}"]
    for name, value in (("track", 0.0), ("bias_en", vdd),
                        ("trim1", vdd if PRECHARGE_BAND >= 2 else 0.0),
                        ("trim0", vdd if PRECHARGE_BAND % 2 else 0.0)):
        lines += logic(name, value)
    for name, value in gain_bits(calibration.CAL_CODE, vdd):
        lines += logic(name, value)
    values = {"vdd": vdd, "half": vdd / 2, "tstep": PRECHARGE_STEP,
              "tstop": release + DESCENT_LIMIT, "tmax": PRECHARGE_STEP}
    for rail, (width, length) in loop.loop_capacitor().items():
        values[f"loop_cap_{rail}_w"] = width
        values[f"loop_cap_{rail}_l"] = length
    return include_text(values, lines)


def precharge_events(data, vdd):
    """pre's rise and fall, and each comparator output's first crossing of VDD/2 on
    the precharge (vc_high's rise, vc_low's fall) and on the descent (vc_high's fall,
    vc_low's rise); a crossing that is missing stops the bench"""
    half = vdd / 2
    t = data["time"]
    found = {}
    for name, trace, edge in (("pre_rise", "v(pre)", "rise"), ("release", "v(pre)", "fall")):
        times = measure.crossings(t, data[trace], half, edge)
        if times.size == 0:
            raise RuntimeError(f"precharge run: pre never {'rose' if edge == 'rise' else 'fell'}")
        found[name] = float(times[0])
    if found["release"] <= found["pre_rise"]:
        raise RuntimeError("precharge run: pre fell before it rose")
    for name, trace, edge, descent in (("high_rise", "v(vc_high)", "rise", False),
                                       ("low_fall", "v(vc_low)", "fall", False),
                                       ("high_fall", "v(vc_high)", "fall", True),
                                       ("low_rise", "v(vc_low)", "rise", True)):
        times = measure.crossings(t, data[trace], half, edge)
        lower, upper = (found["release"], math.inf) if descent else (found["pre_rise"], found["release"])
        times = times[(times > lower) & (times < upper)]
        if times.size == 0:
            phase = "on the descent under the calibration sink" if descent else "on the precharge"
            past = {"rise": "rose", "fall": "fell"}[edge]
            raise RuntimeError(f"precharge run: {trace[2:-1]} never {past} {phase}")
        found[name] = float(times[0])
    return found


def precharge_curve(data, events, vdd):
    """vc against time from pre's rise on a CURVE_STEP grid, until vc is within CURVE_GAP
    of VDD or pre falls; points where the simulator's noise stalls vc are dropped so the
    curve rises strictly"""
    start, release = events["pre_rise"], events["release"]
    grid = start + np.arange(0.0, release - start, CURVE_STEP)
    vc = np.interp(grid, data["time"], data["v(vc)"])
    if abs(vc[0]) > CURVE_START_V:
        raise RuntimeError(f"precharge run: vc is {vc[0] * 1e3:.1f} mV as pre rises, not 0 V")
    if vc.max() < vdd - CURVE_SHORT:
        raise RuntimeError(f"precharge run: vc reached only {vc.max():.4f} V of {vdd} V before "
                           f"pre fell; lengthen PRECHARGE_TIME")
    near = np.flatnonzero(vc >= vdd - CURVE_GAP)
    if near.size:
        grid, vc = grid[:near[0] + 1], vc[:near[0] + 1]
    keep = [0]
    for k in range(1, vc.size):
        if vc[k] > vc[keep[-1]]:
            keep.append(k)
    return grid[keep] - start, vc[keep]


def comparator_delays(data, events, trips):
    """Each output's crossing less the time vc crossed its static trip point

    trips gives the model's trip point of each transition: V_hi for vc_high's rise,
    V_hi less the hysteresis for its fall, V_lo less the hysteresis for vc_low's
    rise and V_lo for its fall. The rises of vc_high and falls of vc_low are taken
    on the precharge, the others on the descent under the calibration sink.
    """
    t, vc = data["time"], data["v(vc)"]
    delays = {}
    for name, vc_edge, descent in (("high_rise", "rise", False), ("low_fall", "rise", False),
                                   ("high_fall", "fall", True), ("low_rise", "fall", True)):
        lower, upper = ((events["release"], math.inf) if descent
                        else (events["pre_rise"], events["release"]))
        times = measure.crossings(t, vc, trips[name], vc_edge)
        times = times[(times > lower) & (times < upper)]
        if times.size == 0:
            raise RuntimeError(f"precharge run: vc never crossed {trips[name]:.4f} V "
                               f"({name.replace('_', ' ')} trip point)")
        delay = events[name] - float(times[0])
        if delay < 0:
            raise RuntimeError(f"precharge run: the {name.replace('_', ' ')} came "
                               f"{-delay * 1e9:.2f} ns before vc crossed its trip point "
                               f"{trips[name]:.4f} V")
        delays[name] = delay
    return delays


def model_trips(v_lo, v_hi, hyst):
    """The model's trip point of each comparator transition"""
    return {"high_rise": v_hi, "high_fall": v_hi - hyst, "low_rise": v_lo - hyst, "low_fall": v_lo}


def pair_times():
    """Reference edge of each pair, the untimed ones first"""
    count = UNTIMED_PAIRS + len(DETECTOR_OFFSETS_PS)
    return PAIR_FIRST + np.arange(count) * PAIR_SPACING


def pfd_include(vdd):
    starts = pair_times()
    offsets = [0.0] * UNTIMED_PAIRS + [k * PS for k in DETECTOR_OFFSETS_PS]
    ref, fb = [(0.0, 0.0)], [(0.0, 0.0)]
    for t, offset in zip(starts, offsets):
        for points, at in ((ref, t), (fb, t + offset)):
            points += [(at, 0.0), (at + PAIR_EDGE, vdd), (at + PAIR_HIGH, vdd),
                       (at + PAIR_HIGH + PAIR_EDGE, 0.0)]
    stop = starts[-1] + PAIR_SPACING
    lines = [f"vr sr 0 {pwl(ref)}", f"vf sf 0 {pwl(fb)}"]
    return include_text({"vdd": vdd, "vc_hold": 0.39 * vdd, "tstep": DETECTOR_STEP,
                         "tstop": stop}, lines, klu=True)


def detector_widths(t, upb, dn, vdd, starts=None):
    """UP and DN gate widths of each timed pair, from the pump-gate waveforms"""
    starts = pair_times() if starts is None else np.asarray(starts)
    half = vdd / 2
    up_on = measure.crossings(t, upb, half, "fall")
    up_off = measure.crossings(t, upb, half, "rise")
    dn_on = measure.crossings(t, dn, half, "rise")
    dn_off = measure.crossings(t, dn, half, "fall")
    widths = []
    for k, start in enumerate(starts[UNTIMED_PAIRS:]):
        low, high = start - 0.5 * PAIR_SPACING, start + 0.75 * PAIR_SPACING
        pulse = []
        for on, off, name in ((up_on, up_off, "UP"), (dn_on, dn_off, "DN")):
            rise = on[(on > low) & (on < high)]
            if rise.size != 1:
                raise RuntimeError(f"detector pair {k}: {rise.size} {name} pulses")
            end = off[(off > rise[0]) & (off < high)]
            if end.size == 0:
                raise RuntimeError(f"detector pair {k}: {name} does not end")
            pulse.append(float(end[0] - rise[0]))
        widths.append(tuple(pulse))
    return widths


def detector_transfer(widths):
    """Phase errors and UP less DN gate widths, in seconds, and the reset pulses at zero"""
    if len(widths) != len(DETECTOR_OFFSETS_PS):
        raise RuntimeError(f"{len(widths)} detector pairs for {len(DETECTOR_OFFSETS_PS)} offsets")
    errors = np.array(DETECTOR_OFFSETS_PS, dtype=float) * PS
    difference = np.array([up - dn for up, dn in widths])
    zero = DETECTOR_OFFSETS_PS.index(0)
    return errors, difference, widths[zero]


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


def cal_sink(table):
    """Calibration sink against vc, positive when it pulls vc down; an absent sink fails"""
    vc, sink = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(sink)):
        raise RuntimeError("calibration sink: a value is not finite")
    if float(np.max(sink)) < CAL_SINK_MIN:
        raise RuntimeError(f"calibration sink: at most {np.max(sink) * 1e9:.3g} nA with gcal high, "
                           f"so the pump has no calibration sink to count with")
    return vc, sink


def gain_ratios(tables):
    """Icp at each code over Icp at the calibration code, the mean of UP and DN

    Each table is one sweep of gain1 inside gain0 at one setting of gain3 and
    gain2, so its rows are the codes 0, 2, 1 and 3 above the high bits.
    """
    if len(tables) != 4 or any(table.shape[0] != 4 for table in tables):
        raise RuntimeError("pump: the gain sweeps need four tables of four codes")
    icp = np.zeros(calibration.CODES)
    for high, table in enumerate(tables):
        for row, low in enumerate((0, 2, 1, 3)):
            up, dn = table[row, 1], table[row, 2]
            if up < 0 or dn < 0:
                raise RuntimeError(f"pump at code {4 * high + low}: a current flows the wrong way")
            icp[4 * high + low] = 0.5 * (up + dn)
    if icp[calibration.CAL_CODE] <= 0:
        raise RuntimeError("pump: no current at the calibration code")
    ratios = icp / icp[calibration.CAL_CODE]
    if np.any(np.diff(ratios) < -GAIN_NOISE):
        raise RuntimeError(f"pump: Icp falls as the gain code rises: {np.round(ratios, 3)}")
    return [float(r) for r in ratios]


def run_bench(setup, deck, include, name=None):
    """Copy a deck of benches/ and its parameters into its own folder and run it"""
    name = name or Path(deck).stem
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    bench.write_spiceinit(folder)
    header, cells = setup.views()
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    shutil.copy(BENCHES / deck, folder / deck)
    parameters = folder / (Path(deck).stem + ".inc")
    parameters.write_text(include)
    started = time.time()
    try:
        figures, _ = bench.run_deck(folder / deck, folder)
    except RuntimeError:
        # Retry a transient that stopped on a collapsed time step, once, with gear
        # integration at the same step cap. The line's stalls came from trapezoidal
        # ringing on a bias node; a quarter of the step cap cost four runs.
        log = log_text(folder)
        retry = retried_include(include, log)
        if retry is None:
            raise
        print(f"{name}: {retry[0]}", flush=True)
        (folder / "ngspice_first.log").write_text(log)
        parameters.write_text(retry[1])
        figures, _ = bench.run_deck(folder / deck, folder)
    cpu = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log_text(folder))
    spent = f", {float(cpu.group(1)):.0f} s of analysis" if cpu else ""
    print(f"{name} done in {time.time() - started:.0f} s{spent}", flush=True)
    return folder, figures


def retried_include(include, log):
    """What to change for the one retry of a failed deck, and the new include, or None"""
    if "Timestep too small" in log:
        gear = include.replace(".option method=trap", ".option method=gear")
        if gear != include:
            return "time step too small, rerun with gear integration", gear
    if SOURCE_STEPPING + "\n" in include:
        return ("failed with source stepping alone, rerun with gmin stepping",
                include.replace(SOURCE_STEPPING + "\n", ""))
    return None


def log_text(folder):
    path = folder / "ngspice.log"
    return path.read_text() if path.exists() else ""


def need(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise RuntimeError(f"{deck}: no {name} printed")
    return figures[name]


# Runs
def line_run(setup, band):
    """Delays of every level of one band, and the bias-path step in band 3"""
    lag = band == LAG_BAND
    folder, _ = run_bench(setup, "model_line.sp",
                          line_include(setup.vdd, band, lag, setup.tap_loads()),
                          name=f"line_b{band}")
    levels, curve, sources, _, stop, lag_at = line_schedule(setup.vdd, band, lag)
    data = rawfile.read(folder / "line.raw")
    half = setup.vdd / 2
    t_tap0 = measure.crossings(data["time"], data["v(tap0)"], half, "rise")
    t_tap16 = measure.crossings(data["time"], data["v(tap16)"], half, "rise")
    t_tap0, delays = edge_delays(t_tap0, t_tap16, sources)
    found = level_delays(t_tap0, delays, levels, stop, SETTLE_EDGES)
    for vc, delay, edges, _, _ in found:
        print(f"band {band}, vc {vc:.3f} V: {delay * 1e9:.4f} ns, edges "
              f"{' '.join(f'{d * 1e9:.4f}' for d in edges)}", flush=True)
    check_settled(found, band)
    points = [(found[k][0], found[k][1]) for k in curve]
    lag_result = lag_shares(t_tap0, delays, lag_at) if lag else None
    return points, lag_result


def top_run(setup):
    """Delay of every band at VDD"""
    folder, _ = run_bench(setup, "model_line.sp", top_include(setup.vdd, setup.tap_loads()),
                          name="line_top")
    levels, bands, sources, _, stop = top_schedule(setup.vdd)
    data = rawfile.read(folder / "line.raw")
    half = setup.vdd / 2
    t_tap0 = measure.crossings(data["time"], data["v(tap0)"], half, "rise")
    t_tap16 = measure.crossings(data["time"], data["v(tap16)"], half, "rise")
    t_tap0, delays = edge_delays(t_tap0, t_tap16, sources)
    found = level_delays(t_tap0, delays, levels, stop, SETTLE_EDGES)
    for band, (vc, delay, edges, _, _) in zip(bands, found):
        print(f"band {band}, vc {vc:.3f} V: {delay * 1e9:.4f} ns, edges "
              f"{' '.join(f'{d * 1e9:.4f}' for d in edges)}", flush=True)
    check_settled(found, "3 to 0 at VDD", TOP_SETTLED_PCT)
    return {band: (vc, delay) for band, (vc, delay, *_) in zip(bands, found)}


def bias_run(setup):
    folder, _ = run_bench(setup, "model_bias.sp", bias_include(setup.vdd))
    return [read_table(folder / f"bias_b{band}.txt", 3) for band in range(tekmel_model.BANDS)]


def pump_run(setup):
    folder, _ = run_bench(setup, "model_pump.sp", pump_include(setup.vdd))
    table = read_table(folder / "pump.txt", 3)
    if setup.calibrated:
        cal_sink(table[:, [0, 3]])
    return table


def gain_run(setup):
    folder, _ = run_bench(setup, "model_gain.sp", gain_include(setup.vdd))
    return [read_table(folder / f"gain_h{high}.txt", 2) for high in range(4)]


def node_run(setup):
    folder, figures = run_bench(setup, "model_node.sp", node_include(setup.vdd))
    return read_table(folder / "leak.txt", 1), need(figures, "loop_cap", "node")


def pfd_run(setup):
    folder, _ = run_bench(setup, "model_pfd.sp", pfd_include(setup.vdd))
    data = rawfile.read(folder / "pfd.raw")
    return detector_widths(data["time"], data["v(upb)"], data["v(dn)"], setup.vdd)


def window_run(setup):
    _, figures = run_bench(setup, "model_window.sp", window_include(setup.vdd))
    return figures


def precharge_run(setup):
    """Traces of the precharge and descent, and the outputs' crossings"""
    folder, _ = run_bench(setup, "model_precharge.sp", precharge_include(setup.vdd))
    data = rawfile.read(folder / "precharge.raw")
    events = precharge_events(data, setup.vdd)
    after = [float(np.interp(events["pre_rise"] + k * PRINT_PERIOD, data["time"], data["v(vc)"]))
             for k in range(1, PRINT_PERIODS + 1)]
    print(f"precharge from 0 V: vc {', '.join(f'{v:.3f}' for v in after)} V after 1 to "
          f"{PRINT_PERIODS} periods of {PRINT_PERIOD * 1e9:.0f} ns; vc_high rose "
          f"{(events['high_rise'] - events['pre_rise']) * 1e9:.1f} ns and vc_low fell "
          f"{(events['low_fall'] - events['pre_rise']) * 1e9:.1f} ns after pre", flush=True)
    return data, events


def measure_corner(setup):
    """Every block figure of the corner, two ngspice processes at most

    The pump runs first and alone, so that a missing calibration sink stops the
    bench before the long runs start.
    """
    jobs = {"pump": pump_run(setup)}
    with ThreadPoolExecutor(max_workers=setup.workers) as pool:
        jobs.update({f"line{band}": pool.submit(line_run, setup, band) for band in LINE_LEVELS})
        jobs["top"] = pool.submit(top_run, setup)
        for name, run in (("bias", bias_run), ("gain", gain_run), ("pfd", pfd_run),
                          ("node", node_run), ("window", window_run),
                          ("precharge", precharge_run)):
            jobs[name] = pool.submit(run, setup)

        # Stop at the first failure rather than after every run
        futures = [job for name, job in jobs.items() if name != "pump"]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [job for job in done if job.exception() is not None]
        if failed:
            for job in futures:
                job.cancel()
            raise failed[0].exception()
        return {name: job if name == "pump" else job.result() for name, job in jobs.items()}


def wrong_way(icp_up, icp_dn, share=0.01):
    """Refuse a pump current that flows the wrong way by more than a leak

    At vc = 0 the DN sink and at VDD the UP source have no voltage left and read a
    nanoampere or so of leakage the wrong way, so only a reversal larger than one
    per cent of the largest current counts.
    """
    largest = max(float(np.max(icp_up)), float(np.max(icp_dn)))
    if largest <= 0:
        raise RuntimeError("the pump carries no current")
    if np.any(icp_up < -share * largest) or np.any(icp_dn < -share * largest):
        raise RuntimeError("a pump current flows the wrong way")


def measured_levels(runs):
    """Every delay level of the line runs as (band, vc, delay)"""
    measured = []
    for band in LINE_LEVELS:
        measured += [(band, vc, d) for vc, d in runs[f"line{band}"][0]]
    return measured


def build_params(setup, runs, header, calibrated=True):
    vdd = setup.vdd
    tables = runs["bias"]
    measured = measured_levels(runs)
    top = [(band, vc, d) for band, (vc, d) in runs["top"].items()]
    delay = [band_curve(band_points(measured, top, tables, band), tables[band], band)
             for band in range(tekmel_model.BANDS)]

    # Pump: UP sources into vc, DN and the calibration sink pull from it
    pump = runs["pump"]
    icp_vc, icp_up, icp_dn = pump[:, 0], pump[:, 1], pump[:, 2]
    wrong_way(icp_up, icp_dn)
    icp_up, icp_dn = np.maximum(icp_up, 0), np.maximum(icp_dn, 0)
    calibration_fields = {}
    if calibrated:
        _, sink = cal_sink(pump[:, [0, 3]])
        calibration_fields = {"cal_sink_a": np.maximum(sink, 0.0),
                              "gain_ratio": gain_ratios(runs["gain"])}

    leak, cap = runs["node"]
    lo, hi = (share * vdd for share in WINDOW)
    leak_a = float(np.interp(0.5 * (lo + hi), leak[:, 0], leak[:, 1]))

    errors, widths, (reset_up, reset_dn) = detector_transfer(runs["pfd"])
    window = runs["window"]
    v_hi = need(window, "v_hi_rise", "window")
    v_lo = need(window, "v_lo_rise", "window")
    hyst = 0.5 * ((v_hi - need(window, "v_hi_fall", "window"))
                  + (v_lo - need(window, "v_lo_fall", "window")))
    track = 0.5 * ((need(window, "v_hi_track", "window") - v_hi)
                   + (v_lo - need(window, "v_lo_track", "window")))
    hyst = max(hyst, 0.0)

    # Precharge from 0 V, and the output delays against the model's own trip points
    trace, events = runs["precharge"]
    precharge_t, precharge_vc = precharge_curve(trace, events, vdd)
    delays = comparator_delays(trace, events, model_trips(v_lo, v_hi, hyst))

    _, lag = runs[f"line{LAG_BAND}"]
    shares, offset, change = lag
    lag_list = [float(min(max(x, 0.0), 1.2)) for x in shares]

    extra = {
        "corner": setup.corner,
        "leak_range_a": [float(leak[:, 1].min()), float(leak[:, 1].max())],
        "lag_step_ahead_of_tap0_ps": float(offset / PS),
        "lag_delay_change_ps": float(change / PS),
        "reset_up_ps": reset_up / PS,
        "reset_dn_ps": reset_dn / PS,
        "levels": [[band, vc, d] for band, vc, d in measured + top],
    }
    return tekmel_model.Params(
        delay=delay, icp_vc=icp_vc, icp_up=icp_up, icp_dn=icp_dn, leak_a=leak_a, cap_f=cap,
        reset_s=0.5 * (reset_up + reset_dn), v_lo=v_lo, v_hi=v_hi, hyst_v=hyst,
        track_v=max(track, 0.0), v0=KNEE * vdd, vdd=vdd, lag=lag_list,
        detector_error_s=errors, detector_width_s=widths, precharge_t_s=precharge_t,
        precharge_vc=precharge_vc, comparator_delay_s=delays, header=header, extra=extra,
        **calibration_fields)


# Decks of the loop bench's own lock-point runs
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


# Model figures
def bandwidths(params, count=10, calibrated=True):
    """Exact 3 dB points over the references and every band that holds them in the window

    Each reference runs at the gain code that the calibration picks for it.
    """
    low, high = params.v_lo - params.track_v, params.v_hi + params.track_v
    found = []
    for f_ref in np.linspace(F_LOW, F_HIGH, count):
        code = calibration.CAL_CODE
        if calibrated:
            _, code, fail = tekmel_model.calibrate(params, f_ref)
            if fail:
                raise RuntimeError(f"the calibration fails at {f_ref / 1e6:.2f} MHz")
        for band in range(tekmel_model.BANDS):
            extra = {"code": code} if calibrated else {}
            beta_low, vc = tekmel_model.loop_beta(params, band, f_ref, pump="min", **extra)
            if vc is None or not low < vc < high:
                continue
            beta_high, _ = tekmel_model.loop_beta(params, band, f_ref, pump="max", **extra)
            peaking = max(tekmel_model.peaking_db(beta, params.lag)
                          for beta in (beta_low, beta_high))
            found.append((f_ref, band, vc,
                          tekmel_model.bandwidth_hz(beta_low, f_ref, params.lag),
                          tekmel_model.bandwidth_hz(beta_high, f_ref, params.lag),
                          beta_low, beta_high, code, peaking))
    if not found:
        raise RuntimeError("no band holds any reference inside the window")
    covered = {f for f, *_ in found}
    if len(covered) < count:
        print(f"{count - len(covered)} of {count} references have no band inside the window",
              flush=True)
    return found


def worst(cases, name):
    """The case with the largest first value

    An unstable loop reads an infinite peaking, which stays a figure, but a value
    that is not a number stops the bench.
    """
    cases = list(cases)
    if not cases:
        raise RuntimeError(f"no case gives {name}")
    for case in cases:
        if math.isnan(case[0]) or case[0] == -math.inf:
            raise RuntimeError(f"{name} reads {case[0]} at {case[1:]}")
    return max(cases, key=lambda case: case[0])


def start_residuals(params, calibrated=True):
    """Fit residual of the loop bench's start in every band that holds 62.5 or 40 MHz

    Each reference runs at the code that the calibration picks for it, so the
    start sees the measured lag at the corner's own loop gain.
    """
    low, high = params.v_lo - params.track_v, params.v_hi + params.track_v
    found = []
    for f_ref in (F_HIGH, F_LOW):
        code = calibration.CAL_CODE
        if calibrated:
            _, code, fail = tekmel_model.calibrate(params, f_ref)
            if fail:
                raise RuntimeError(f"the calibration fails at {f_ref / 1e6:.2f} MHz")
        bands = [band for band in range(tekmel_model.BANDS)
                 if (vc := params.lock_vc(band, 1 / f_ref)) is not None and low < vc < high]
        if not bands:
            raise RuntimeError(f"no band holds {f_ref / 1e6:.1f} MHz inside the window")
        for band in bands:
            fit, _ = tekmel_model.start_fit(params, band, f_ref, code)
            print(f"start of {tekmel_model.START_ERROR_S * 1e9:.1f} ns at {f_ref / 1e6:.1f} MHz "
                  f"in band {band}, code {code}: fit residual {fit.rms / PS:.3f} ps, beta "
                  f"{fit.beta:.3f}, s {fit.s / PS:.2f} ps", flush=True)
            found.append((fit.rms / PS, f_ref, band, code))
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


def model_figures(params, calibrated=True):
    calibrations = {}
    if calibrated:
        for end, f_ref in (("high", F_HIGH), ("low", F_LOW)):
            count, code, fail = tekmel_model.calibrate(params, f_ref)
            calibrations[end] = (count, code)
            print(f"calibration at {f_ref / 1e6:.1f} MHz: count {count}, code {code}"
                  f"{', failed' if fail else ''}", flush=True)
    found = bandwidths(params, calibrated=calibrated)
    low = min(found, key=lambda item: item[3])
    high = max(found, key=lambda item: item[4])
    print(f"lowest bandwidth at {low[0] / 1e6:.2f} MHz in band {low[1]}, vc {low[2]:.3f} V, "
          f"code {low[7]}, beta {low[5]:.3f}", flush=True)
    print(f"highest bandwidth at {high[0] / 1e6:.2f} MHz in band {high[1]}, vc {high[2]:.3f} V, "
          f"code {high[7]}, beta {high[6]:.3f}", flush=True)
    peak = worst(((item[8], item[0], item[1], item[7]) for item in found), "peaking_db")
    print(f"largest peaking {peak[0]:.3f} dB at {peak[1] / 1e6:.2f} MHz in band {peak[2]}, "
          f"code {peak[3]}, lag shares "
          f"{', '.join(f'{100 * x:.1f} %' for x in params.lag)}", flush=True)
    residual = worst(start_residuals(params, calibrated), "fit_residual_ps")
    print(f"largest fit residual {residual[0]:.3f} ps at {residual[1] / 1e6:.1f} MHz in band "
          f"{residual[2]}, code {residual[3]}", flush=True)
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
        "peaking_db": peak[0],
        "fit_residual_ps": residual[0],
        "beta_min": low[5],
        "beta_max": high[6],
        **{f"cal_{name}_{end}": value
           for end, pair in calibrations.items()
           for name, value in zip(("count", "code"), pair) if value is not None},
    }


def corner_params(folder, header, leaves, vdd, corner, workers=WORKERS, calibrated=True):
    """Measured parameters of one corner, for a bench that goes on to compare with the model"""
    setup = Setup(folder, header, leaves, vdd, corner)
    setup.workers = min(max(workers, 1), WORKERS)
    setup.calibrated = calibrated
    runs = measure_corner(setup)
    text = (f"generated by tekmel.model_bench.corner_params at {corner} from the corner's "
            f"schematic block simulations")
    params = build_params(setup, runs, text, calibrated)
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
    if params.has_precharge():
        for k in range(1, PRINT_PERIODS + 1):
            lines[f"precharge_{k}x{PRINT_PERIOD * 1e9:.0f}ns_v"] = params.precharged(0.0, k * PRINT_PERIOD)
        lines["high_rise_after_pre_ns"] = 1e9 * (params.precharge_time(params.v_hi)
                                                 + params.comparator_delay("high_rise"))
        for name in tekmel_model.TRANSITIONS:
            lines[f"{name}_ns"] = params.comparator_delay(name) * 1e9
    for key, value in lines.items():
        print(f"{key} = {value:.6g}")



def main():
    parser = argparse.ArgumentParser(description="block figures of one corner, then the loop model")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    parser.add_argument("--out", default=None)
    parser.add_argument("--params", default=None,
                        help="model these saved parameters instead of simulating")
    parser.add_argument("--save", default=None, help="also write the parameters here")
    parser.add_argument("--uncalibrated", action="store_true",
                        help="model every reference at the calibration code, without the sink")
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help="ngspice processes side by side, two at most")
    args = parser.parse_args()
    calibrated = not args.uncalibrated

    if args.params:
        params = tekmel_model.Params.load(args.params)
        print(f"model bench on {args.params}", flush=True)
    else:
        if "SIGNOFF_DIR" in os.environ:
            setup = from_signoff()
        else:
            setup = standalone(args.corner, args.out or ROOT / "build" / "model" / args.corner)
        setup.workers = min(max(args.workers, 1), WORKERS)
        setup.calibrated = calibrated
        print(f"model bench at {setup.corner}, {setup.vdd} V, in {setup.folder}", flush=True)
        runs = measure_corner(setup)
        shares, offset, change = runs[f"line{LAG_BAND}"][1]
        print(f"bias path: {change / PS:.2f} ps for {LAG_STEP_V * 1e3:.0f} mV, edges after the "
              f"step carry {', '.join(f'{100 * x:.1f} %' for x in shares)}; step "
              f"{offset / PS:.0f} ps ahead of tap 0", flush=True)
        command = " ".join(["python3 -m tekmel.model_bench"] + sys.argv[1:])
        header = (f"generated by {command} from the {setup.corner} corner's schematic block "
                  f"simulations")
        params = build_params(setup, runs, header, calibrated)
        params.save(setup.folder / "params.json")
        if args.save:
            params.save(args.save)
    report_params(params)

    figures = model_figures(params, calibrated)
    figures["cpu_minutes"] = bench.cpu_minutes()
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
