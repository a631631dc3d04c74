"""Random jitter estimate"""

import math
import re
from dataclasses import dataclass

import numpy as np

from tekmel import measure, rawfile

PS = 1e-12
TAPS = 16

# Rising output edges come from even taps 0 to 14 of the edge family that rises
# at tap 0. Three cells (two shaping cells and cell 1) lie ahead of tap 0, two of
# them rising on that family.
OUTPUT_TAPS = tuple(range(0, TAPS, 2))
AHEAD_RISING = 2
AHEAD_FALLING = 1


def read_spectrum(path, name="onoise_spectrum"):
    """Frequencies and one noise density (per root hertz) of a .noise run"""
    data = rawfile.read(path)
    if "frequency" not in data or name not in data:
        raise ValueError(f"{path}: no frequency or {name} vector")
    f = data["frequency"]
    density = data[name]
    if f.size < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError(f"{path}: frequencies must rise from above 0 Hz")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ValueError(f"{path}: {name} holds values that are not finite and positive")
    return f, density


def _trapezoid(y, x):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def check_solver(log):
    """Refuse a .noise log that ran on KLU, which gives wrong noise in this ngspice"""
    solvers = set(re.findall(r"Using (\S+) .*as Direct Linear Solver", log))
    if not solvers:
        raise ValueError("the log names no linear solver")
    if solvers != {"SPARSE"}:
        raise ValueError(f"the noise runs used {', '.join(sorted(solvers))}, not Sparse 1.3 alone")


def on_grid(f, density, grid):
    """Noise density carried onto another grid, straight in log-log"""
    f = np.asarray(f, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if grid[0] < f[0] * (1 - 1e-9) or grid[-1] > f[-1] * (1 + 1e-9):
        raise ValueError(f"grid {grid[0]:.3g} to {grid[-1]:.3g} Hz leaves the spectrum's "
                         f"{f[0]:.3g} to {f[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(density)))


def kick_shift(t_base, t_kicked, at):
    """Shift of the crossing nearest to a time, kicked run less baseline"""
    t_base = np.asarray(t_base, dtype=float)
    t_kicked = np.asarray(t_kicked, dtype=float)
    if t_base.size != t_kicked.size or t_base.size == 0:
        raise ValueError(f"{t_base.size} baseline and {t_kicked.size} kicked crossings")
    index = int(np.argmin(np.abs(t_base - at)))
    return float(t_kicked[index] - t_base[index])


def follow_family(crossings, start, span):
    """Crossing of every tap for the edge that crosses tap 0 at start

    crossings[m] holds tap m's crossings in the direction that the edge takes
    there. Each tap's crossing is the first after the tap before it, and must
    come within span of it.
    """
    times = [float(start)]
    for tap in range(1, len(crossings)):
        edges = measure._checked_edges(crossings[tap], f"tap {tap} crossings")
        later = edges[edges > times[-1]]
        if later.size == 0 or later[0] - times[-1] > span:
            raise ValueError(f"the edge from {start:.6g} s is lost before tap {tap}")
        times.append(float(later[0]))
    return np.array(times)


def transition_time(t, v, low, high, at, edge):
    """Time from low to high level (or back) of the edge of v nearest to at"""
    first, second = (low, high) if edge == "rise" else (high, low)
    start = measure.crossings(t, v, first, edge)
    end = measure.crossings(t, v, second, edge)
    start = start[start <= at]
    end = end[end >= at]
    if start.size == 0 or end.size == 0:
        raise ValueError(f"no whole {edge} around {at:.6g} s")
    return float(end[0] - start[-1])


def isf_integrals(offsets, isf):
    """Integral of the impulse sensitivity and of its square over the kicks' offsets

    offsets in s from the node's crossing, isf in s/C. Returns (s/A, s^3/C^2).
    """
    offsets = np.asarray(offsets, dtype=float)
    isf = np.asarray(isf, dtype=float)
    if offsets.shape != isf.shape or offsets.ndim != 1 or offsets.size < 3:
        raise ValueError("the sensitivity needs three or more matching offsets and values")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(isf)):
        raise ValueError("the sensitivity holds values that are not finite")
    order = np.argsort(offsets)
    offsets, isf = offsets[order], isf[order]
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("two kicks share an offset")
    return float(_trapezoid(isf, offsets)), float(_trapezoid(isf ** 2, offsets))


def loop_transfer(f, beta, f_ref):
    """Closed-loop transfer beta / (z - 1 + beta) of the sampled loop"""
    if not 0 <= beta < 2:
        raise ValueError(f"beta {beta} outside 0 to 2")
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / f_ref)
    return beta / (z - 1 + beta)


def reference_psd(floor_dbc, f_ref):
    """One-sided time-jitter density of a reference with a flat phase-noise floor"""
    return 2 * 10 ** (floor_dbc / 10) / (2 * math.pi * f_ref) ** 2


def phase_noise_dbc(time_psd, f_carrier):
    """Single-sideband phase noise of a carrier from its one-sided time-jitter density"""
    return 10 * np.log10((2 * math.pi * f_carrier) ** 2 * np.asarray(time_psd) / 2)


def edge_psd(current, floor, g0, g2, rate):
    """Time-jitter density of one edge from the noise current of its node

    The part above the white floor is slow against the edge and moves it by the
    sensitivity's integral. The white floor adds its variance floor/2 * g2 once
    an edge, spread flat up to half the edge rate.
    """
    excess = np.clip(np.asarray(current) ** 2 - floor ** 2, 0, None)
    return g0 ** 2 * excess + floor ** 2 * g2 / rate


def bias_line_psd(f, vic, f_ref, slope, tap, h):
    """Time-jitter density of the edge at a tap from noise on vc, through the loop

    Each cell reads the bias lines as its edge passes, one cell delay after the
    cell before, so the cells ahead of tap 0 and the cells up to the tap sum the
    noise at their own instants, and every band of it folds onto the reference
    rate. The loop corrects the whole line's error and gives back its share to
    the tap.
    """
    f = np.asarray(f, dtype=float)
    vic = np.asarray(vic, dtype=float)
    cell = 1 / (f_ref * TAPS)
    ahead = np.arange(-(AHEAD_RISING + AHEAD_FALLING), 0)
    z = np.exp(2j * np.pi * f / f_ref)
    total = np.zeros(f.shape)
    for alias in range(-int(f[-1] // f_ref) - 1, int(f[-1] // f_ref) + 2):
        shifted = np.abs(f + alias * f_ref)
        inside = (shifted >= f[0]) & (shifted <= f[-1])
        if not inside.any():
            continue
        density = np.where(inside, np.exp(np.interp(np.log(np.clip(shifted, f[0], f[-1])),
                                                    np.log(f), np.log(np.clip(vic, 1e-300, None)))), 0.0)
        phase = np.exp(2j * np.pi * (f + alias * f_ref) * cell)
        before = (phase[:, None] ** ahead[None, :]).sum(axis=1)
        line = (phase[:, None] ** np.arange(TAPS)[None, :]).sum(axis=1)
        upto = (phase[:, None] ** np.arange(tap)[None, :]).sum(axis=1)
        gain = before + upto - tap / TAPS * h * (line + before * (1 - z))
        total = total + density * np.abs(gain) ** 2
    return (slope / TAPS) ** 2 * total


@dataclass
class Node:
    """Noise current density (A per root hertz) of a node and its sensitivity"""
    current: np.ndarray
    g0: float
    g2: float

    @property
    def floor(self):
        return float(np.min(self.current))


@dataclass
class Inputs:
    f: np.ndarray
    f_ref: float
    beta: float
    detector_gain: float
    icp: float
    slope: float
    reset_s: float
    cell_rise: Node
    cell_fall: Node
    buffer: list
    pump: np.ndarray
    vic: np.ndarray
    reference_dbc: float


def combine(inputs, f_low=10e3, f_high=250e6):
    """Output edge jitter density by source, averaged over the rising output edges

    Every density is one-sided in s^2/Hz on inputs.f. A source that the reference
    cycle samples is carried up to half the reference rate, and the buffer's up to
    half the output rate. Returns the densities and the jitter of each source and
    of all, in s, from f_low to f_high.
    """
    f = np.asarray(inputs.f, dtype=float)
    if f.ndim != 1 or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("the frequency grid must rise")
    for name in ("pump", "vic"):
        values = np.asarray(getattr(inputs, name))
        if values.shape != f.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise ValueError(f"{name} must be finite, not negative and on the grid")
    if not inputs.icp > 0 or not inputs.detector_gain > 0 or not inputs.reset_s > 0:
        raise ValueError("Icp, the detector gain and the reset pulse must be positive")

    f_out = len(OUTPUT_TAPS) * inputs.f_ref
    sampled = f <= inputs.f_ref / 2
    h = loop_transfer(f, inputs.beta, inputs.f_ref)
    delay_step = 1 - np.exp(2j * np.pi * f / inputs.f_ref)

    # Per-edge densities of each source before the loop
    rise = edge_psd(inputs.cell_rise.current, inputs.cell_rise.floor, inputs.cell_rise.g0,
                    inputs.cell_rise.g2, inputs.f_ref)
    fall = edge_psd(inputs.cell_fall.current, inputs.cell_fall.floor, inputs.cell_fall.g0,
                    inputs.cell_fall.g2, inputs.f_ref)
    cell = 0.5 * (rise + fall)
    ahead = AHEAD_RISING * rise + AHEAD_FALLING * fall
    reference = np.full(f.shape, reference_psd(inputs.reference_dbc, inputs.f_ref))
    pump_floor = float(np.min(inputs.pump))
    charge = (pump_floor ** 2 * inputs.reset_s / inputs.f_ref
              + inputs.reset_s ** 2 * np.clip(inputs.pump ** 2 - pump_floor ** 2, 0, None))
    detector_referred = charge / (inputs.detector_gain * inputs.icp) ** 2

    # Through the loop to each rising output edge, then the mean over the edges
    parts = {"line": 0, "pump": 0, "vic": 0, "reference": 0}
    for m in OUTPUT_TAPS:
        share = m / TAPS
        passed = np.abs(1 - share * h * delay_step) ** 2
        parts["line"] = parts["line"] + passed * ahead + cell * m * (
            1 - 2 * share * h.real + share * np.abs(h) ** 2)
        parts["reference"] = parts["reference"] + passed * reference
        parts["pump"] = parts["pump"] + share ** 2 * np.abs(h) ** 2 * detector_referred
        parts["vic"] = parts["vic"] + bias_line_psd(f, inputs.vic, inputs.f_ref, inputs.slope, m, h)
    densities = {name: np.where(sampled, value / len(OUTPUT_TAPS), 0.0)
                 for name, value in parts.items()}

    # Buffer, once an output edge
    buffer = np.zeros(f.shape)
    for node in inputs.buffer:
        buffer = buffer + edge_psd(node.current, node.floor, node.g0, node.g2, f_out)
    densities["buffer"] = np.where(f <= f_out / 2, buffer, 0.0)

    band = (f >= f_low) & (f <= f_high)
    jitter = {name: math.sqrt(float(_trapezoid(value[band], f[band])))
              for name, value in densities.items()}
    jitter["total"] = math.sqrt(sum(value ** 2 for value in jitter.values()))
    return densities, jitter
