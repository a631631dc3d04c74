"""Loop model"""

import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from model import calibration as cal
from model import tekmel_model as tm

CASES = Path(__file__).parent / "cases"
VDD = 1.2
PS = 1e-12


def linear_params(slope=-12.5e-9, at_vdd=10e-9, icp=15e-6, cap=3e-12, lag=(1.0,),
                  icp_dn=None, leak=0.0):
    """Straight delay lines, one band 1.25 times slower than the next"""
    vc = np.linspace(0, VDD, 25)
    delay = [(vc, 1.25 ** (3 - band) * (at_vdd + slope * (vc - VDD))) for band in range(4)]
    up = np.full(vc.size, icp)
    dn = np.full(vc.size, icp if icp_dn is None else icp_dn)
    return tm.Params(delay=delay, icp_vc=vc, icp_up=up, icp_dn=dn, leak_a=leak, cap_f=cap,
                     reset_s=150 * PS, v_lo=0.39, v_hi=0.56, hyst_v=0.01, track_v=0.04,
                     v0=0.3, vdd=VDD, lag=list(lag), header="test")


# A precharge that is an exponential of known time constant, on a fine grid
TAU = 20e-9
NO_DELAY = dict.fromkeys(tm.TRANSITIONS, 0.0)


def exponential_curve(tau=TAU, end=8, step=0.05e-9):
    t = np.arange(0.0, end * tau, step)
    return t, VDD * (1 - np.exp(-t / tau))


def with_precharge(params, tau=TAU, end=8, **delays):
    params.precharge_t_s, params.precharge_vc = exponential_curve(tau, end)
    params.comparator_delay_s = dict(NO_DELAY, **delays)
    params.check()
    return params


def run(loop, cycles, band, run_high=True, pre=False, track=False):
    return [loop.cycle(pre=pre, run=run_high, track=track, trim=band) for _ in range(cycles)]


def test_bandwidth_is_the_exact_3db_point():
    beta, f_ref = 0.22, 62.5e6
    f = tm.bandwidth_hz(beta, f_ref)
    print(f"beta {beta}: {f / 1e6:.4f} MHz")
    z = cmath.exp(2j * math.pi * f / f_ref)
    assert abs(beta / (z - 1 + beta)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert f == pytest.approx(2.484e6, rel=1e-3)

    # Not the first-order estimate beta f / 2 pi, which reads lower
    assert f > 1.1 * beta * f_ref / (2 * math.pi)


def test_bandwidth_rises_with_beta_and_with_lag():
    low = tm.bandwidth_hz(0.18, 62.5e6)
    high = tm.bandwidth_hz(0.28, 62.5e6)
    assert low == pytest.approx(1.98e6, rel=5e-3)
    assert high == pytest.approx(3.30e6, rel=5e-3)
    assert tm.bandwidth_hz(0.22, 62.5e6, lag=[1.0]) == pytest.approx(tm.bandwidth_hz(0.22, 62.5e6))
    lagged = tm.bandwidth_hz(0.45, 40e6, lag=[0.755, 0.995])
    print(f"beta 0.45 at 40 MHz with lag: {lagged / 1e6:.3f} MHz")
    assert lagged > tm.bandwidth_hz(0.45, 40e6)


def test_bandwidth_refuses_nonsense():
    with pytest.raises(ValueError):
        tm.bandwidth_hz(0, 62.5e6)
    with pytest.raises(ValueError):
        tm.bandwidth_hz(0.2, -1)


def test_zero_lag_gives_a_pure_exponential():
    params = linear_params()
    beta = 15e-6 * 12.5e-9 / 3e-12
    e0 = -300 * PS
    e = tm.step_response(params, 3, 1 / 16e-9, e0, 40)
    print(f"beta {beta:.4f}, e = {e[:4] / PS} ps")
    expected = e0 * (1 - beta) ** np.arange(40)
    assert np.allclose(e, expected, rtol=1e-9, atol=1e-18)


def test_pump_mismatch_leaves_the_right_static_error():
    # Up 10 % weak: reset overlap pulls vc down, so feedback settles late by about 0.1 reset
    params = linear_params(icp=13.5e-6, icp_dn=15e-6)
    e = tm.step_response(params, 2, 1 / 16e-9, -300 * PS, 200)
    expected = (13.5e-6 - 15e-6) * 150 * PS / 13.5e-6
    print(f"static error {e[-1] / PS:.3f} ps, expected {-expected / PS:.3f} ps")
    assert e[-1] == pytest.approx(-expected, rel=1e-3)


def test_lag_slows_the_first_correction():
    plain = tm.step_response(linear_params(), 2, 1 / 16e-9, -300 * PS, 10)
    lagged = tm.step_response(linear_params(lag=(0.5, 1.0)), 2, 1 / 16e-9, -300 * PS, 10)
    correction = [plain[0] - plain[1], lagged[0] - lagged[1]]
    assert correction[1] == pytest.approx(0.5 * correction[0], rel=1e-9)


def test_delay_between_one_and_two_periods_locks_on_the_harmonic():
    params = linear_params()
    period = 15e-9
    start = params.band_delay(0, VDD)
    assert period < start < 2 * period
    loop = tm.Loop(params, 1 / period, VDD, 0.0)
    cycles = run(loop, 400, band=0)
    last = cycles[-1]
    print(f"start {start / period:.3f} periods, end {last.delay_s / period:.4f} periods, "
          f"{len(last.out_rise_s)} output rises")
    assert tm.periods_spanned(last, period) == 2
    assert abs(last.error_s - period) < 1 * PS
    assert len(last.out_rise_s) == 4


def test_delay_below_one_period_locks_on_the_fundamental():
    params = linear_params()
    period = 25e-9
    loop = tm.Loop(params, 1 / period, VDD, 0.0)
    cycles = run(loop, 400, band=2)
    last = cycles[-1]
    assert tm.periods_spanned(last, period) == 1
    assert abs(last.error_s) < 1 * PS
    assert len(last.out_rise_s) == 8
    assert last.out_rise_s[0] == pytest.approx(0, abs=1 * PS)
    assert np.allclose(np.diff(last.out_rise_s), period / 8, atol=1 * PS)


def test_late_start_swallows_the_wrong_edge():
    # A delay a little over the period at release pairs feedback with the reference after next
    params = linear_params()
    period = 16e-9
    vc = params.lock_vc(2, period + 300 * PS)
    loop = tm.Loop(params, 1 / period, vc, 0.0)
    first = run(loop, 3, band=2)
    assert first[1].delay_s > first[0].delay_s


def test_precharge_and_window_comparator():
    params = with_precharge(linear_params())
    loop = tm.Loop(params, 1 / 20e-9, 0.1, 0.0)
    first = loop.cycle(pre=False, run=False, track=False, trim=1)
    assert first.vc_low and not first.vc_high
    charged = run(loop, 4, band=1, run_high=False, pre=True)[-1]
    start = -TAU * math.log(1 - 0.1 / VDD)
    assert charged.vc == pytest.approx(VDD * (1 - math.exp(-(start + 80e-9) / TAU)), abs=2e-6)
    assert charged.vc_high and not charged.vc_low


@pytest.mark.parametrize("vc0", [0.0, VDD * (1 - math.exp(-1))])
def test_precharge_follows_the_curve_from_the_present_vc(vc0):
    params = with_precharge(linear_params())
    period = 16e-9
    loop = tm.Loop(params, 1 / period, vc0, 0.0)
    start = -TAU * math.log(1 - vc0 / VDD)
    for n in range(1, 6):
        cycle = loop.cycle(pre=True, run=False, track=False, trim=3)
        expected = VDD * (1 - math.exp(-(start + n * period) / TAU))
        print(f"period {n}: vc {cycle.vc:.6f} V, expected {expected:.6f} V")
        assert cycle.vc == pytest.approx(expected, abs=2e-6)


def test_precharge_beyond_the_curve_approaches_vdd_at_the_last_slope():
    # The curve stops at 3 tau; six periods of one tau must reach VDD (1 - e^-6)
    params = with_precharge(linear_params(), end=3)
    loop = tm.Loop(params, 1 / TAU, 0.0, 0.0)
    cycles = run(loop, 6, band=3, run_high=False, pre=True)
    vc = [c.vc for c in cycles]
    print(f"vc {np.round(vc, 6)} V, curve ends at {params.precharge_vc[-1]:.6f} V")
    assert vc[-1] > params.precharge_vc[-1] and all(v < VDD for v in vc)
    assert vc[-1] == pytest.approx(VDD * (1 - math.exp(-6)), abs=20e-6)
    assert tm.Loop(params, 1 / TAU, VDD, 0.0).cycle(True, False, False, 3).vc == VDD


def test_loop_without_a_precharge_curve_refuses_pre():
    params = linear_params()
    assert not params.has_precharge()
    loop = tm.Loop(params, 1 / 20e-9, 0.1, 0.0)
    loop.cycle(pre=False, run=True, track=False, trim=1)
    with pytest.raises(tm.ParamsError, match="precharge"):
        loop.cycle(pre=True, run=False, track=False, trim=1)
    with pytest.raises(tm.ParamsError):
        params.precharged(0.3, 16e-9)
    with pytest.raises(tm.ParamsError):
        params.precharge_time(0.3)


def first_high(params, period=16e-9, cycles=6):
    """Index of the first precharge period from 0 V at whose end vc_high reads high"""
    loop = tm.Loop(params, 1 / period, 0.0, 0.0)
    highs = [loop.cycle(pre=True, run=False, track=False, trim=3).vc_high for _ in range(cycles)]
    return highs.index(True)


def test_comparator_delay_moves_vc_high_by_one_period_at_a_boundary():
    params = with_precharge(linear_params())
    period = 16e-9
    crossed = -TAU * math.log(1 - params.v_hi / VDD)
    left = period - crossed
    assert 0 < left < period
    print(f"vc crosses V_hi {crossed * 1e9:.3f} ns into the first period")
    assert first_high(params) == 0
    for extra_periods in range(3):
        for side, expected in ((-0.1e-9, extra_periods), (0.1e-9, extra_periods + 1)):
            params.comparator_delay_s = dict(NO_DELAY, high_rise=left + extra_periods * period + side)
            params.check()
            assert first_high(params) == expected, (extra_periods, side)


def test_swapped_rise_and_fall_delays_differ():
    fast_rise = with_precharge(linear_params(), high_rise=2e-9, high_fall=30e-9)
    slow_rise = with_precharge(linear_params(), high_rise=30e-9, high_fall=2e-9)
    print(f"vc_high first high in period {first_high(fast_rise)} and {first_high(slow_rise)}")
    assert (first_high(fast_rise), first_high(slow_rise)) == (0, 2)

    # The calibration counts from vc_high's fall to vc_low's rise, so the delays of
    # those two transitions move the count, and their twins do not
    plain = tm.calibrate(sink_params(1.0e-6), 62.5e6)[0]
    late_low = tm.calibrate(with_precharge(sink_params(1.0e-6), low_rise=40e-9), 62.5e6)[0]
    twin = tm.calibrate(with_precharge(sink_params(1.0e-6), low_fall=40e-9), 62.5e6)[0]
    print(f"count {plain}, {late_low} with vc_low's rise 40 ns late, {twin} with its fall")
    assert late_low in (plain + 2, plain + 3) and twin == plain


def test_delayed_output_passes_only_a_state_that_holds_past_its_delay():
    output = tm.DelayedOutput(False, rise_s=10e-9, fall_s=4e-9)
    output.set(True, 0.0)
    assert not output.settle(9.999e-9) and output.settle(10.001e-9)

    # An excursion shorter than the delay never reaches the output
    output.set(False, 20e-9)
    output.set(True, 23e-9)
    assert output.settle(40e-9)
    output.set(False, 50e-9)
    assert output.settle(53.999e-9) and not output.settle(54.001e-9)


def test_comparator_keeps_its_hysteresis_with_delays():
    params = with_precharge(linear_params(), high_rise=5e-9, high_fall=5e-9, low_rise=5e-9,
                            low_fall=5e-9)
    loop = tm.Loop(params, 1 / 20e-9, 0.60, 0.0)
    assert loop.cycle(pre=False, run=False, track=False, trim=1).vc_high
    for vc, high in ((0.555, True), (0.545, False), (0.555, False), (0.565, True)):
        loop.vc = vc
        assert loop.cycle(pre=False, run=False, track=False, trim=1).vc_high == high, vc


def test_hysteresis_holds_the_comparator():
    params = linear_params()
    loop = tm.Loop(params, 1 / 20e-9, 0.60, 0.0)
    assert loop.cycle(pre=False, run=False, track=False, trim=1).vc_high
    for vc, high in ((0.555, True), (0.545, False), (0.555, False), (0.565, True)):
        loop.vc = vc
        assert loop.cycle(pre=False, run=False, track=False, trim=1).vc_high == high, vc

    # Track widens the window, so 0.58 V is inside it
    loop.vc = 0.58
    assert not loop.cycle(pre=False, run=False, track=True, trim=1).vc_high


def test_leakage_moves_vc_with_its_sign():
    params = linear_params(leak=1e-9)
    loop = tm.Loop(params, 1 / 20e-9, 0.5, 0.0)
    run(loop, 100, band=1, run_high=False)
    assert loop.vc == pytest.approx(0.5 + 1e-9 * 100 * 20e-9 / 3e-12, rel=1e-9)


def decay(beta, cycles=40, e0=-300 * PS, s=2 * PS):
    return s + (e0 - s) * (1 - beta) ** np.arange(cycles)


@pytest.mark.parametrize("ratio, fails", [(1.3, True), (1 / 1.3, True), (1.1, False), (1 / 1.1, False)])
def test_step_error_catches_a_wrong_beta(ratio, fails):
    transistor = decay(0.2)
    model = decay(0.2 * ratio, s=-1 * PS)
    figure = tm.step_error_pct(model, transistor, 2 * PS)
    print(f"beta ratio {ratio:.3f}: step error {figure:.2f} %")
    assert (figure > 20) == fails


def test_step_error_of_equal_responses_is_zero():
    e = decay(0.22)
    assert tm.step_error_pct(e, e, 2 * PS) == pytest.approx(0, abs=0.5)


def test_step_error_refuses_bad_responses():
    with pytest.raises(ValueError):
        tm.step_error_pct(decay(0.2), decay(0.2)[:30], 2 * PS)
    broken = decay(0.2)
    broken[7] = np.nan
    with pytest.raises(ValueError):
        tm.step_error_pct(broken, decay(0.2), 2 * PS)


def test_compare_with_transistor_from_the_lock_subset():
    params = tm.near_lock(2, [0.40, 0.47, 0.54], [16.875e-9, 16.0e-9, 15.125e-9], 15e-6,
                          3e-12, [1.0], VDD, reset_s=0.0)
    beta = 15e-6 * 12.5e-9 / 3e-12
    transistor = decay(beta, e0=-300 * PS, s=0.0)
    figure, model = tm.compare_with_transistor(params, 2, 62.5e6, transistor, 0.0)
    print(f"step error {figure:.3f} %")
    assert figure < 1
    assert model[0] == pytest.approx(-300 * PS, abs=1e-15)


def test_near_lock_curve_stays_positive_where_a_straight_line_would_not():
    vcs = [0.384, 0.412, 0.440, 0.468, 0.552]
    delays = [16.7e-9, 15.6e-9, 14.8e-9, 14.04e-9, 12.25e-9]
    slope, offset = np.polyfit(vcs, delays, 1)
    assert offset + slope * VDD < 0
    params = tm.near_lock(2, vcs, delays, 15e-6, 3e-12, [1.0], VDD)
    params.check()
    dense = np.array([params.band_delay(2, v) for v in np.linspace(0, VDD, 200)])
    print(f"delay from {dense[0] * 1e9:.2f} ns at 0 V to {dense[-1] * 1e9:.2f} ns at VDD")
    assert np.all(dense > 0)
    assert np.all(np.diff(dense) <= 0)
    for vc, delay in zip(vcs, delays):
        assert params.band_delay(2, vc) == pytest.approx(delay, rel=1e-3)
    assert params.lock_vc(2, 16e-9) == pytest.approx(0.4017, abs=2e-3)


def test_near_lock_refuses_rising_or_missing_points():
    with pytest.raises(tm.ParamsError):
        tm.near_lock(2, [0.40, 0.47], [15e-9, 16e-9], 15e-6, 3e-12, [1.0], VDD)
    with pytest.raises(tm.ParamsError):
        tm.near_lock(2, [0.40], [16e-9], 15e-6, 3e-12, [1.0], VDD)


def test_parameters_survive_a_round_trip(tmp_path):
    params = linear_params(lag=(0.8, 0.98))
    path = tmp_path / "params.json"
    params.save(path)
    again = tm.Params.load(path)
    assert again.lag == [0.8, 0.98]
    assert again.band_delay(1, 0.5) == params.band_delay(1, 0.5)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(tm.ParamsError):
        tm.Params.load(tmp_path / "absent.json")


@pytest.mark.parametrize("name", ["params_truncated.json", "params_rising_delay.json"])
def test_garbled_parameter_file_fails(name):
    with pytest.raises(tm.ParamsError):
        tm.Params.load(CASES / name)


def test_nominal_parameters_load_and_say_where_they_come_from():
    params = tm.nominal()
    assert "generated by" in params.header
    assert params.v0 < params.v_lo < params.v_hi < params.vdd


def test_delay_curve_follows_a_smooth_law_between_points():
    vc = np.array([0.0, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.8, VDD])
    law = 6e-9 / (vc + 0.2)
    params = linear_params()
    params.delay = [(vc, law) for _ in range(4)]
    params.check()
    for at in (0.375, 0.42, 0.5):
        slope = -6e-9 / (at + 0.2) ** 2
        print(f"{at} V: slope {params.delay_slope(1, at) * 1e9:.3f} ns/V against {slope * 1e9:.3f}")
        assert params.delay_slope(1, at) == pytest.approx(slope, rel=0.02)
        assert params.band_delay(1, at) == pytest.approx(6e-9 / (at + 0.2), rel=2e-3)
    dense = [params.band_delay(1, v) for v in np.linspace(0, VDD, 500)]
    assert np.all(np.diff(dense) <= 0)
    assert params.lock_vc(1, 6e-9 / 0.62) == pytest.approx(0.42, abs=1e-3)


def test_detector_gain_scales_the_loop_gain_near_lock():
    # A detector of gain 1.5 inside 100 ps makes a small error decay as 1 - 1.5 beta
    beta = 15e-6 * 12.5e-9 / 3e-12
    detector = ([-100 * PS, 0.0, 100 * PS], [-150 * PS, 0.0, 150 * PS])
    params = tm.near_lock(2, [0.40, 0.47, 0.54], [16.875e-9, 16.0e-9, 15.125e-9], 15e-6,
                          3e-12, [1.0], VDD, reset_s=0.0, detector=detector)
    e = tm.step_response(params, 2, 62.5e6, -40 * PS, 12)
    ratios = e[2:] / e[1:-1]
    print(f"decay a cycle {np.round(ratios, 4)}, against {1 - 1.5 * beta:.4f}")
    assert ratios == pytest.approx(1 - 1.5 * beta, abs=2e-3)

    # Beyond the table the surplus holds, so a large error decays at gain one again
    far = tm.step_response(params, 2, 62.5e6, -300 * PS, 3)
    step = far[1] - far[0]
    print(f"first step from -300 ps: {step / PS:.2f} ps, against {350 * beta:.2f} ps")
    assert step == pytest.approx(350 * PS * beta, rel=0.01)


def test_detector_width_takes_out_its_zero_offset_and_keeps_the_sign():
    params = linear_params()
    params.detector_error_s = [-50 * PS, 0.0, 20 * PS]
    params.detector_width_s = [-45 * PS, 10 * PS, 40 * PS]
    params.check()
    assert params.detector_width(0.0) == pytest.approx(0.0, abs=1e-18)
    assert params.detector_width(20 * PS) == pytest.approx(30 * PS)
    assert params.detector_width(-50 * PS) == pytest.approx(-55 * PS)
    assert params.detector_width(-100 * PS) == pytest.approx(-105 * PS)
    assert params.detector_width(120 * PS) == pytest.approx(130 * PS)
    ideal = linear_params()
    assert ideal.detector_width(-37 * PS) == -37 * PS


@pytest.mark.parametrize("errors, widths", [
    ([0.0, 10 * PS, 20 * PS], [0.0, 10 * PS, 20 * PS]),
    ([-10 * PS, 0.0, 10 * PS], [10 * PS, 0.0, -10 * PS]),
    ([-10 * PS, 0.0, 10 * PS], [-10 * PS, float("nan"), 10 * PS]),
    ([-10 * PS, 10 * PS], [-10 * PS, 10 * PS]),
    ([-10 * PS, 0.0, 10 * PS], None),
])
def test_detector_table_refuses_a_bad_transfer(errors, widths):
    params = linear_params()
    params.detector_error_s, params.detector_width_s = errors, widths
    with pytest.raises(tm.ParamsError):
        params.check()


def test_detector_survives_a_round_trip(tmp_path):
    params = linear_params()
    params.detector_error_s = [-50 * PS, 0.0, 50 * PS]
    params.detector_width_s = [-70 * PS, 5 * PS, 80 * PS]
    params.check()
    path = tmp_path / "params.json"
    params.save(path)
    again = tm.Params.load(path)
    assert again.detector_width(25 * PS) == pytest.approx(params.detector_width(25 * PS))
    assert again.detector_width(25 * PS) == pytest.approx(37.5 * PS)


def test_loop_beta_takes_the_detector_gain_at_zero():
    params = linear_params()
    plain, vc = tm.loop_beta(params, 2, 62.5e6)
    params.detector_error_s = [-200 * PS, -10 * PS, 0.0, 10 * PS, 200 * PS]
    params.detector_width_s = [-220 * PS, -14 * PS, 0.0, 14 * PS, 220 * PS]
    params.check()
    assert params.detector_gain() == pytest.approx(1.4)
    faster, same_vc = tm.loop_beta(params, 2, 62.5e6)
    print(f"beta {plain:.4f} with an ideal detector, {faster:.4f} with gain 1.4")
    assert same_vc == vc
    assert faster == pytest.approx(1.4 * plain)
    assert linear_params().detector_gain() == 1.0


# Gain calibration
def sink_params(sink, leak=0.0, cap=3e-12):
    params = linear_params(leak=leak, cap=cap)
    params.cal_sink_a = np.full(params.icp_vc.size, sink)
    params.check()
    return params


def predicted_count(params, icp, f_ref):
    return 16 * params.cap_f * (params.v_hi - params.v_lo) * f_ref / icp


@pytest.mark.parametrize("f_ref", [40e6, 62.5e6])
def test_constant_sink_gives_the_predicted_count(f_ref):
    icp = 16e-6
    params = sink_params(icp / 16)
    count, code, fail = tm.calibrate(params, f_ref)
    expected = predicted_count(params, icp, f_ref)
    print(f"{f_ref / 1e6:.1f} MHz: count {count}, predicted {expected:.2f}, code {code}")
    assert abs(count - expected) <= 1
    assert (code, fail) == cal.gain_code(count)


def test_twice_the_sink_halves_the_count_and_lowers_the_code():
    small = tm.calibrate(sink_params(1.0e-6), 62.5e6)
    large = tm.calibrate(sink_params(2.0e-6), 62.5e6)
    print(f"sink 1 uA: {small}, sink 2 uA: {large}")
    assert abs(large[0] - small[0] / 2) <= 1
    assert not small[2] and not large[2]

    # Half the count is about 7.3 steps of 1.1 down
    assert small[1] - large[1] in (7, 8)


def test_more_capacitance_raises_the_count_and_the_code():
    typical = tm.calibrate(sink_params(1.0e-6), 62.5e6)
    larger = tm.calibrate(sink_params(1.0e-6, cap=3.6e-12), 62.5e6)
    assert larger[0] > typical[0] and larger[1] == typical[1] + 2


def test_calibration_beyond_the_ladder_fails():
    top = cal.thresholds()[-1]
    weak = tm.calibrate(sink_params(0.5e-6), 62.5e6)
    strong = tm.calibrate(sink_params(4e-6), 62.5e6)
    stuck = tm.calibrate(sink_params(0.0), 62.5e6)
    print(f"weak sink {weak}, strong sink {strong}, no sink {stuck}")
    assert weak == (top, cal.CODES - 1, True)
    assert strong[1:] == (0, True) and strong[0] < cal.thresholds()[0]
    assert stuck == (None, None, True)


def test_leakage_slows_the_calibration_with_its_sign():
    plain = tm.calibrate(sink_params(1.0e-6), 62.5e6)[0]
    against = tm.calibrate(sink_params(1.0e-6, leak=0.2e-6), 62.5e6)[0]
    along = tm.calibrate(sink_params(1.0e-6, leak=-0.2e-6), 62.5e6)[0]
    assert along < plain < against


def test_loop_falls_at_the_sink_while_gcal_is_high():
    params = with_precharge(sink_params(1.0e-6))
    loop = tm.Loop(params, 62.5e6, VDD, 0.0)
    loop.cycle(pre=True, run=False, track=False, trim=3)
    assert loop.vc == VDD
    first = loop.cycle(pre=False, run=False, track=False, trim=3, gcal=1)
    second = loop.cycle(pre=False, run=False, track=False, trim=3, gcal=1, gain=9)
    step = 1.0e-6 * 16e-9 / 3e-12
    assert VDD - first.vc == pytest.approx(step, rel=1e-9)
    assert first.vc - second.vc == pytest.approx(1.1 * step, rel=1e-9)
    held = loop.cycle(pre=False, run=False, track=False, trim=3, gcal=0)
    assert held.vc == second.vc


def sequencer_calibration(params, f_ref, vc0):
    """Count and code of the sequencer's first calibration through the loop model"""
    from model import sequencer

    loop = tm.Loop(params, f_ref, vc0, 0.0)
    seq = sequencer.Sequencer()
    controls = seq.controls
    for _ in range(600):
        cycle = loop.cycle(controls.pre, controls.run, controls.track, controls.trim,
                           gcal=controls.gcal, gain=controls.gain)
        controls = seq.step(cycle)
        if seq.state in ("pre", "cal_fail"):
            break
    return seq.measured, seq.code


def test_sequencer_count_matches_calibrate():
    # From VDD the precharge holds vc there, so the descent is calibrate()'s own; from
    # lower the precharge ends below VDD, which moves the crossings against the edges
    params = tm.nominal()
    for f_ref in (40e6, 50e6, 62.5e6):
        expected = tm.calibrate(params, f_ref)
        from_vdd = sequencer_calibration(params, f_ref, params.vdd)
        from_low = sequencer_calibration(params, f_ref, 0.3)
        print(f"{f_ref / 1e6:.1f} MHz: sequencer {from_vdd} from VDD, {from_low} from 0.3 V, "
              f"calibrate {expected}")
        assert from_vdd == expected[:2] and not expected[2]
        assert abs(from_low[0] - expected[0]) <= 1


def test_sequencer_count_matches_calibrate_with_the_tests_own_delays():
    params = with_precharge(sink_params(1.0e-6), high_fall=30e-9, low_rise=45e-9)
    for f_ref in (40e6, 62.5e6):
        expected = tm.calibrate(params, f_ref)
        found = sequencer_calibration(params, f_ref, VDD)
        print(f"{f_ref / 1e6:.1f} MHz: sequencer {found}, calibrate {expected}")
        assert found == expected[:2] and not expected[2]


def test_calibration_delay_of_a_period_adds_one_count():
    period = 1 / 62.5e6
    plain = tm.calibrate(with_precharge(sink_params(1.0e-6)), 62.5e6)[0]
    both = tm.calibrate(with_precharge(sink_params(1.0e-6), high_fall=period, low_rise=period),
                        62.5e6)[0]
    later = tm.calibrate(with_precharge(sink_params(1.0e-6), low_rise=period), 62.5e6)[0]
    print(f"count {plain}, {both} with both delays of a period, {later} with vc_low's alone")
    assert both == plain and later == plain + 1


def test_sequencer_recalibrates_after_a_loss():
    from model import sequencer

    seq = sequencer.Sequencer()
    seq.state, seq.band, seq.count, seq.code = "locked", 2, 0, 12
    seq.advances.extend([1] * sequencer.COUNT_CYCLES)
    seq._set_controls()
    low = tm.Cycle(vc=0.3, vc_high=False, vc_low=True, error_s=0.0, out_rise_s=[0] * 8)
    high = tm.Cycle(vc=1.0, vc_high=True, vc_low=False, error_s=0.0, out_rise_s=[0] * 8)
    states = []
    for _ in range(16):
        states.append(seq.step(high if states and states[-1].pre else low))
    gated = next(n for n, c in enumerate(states) if not c.fclk_en)
    charged = next(n for n, c in enumerate(states) if c.pre)
    print(f"fclk_en low from cycle {gated}, calibration precharge from cycle {charged}")
    assert charged - gated == sequencer.GATE_WAIT
    assert states[charged].gain == cal.CAL_CODE and states[charged].trim == 1
    assert all(c.gain == 12 for c in states[:charged])
    assert not states[charged].gcal and states[charged + sequencer.PRECHARGE].gcal


def test_forced_gain_skips_the_calibration():
    from model import sequencer

    params = tm.nominal()
    start = sequencer.wake_up(params, 62.5e6, params.vdd, 0.0)
    forced = sequencer.Sequencer(forced_gain=5)
    forced._set_controls()
    assert forced.controls.gain == 5
    print(start)
    assert start.outcome == "locked" and start.calibrations == 1
    assert start.code == tm.calibrate(params, 62.5e6)[1]


def test_pump_and_beta_follow_the_gain_code():
    params = linear_params()
    assert params.icp(0.5) == params.icp(0.5, cal.CAL_CODE)
    up, down = params.icp(0.5, 10)
    assert up == pytest.approx(1.21 * 15e-6) and down == pytest.approx(1.21 * 15e-6)
    beta, _ = tm.loop_beta(params, 2, 62.5e6)
    lower, _ = tm.loop_beta(params, 2, 62.5e6, code=7)
    assert lower == pytest.approx(beta / 1.1)
    with pytest.raises(ValueError):
        params.icp(0.5, 16)


def test_calibration_fields_default_load_and_round_trip(tmp_path):
    data = linear_params().to_json()
    for key in ("cal_sink_a", "gain_ratio"):
        del data[key]
    old = tm.Params.from_json(data)
    assert old.cal_sink(0.5) == pytest.approx(15e-6 / 16)
    assert old.gain_ratio[cal.CAL_CODE + 1] == pytest.approx(1.1)

    params = sink_params(0.8e-6)
    params.gain_ratio = [1.08 ** (g - cal.CAL_CODE) for g in range(cal.CODES)]
    params.check()
    path = tmp_path / "params.json"
    params.save(path)
    again = tm.Params.load(path)
    assert again.cal_sink(0.5) == pytest.approx(0.8e-6)
    assert again.icp(0.5, 9)[0] == pytest.approx(1.08 * 15e-6)


@pytest.mark.parametrize("field, value", [
    ("gain_ratio", [1.0] * 16),
    ("gain_ratio", [1.1 ** (g - 8) for g in range(15)]),
    ("gain_ratio", [2 * 1.1 ** (g - 8) for g in range(16)]),
    ("cal_sink_a", [1e-6] * 3),
    ("cal_sink_a", "negative"),
])
def test_garbled_calibration_fields_fail(field, value):
    params = linear_params()
    if value == "negative":
        value = -np.ones(params.icp_vc.size) * 1e-6
    setattr(params, field, value)
    with pytest.raises(tm.ParamsError):
        params.check()


def test_near_lock_takes_a_sink_and_ratios():
    params = tm.near_lock(2, [0.40, 0.47, 0.54], [16.875e-9, 16.0e-9, 15.125e-9], 15e-6,
                          3e-12, [1.0], VDD, cal_sink_a=0.9e-6)
    assert params.cal_sink(0.45) == pytest.approx(0.9e-6)
    assert params.icp(0.45, 9)[0] == pytest.approx(16.5e-6)


def test_nominal_parameters_come_from_the_model_bench():
    params = tm.nominal()
    assert "model_bench" in params.header and "tt" in params.header
    count, code, fail = tm.calibrate(params, 62.5e6)
    assert not fail and cal.thresholds()[0] <= count < cal.thresholds()[-1]


def garble(params, field, value):
    if field in ("precharge_t_s", "precharge_vc"):
        setattr(params, field, value(np.asarray(getattr(params, field))))
    else:
        params.comparator_delay_s = value(dict(params.comparator_delay_s))
    return params


@pytest.mark.parametrize("field, value", [
    ("precharge_vc", lambda v: v[::-1]),
    ("precharge_vc", lambda v: np.concatenate([v[:10], v[9:-1]])),
    ("precharge_vc", lambda v: v + 0.1),
    ("precharge_vc", lambda v: v * 0.4),
    ("precharge_vc", lambda v: v * 1.1),
    ("precharge_vc", lambda v: v[:-1]),
    ("precharge_vc", lambda v: np.where(np.arange(v.size) == 5, np.nan, v)),
    ("precharge_t_s", lambda t: t + 1e-9),
    ("precharge_t_s", lambda t: t[::-1]),
    ("precharge_t_s", lambda t: None),
    ("precharge_vc", lambda v: None),
    ("comparator_delay_s", lambda d: dict(d, high_rise=-1e-9)),
    ("comparator_delay_s", lambda d: dict(d, low_fall=float("nan"))),
    ("comparator_delay_s", lambda d: {k: x for k, x in d.items() if k != "low_rise"}),
    ("comparator_delay_s", lambda d: dict(d, track_rise=1e-9)),
    ("comparator_delay_s", lambda d: None),
])
def test_garbled_or_missing_precharge_fields_fail(field, value):
    params = garble(with_precharge(linear_params()), field, value)
    with pytest.raises(tm.ParamsError):
        params.check()


def test_precharge_fields_round_trip_and_old_files_load_without_them(tmp_path):
    params = with_precharge(linear_params(), high_rise=20e-9, low_rise=48e-9)
    path = tmp_path / "params.json"
    params.save(path)
    again = tm.Params.load(path)
    assert again.comparator_delay_s == params.comparator_delay_s
    assert again.precharged(0.0, 16e-9) == params.precharged(0.0, 16e-9)

    data = params.to_json()
    for key in ("precharge_t_s", "precharge_vc", "comparator_delay_s"):
        del data[key]
    old = tm.Params.from_json(data)
    assert not old.has_precharge() and old.comparator_delay("high_rise") == 0.0
    with pytest.raises(tm.ParamsError):
        tm.Loop(old, 62.5e6, 0.0, 0.0).cycle(pre=True, run=False, track=False, trim=3)


@pytest.mark.parametrize("name", ["params_precharge_falling.json",
                                  "params_precharge_without_delays.json"])
def test_garbled_precharge_file_fails(name):
    with pytest.raises(tm.ParamsError, match="precharge"):
        tm.Params.load(CASES / name)


def test_nominal_parameters_carry_a_precharge_from_0_v():
    params = tm.nominal()
    assert params.has_precharge()
    assert params.precharge_t_s[0] == 0 and abs(params.precharge_vc[0]) < 5e-3
    assert params.v_hi < params.precharge_vc[-1] <= params.vdd
    assert all(params.comparator_delay(name) > 0 for name in tm.TRANSITIONS)
