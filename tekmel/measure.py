"""Loop bench measurements"""

import math
from dataclasses import dataclass

import numpy as np

PS = 1e-12
SPUR_FLOOR_DBC = -200.0


def _checked_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points, value has {v.size}")
    if t.size < 2:
        raise ValueError("trace needs at least two points")
    if np.isnan(t).any() or np.isnan(v).any():
        raise ValueError("trace holds NaN")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    return t, v


def _checked_edges(times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if np.isnan(times).any():
        raise ValueError(f"{name} holds NaN")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return times


def crossings(t, v, level, edge):
    """Interpolated times where v crosses level in the given direction"""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if math.isnan(level):
        raise ValueError("level is NaN")
    t, v = _checked_trace(t, v)

    # Classify samples so that rises and falls alternate
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def worst(values, sense="max"):
    """Largest or smallest of a set of figures"""
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise ValueError("no values to pick from")
    if np.isnan(values).any():
        raise ValueError("values hold NaN")
    return float(values.max() if sense == "max" else values.min())


def phase_errors(t_ref, t_fb):
    """e_n = t(fb, n) - t(ref, n + 1), fb edge taken nearest to ref edge n + 1"""
    t_ref = _checked_edges(t_ref, "reference edges")
    t_fb = _checked_edges(t_fb, "feedback edges")
    if t_ref.size < 2:
        raise ValueError("need at least two reference edges")
    if t_fb.size == 0:
        raise ValueError("no feedback edges")
    half = 0.5 * float(np.median(np.diff(t_ref)))

    # Pick the nearest feedback edge on either side
    targets = t_ref[1:]
    after = np.clip(np.searchsorted(t_fb, targets), 0, t_fb.size - 1)
    before = np.clip(after - 1, 0, t_fb.size - 1)
    late = t_fb[after] - targets
    early = t_fb[before] - targets
    errors = np.where(np.abs(early) < np.abs(late), early, late)
    missing = np.flatnonzero(np.abs(errors) > half)
    if missing.size:
        n = int(missing[0])
        raise ValueError(f"no feedback edge within half a period of reference edge {n + 1}"
                         f" at {targets[n]:.6g} s")
    return errors


@dataclass
class DecayFit:
    s: float
    amplitude: float
    beta: float
    rms: float
    first: int
    last: int

    def tail(self, n):
        return self.amplitude * (1.0 - self.beta) ** np.asarray(n, dtype=float)


def _residuals(n, y, beta, s=None):
    """Best s and A for each beta, with their residuals"""
    beta = np.atleast_1d(np.asarray(beta, dtype=float))[:, None]

    # Scale the basis to the first cycle so that it stays near one
    x = (1.0 - beta) ** (n - n[0])[None, :]
    if s is None:
        xm = x.mean(axis=1, keepdims=True)
        dx = x - xm
        dy = y - y.mean()
        sxx = (dx * dx).sum(axis=1, keepdims=True)
        sxy = (dx * dy).sum(axis=1, keepdims=True)
        gain = np.divide(sxy, sxx, out=np.zeros_like(sxy), where=sxx > 0)
        offset = y.mean() - gain * xm
    else:
        sxx = (x * x).sum(axis=1, keepdims=True)
        gain = (x * (y - s)).sum(axis=1, keepdims=True) / sxx
        offset = np.full_like(gain, s)
    residual = y - offset - gain * x
    return (residual * residual).sum(axis=1), offset[:, 0], gain[:, 0]


def _fit(n, y, s=None, beta_min=1e-4):
    """Grid scan of beta, then golden-section refinement"""
    n = np.asarray(n, dtype=float)
    y = np.asarray(y, dtype=float)
    if np.isnan(y).any():
        raise ValueError("errors hold NaN")
    if n.size < (2 if s is not None else 3):
        raise ValueError(f"{n.size} points are too few for the decay fit")
    grid = np.linspace(beta_min, 1 - 1e-4, 4000)
    cost, _, _ = _residuals(n, y, grid, s)
    best = int(np.argmin(cost))
    low = grid[max(best - 1, 0)]
    high = grid[min(best + 1, grid.size - 1)]

    # Refine between the grid neighbours
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = _residuals(n, y, c, s)[0][0], _residuals(n, y, d, s)[0][0]
    for _ in range(60):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = _residuals(n, y, c, s)[0][0]
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = _residuals(n, y, d, s)[0][0]
    candidates = np.array([grid[best], c, d])
    cost, offset, gain = _residuals(n, y, candidates, s)
    pick = int(np.argmin(cost))
    beta = float(candidates[pick])
    amplitude = float(gain[pick] / (1.0 - beta) ** n[0])
    return float(offset[pick]), amplitude, beta, float(math.sqrt(cost[pick] / n.size))


def fit_decay(e, first=5, last=39, beta_min=0.02):
    """Fit e_n = s + A (1 - beta)^n over cycles first..last"""
    e = np.asarray(e, dtype=float)
    if not 0 <= first < last:
        raise ValueError(f"bad fit range {first}..{last}")
    if e.size <= last:
        raise ValueError(f"{e.size} errors, fit range reaches cycle {last}")

    # Keep beta above a floor. Below it a decay looks like a slow drift over the
    # fitted cycles, and simulator noise alone then pulls s far off.
    n = np.arange(first, last + 1)
    s, amplitude, beta, rms = _fit(n, e[first:last + 1], beta_min=beta_min)
    return DecayFit(s, amplitude, beta, rms, first, last)


def step_error_pct(e_model, e_transistor, first_error, threshold=20 * PS, first=5, last=None):
    """Agreement of model and transistor step responses, in percent"""
    e_model = np.asarray(e_model, dtype=float)
    e_transistor = np.asarray(e_transistor, dtype=float)
    if e_model.size == 0 or e_transistor.size == 0:
        raise ValueError("empty response")
    if not first_error:
        raise ValueError("first error must be non-zero")
    count = min(e_model.size, e_transistor.size)
    if last is None:
        last = count - 1

    # Fit beta over the cycles still outside the threshold, s held from the full fit
    betas = []
    for e in (e_model[:count], e_transistor[:count]):
        s = fit_decay(e, first, last).s
        n = np.flatnonzero(np.abs(e - s) > threshold)
        if n.size < 2:
            raise ValueError("fewer than two cycles outside the threshold")
        betas.append(_fit(n, e[n], s=s)[2])
    beta_part = 100 * abs(betas[0] / betas[1] - 1)
    point_part = 100 * float(np.max(np.abs(e_model[:count] - e_transistor[:count]))) / abs(first_error)
    return max(beta_part, point_part)


def _cycle_edges(t_edges, starts, period):
    """Edges inside each window [start, start + period)"""
    low = np.searchsorted(t_edges, starts, side="left")
    high = np.searchsorted(t_edges, starts + period, side="left")
    return [t_edges[i:j] for i, j in zip(low, high)]


def settled_pattern(bounds, t_rise, t_fall):
    """Average rise and fall times of the cycles between bounds, relative to each cycle start"""
    bounds = _checked_edges(bounds, "cycle bounds")
    t_rise = _checked_edges(t_rise, "rising edges")
    t_fall = _checked_edges(t_fall, "falling edges")
    if bounds.size < 2:
        raise ValueError("need two bounds for one cycle")
    low = np.searchsorted(t_rise, bounds[:-1], side="left")
    high = np.searchsorted(t_rise, bounds[1:], side="left")
    rises, falls = [], []
    for start, i, j in zip(bounds[:-1], low, high):
        if i == j:
            raise ValueError(f"no rising edge in the cycle at {start:.6g} s")

        # Pair each rise with the next fall before the following rise
        edges = t_rise[i:j]
        following = np.append(t_rise, np.inf)[i + 1:j + 1]
        index = np.searchsorted(t_fall, edges, side="right")
        if np.any(index >= t_fall.size):
            raise ValueError(f"a rise in the cycle at {start:.6g} s has no fall")
        paired = t_fall[index]
        if np.any(paired >= following):
            raise ValueError(f"two rises without a fall in the cycle at {start:.6g} s")
        rises.append(edges - start)
        falls.append(paired - start)
    counts = {r.size for r in rises}
    if len(counts) != 1:
        raise ValueError(f"cycles hold different rising edge counts {sorted(counts)}")
    return np.mean(rises, axis=0), np.mean(falls, axis=0)


def _fourier(rises, falls, period, k):
    """Coefficient k of a 0/1 wave high from each rise to the next fall"""
    omega = 2 * math.pi * k / period
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if k == 0:
        return complex(np.sum(falls - rises) / period)
    terms = np.exp(-1j * omega * rises) - np.exp(-1j * omega * falls)
    return complex(terms.sum() / (1j * omega * period))


def spur_dbc(rise_times, fall_times, t_ref, harmonic=8):
    """Larger reference sideband of the output harmonic, in dBc"""
    if not t_ref > 0:
        raise ValueError(f"reference period {t_ref!r} is not positive")
    rises = np.asarray(rise_times, dtype=float) % t_ref
    falls = np.asarray(fall_times, dtype=float) % t_ref
    if rises.size == 0 or rises.size != falls.size:
        raise ValueError(f"{rises.size} rises and {falls.size} falls in the period")
    if np.isnan(rises).any() or np.isnan(falls).any():
        raise ValueError("edges hold NaN")
    if harmonic < 2:
        raise ValueError("harmonic must be at least 2")

    # Check that rises and falls alternate around the period
    order = np.argsort(np.concatenate([rises, falls]), kind="stable")
    kinds = np.concatenate([np.zeros(rises.size), np.ones(falls.size)])[order]
    start = int(np.argmin(kinds))
    kinds = np.roll(kinds, -start)
    if np.any(kinds[0::2] != 0) or np.any(kinds[1::2] != 1):
        raise ValueError("rises and falls do not alternate")
    times = np.roll(np.concatenate([rises, falls])[order], -start)
    high_from = times[0::2]
    high_to = np.where(times[1::2] > high_from, times[1::2], times[1::2] + t_ref)

    carrier = abs(_fourier(high_from, high_to, t_ref, harmonic)) ** 2
    if carrier == 0:
        raise ValueError(f"no carrier at harmonic {harmonic}")
    spur = max(abs(_fourier(high_from, high_to, t_ref, k)) ** 2
               for k in (harmonic - 1, harmonic + 1))
    if spur == 0:
        return SPUR_FLOOR_DBC
    return max(10 * math.log10(spur / carrier), SPUR_FLOOR_DBC)


def power_mw(t, i_supply, vdd, t_start, t_end):
    """Average power drawn from the supply source over a window, in mW"""
    t, i_supply = _checked_trace(t, i_supply)
    if not t_end > t_start:
        raise ValueError(f"empty window {t_start:.6g}..{t_end:.6g} s")
    if t_start < t[0] or t_end > t[-1]:
        raise ValueError(f"window {t_start:.6g}..{t_end:.6g} s outside the trace")

    # Integrate with the window ends interpolated
    inside = (t > t_start) & (t < t_end)
    grid = np.concatenate([[t_start], t[inside], [t_end]])
    current = np.interp(grid, t, i_supply)
    charge = float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid)))

    # The source current is negative when it delivers power
    power = -vdd * charge / (t_end - t_start) * 1e3
    if not power > 0:
        raise ValueError(f"supply power {power:.6g} mW is not positive, check the probe and sign")
    return power


def loop_figures(t_tap0, t_tap16, t_out_rise, n_cycles=40, first=5, last=39,
                 t_out_fall=None, settled=10, start_error=None):
    """Figures of the loop bench from the rising edges of tap 0, tap 16 and the output"""
    t_tap0 = _checked_edges(t_tap0, "tap 0 edges")
    t_tap16 = _checked_edges(t_tap16, "tap 16 edges")
    t_out = _checked_edges(t_out_rise, "output rising edges")
    if last >= n_cycles:
        raise ValueError(f"fit range ends at {last}, beyond {n_cycles} cycles")
    if t_tap0.size < n_cycles + 1:
        raise ValueError(f"{t_tap0.size} tap 0 edges, {n_cycles + 1} needed")
    if settled < 1 or last - settled + 1 < first:
        raise ValueError(f"bad settled range of {settled} cycles")

    # Fit the phase error
    e = phase_errors(t_tap0[:n_cycles + 1], t_tap16)
    if start_error is not None and not (np.sign(e[0]) == np.sign(start_error)
                                        and abs(e[0]) > abs(start_error) / 3):
        raise ValueError(f"first error {e[0] / PS:.1f} ps does not match the start of "
                         f"{start_error / PS:.1f} ps, so the taps may be swapped")
    fit = fit_decay(e, first, last)
    tail30 = float(fit.tail(30))

    # Assign output edges to cycles
    period = float(np.median(np.diff(t_tap0[:n_cycles + 1])))
    later = t_out[t_out > t_tap0[first]]
    if later.size == 0:
        raise ValueError("no output edge after the first fitted cycle")
    latency = float(later[0] - t_tap0[first])
    starts = t_tap0[:n_cycles + 1] + latency - period / 16
    windows = _cycle_edges(t_out, starts, period)
    counts = [int(windows[n].size) for n in range(first, last + 1)]
    locked = int(fit.rms < 2 * PS and abs(tail30) < 1 * PS and all(c == 8 for c in counts))

    # Collect the periods of the settled cycles
    cycles = range(last - settled + 1, last + 1)
    edges = np.concatenate([windows[n] for n in cycles] + [windows[last + 1][:1]])
    raw = np.diff(edges)
    if all(windows[n].size == 8 for n in cycles):
        corrected = []
        for n in cycles:
            tail = float(fit.tail(n))
            corrected.append(np.diff(windows[n]) - tail / 8)
            if n < last or windows[last + 1].size:
                following = windows[n + 1][0]
                corrected.append([following - windows[n][-1] + 7 * tail / 8])
        dj = float(np.ptp(np.concatenate(corrected))) / PS
    else:
        dj = float("nan")

    figures = {
        "locked": locked,
        "spe_ps": abs(fit.s) / PS,
        "dj_pp_ps": dj,
        "dj_raw_ps": float(np.ptp(raw)) / PS if raw.size else float("nan"),
        "residual_ps": fit.rms / PS,
        "tail30_ps": tail30 / PS,
        "beta": fit.beta,
        "amplitude_ps": fit.amplitude / PS,
        "s_ps": fit.s / PS,
        "period_ps": period / PS,
        "latency_ps": latency / PS,
        "edge_counts": counts,
        "errors_ps": e / PS,
    }

    # Transform the settled edge pattern
    if t_out_fall is not None:
        bounds = starts[last - settled + 1:last + 2]
        rises, falls = settled_pattern(bounds, t_out, t_out_fall)
        figures["spur_dbc"] = spur_dbc(rises, falls, period)
    return figures
