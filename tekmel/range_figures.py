"""Range bench arithmetic"""

import math
from dataclasses import dataclass

import numpy as np

from tekmel.measure import crossings

BANDS = (0, 1, 2, 3)
POINTS = ("vdd", "hi", "lo", "zero")
OFFSET_MARGIN = 10e-3
START_PERIOD = 16e-9
OUTPUT_RATIO = 8


@dataclass
class TripPoints:
    """Window comparator trip points, in volts of vc"""

    lo_rise: float
    lo_fall: float
    hi_rise: float
    hi_fall: float

    @property
    def lo(self):
        return 0.5 * (self.lo_rise + self.lo_fall)

    @property
    def hi(self):
        return 0.5 * (self.hi_rise + self.hi_fall)

    @property
    def lo_hysteresis(self):
        return self.lo_rise - self.lo_fall

    @property
    def hi_hysteresis(self):
        return self.hi_rise - self.hi_fall

    def worst(self):
        """V_lo + 10 mV + hysteresis and V_hi - 10 mV - hysteresis"""
        low = self.lo + OFFSET_MARGIN + self.lo_hysteresis
        high = self.hi - OFFSET_MARGIN - self.hi_hysteresis
        if not low < high:
            raise ValueError(f"worst trip points {low:.4f} V and {high:.4f} V leave no window")
        return low, high


def _one_edge(t, v, level, edge, name):
    times = crossings(t, v, level, edge)
    if times.size != 1:
        raise ValueError(f"{name} has {times.size} {edge} crossings, one expected")
    return float(times[0])


def trip_points(t, vc, vc_high, vc_low, vdd):
    """Trip points from one ramp of vc up through both thresholds and back down

    vc_low falls on the way up and rises on the way down, and vc_high rises on
    the way up and falls on the way down. Each output must switch exactly once
    each way, in that order, and vc is read where the output crosses vdd/2.
    """
    t = np.asarray(t, dtype=float)
    vc = np.asarray(vc, dtype=float)
    if not vdd > 0:
        raise ValueError(f"supply {vdd!r} is not positive")
    half = vdd / 2

    # Time the four output edges
    times = {
        "lo_rise": _one_edge(t, vc_low, half, "fall", "vc_low"),
        "hi_rise": _one_edge(t, vc_high, half, "rise", "vc_high"),
        "hi_fall": _one_edge(t, vc_high, half, "fall", "vc_high"),
        "lo_fall": _one_edge(t, vc_low, half, "rise", "vc_low"),
    }
    order = sorted(times, key=times.get)
    if order != ["lo_rise", "hi_rise", "hi_fall", "lo_fall"]:
        raise ValueError(f"comparator edges came in the order {order}")

    # Read vc at each edge
    levels = {name: float(np.interp(time, t, vc)) for name, time in times.items()}
    trips = TripPoints(**levels)
    if trips.lo_hysteresis < 0 or trips.hi_hysteresis < 0:
        raise ValueError(f"negative hysteresis in {trips}")
    if not trips.lo < trips.hi:
        raise ValueError(f"low threshold {trips.lo:.4f} V is not below high {trips.hi:.4f} V")
    return trips


def first_delay(t_tap0, t_tap16):
    """Tap 0 to tap 16 delay of a single edge through a quiet line"""
    t_tap0 = np.asarray(t_tap0, dtype=float)
    t_tap16 = np.asarray(t_tap16, dtype=float)
    if t_tap0.shape != (1,) or t_tap16.shape != (1,):
        raise ValueError(f"{t_tap0.size} tap 0 and {t_tap16.size} tap 16 rising edges,"
                         " one each expected")
    delay = float(t_tap16[0] - t_tap0[0])
    if not delay > 0:
        raise ValueError(f"tap 16 rises {-delay:.4g} s before tap 0")
    return delay


def running_delay(t_tap0, t_tap16, period, edge):
    """Tap 0 to tap 16 delay of rising edge number edge (from 1), pairing edges by count

    Every reference edge must come out of tap 16. A pulse that dies in the
    line, or a glitch that adds one, shifts the pairing by a whole edge, so
    every earlier edge's delay must stay within a quarter period of this one.
    """
    t_tap0 = np.asarray(t_tap0, dtype=float)
    t_tap16 = np.asarray(t_tap16, dtype=float)
    if not period > 0:
        raise ValueError(f"period {period!r} is not positive")
    if edge < 2:
        raise ValueError("the timed edge must follow at least one other")
    for name, times in (("tap 0", t_tap0), ("tap 16", t_tap16)):
        if times.ndim != 1 or np.isnan(times).any():
            raise ValueError(f"{name} edges are not a list of times")
        if np.any(np.diff(times) <= 0):
            raise ValueError(f"{name} edges are not increasing")

    # Check that tap 0 follows every reference edge
    if t_tap0.size < edge:
        raise ValueError(f"{t_tap0.size} tap 0 edges, edge {edge} is timed")
    spacing = np.diff(t_tap0[:edge])
    if np.any(np.abs(spacing / period - 1) > 0.05):
        raise ValueError(f"tap 0 edges are {spacing.min():.4g} to {spacing.max():.4g} s apart,"
                         f" the reference period is {period:.4g} s")

    # Pair tap 16 edges by count and look for a lost or added one
    if t_tap16.size < edge:
        raise ValueError(f"only {t_tap16.size} tap 16 edges for {edge} reference edges:"
                         " the pulse died in the line or the run is too short")
    delays = t_tap16[:edge] - t_tap0[:edge]
    wrong = (delays <= 0) | (np.abs(delays - delays[-1]) > period / 4)
    if wrong.any():
        first = int(np.argmax(wrong)) + 1
        raise ValueError(f"edge {first} took {delays[first - 1]:.4g} s against {delays[-1]:.4g} s"
                         " for the timed edge: an edge was lost or added in the line")
    return float(delays[-1]), delays


def _checked_delays(delays):
    """D_b(v) for every band and point, falling with vc and with band"""
    table = {}
    for band in BANDS:
        for point in POINTS:
            if (band, point) not in delays:
                raise ValueError(f"no delay for band {band} at {point}")
            value = delays[band, point]
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"delay {value!r} of band {band} at {point} is not a positive time")
            table[band, point] = float(value)

    # Check that the delay rises as vc falls
    for band in BANDS:
        d = [table[band, point] for point in POINTS]
        if not d[0] <= d[1] < d[2] <= d[3]:
            raise ValueError(f"band {band} delays at vdd, hi, lo and zero are not rising: {d}")

    # Check that band 3 is the fastest
    for band in BANDS[:-1]:
        for point in POINTS:
            if not table[band + 1, point] < table[band, point]:
                raise ValueError(f"band {band + 1} is not faster than band {band} at {point}")
    return table


def start_periods(delays):
    """T_start(b), the shortest reference period at which the search starts band b"""
    table = _checked_delays(delays)
    periods = {BANDS[-1]: START_PERIOD}
    for band in BANDS[:-1]:
        periods[band] = max(START_PERIOD, table[band + 1, "lo"])
    return periods


def overlaps_pct(delays):
    """Overlap of each pair of adjacent bands, in percent of period

    Band b locks periods from D_b(V_hi') to D_b(V_lo'), and band b + 1 is the
    faster one. Their overlap is the share of the period T = D_{b+1}(V_lo'),
    where band b + 1 gives up, by which band b still reaches below it:
    100 (D_{b+1}(V_lo') - D_b(V_hi')) / D_{b+1}(V_lo'). A gap is negative.
    """
    table = _checked_delays(delays)
    result = {}
    for band in BANDS[:-1]:
        edge = table[band + 1, "lo"]
        result[band] = 100 * (edge - table[band, "hi"]) / edge
    return result


def range_figures(delays):
    """Figures of the range bench from D_b(v) in seconds, keyed by (band, point)

    Points are vdd, hi (V_hi'), lo (V_lo') and zero (0 V).
    """
    table = _checked_delays(delays)
    periods = start_periods(table)
    overlaps = overlaps_pct(table)
    return {
        "fout_low_mhz": OUTPUT_RATIO / table[0, "lo"] / 1e6,
        "fout_high_mhz": OUTPUT_RATIO / table[3, "hi"] / 1e6,
        "overlap_pct": min(overlaps.values()),
        "start_min_ratio": max(table[b, "vdd"] / periods[b] for b in BANDS),
        "start_max_ratio": max(table[b, "zero"] / periods[b] for b in BANDS),
    }
