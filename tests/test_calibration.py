import dataclasses
import math

import numpy as np
import pytest

from model import calibration as cal
from model import tekmel_model as tm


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


# Calibration over the range at the ladder's ends
OFFSET_V = 0.010
SINK_ERROR = 0.02

# Corner spread of the count from the model bench's run: 18 at fast against 22 at tt
# (40 MHz), 43 at slow against 35 at tt (62.5 MHz)
CORNER_SINK = {"fast": 22 / 18, "slow": 35 / 43}
NEAR_END_MHZ = {"fast": [40.0, 40.25, 40.5, 41.0, 42.0, 44.0],
                "slow": [62.5, 62.25, 62.0, 61.5, 60.0, 58.0]}


def worst_params(params, corner, offset_v, sink_error):
    """The parameters with the sink scaled to the corner and off by sink_error, and each
    comparator's trip point moved by offset_v, positive narrowing the window"""
    moved = dataclasses.replace(params, v_hi=params.v_hi - offset_v, v_lo=params.v_lo + offset_v)
    moved.cal_sink_a = np.asarray(params.cal_sink_a) * CORNER_SINK[corner] * (1 + sink_error)
    return moved


def sweep_failures(params, corner):
    """Counts of every reference near the corner's end, with both offsets and sink errors,
    and the references that fail"""
    counts, failed = [], []
    for offset in (OFFSET_V, -OFFSET_V):
        for error in (SINK_ERROR, -SINK_ERROR):
            moved = worst_params(params, corner, offset, error)
            for f_mhz in NEAR_END_MHZ[corner]:
                count, code, fail = tm.calibrate(moved, f_mhz * 1e6)
                counts.append(count)
                if fail:
                    failed.append((f_mhz, offset, error, count))
    return counts, failed


@pytest.mark.parametrize("corner", ["fast", "slow"])
def test_no_reference_in_range_fails_at_the_ladders_ends(corner):
    counts, failed = sweep_failures(tm.nominal(), corner)
    edges = cal.thresholds()
    print(f"{corner}: counts {min(c for c in counts if c is not None)} to "
          f"{max(c for c in counts if c is not None)}, ladder {edges[0]} to {edges[-1] - 1}, "
          f"failures {failed}")
    assert not failed


def test_the_sweep_finds_a_count_off_the_ladder():
    params = tm.nominal()
    strong = worst_params(params, "fast", 0.0, 0.0)
    strong.cal_sink_a = np.asarray(strong.cal_sink_a) * 1.3
    _, failed = sweep_failures(strong, "fast")
    assert failed and all(count < cal.thresholds()[0] for _, _, _, count in failed)
    assert {f_mhz for f_mhz, *_ in failed} >= {40.0}

    weak = worst_params(params, "slow", 0.0, 0.0)
    weak.cal_sink_a = np.asarray(weak.cal_sink_a) / 1.6
    _, failed = sweep_failures(weak, "slow")
    assert failed and all(count == cal.thresholds()[-1] for _, _, _, count in failed)


def test_offsets_narrow_and_widen_the_window():
    params = tm.nominal()
    narrow = worst_params(params, "fast", OFFSET_V, 0.0)
    wide = worst_params(params, "fast", -OFFSET_V, 0.0)
    assert narrow.v_hi - narrow.v_lo == pytest.approx(params.v_hi - params.v_lo - 0.02)
    assert wide.v_hi - wide.v_lo == pytest.approx(params.v_hi - params.v_lo + 0.02)
    assert tm.calibrate(narrow, 40e6)[0] < tm.calibrate(wide, 40e6)[0]
    stronger = worst_params(params, "fast", 0.0, SINK_ERROR)
    weaker = worst_params(params, "fast", 0.0, -SINK_ERROR)
    assert np.max(stronger.cal_sink_a) > np.max(weaker.cal_sink_a)
