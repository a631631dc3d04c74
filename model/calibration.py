"""Gain calibration count and code"""

import math

import numpy as np

CODES = 16
CAL_CODE = 8
GAIN_STEP = 1.1

# Reference edges after gcal rises within which vc_high must fall
FALL_CYCLES = 250

# Count at the calibration code that gives the loop its target gain. Aimed at
# beta = 0.19 at typical and 62.5 MHz, not 0.245, because the fast corner's
# steeper delay law lifted its bandwidth to 4.67 MHz at N0 = 24.
N0 = 31


def factor(code):
    """Icp at a code over Icp at the calibration code"""
    if not 0 <= code < CODES:
        raise ValueError(f"gain code {code} is outside 0 to {CODES - 1}")
    return GAIN_STEP ** (code - CAL_CODE)


def thresholds(n0=N0):
    """Smallest count of each code, and one past the last: CODES + 1 integers

    Code g takes the counts from thresholds[g] up to thresholds[g + 1] - 1, so
    each code covers half a step either side of its own factor. A count below
    the first or at or above the last is beyond the ladder.
    """
    if n0 <= 0:
        raise ValueError(f"n0 must be positive, not {n0}")
    return [math.ceil(n0 * GAIN_STEP ** (g - CAL_CODE - 0.5) - 1e-9) for g in range(CODES + 1)]


def gain_code(count, n0=N0):
    """Code for a calibration count, and whether the count lies beyond the ladder"""
    if count < 0 or int(count) != count:
        raise ValueError(f"a calibration count is a whole number of cycles, not {count}")
    edges = thresholds(n0)
    if count < edges[0]:
        return 0, True
    if count >= edges[-1]:
        return CODES - 1, True
    return int(np.searchsorted(edges, count, side="right")) - 1, False


def count_cycles(t_high_fall, t_low_rise, ref_edges):
    """Reference edges after vc_high falls, up to and with the one at which vc_low rises

    The logic takes both comparator outputs through the same two flops, so their
    delay cancels and the count is the number of reference edges between the two
    crossings.
    """
    edges = np.asarray(ref_edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("the reference edges must rise in time")
    if not (math.isfinite(t_high_fall) and math.isfinite(t_low_rise)):
        raise ValueError("a comparator crossing is missing")
    if t_low_rise <= t_high_fall:
        raise ValueError(f"vc_low rose at {t_low_rise:.4e} s, not after vc_high fell at {t_high_fall:.4e} s")
    if t_low_rise > edges[-1]:
        raise ValueError("the reference edges end before vc_low rises")
    return int(np.count_nonzero((edges > t_high_fall) & (edges <= t_low_rise)))
