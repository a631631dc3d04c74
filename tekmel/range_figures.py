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


def window_guess(own, faster, name):
    """Delay of a band at V_hi' or V_lo', from its own delays at VDD and 0 V, shaped like the next faster band

    own holds the band's delays at vdd and zero, faster the next faster band's
    delays at vdd, name and zero. The point keeps the share of the way from VDD
    to 0 V that the faster band has there. Every delay must be a positive time,
    and the faster band's point must lie strictly between its delays at VDD and 0 V.
    """
    needed = [(own, "vdd"), (own, "zero"), (faster, "vdd"), (faster, name), (faster, "zero")]
    for table, key in needed:
        value = table.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            which = "own" if table is own else "faster band's"
            raise ValueError(f"no usable {which} delay at {key}: {value!r}")
    share = (faster[name] - faster["vdd"]) / (faster["zero"] - faster["vdd"])
    if not 0 < share < 1:
        raise ValueError(f"the faster band at {name} lies {share:.3f} of the way from VDD to 0 V")
    return own["vdd"] + share * (own["zero"] - own["vdd"])


class PulseLost(Exception):
    """A reference pulse that left tap 0 and never reached tap 16"""


def _pulses(rises, falls, level):
    """Complete pulses of one level as (start, end): high from a rise, low from a fall"""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    for name, times in (("rising", rises), ("falling", falls)):
        if times.ndim != 1 or not np.all(np.isfinite(times)):
            raise ValueError(f"{name} edges are not a list of times")
        if np.any(np.diff(times) <= 0):
            raise ValueError(f"{name} edges are not increasing")
    if level == "high":
        starts, ends = rises, falls
    elif level == "low":
        starts, ends = falls, rises
    else:
        raise ValueError(f"pulse level {level!r} is neither high nor low")

    # Edges of a clean wave alternate, so each start is followed by one end before the next start
    edges = sorted([(t, 0) for t in starts] + [(t, 1) for t in ends])
    kinds = [kind for _, kind in edges]
    if any(a == b for a, b in zip(kinds, kinds[1:])):
        raise ValueError("rising and falling edges do not alternate")
    if kinds and kinds[0] == 1:
        edges = edges[1:]
    return [(edges[i][0], edges[i + 1][0]) for i in range(0, len(edges) - 1, 2)]


def narrowest_pulse(tap0_rise, tap0_fall, tap16_rise, tap16_fall, level, period, delay,
                    first, count):
    """Narrowest at tap 16 of count pulses of one level, from tap 0's pulse first on

    Returns that width and the narrowest of the same pulses at tap 0. Each tap 0
    pulse is followed to the tap 16 pulse whose rising edge comes one running
    delay after its own rising edge (the start of a high pulse, the end of a
    low one), within a quarter period, because only the rising edge's delay is
    known. A tap 16 pulse that is not there is a pulse lost in the line and
    raises PulseLost. Two candidates, or a rising edge without its pulse, is an
    unreadable run.
    """
    if not period > 0 or not delay > 0:
        raise ValueError(f"period {period!r} or delay {delay!r} is not positive")
    if first < 0 or count < 1:
        raise ValueError(f"pulses {first} to {first + count - 1} are not a count of pulses")
    tap0 = _pulses(tap0_rise, tap0_fall, level)
    tap16 = np.array(_pulses(tap16_rise, tap16_fall, level)).reshape(-1, 2)
    rising = 0 if level == "high" else 1

    # Check that tap 0 carries every counted reference pulse
    if len(tap0) < first + count:
        raise ValueError(f"{len(tap0)} {level} pulses at tap 0, pulses {first + 1} to"
                         f" {first + count} counted")
    tap0 = np.array(tap0[first:first + count])
    spacing = np.diff(tap0[:, 0])
    if np.any(np.abs(spacing / period - 1) > 0.05):
        raise ValueError(f"tap 0 pulses are {spacing.min():.4g} to {spacing.max():.4g} s apart,"
                         f" the reference period is {period:.4g} s")

    # Follow each pulse by its rising edge
    widths = []
    edges16 = np.asarray(tap16_rise, dtype=float)
    for k, pulse in enumerate(tap0):
        expected = pulse[rising] + delay
        near = np.abs(tap16[:, rising] - expected) <= period / 4
        if np.count_nonzero(near) > 1:
            raise ValueError(f"{np.count_nonzero(near)} tap 16 pulses near {expected:.4g} s")
        if not near.any():
            if np.any(np.abs(edges16 - expected) <= period / 4):
                raise ValueError(f"tap 16 rises near {expected:.4g} s without a whole {level}"
                                 " pulse around it: the run is too short or the wave garbled")
            raise PulseLost(f"{level} pulse {first + k + 1} of tap 0 never reached tap 16")
        match = tap16[near][0]
        widths.append(match[1] - match[0])
    return float(min(widths)), float(np.min(tap0[:, 1] - tap0[:, 0]))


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
