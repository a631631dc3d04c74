"""Loop bench measurement tests"""

import math

import numpy as np
import pytest

from tekmel.measure import (
    DecayFit, crossings, fit_decay, loop_figures, phase_errors, power_mw,
    settled_pattern, spur_dbc, step_error_pct, worst,
)

PS = 1e-12
T_REF = 16e-9
F_OUT = 8 / T_REF


def decay(s, amplitude, beta, count=40):
    return s + amplitude * (1 - beta) ** np.arange(count)


def synthetic_loop(s, amplitude, beta, cycles=42, latency=1.3e-9, start=2e-9):
    """Tap and output edges of an ideal line whose delay error decays"""
    t_tap0 = start + T_REF * np.arange(cycles)
    e = decay(s, amplitude, beta, cycles)
    t_tap16 = t_tap0 + T_REF + e
    rises, falls = [], []
    for n in range(cycles):
        tap = (T_REF + e[n]) / 16
        for j in range(8):
            rises.append(t_tap0[n] + latency + 2 * j * tap)
            falls.append(t_tap0[n] + latency + (2 * j + 1) * tap)
    return t_tap0, t_tap16, np.array(rises), np.array(falls)


def edge_pattern(amplitude, phase=0.3, offset=0.0):
    """One reference period of output edges with a sinusoidal time error at the reference rate"""
    k = np.arange(8)
    rises = k * T_REF / 8 + amplitude * np.sin(2 * np.pi * k / 8 + phase) + offset
    falls = (k + 0.5) * T_REF / 8 + amplitude * np.sin(2 * np.pi * (k + 0.5) / 8 + phase) + offset
    return rises, falls


# crossings

def test_crossings_triangle_known_answer():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert np.allclose(crossings(t, v, 0.5, "rise"), [0.25, 2.25])
    assert np.allclose(crossings(t, v, 0.5, "fall"), [1.75, 3.75])
    assert np.allclose(crossings(t, v, 1.5, "rise"), [0.75, 2.75])


def test_crossings_sine_on_uneven_grid():
    rng = np.random.default_rng(3)
    t = np.sort(np.concatenate([[0.0, 40e-9], rng.uniform(0, 40e-9, 4000)]))
    v = 0.6 + 0.6 * np.sin(2 * np.pi * t / 10e-9)
    rise = crossings(t, v, 0.6, "rise")
    fall = crossings(t, v, 0.6, "fall")
    print(f"sine: {rise.size} rises, {fall.size} falls")
    assert np.allclose(rise, [10e-9, 20e-9, 30e-9], atol=5e-12)
    assert np.allclose(fall, [5e-9, 15e-9, 25e-9, 35e-9], atol=5e-12)


def test_crossings_sample_on_level_counts_once():
    t = np.arange(6.0)
    v = np.array([0.0, 1.0, 1.0, 0.0, 1.0, 2.0])
    assert np.allclose(crossings(t, v, 1.0, "rise"), [1.0, 4.0])
    assert np.allclose(crossings(t, v, 1.0, "fall"), [2.0])


@pytest.mark.parametrize("t, v, message", [
    ([], [], "two points"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "points"),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0], "NaN"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "NaN"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "monotonic"),
])
def test_crossings_bad_input_raises(t, v, message):
    with pytest.raises(ValueError, match=message):
        crossings(t, v, 0.5, "rise")


def test_crossings_bad_edge_raises():
    with pytest.raises(ValueError, match="edge"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# worst

@pytest.mark.parametrize("values", [[3.0, -7.0, 5.0], [5.0, -7.0, 3.0]])
def test_worst_in_both_orders(values):
    assert worst(values, "max") == 5.0
    assert worst(values, "min") == -7.0
    assert worst(reversed(values)) == 5.0


@pytest.mark.parametrize("values, sense", [([], "max"), ([1.0, np.nan], "max"), ([1.0], "mean")])
def test_worst_bad_input_raises(values, sense):
    with pytest.raises(ValueError):
        worst(values, sense)


# phase errors

def test_phase_errors_sign_and_pairing():
    e = np.array([300, -120, 40, 0, -5]) * PS
    t_ref = T_REF * np.arange(6)
    t_fb = t_ref[1:] + e
    measured = phase_errors(t_ref, t_fb)
    assert np.allclose(measured, e, atol=1e-18)

    # Ignore a stray feedback edge far from every reference edge
    stray = np.sort(np.append(t_fb, 0.5 * T_REF))
    assert np.allclose(phase_errors(t_ref, stray), e, atol=1e-18)


def test_phase_errors_takes_nearest_edge():
    t_ref = T_REF * np.arange(3)
    t_fb = np.array([T_REF - 2e-9, T_REF + 0.5e-9, 2 * T_REF + 1e-9, 2 * T_REF + 3e-9])
    assert np.allclose(phase_errors(t_ref, t_fb), [0.5e-9, 1e-9])


def test_phase_errors_missing_edge_raises():
    t_ref = T_REF * np.arange(6)
    t_fb = np.delete(t_ref[1:] + 10 * PS, 2)
    with pytest.raises(ValueError, match="reference edge 3"):
        phase_errors(t_ref, t_fb)


@pytest.mark.parametrize("t_ref, t_fb", [
    ([0.0], [T_REF]),
    ([0.0, T_REF], []),
    ([0.0, T_REF, T_REF], [T_REF, 2 * T_REF]),
    ([0.0, np.nan], [T_REF]),
])
def test_phase_errors_bad_input_raises(t_ref, t_fb):
    with pytest.raises(ValueError):
        phase_errors(t_ref, t_fb)


# decay fit

@pytest.mark.parametrize("beta", [0.05, 0.6])
@pytest.mark.parametrize("s", [6 * PS, -9 * PS])
def test_fit_decay_recovers_known_sequence(beta, s):
    e = decay(s, 300 * PS, beta)
    fit = fit_decay(e)
    print(f"beta {beta}, s {s / PS:+.1f} ps: fitted beta {fit.beta:.6f}, s {fit.s / PS:+.4f} ps")
    assert isinstance(fit, DecayFit)
    assert fit.beta == pytest.approx(beta, rel=1e-4)
    assert fit.s == pytest.approx(s, abs=0.01 * PS)
    assert fit.amplitude == pytest.approx(300 * PS, rel=1e-3)
    assert fit.rms < 0.01 * PS
    assert fit.tail(30) == pytest.approx(300 * PS * (1 - beta) ** 30, rel=1e-3, abs=1e-18)


@pytest.mark.parametrize("beta, first", [(0.05, 5), (0.6, 0)])
@pytest.mark.parametrize("s", [6 * PS, -9 * PS])
def test_fit_decay_with_noise(beta, first, s):
    rng = np.random.default_rng(7)
    e = decay(s, 300 * PS, beta) + rng.normal(0, 0.3 * PS, 40)
    fit = fit_decay(e, first=first)
    print(f"noisy beta {beta}: fitted beta {fit.beta:.4f}, s {fit.s / PS:+.2f} ps, rms {fit.rms / PS:.2f} ps")
    assert fit.beta == pytest.approx(beta, rel=0.02)
    assert fit.s == pytest.approx(s, abs=0.5 * PS)
    assert fit.amplitude == pytest.approx(300 * PS, rel=0.03)
    assert 0.15 * PS < fit.rms < 0.45 * PS


def test_fit_decay_settled_noise_keeps_s():
    worst_offset = 0.0
    for seed in range(50):
        rng = np.random.default_rng(seed)
        fit = fit_decay(5 * PS + rng.normal(0, 0.3 * PS, 40))
        worst_offset = max(worst_offset, abs(fit.s - 5 * PS), abs(fit.tail(30)))
    print(f"noise only, 50 seeds: worst s or tail offset {worst_offset / PS:.2f} ps")
    assert worst_offset < 1 * PS


def test_fit_decay_negative_amplitude():
    fit = fit_decay(decay(3 * PS, -250 * PS, 0.15))
    assert fit.amplitude == pytest.approx(-250 * PS, rel=1e-3)
    assert fit.beta == pytest.approx(0.15, rel=1e-4)


@pytest.mark.parametrize("e, first, last", [
    (np.zeros(39), 5, 39),
    (np.zeros(40), 10, 10),
    (np.zeros(40), 5, 6),
    (np.full(40, np.nan), 5, 39),
])
def test_fit_decay_bad_input_raises(e, first, last):
    with pytest.raises(ValueError):
        fit_decay(e, first, last)


# agreement figure

@pytest.mark.parametrize("ratio, fails", [(1.3, True), (1 / 1.3, True), (1.1, False), (1 / 1.1, False)])
def test_step_error_beta_ratio(ratio, fails):
    beta = 0.2
    e_transistor = decay(4 * PS, 300 * PS, beta)
    e_model = decay(4 * PS, 300 * PS, beta * ratio)
    figure = step_error_pct(e_model, e_transistor, 300 * PS)
    print(f"beta ratio {ratio:.3f}: step_error_pct {figure:.1f}")
    assert (figure > 20) == fails
    assert figure == pytest.approx(100 * abs(ratio - 1), rel=0.02)


def test_step_error_pointwise_part():
    e_transistor = decay(4 * PS, 300 * PS, 0.2)
    e_model = e_transistor.copy()
    e_model[3] += 75 * PS
    assert step_error_pct(e_model, e_transistor, 300 * PS) == pytest.approx(25, rel=0.01)
    assert step_error_pct(e_model, e_transistor, -300 * PS) == pytest.approx(25, rel=0.01)


def test_step_error_bad_input_raises():
    e = decay(4 * PS, 300 * PS, 0.2)
    with pytest.raises(ValueError):
        step_error_pct(e, e, 0.0)
    with pytest.raises(ValueError):
        step_error_pct(np.full(40, 4 * PS), e, 300 * PS)


# spur

def test_spur_known_answer():
    figure = spur_dbc(*edge_pattern(20 * PS), T_REF)
    expected = 20 * math.log10(math.pi * 20 * PS * F_OUT)
    print(f"spur for 20 ps at the reference rate: {figure:.2f} dBc, estimate {expected:.2f} dBc")
    assert figure == pytest.approx(expected, abs=0.2)
    assert -30.5 < figure < -29.5


def test_spur_doubles_by_six_db():
    small = spur_dbc(*edge_pattern(10 * PS), T_REF)
    large = spur_dbc(*edge_pattern(20 * PS), T_REF)
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_spur_ignores_offset_and_wrap():
    base = spur_dbc(*edge_pattern(20 * PS), T_REF)
    assert spur_dbc(*edge_pattern(20 * PS, offset=15.5e-9), T_REF) == pytest.approx(base, abs=1e-6)
    assert spur_dbc(*edge_pattern(20 * PS, offset=-3e-9), T_REF) == pytest.approx(base, abs=1e-6)


def test_spur_clean_pattern_is_floor():
    figure = spur_dbc(*edge_pattern(0.0), T_REF)
    assert figure <= -150
    assert math.isfinite(figure)


def test_spur_of_one_late_edge():
    rises, falls = edge_pattern(0.0)
    rises[3] += 20 * PS
    figure = spur_dbc(rises, falls, T_REF)
    assert -60 < figure < -40


@pytest.mark.parametrize("rises, falls", [
    ([0.0, 2e-9], [1e-9]),
    ([0.0, 1e-9], [2e-9, 3e-9]),
    ([], []),
    ([0.0, np.nan], [1e-9, 3e-9]),
])
def test_spur_bad_pattern_raises(rises, falls):
    with pytest.raises(ValueError):
        spur_dbc(rises, falls, T_REF)


def test_settled_pattern_averages_cycles():
    rises, falls = edge_pattern(0.0)
    shifts = np.array([3, -3, 1, -1]) * PS
    bounds = 5e-9 + T_REF * np.arange(5)
    t_rise = np.concatenate([s + rises + 0.5e-9 + d for s, d in zip(bounds, shifts)])
    t_fall = np.concatenate([s + falls + 0.5e-9 + d for s, d in zip(bounds, shifts)])
    mean_rise, mean_fall = settled_pattern(bounds, t_rise, t_fall)
    assert np.allclose(mean_rise, rises + 0.5e-9, atol=1e-18)
    assert np.allclose(mean_fall, falls + 0.5e-9, atol=1e-18)

    # Reject a cycle with an edge fewer, or a rise with no fall
    with pytest.raises(ValueError, match="counts"):
        settled_pattern(bounds, np.delete(t_rise, 10), t_fall)
    with pytest.raises(ValueError, match="without a fall"):
        settled_pattern(bounds, t_rise, np.delete(t_fall, 10))
    with pytest.raises(ValueError, match="two bounds"):
        settled_pattern(bounds[:1], t_rise, t_fall)


# power

def test_power_constant_current():
    t = np.array([0.0, 1e-9, 1.5e-9, 4e-9, 10e-9])
    i = np.full(t.size, -1e-3)
    assert power_mw(t, i, 1.2, 0.5e-9, 9e-9) == pytest.approx(1.2, rel=1e-12)


def test_power_ramp_on_uneven_grid():
    t = np.array([0.0, 0.3e-9, 2e-9, 2.1e-9, 7e-9, 10e-9])
    i = -1e-3 * t / 10e-9
    # Average of a linear ramp between 1 ns and 9 ns is its value at 5 ns
    assert power_mw(t, i, 1.2, 1e-9, 9e-9) == pytest.approx(1.2 * 0.5, rel=1e-12)
    assert power_mw(t, i, 1.2, 0.0, 2e-9) == pytest.approx(1.2 * 0.1, rel=1e-12)


def test_power_pulse_train():
    t = np.linspace(0, 10e-9, 10001)
    i = np.where((t % 2e-9) < 0.5e-9, -4e-3, 0.0)
    assert power_mw(t, i, 1.0, 0.0, 10e-9) == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("i, start, end, message", [
    (+1e-3, 1e-9, 5e-9, "not positive"),
    (0.0, 1e-9, 5e-9, "not positive"),
    (-1e-3, 5e-9, 5e-9, "empty window"),
    (-1e-3, 6e-9, 5e-9, "empty window"),
    (-1e-3, 1e-9, 11e-9, "outside"),
])
def test_power_bad_input_raises(i, start, end, message):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match=message):
        power_mw(t, np.full(t.size, i), 1.2, start, end)


def test_power_unequal_lengths_raise():
    with pytest.raises(ValueError):
        power_mw([0.0, 1e-9, 2e-9], [-1e-3, -1e-3], 1.2, 0.0, 1e-9)


# loop figures

@pytest.mark.parametrize("s", [6 * PS, -6 * PS])
def test_loop_figures_settled(s):
    t_tap0, t_tap16, rises, falls = synthetic_loop(s, 300 * PS, 0.25)
    figures = loop_figures(t_tap0, t_tap16, rises, t_out_fall=falls)
    print({k: v for k, v in figures.items() if k.endswith(("ps", "dbc")) and k != "errors_ps"})
    assert figures["locked"] == 1
    assert figures["spe_ps"] == pytest.approx(6, abs=0.01)
    assert figures["edge_counts"] == [8] * 35
    assert figures["period_ps"] == pytest.approx(16000)
    assert figures["latency_ps"] == pytest.approx(1300)

    # With the tail removed the spread is the static error itself
    assert figures["dj_pp_ps"] == pytest.approx(6, abs=0.01)

    # Inside a cycle each period carries e/8, the wrap into the next cycle -7e/8
    e = decay(s, 300 * PS, 0.25)[30:40]
    expected_raw = np.ptp(np.concatenate([e / 8, -7 * e / 8])) / PS
    assert figures["dj_raw_ps"] == pytest.approx(expected_raw, abs=0.01)
    assert figures["spur_dbc"] < -40


def test_loop_figures_tail_removed():
    s, amplitude, beta = 5 * PS, 300 * PS, 0.12
    tail30 = amplitude * (1 - beta) ** 30
    t_tap0, t_tap16, rises, _ = synthetic_loop(s, amplitude, beta)
    figures = loop_figures(t_tap0, t_tap16, rises)
    print(f"tail at 30 {figures['tail30_ps']:.2f} ps, dj {figures['dj_pp_ps']:.2f} ps, raw {figures['dj_raw_ps']:.2f} ps")
    assert figures["tail30_ps"] == pytest.approx(tail30 / PS, rel=1e-3)
    assert figures["locked"] == 0
    assert figures["dj_pp_ps"] == pytest.approx(5, abs=0.01)
    assert figures["dj_raw_ps"] == pytest.approx((s + tail30) / PS, abs=0.01)
    assert "spur_dbc" not in figures


@pytest.mark.parametrize("change", ["drop", "extra"])
def test_loop_figures_edge_count(change):
    t_tap0, t_tap16, rises, _ = synthetic_loop(4 * PS, 300 * PS, 0.25)
    cycle = 20
    if change == "drop":
        rises = np.delete(rises, 8 * cycle + 3)
    else:
        rises = np.sort(np.append(rises, rises[8 * cycle + 3] + 0.4e-9))
    figures = loop_figures(t_tap0, t_tap16, rises)
    assert figures["locked"] == 0
    assert figures["edge_counts"][cycle - 5] == (7 if change == "drop" else 9)
    assert figures["spe_ps"] == pytest.approx(4, abs=0.01)


def test_loop_figures_noisy_error_not_locked():
    t_tap0, t_tap16, rises, _ = synthetic_loop(4 * PS, 300 * PS, 0.25)
    rng = np.random.default_rng(11)
    t_tap16 = t_tap16 + rng.normal(0, 4 * PS, t_tap16.size)
    figures = loop_figures(t_tap0, t_tap16, rises)
    assert figures["residual_ps"] > 2
    assert figures["locked"] == 0


def test_loop_figures_dropped_edge_in_settled_cycles():
    t_tap0, t_tap16, rises, _ = synthetic_loop(4 * PS, 300 * PS, 0.25)
    figures = loop_figures(t_tap0, t_tap16, np.delete(rises, 8 * 35 + 2))
    assert figures["locked"] == 0
    assert math.isnan(figures["dj_pp_ps"])
    assert figures["dj_raw_ps"] > 1000


def test_loop_figures_short_run_raises():
    t_tap0, t_tap16, rises, _ = synthetic_loop(4 * PS, 300 * PS, 0.25, cycles=30)
    with pytest.raises(ValueError, match="tap 0 edges"):
        loop_figures(t_tap0, t_tap16, rises)


def test_loop_figures_missing_feedback_raises():
    t_tap0, t_tap16, rises, _ = synthetic_loop(4 * PS, 300 * PS, 0.25)
    with pytest.raises(ValueError, match="no feedback edge"):
        loop_figures(t_tap0, np.delete(t_tap16, 12), rises)


# sidebands of unequal size

def sampled_sidebands(rises, falls, period, points=1 << 18):
    """Sidebands of the 8th harmonic from an FFT of the sampled 0/1 wave"""
    t = (np.arange(points) + 0.5) * period / points
    wave = np.zeros(points)
    for rise, fall in zip(np.sort(np.asarray(rises) % period), np.sort(np.asarray(falls) % period)):
        if fall > rise:
            wave[(t >= rise) & (t < fall)] = 1
        else:
            wave[(t >= rise) | (t < fall)] = 1
    spectrum = np.abs(np.fft.rfft(wave))
    return [20 * math.log10(spectrum[k] / spectrum[8]) for k in (7, 9)]


def lopsided_pattern(quarter):
    """A 30 % duty wave whose falls are modulated a quarter period after its rises"""
    k = np.arange(8)
    rises = k * T_REF / 8 + 40 * PS * np.sin(2 * np.pi * k / 8)
    falls = (k + 0.3) * T_REF / 8 - 40 * PS * np.sin(2 * np.pi * k / 8 + quarter * np.pi / 2)
    return rises, falls


@pytest.mark.parametrize("quarter", [1, -1])
def test_spur_takes_the_larger_of_unequal_sidebands(quarter):
    rises, falls = lopsided_pattern(quarter)
    lower, upper = sampled_sidebands(rises, falls, T_REF)
    print(f"lower {lower:.2f} dBc, upper {upper:.2f} dBc")
    assert abs(lower - upper) > 10
    assert spur_dbc(rises, falls, T_REF) == pytest.approx(max(lower, upper), abs=0.1)


# start and wiring of the loop bench

def test_loop_figures_accept_the_start_they_were_given():
    t_tap0, t_tap16, rises, _ = synthetic_loop(4 * PS, -300 * PS, 0.25)
    figures = loop_figures(t_tap0, t_tap16, rises, start_error=-300 * PS)
    assert figures["locked"] == 1
    assert figures["amplitude_ps"] == pytest.approx(-300, abs=0.5)


def test_loop_figures_catch_swapped_taps():
    t_tap0, t_tap16, rises, _ = synthetic_loop(4 * PS, -300 * PS, 0.25, cycles=43)
    with pytest.raises(ValueError, match="swapped"):
        loop_figures(t_tap16, t_tap0, rises, start_error=-300 * PS)


def test_loop_figures_catch_a_start_of_the_wrong_sign():
    t_tap0, t_tap16, rises, _ = synthetic_loop(4 * PS, 300 * PS, 0.25)
    with pytest.raises(ValueError, match="swapped"):
        loop_figures(t_tap0, t_tap16, rises, start_error=-300 * PS)
