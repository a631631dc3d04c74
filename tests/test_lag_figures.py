"""Jitter peaking and start fit residual with the bias-path lag"""

import math

import numpy as np
import pytest

from model import tekmel_model as tm
from tekmel import model_bench as mb

VDD = 1.2
PS = 1e-12
F_REF = 62.5e6


def geometric(share, edges=60):
    """Shares of a lag whose correction reaches 1 - (1 - s)^k by edge k"""
    return [1 - (1 - share) ** k for k in range(1, edges + 1)]


def straight_params(beta, lag, f_ref=F_REF, band=3, cap=3e-12, slope=-10e-9):
    """A band with a straight delay law and a pump that gives exactly beta at the period"""
    vc = np.array([0.30, 0.40, 0.50, 0.60])
    delay = 1 / f_ref + slope * (vc - 0.45)
    return tm.near_lock(band, vc, delay, beta * cap / abs(slope), cap, list(lag), VDD)


# Peaking
@pytest.mark.parametrize("beta, expected", [(0.25, 0.07), (0.30, 0.34), (0.34, 0.61),
                                            (0.41, 1.1)])
def test_peaking_known_answers_at_share_036(beta, expected):
    found = tm.peaking_db(beta, geometric(0.36))
    print(f"beta {beta}, s 0.36: {found:.3f} dB")
    assert found == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("beta", [0.10, 0.19, 0.25, 0.30, 0.34])
def test_no_peaking_at_share_05_up_to_beta_034(beta):
    found = tm.peaking_db(beta, geometric(0.5))
    print(f"beta {beta}, s 0.5: {found:.4f} dB")
    assert found < 0.01


def test_lag_free_loop_has_no_peaking():
    for beta in (0.1, 0.25, 0.41, 0.9):
        assert tm.peaking_db(beta) == 0.0
        assert tm.peaking_db(beta, [1.0]) == 0.0


def test_peaking_grows_with_beta_and_with_lag():
    assert tm.peaking_db(0.41, geometric(0.36)) > tm.peaking_db(0.30, geometric(0.36))
    assert tm.peaking_db(0.41, geometric(0.36)) > tm.peaking_db(0.41, geometric(0.5))


def test_unstable_loop_reads_infinite_peaking():
    # A whole edge of delay gives z^2 - z + beta, unstable above beta = 1
    assert tm.peaking_db(2.5) == math.inf
    assert tm.peaking_db(1.2, [0.0, 1.0]) == math.inf
    assert math.isfinite(tm.peaking_db(0.9, [0.0, 1.0]))


def test_peaking_refuses_missing_or_swapped_inputs():
    for beta in (0.0, -0.2, math.nan, None):
        with pytest.raises((TypeError, ValueError)):
            tm.peaking_db(beta, geometric(0.36))
    with pytest.raises(ValueError):
        tm.peaking_db(0.3, [])
    with pytest.raises(ValueError):
        tm.peaking_db(0.3, [0.36, math.nan])
    with pytest.raises((TypeError, ValueError)):
        tm.peaking_db(geometric(0.36), 0.3)


# Start fit residual
def test_start_residual_known_answer():
    params = straight_params(0.19, geometric(0.36))
    beta, _ = tm.loop_beta(params, 3, F_REF)
    assert beta == pytest.approx(0.19, rel=1e-6)
    fit, e = tm.start_fit(params, 3, F_REF)
    print(f"beta 0.19, s 0.36: residual {fit.rms / PS:.3f} ps, s {fit.s / PS:.2f} ps")
    assert e[0] == pytest.approx(-300 * PS, abs=0.5 * PS)
    assert fit.rms / PS == pytest.approx(4.4, abs=0.1)
    assert fit.s / PS == pytest.approx(3.1, abs=0.1)


def test_start_residual_of_a_lag_free_loop_is_near_zero():
    params = straight_params(0.19, [1.0])
    fit, _ = tm.start_fit(params, 3, F_REF)
    print(f"no lag: residual {fit.rms / PS:.2e} ps, beta {fit.beta:.4f}")
    assert fit.rms < 0.01 * PS
    assert fit.beta == pytest.approx(0.19, abs=1e-4)


def test_start_residual_shrinks_with_a_faster_bias_path():
    slow = tm.start_fit(straight_params(0.19, geometric(0.36)), 3, F_REF)[0].rms
    fast = tm.start_fit(straight_params(0.19, geometric(0.5)), 3, F_REF)[0].rms
    print(f"s 0.36: {slow / PS:.3f} ps, s 0.5: {fast / PS:.3f} ps")
    assert fast == pytest.approx(0.85 * PS, abs=0.05 * PS)
    assert slow > 4 * fast


def test_start_fit_refuses_missing_lag_and_unreachable_start():
    params = straight_params(0.19, [1.0])
    params.lag = []
    with pytest.raises(tm.ParamsError):
        tm.start_fit(params, 3, F_REF)
    params = straight_params(0.19, [1.0])
    with pytest.raises(ValueError):
        tm.start_fit(params, 3, F_REF, e0_s=-30e-9)


# Worst case
def test_worst_picks_the_largest_in_either_order():
    cases = [(0.7, 62.5e6, 3, 9), (1.3, 40e6, 1, 4)]
    assert mb.worst(cases, "fit_residual_ps")[1] == 40e6
    assert mb.worst(cases[::-1], "fit_residual_ps")[1] == 40e6


def test_worst_keeps_an_unstable_loop_and_refuses_nonsense():
    assert mb.worst([(0.2, 1), (math.inf, 2)], "peaking_db")[0] == math.inf
    with pytest.raises(RuntimeError):
        mb.worst([], "peaking_db")
    with pytest.raises(RuntimeError):
        mb.worst([(0.2, 1), (math.nan, 2)], "peaking_db")


def test_start_residuals_take_the_calibrated_code_at_both_ends():
    params = tm.nominal()
    params.lag = geometric(0.36)
    found = mb.start_residuals(params)
    references = {f for _, f, _, _ in found}
    assert references == {mb.F_HIGH, mb.F_LOW}
    codes = {f: code for _, f, _, code in found}
    for f_ref, code in codes.items():
        assert code == tm.calibrate(params, f_ref)[1]
    assert all(value > 0.5 for value, *_ in found)


def test_bandwidth_rows_carry_peaking_at_the_larger_beta():
    params = tm.nominal()
    params.lag = geometric(0.36)
    for f_ref, band, vc, _, _, beta_low, beta_high, code, peaking in mb.bandwidths(params):
        assert peaking == pytest.approx(tm.peaking_db(max(beta_low, beta_high), params.lag))
