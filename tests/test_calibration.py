import math

import numpy as np
import pytest

from model import calibration as cal


def test_factor_steps_ten_percent_about_the_calibration_code():
    assert cal.factor(cal.CAL_CODE) == 1.0
    assert cal.factor(cal.CAL_CODE + 1) == pytest.approx(1.1)
    assert cal.factor(0) == pytest.approx(1.1 ** -8)
    assert cal.factor(15) == pytest.approx(1.1 ** 7)
    with pytest.raises(ValueError):
        cal.factor(16)


def test_code_follows_the_count():
    assert cal.gain_code(cal.N0) == (cal.CAL_CODE, False)

    # Twice the count is about 7.3 steps up, half the count 7.3 down
    assert cal.gain_code(2 * cal.N0) == (15, False)
    assert cal.gain_code(round(cal.N0 / 2)) == (1, False)

    # One step up and one down, in both orders
    up, _ = cal.gain_code(round(cal.N0 * 1.1))
    down, _ = cal.gain_code(round(cal.N0 / 1.1))
    assert (up, down) == (cal.CAL_CODE + 1, cal.CAL_CODE - 1)


def test_thresholds_cover_half_a_step_either_side():
    edges = cal.thresholds(24)
    assert len(edges) == cal.CODES + 1
    assert edges[0] == math.ceil(24 * 1.1 ** -8.5)
    assert edges[-1] == math.ceil(24 * 1.1 ** 7.5)
    assert np.all(np.diff(edges) >= 0)


def test_counts_beyond_the_ladder_fail():
    edges = cal.thresholds()
    assert cal.gain_code(edges[0] - 1) == (0, True)
    assert cal.gain_code(edges[0]) == (0, False)
    assert cal.gain_code(edges[-1] - 1) == (15, False)
    assert cal.gain_code(edges[-1]) == (15, True)


def test_garbled_counts_fail():
    for count in (-1, 2.5):
        with pytest.raises(ValueError):
            cal.gain_code(count)
    with pytest.raises(ValueError):
        cal.thresholds(0)


def test_count_of_reference_edges_between_the_crossings():
    edges = np.arange(100) * 16e-9

    # vc_high falls just after edge 10, vc_low rises just after edge 37
    assert cal.count_cycles(10 * 16e-9 + 1e-12, 37 * 16e-9 + 1e-12, edges) == 27

    # A crossing exactly on an edge counts that edge with vc_low, not with vc_high
    assert cal.count_cycles(10 * 16e-9, 37 * 16e-9, edges) == 27


def test_count_rejects_swapped_or_missing_crossings():
    edges = np.arange(100) * 16e-9
    with pytest.raises(ValueError):
        cal.count_cycles(37 * 16e-9, 10 * 16e-9, edges)
    with pytest.raises(ValueError):
        cal.count_cycles(float("nan"), 10 * 16e-9, edges)
    with pytest.raises(ValueError):
        cal.count_cycles(10 * 16e-9, 200 * 16e-9, edges)
    with pytest.raises(ValueError):
        cal.count_cycles(1e-9, 2e-9, edges[::-1])


def flop_count(t_high_fall, t_low_rise, period):
    """Cycles between the first reference edges that see each crossing through equal flops"""
    seen_high = math.ceil(t_high_fall / period - 1e-12)
    seen_low = math.ceil(t_low_rise / period - 1e-12)
    return seen_low - seen_high


@pytest.mark.parametrize("t_high, t_low", [(3.2, 30.7), (3.9, 30.1), (4.0, 31.0), (5.5, 5.7)])
def test_count_is_the_cycles_between_the_synchronised_crossings(t_high, t_low):
    period = 16e-9
    edges = np.arange(1, 100) * period
    count = cal.count_cycles(t_high * period, t_low * period, edges)
    assert count == flop_count(t_high * period, t_low * period, period)


def test_fall_time_out_fits_the_logic():
    assert 0 < cal.FALL_CYCLES + 1 < 255
    assert cal.thresholds()[-1] < 255
