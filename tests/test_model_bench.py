"""Model bench measurements and starts"""

import math
from pathlib import Path

import numpy as np
import pytest

from model import sequencer
from model import tekmel_model as tm
from tekmel import model_bench as mb

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9


def line(period, delays, offset=0.15):
    """Source edges, tap 0 and tap 16 rises of a line that carries one edge a period"""
    sources = mb.FIRST_EDGE + np.arange(len(delays)) * period
    t_tap0 = sources + offset * period
    return sources, t_tap0, t_tap0 + np.asarray(delays)


def test_edge_delays_pair_edges_in_order():
    sources, t_tap0, t_tap16 = line(16 * NS, [20 * NS, 21 * NS, 22 * NS])
    times, delays = mb.edge_delays(t_tap0, t_tap16, sources)
    assert np.allclose(delays, [20 * NS, 21 * NS, 22 * NS])
    assert np.allclose(times, t_tap0)

    # Edges still in flight at the end are left out
    _, delays = mb.edge_delays(t_tap0, t_tap16[:2], sources)
    assert delays.size == 2


def test_edge_delays_follow_a_changing_period():
    sources = mb.FIRST_EDGE + np.cumsum([0, 10, 10, 25, 25]) * NS
    t_tap0 = sources + 2 * NS
    delays = np.array([8, 8, 20, 20, 20]) * NS
    _, found = mb.edge_delays(t_tap0, t_tap0 + delays, sources)
    assert np.allclose(found, delays)


def test_edge_delays_refuse_a_lost_or_extra_edge():
    sources, t_tap0, t_tap16 = line(16 * NS, [10 * NS] * 4)
    with pytest.raises(ValueError):
        mb.edge_delays(np.delete(t_tap0, 2), t_tap16[:3], sources)
    with pytest.raises(ValueError):
        mb.edge_delays(t_tap0[:2], t_tap16, sources)
    with pytest.raises(ValueError):
        mb.edge_delays(t_tap0, t_tap16 - 11 * NS, sources)
    with pytest.raises(ValueError):
        mb.edge_delays(t_tap0, [], sources)
    with pytest.raises(ValueError):
        mb.edge_delays(t_tap0, t_tap16, sources[:3])


def schedule_of(period, levels):
    """Levels (start, hold, vc) at one period, each starting just after a source edge"""
    schedule, cycle = [], 0
    for vc, hold in levels:
        schedule.append((mb.FIRST_EDGE + cycle * period + mb.STEP_AFTER, hold, vc))
        cycle += hold
    return schedule, mb.FIRST_EDGE + cycle * period + mb.STEP_AFTER


def staircase_edges(period, values, hold=5, slow_hold=8, settle_from=None):
    """Edges of a staircase whose levels take the given delays, settling after one edge"""
    schedule, stop = schedule_of(period, [(0.8 * 1.2, hold), (0.2 * 1.2, slow_hold)])
    t_tap0 = mb.FIRST_EDGE + (np.arange(int((stop - mb.FIRST_EDGE) / period)) + 0.2) * period
    delays = np.empty_like(t_tap0)
    for k, t in enumerate(t_tap0):
        level = max(i for i, (start, _, _) in enumerate(schedule) if t >= start)
        first = np.flatnonzero(t_tap0 >= schedule[level][0])[0]
        delays[k] = values[level]
        if level and k == first:
            delays[k] = 0.5 * (values[level] + values[level - 1])
        if settle_from is not None and level == 1 and k >= first:
            delays[k] += settle_from * (k - first)
    return t_tap0, delays, schedule, stop


def test_level_delays_take_the_settled_edges():
    period = 16 * NS
    t_tap0, delays, schedule, stop = staircase_edges(period, [12 * NS, 30 * NS])
    found = mb.level_delays(t_tap0, delays, schedule, stop, settle=2)
    print([round(d / NS, 3) for _, d, *_ in found])
    assert found[0][1] == pytest.approx(12 * NS)
    assert found[1][1] == pytest.approx(30 * NS)
    assert found[1][0] == pytest.approx(0.2 * 1.2)
    mb.check_settled(found, 0)


def test_level_without_a_finished_edge_fails():
    period = 16 * NS
    t_tap0, delays, schedule, stop = staircase_edges(period, [12 * NS, 200 * NS])
    with pytest.raises(RuntimeError):
        mb.level_delays(t_tap0, delays, schedule, stop, settle=2)


def test_a_level_still_moving_fails_the_settling_check():
    period = 16 * NS
    t_tap0, delays, schedule, stop = staircase_edges(period, [12 * NS, 20 * NS],
                                                     settle_from=400 * PS)
    found = mb.level_delays(t_tap0, delays, schedule, stop, settle=2)
    with pytest.raises(RuntimeError):
        mb.check_settled(found, 1)


def lag_line(response, before=6, sign=1, drift=0.0):
    """Edges of one running line at 62.5 MHz with a vc step ahead of edge `before`"""
    count = before + len(response)
    sources = mb.FIRST_EDGE + np.arange(count) * mb.LAG_PERIOD
    t_tap0 = sources + 2 * NS
    delays = np.full(count, 16 * NS) + drift * np.arange(count)
    delays[before:] += sign * 300 * PS * np.asarray(response)
    return t_tap0, delays, sources[before] + mb.STEP_AFTER


@pytest.mark.parametrize("sign", [1, -1])
def test_lag_shares_recover_a_known_step_response(sign):
    t_tap0, delays, at = lag_line([0.8, 0.97, 0.995, 1, 1, 1, 1, 1], sign=sign)
    shares, offset, change = mb.lag_shares(t_tap0, delays, at)
    print(f"shares {shares}, offset {offset / PS:.0f} ps")
    assert np.allclose(shares, [0.8, 0.97, 0.995])
    assert change == pytest.approx(sign * 300 * PS)
    assert offset > 0


def test_slow_lag_keeps_every_edge_until_the_change_is_whole():
    response = 1 - 0.6 ** (np.arange(20) + 1)
    shares, _, _ = mb.lag_shares(*lag_line(response), after=20, final=6)
    print(np.round(shares, 4))
    assert shares[0] == pytest.approx(0.4, rel=1e-3)
    assert shares[1] == pytest.approx(0.64, rel=1e-3)
    assert 0.995 <= shares[-1] and shares[-2] < 0.995


def test_lag_shares_fail_when_the_change_has_not_settled():
    creeping = 1 - 0.8 ** (np.arange(8) + 1)
    with pytest.raises(RuntimeError):
        mb.lag_shares(*lag_line(creeping))
    with pytest.raises(RuntimeError):
        mb.lag_shares(*lag_line(np.full(8, 0.1 / 300)))
    t_tap0, delays, at = lag_line(np.ones(8))
    with pytest.raises(RuntimeError):
        mb.lag_shares(t_tap0[:10], delays[:10], at)
    with pytest.raises(RuntimeError):
        mb.lag_shares(t_tap0[4:], delays[4:], at)


def test_line_schedule_steps_after_each_source_edge_and_splits_the_lag_level():
    levels, curve, sources, periods, stop, lag_at = mb.line_schedule(1.2, 3, lag=True)
    assert [vc for _, _, vc in levels] == pytest.approx([0.6, 0.468, 0.478, 0.336])
    assert curve == [0, 1, 3]
    for start, _, _ in levels:
        before = sources[sources <= start][-1]
        assert before + mb.STEP_AFTER == pytest.approx(start)
    assert lag_at == pytest.approx(levels[2][0])
    lag_level = (sources >= levels[1][0] - 1 * NS) & (sources < levels[3][0] - 1 * NS)
    assert np.all(periods[lag_level] == pytest.approx(mb.LAG_PERIOD))
    assert np.count_nonzero(lag_level) == mb.LAG_SETTLE + mb.LAG_BEFORE + mb.LAG_AFTER
    assert stop == pytest.approx(sources[-1] + periods[-1] + mb.STEP_AFTER)
    assert len(sources) == sum(hold for _, hold, _ in levels)


def test_slower_bands_run_longer_periods():
    _, _, _, fast, _, _ = mb.line_schedule(1.2, 3)
    _, _, _, slow, _, _ = mb.line_schedule(1.2, 0)
    assert slow[0] / fast[0] == pytest.approx(1.01 / 0.55, rel=0.01)
    for band, periods in ((3, fast), (0, slow)):
        shares = [share for _, share, _ in mb.LINE_LEVELS[band]]
        ends = np.cumsum([hold for *_, hold in mb.LINE_LEVELS[band]]) - 1
        assert np.allclose(periods[ends] / mb.band_period(band), shares, rtol=0.01)


def test_top_run_steps_from_the_fastest_band_to_the_slowest():
    levels, bands, sources, periods, stop = mb.top_schedule(1.2)
    assert bands == [3, 1]
    assert [vc for *_, vc in levels] == pytest.approx([1.2] * 2)
    assert np.all(np.diff(periods) >= 0)
    text = mb.top_include(1.2)
    trim1 = text[text.index("vtrim1"):text.index("rtrim1")]
    trim0 = text[text.index("vtrim0"):text.index("rtrim0")]
    values1 = [float(x) for x in trim1.split("pwl(")[1].rstrip(")\n ").replace("\n+ ", " ").split()][1::2]
    values0 = [float(x) for x in trim0.split("pwl(")[1].rstrip(")\n ").replace("\n+ ", " ").split()][1::2]
    assert values1 == [1.2, 1.2, 0.0]
    assert values0 == [1.2, 1.2, 1.2]


def test_reference_stays_low_for_its_low_share():
    text = mb.line_include(1.2, 0)
    source = text[text.index("vsource"):text.index(")", text.index("vsource"))]
    values = [float(x) for x in source.replace("vsource src 0 pwl(", "").replace("\n+ ", " ").split()]
    points = np.array(values).reshape(-1, 2)
    falls = points[1:][(points[1:, 1] == 0) & (points[:-1, 1] == 1.2), 0]
    rises = points[1:][(points[1:, 1] == 1.2) & (points[:-1, 1] == 0), 0]
    _, _, sources, periods, _, _ = mb.line_schedule(1.2, 0)
    assert np.allclose(falls - mb.EDGE, sources)
    assert np.allclose(rises - mb.EDGE - falls + mb.EDGE, mb.LOW_SHARE * periods)
    assert ".csparam tstop=" in text and "vtrim1 trim1_drv 0 0" in text and "vtrim0 trim0_drv 0 0" in text


def bias_table(vc, current):
    """A bias sweep whose vbn rises and vbp falls with the current"""
    vbn = 0.3 + 0.05 * np.log(current / 10e-6)
    vbp = 1.2 - vbn
    return np.column_stack([vc, vbn, vbp, current])


def test_band_curve_follows_a_power_law_between_few_levels():
    vdd = 1.2
    vc = np.linspace(0, vdd, 49)
    current = 10e-6 + np.maximum(vc - 0.3, 0) / 20e3
    law = lambda i: 16 * NS * (i / 20e-6) ** -1.3
    table = bias_table(vc, current)
    levels = [(v, law(np.interp(v, vc, current))) for v in (1.2, 0.6, 0.468, 0.336)]
    grid, delay = mb.band_curve(mb.level_points(levels, table, 3), table, 3)
    assert np.allclose(grid, vc)
    inside = (vc > 0.33) & (vc < 0.62)
    print(np.round(delay[inside] / law(current[inside]), 4))
    assert np.allclose(delay[inside], law(current[inside]), rtol=2e-3)

    # Below the lowest level the law is carried on to the knee, then held flat
    assert delay[0] == pytest.approx(law(10e-6), rel=0.02)
    assert np.all(np.diff(delay) <= 0)


def test_band_curve_refuses_a_delay_that_rises_with_current():
    vc = np.linspace(0, 1.2, 49)
    table = bias_table(vc, 10e-6 + vc / 20e3)
    def curve(levels):
        return mb.band_curve(mb.level_points(levels, table, 0), table, 0)

    with pytest.raises(RuntimeError):
        curve([(1.2, 8 * NS), (0.6, 15 * NS), (0.4, 14 * NS)])
    with pytest.raises(RuntimeError):
        curve([(1.2, 8 * NS), (0.6, 15 * NS)])

    # A lowest level far above the bottom of the sweep leaves too much to extrapolate
    with pytest.raises(RuntimeError):
        curve([(1.2, 8 * NS), (1.1, 9 * NS), (1.0, 10 * NS)])


BAND_GAINS = (0.55, 0.66, 0.812, 1.01)


def band_tables(vdd=1.2):
    """Bias sweeps of four bands whose cell current is the band gain times one unit current"""
    vc = np.linspace(0, vdd, 49)
    unit = 18e-6 + np.maximum(vc - 0.3, 0) / 20e3
    return vc, unit, [bias_table(vc, gain * unit) for gain in BAND_GAINS]


def current_law(current):
    return 16 * NS * (current / 20e-6) ** -1.3


def law_levels(vc, unit, bands, shares):
    return [(band, share * 1.2, current_law(BAND_GAINS[band] * np.interp(share * 1.2, vc, unit)))
            for band in bands for share in shares]


def test_each_band_keeps_its_own_levels_and_borrows_only_above_them():
    vc, unit, tables = band_tables()
    measured = law_levels(vc, unit, range(4), (0.50, 0.39, 0.28))
    top = law_levels(vc, unit, (3, 1), (1.0,))
    inside = (vc > 0.33) & (vc < 0.62)
    for band in range(4):
        points = mb.band_points(measured, top, tables, band)
        own = [p for p in measured + top if p[0] == band]
        assert len(points) == len(own) + {0: 2, 1: 1, 2: 2, 3: 0}[band]
        grid, delay = mb.band_curve(points, tables[band], band)
        expected = current_law(BAND_GAINS[band] * unit)
        assert np.allclose(delay[inside], expected[inside], rtol=2e-3)

        # Bands 0 and 2 reach VDD through the VDD run's two points
        assert delay[-1] == pytest.approx(expected[-1], rel=0.02)

    # A band's own level wins over another band's at the same bias: a slower
    # band 1 must not pull band 3 down to its delay
    _, slow = mb.band_curve(mb.band_points(measured, top, tables, 1), tables[1], 1)
    _, fast = mb.band_curve(mb.band_points(measured, top, tables, 3), tables[3], 3)
    assert np.allclose(slow[inside] / fast[inside], (1.01 / 0.66) ** 1.3, rtol=5e-3)


def test_a_band_without_levels_or_a_level_without_a_sweep_fails():
    vc, unit, tables = band_tables()
    measured = law_levels(vc, unit, (3, 0, 1), (0.50, 0.39, 0.28))
    top = law_levels(vc, unit, (3, 1), (1.0,))
    with pytest.raises(RuntimeError):
        mb.band_points(measured, top, tables, 2)
    with pytest.raises(RuntimeError):
        mb.band_points(measured, top + [(4, 1.2, 4 * NS)], tables, 0)

    # A band 0 level booked as band 3 puts a slow delay at band 3's bias
    swapped = [(3, vc_level, delay) if band == 0 and vc_level == 0.6 else (band, vc_level, delay)
               for band, vc_level, delay in measured]
    with pytest.raises(RuntimeError):
        mb.band_curve(mb.band_points(swapped, top, tables, 3), tables[3], 3)


def test_bias_coordinate_clamps_noise_and_refuses_a_fall():
    vc = np.linspace(0, 1.2, 25)
    table = bias_table(vc, 10e-6 + np.maximum(vc - 0.3, 0) / 20e3)
    table[2, 1] -= 0.1e-3
    _, x = mb.bias_coordinate(table, 1)
    assert np.all(np.diff(x) >= 0)
    table[20, 1] -= 20e-3
    with pytest.raises(RuntimeError):
        mb.bias_coordinate(table, 1)


def pulse_wave(t, on, off, vdd, falling=False):
    """A gate wave high from each on to its off, or low when falling"""
    high = np.zeros_like(t)
    for a, b in zip(on, off):
        high[(t >= a) & (t < b)] = 1
    return vdd * (1 - high) if falling else vdd * high


def test_detector_widths_time_each_pair_and_skip_the_first_two():
    vdd = 1.2
    t = np.arange(0, 40e-9, 1e-12)
    starts = mb.pair_times()
    up_width = np.array([150, 160, 180, 200, 210, 250, 400]) * PS
    dn_width = np.array([350, 210, 190, 200, 200, 200, 200]) * PS
    lead = starts + 0.3 * NS
    upb = pulse_wave(t, np.concatenate([[starts[0]], lead[2:]]),
                     np.concatenate([[starts[0] + 2 * NS], lead[2:] + up_width]), vdd, falling=True)
    dn = pulse_wave(t, np.concatenate([[starts[0], starts[1]], lead[2:]]),
                    np.concatenate([[starts[1] + 0.2 * NS, starts[1] + 0.2 * NS], lead[2:] + dn_width]),
                    vdd)
    widths = mb.detector_widths(t, upb, dn, vdd, starts)
    assert np.allclose(np.array(widths)[:, 0], up_width, atol=2 * PS)
    assert np.allclose(np.array(widths)[:, 1], dn_width, atol=2 * PS)
    errors, difference, reset = mb.detector_transfer(widths)
    assert errors[0] < 0 < errors[-1]
    assert difference[0] == pytest.approx(-200 * PS, abs=2 * PS)
    assert difference[-1] == pytest.approx(200 * PS, abs=2 * PS)
    assert reset == pytest.approx((200 * PS, 200 * PS), abs=2 * PS)

    # A pair without its DN pulse fails
    dn_missing = pulse_wave(t, lead[2:6], lead[2:6] + dn_width[:4], vdd)
    with pytest.raises(RuntimeError):
        mb.detector_widths(t, upb, dn_missing, vdd, starts)


def test_pfd_include_places_each_offset_on_the_feedback_edge():
    text = mb.pfd_include(1.2)
    assert "vr sr 0 pwl(" in text and "vf sf 0 pwl(" in text
    assert ".csparam tstep=1e-11" in text


def test_zero_calibration_sink_fails_plainly():
    table = mb.read_table(CASES / "model_pump_zero_sink.txt", 3)
    with pytest.raises(RuntimeError, match="calibration sink"):
        mb.cal_sink(table[:, [0, 3]])

    # A sink of Icp/16 passes with its sign kept
    vc = np.linspace(0, 1.2, 5)
    sink = np.array([0.2, 0.9, 1.1, 1.2, 1.25]) * 1e-6
    found_vc, found = mb.cal_sink(np.column_stack([vc, sink]))
    assert np.allclose(found, sink)
    with pytest.raises(RuntimeError):
        mb.cal_sink(np.column_stack([vc, -sink]))


def gain_tables(icp_of_code):
    """Four sweep tables, gain1 inside gain0, at each setting of the two high bits"""
    tables = []
    for high in range(4):
        rows = []
        for low in (0, 2, 1, 3):
            icp = icp_of_code(4 * high + low)
            rows.append([1.2 * (low >> 1), icp * 1.01, icp * 0.99])
        tables.append(np.array(rows))
    return tables


def test_gain_ratios_follow_the_code_ladder():
    ratios = mb.gain_ratios(gain_tables(lambda g: 20e-6 * 1.1 ** (g - 8)))
    assert len(ratios) == 16
    assert ratios[8] == pytest.approx(1.0)
    assert np.allclose(ratios, [1.1 ** (g - 8) for g in range(16)])


def test_gain_ratios_refuse_a_falling_code_or_missing_rows():
    # Rows read in the wrong order make codes 1 and 2 swap, so Icp falls
    swapped = gain_tables(lambda g: 20e-6 * 1.1 ** (g - 8))
    for table in swapped:
        table[[1, 2]] = table[[2, 1]]
    with pytest.raises(RuntimeError):
        mb.gain_ratios(swapped)
    with pytest.raises(RuntimeError):
        mb.gain_ratios(gain_tables(lambda g: 20e-6)[:3])

    # Equal currents give equal factors, as on a VIC whose gain ports are unused,
    # whatever the last digit of each
    noisy = mb.gain_ratios(gain_tables(lambda g: 20e-6 * (1 + 1e-9 * (-1) ** g)))
    assert noisy == pytest.approx([1.0] * 16)


def test_include_carries_the_method_and_both_kinds_of_parameter():
    text = mb.include_text({"vdd": 1.2, "tstep": 1.6e-10, "tstop": 4e-7}, ["vvc vc 0 0.5"])
    lines = text.splitlines()
    assert lines[0] == ".option method=trap"
    assert ".param vdd=1.2" in lines and ".csparam vdd_v=1.2" in lines
    assert ".param tstep=1.6e-10" in lines and ".csparam tstep=1.6e-10" in lines
    assert lines[-1] == "vvc vc 0 0.5"
    assert mb.include_text({"vdd": 1.2}, method="gear").startswith(".option method=gear")



def test_monotonic_clamps_noise_and_refuses_a_rise():
    vc = np.array([0.0, 0.1, 0.2, 0.3])
    clamped = mb.monotonic(vc, [30 * NS, 30.01 * NS, 25 * NS, 20 * NS], 0)
    assert np.all(np.diff(clamped) <= 0)
    with pytest.raises(RuntimeError):
        mb.monotonic(vc, [30 * NS, 31 * NS, 25 * NS, 20 * NS], 0)


def test_print_table_is_read_and_checked(tmp_path):
    table = mb.read_table(CASES / "pump_print.txt", 2)
    assert table.shape == (4, 3)
    assert table[1, 1] == pytest.approx(6.726783e-06)
    assert table[3, 2] == pytest.approx(6.955373e-06)
    with pytest.raises(RuntimeError):
        mb.read_table(CASES / "pump_print_garbled.txt", 2)
    with pytest.raises(FileNotFoundError):
        mb.read_table(tmp_path / "absent.txt", 2)


def test_starts_cover_the_range_ends_and_the_slow_edges():
    params = tm.nominal()
    cases = mb.start_list(params)
    assert len(cases) == mb.STARTS
    ends = [(f, low, high) for f, low, high, kind in cases if kind == "range end"]
    for f_ref in (40e6, 62.5e6):
        moved = {(low, high) for f, low, high in ends if f == f_ref}
        assert moved == {(a, b) for a in (-0.01, 0, 0.01) for b in (-0.01, 0, 0.01)}
    edges = [1 / f for f, _, _, kind in cases if kind.startswith("slow edge")]
    for period in edges:
        slow_edges = [params.band_delay(b, params.v_lo) for b in range(1, 4)]
        assert min(abs(period - edge - mb.SLOW_EDGE_MARGIN) for edge in slow_edges) < 1e-15
    random = [f for f, _, _, kind in cases if kind == "random"]
    assert min(random) >= 40e6 and max(random) <= 62.5e6


def test_bandwidths_take_the_worst_pump_side():
    params = tm.nominal()
    found = mb.bandwidths(params, calibrated=False)
    for f_ref, band, vc, bw_low, bw_high, beta_low, beta_high, code, _ in found:
        assert bw_low <= bw_high and beta_low <= beta_high
        assert params.v_lo - params.track_v < vc < params.v_hi + params.track_v
        assert code == 8


def fake_calibration(monkeypatch, code_of, fail_at=None):
    """Stand-ins for the model's calibration and code-scaled loop gain"""
    seen = []

    def calibrate(params, f_ref):
        return 24, code_of(f_ref), fail_at is not None and f_ref <= fail_at

    def loop_beta(params, band, f_ref, pump="mean", code=8):
        seen.append((f_ref, code))
        if band != 2:
            return None, None
        beta = 0.25 * 1.1 ** (code - 8) * (1.1 if pump == "max" else 1.0) * 62.5e6 / f_ref
        return beta, 0.45

    monkeypatch.setattr(tm, "calibrate", calibrate, raising=False)
    monkeypatch.setattr(tm, "loop_beta", loop_beta)
    return seen


@pytest.mark.parametrize("low_code, high_code", [(4, 11), (11, 4)])
def test_calibrated_bandwidths_run_each_reference_at_its_own_code(monkeypatch, low_code, high_code):
    def code_of(f_ref):
        return low_code if f_ref < 50e6 else high_code
    seen = fake_calibration(monkeypatch, code_of)
    params = tm.nominal()
    found = mb.bandwidths(params)
    assert all(code == code_of(f_ref) for f_ref, code in seen)
    low = min(found, key=lambda item: item[3])
    high = max(found, key=lambda item: item[4])
    print(f"lowest at {low[0] / 1e6:.1f} MHz code {low[7]}, highest at {high[0] / 1e6:.1f} MHz code {high[7]}")

    # The ends are those of beta at each reference's own code, worked out by hand
    references = np.linspace(40e6, 62.5e6, 10)
    betas = [0.25 * 1.1 ** (code_of(f) - 8) * 62.5e6 / f for f in references]
    low_bw = [tm.bandwidth_hz(beta, f, params.lag) for beta, f in zip(betas, references)]
    high_bw = [tm.bandwidth_hz(1.1 * beta, f, params.lag) for beta, f in zip(betas, references)]
    assert low[0] == pytest.approx(references[int(np.argmin(low_bw))])
    assert high[0] == pytest.approx(references[int(np.argmax(high_bw))])
    assert low[3] == pytest.approx(min(low_bw)) and high[4] == pytest.approx(max(high_bw))
    assert low[7] == code_of(low[0]) and high[7] == code_of(high[0])


def test_a_failed_calibration_stops_the_bandwidths(monkeypatch):
    fake_calibration(monkeypatch, lambda f_ref: 8, fail_at=41e6)
    with pytest.raises(RuntimeError, match="calibration fails"):
        mb.bandwidths(tm.nominal())


def test_sequencer_locks_and_a_harmonic_is_not_a_lock():
    params = tm.nominal()
    start = sequencer.wake_up(params, 62.5e6, 0.3, 2 * NS, seed=1, divider_phase=5)
    print(start)
    assert start.outcome == "locked" and start.periods == 1
    assert 40 * 16 * NS < start.lock_time_s < 10e-6

    # Four output edges a cycle count 8 in 16 cycles, so lock is never asserted
    seq = sequencer.Sequencer()
    harmonic = tm.Cycle(vc=0.45, vc_high=False, vc_low=False, error_s=16 * NS,
                        out_rise_s=[0, 4 * NS, 8 * NS, 12 * NS])
    for _ in range(200):
        controls = seq.step(harmonic)
        assert not controls.lock
    assert controls.cal_fail


def test_reference_slower_than_every_band_raises_cal_fail():
    # Halve the sink so that the count at this slow reference stays inside the ladder
    params = tm.nominal()
    params.cal_sink_a = np.asarray(params.cal_sink_a) / 2
    period = params.band_delay(0, params.v_lo) * 1.1
    start = sequencer.wake_up(params, 1 / period, 0.6, 0.0, seed=3)
    assert start.calibrations == 1 and start.code > 0
    assert start.outcome == "cal_fail" and start.band == 0


def test_loss_through_vc_low_resumes_one_band_slower():
    seq = sequencer.Sequencer()
    seq.state, seq.band, seq.count = "locked", 2, 0
    seq.advances.extend([1] * sequencer.COUNT_CYCLES)
    seq._set_controls()
    assert seq.controls.fclk_en
    low = tm.Cycle(vc=0.3, vc_high=False, vc_low=True, error_s=0.0, out_rise_s=[0] * 8)
    states = [seq.step(low) for _ in range(10)]
    gated = [n for n, c in enumerate(states) if not c.fclk_en]
    moved = [n for n, c in enumerate(states) if c.pre or c.trim != 2]
    print(f"fclk_en low from cycle {gated[0]}, pre or trim from cycle {moved[0]}")
    assert moved[0] - gated[0] == sequencer.GATE_WAIT
    assert states[-1].trim == 1


def test_finer_steps_quarter_the_step_cap_only():
    deck = "title\ntran 2.5000e-10 4.0e-07 0 2.5000e-10\n.end\n"
    finer = mb.finer_steps(deck)
    assert "tran 6.2500e-11 4.0e-07 0 6.2500e-11" in finer
    assert mb.finer_steps("title\ntran 2p 45n\n.end\n") is None
    assert mb.finer_steps("title\ntran 1n 94u 0 10n\n.end\n") is None


def test_settling_check_passes_edge_noise_and_refuses_a_drift():
    period = 30 * NS
    schedule, stop = schedule_of(period, [(1.2, 7), (1.08, 4)])
    count = sum(hold for _, hold, _ in schedule)
    t_tap0 = mb.FIRST_EDGE + np.arange(count) * period + 2 * NS
    wobble = 7 * PS * (-1) ** np.arange(count)
    delays = np.where(t_tap0 < schedule[1][0], 5.27 * NS, 5.6 * NS) + wobble
    found = mb.level_delays(t_tap0, delays, schedule, stop)
    print([round(d / NS, 4) for _, d, *_ in found])
    assert found[0][1] == pytest.approx(5.27 * NS, abs=8 * PS)
    mb.check_settled(found, 3)

    # A first level still moving 30 ps an edge has not warmed up
    drift = delays + 30 * PS * np.arange(count)
    with pytest.raises(RuntimeError):
        mb.check_settled(mb.level_delays(t_tap0, drift, schedule, stop), 3)


def test_level_delay_is_the_mean_of_its_last_settled_edges():
    period = 30 * NS
    schedule, stop = schedule_of(period, [(1.2, 7), (0.24, 8)])
    count = sum(hold for _, hold, _ in schedule)
    t_tap0 = mb.FIRST_EDGE + np.arange(count) * period + 2 * NS
    delays = np.where(t_tap0 < schedule[1][0], 6 * NS, 20 * NS)

    # A level that creeps down to 20 ns over its first settled edges
    second = np.flatnonzero(t_tap0 >= schedule[1][0])
    delays[second[:5]] += np.array([900, 400, 200, 100, 50]) * PS
    found = mb.level_delays(t_tap0, delays, schedule, stop)
    print(np.round(found[1][4] / NS, 4))
    assert found[1][4].size == 8 - mb.SETTLE_EDGES
    assert found[1][1] == pytest.approx(20 * NS)
    mb.check_settled(found, 0)


def test_pump_leakage_at_the_rails_is_not_a_reversal():
    up = np.array([10e-6, 20e-6, 30e-6, -1e-9])
    dn = np.array([-1.3e-9, 20e-6, 30e-6, 60e-6])
    mb.wrong_way(up, dn)
    mb.wrong_way(dn, up)


def test_a_reversed_pump_current_fails():
    up = np.array([10e-6, 20e-6, 30e-6])
    with pytest.raises(RuntimeError):
        mb.wrong_way(up, -up)
    with pytest.raises(RuntimeError):
        mb.wrong_way(-up, up)
    with pytest.raises(RuntimeError):
        mb.wrong_way(np.zeros(3), np.zeros(3))


def test_a_failed_deck_is_retried_once_with_the_right_change():
    transient = mb.include_text({"vdd": 1.2}, klu=True)
    retry = mb.retried_include(transient, "Error: Timestep too small; time = 1e-8")
    assert ".option method=gear" in retry[1] and ".option method=trap" not in retry[1]
    assert mb.retried_include(transient, "Error: measure failed") is None

    dc = mb.include_text({"vdd": 1.2}, source_stepping=True)
    retry = mb.retried_include(dc, "Warning: source stepping failed")
    assert mb.SOURCE_STEPPING not in retry[1] and ".param vdd=1.2" in retry[1]
    assert mb.retried_include(retry[1], "Warning: source stepping failed") is None


# Precharge run
TRIPS = mb.model_trips(v_lo=0.39, v_hi=0.55, hyst=0.012)
OUTPUT_DELAYS = {"high_rise": 15.6e-9, "low_fall": 13.4e-9, "high_fall": 43.1e-9,
                 "low_rise": 48.0e-9}


def precharge_trace(vdd=1.2, tau=25e-9, pre_at=2e-9, release=302e-9, slope=-0.3e6,
                    delays=OUTPUT_DELAYS, stop=None, step=0.25e-9, ramp=1e-9):
    """vc from 0 V by an exponential precharge, then a straight descent, and the two
    outputs that follow their trip points behind the given delays"""
    v_release = vdd * (1 - math.exp(-(release - pre_at) / tau))
    at_low = release + (TRIPS["low_rise"] - v_release) / slope
    stop = at_low + 200e-9 if stop is None else stop
    t = np.arange(0.0, stop, step)
    rising = vdd * (1 - np.exp(-np.maximum(t - pre_at, 0.0) / tau))
    vc = np.where(t < release, rising, v_release + slope * (t - release))

    def up(v):
        return pre_at - tau * math.log(1 - v / vdd)

    def down(v):
        return release + (v - v_release) / slope

    def step_at(event, rise=True):
        level = np.clip((t - event) / ramp + 0.5, 0.0, 1.0)
        return vdd * (level if rise else 1 - level)

    high = step_at(up(TRIPS["high_rise"]) + delays["high_rise"]) \
        * (1 - step_at(down(TRIPS["high_fall"]) + delays["high_fall"]) / vdd)
    low = step_at(up(TRIPS["low_fall"]) + delays["low_fall"], rise=False) \
        + step_at(down(TRIPS["low_rise"]) + delays["low_rise"])
    pre = step_at(pre_at) * (1 - step_at(release) / vdd)
    return {"time": t, "v(vc)": vc, "v(vc_high)": high, "v(vc_low)": low, "v(pre)": pre}


def test_precharge_run_gives_the_curve_and_the_delays():
    vdd, tau = 1.2, 25e-9
    data = precharge_trace(vdd, tau)
    events = mb.precharge_events(data, vdd)
    assert events["pre_rise"] == pytest.approx(2e-9, abs=1e-12)
    assert events["release"] == pytest.approx(302e-9, abs=1e-12)
    delays = mb.comparator_delays(data, events, TRIPS)
    print({name: round(d / NS, 4) for name, d in delays.items()})
    for name, delay in OUTPUT_DELAYS.items():
        assert delays[name] == pytest.approx(delay, abs=5 * PS), name

    t, vc = mb.precharge_curve(data, events, vdd)
    assert t[0] == 0 and abs(vc[0]) < 1e-3
    assert np.all(np.diff(t) > 0) and np.all(np.diff(vc) > 0)
    assert vc[-1] >= vdd - mb.CURVE_GAP > vc[-2]
    law = vdd * (1 - np.exp(-t / tau))
    assert np.max(np.abs(vc - law)) < 0.1e-3


def test_precharge_curve_drops_a_stall_so_it_rises_strictly():
    vdd = 1.2
    data = precharge_trace(vdd)
    events = mb.precharge_events(data, vdd)
    t = data["time"]
    stalled = (t > 40e-9) & (t < 43e-9)
    data["v(vc)"] = np.where(stalled, np.interp(40e-9, t, data["v(vc)"]), data["v(vc)"])
    times, vc = mb.precharge_curve(data, events, vdd)
    assert np.all(np.diff(vc) > 0)
    assert times.size < mb.precharge_curve(precharge_trace(vdd), events, vdd)[0].size


@pytest.mark.parametrize("cut, message", [
    ("low_rise", "vc_low never rose on the descent"),
    ("high_fall", "vc_high never fell on the descent"),
])
def test_precharge_run_without_a_crossing_fails(cut, message):
    vdd = 1.2
    full = precharge_trace(vdd)
    events = mb.precharge_events(full, vdd)
    data = precharge_trace(vdd, stop=events[cut] - 5e-9)
    with pytest.raises(RuntimeError, match=message):
        mb.precharge_events(data, vdd)


def test_precharge_run_without_the_rise_of_vc_high_fails():
    vdd = 1.2
    data = precharge_trace(vdd)
    data["v(vc_high)"] = np.zeros_like(data["time"])
    with pytest.raises(RuntimeError, match="vc_high never rose on the precharge"):
        mb.precharge_events(data, vdd)


def test_an_output_ahead_of_its_trip_point_fails():
    vdd = 1.2
    data = precharge_trace(vdd)
    events = mb.precharge_events(data, vdd)
    late = dict(TRIPS, high_rise=TRIPS["high_rise"] + 0.5)
    with pytest.raises(RuntimeError, match="before vc crossed"):
        mb.comparator_delays(data, events, late)
    beyond = dict(TRIPS, low_rise=-0.1)
    with pytest.raises(RuntimeError, match="never crossed"):
        mb.comparator_delays(data, events, beyond)


@pytest.mark.parametrize("tau, offset, message", [(150e-9, 0.0, "lengthen PRECHARGE_TIME"),
                                                  (25e-9, 0.02, "not 0 V")])
def test_a_short_precharge_or_one_not_from_0_v_fails(tau, offset, message):
    vdd = 1.2
    data = precharge_trace(vdd, tau=tau)
    data["v(vc)"] = data["v(vc)"] + offset
    events = mb.precharge_events(data, vdd)
    with pytest.raises(RuntimeError, match=message):
        mb.precharge_curve(data, events, vdd)


def test_precharge_include_drives_pre_then_gcal_and_reads_the_loop_capacitor():
    from tekmel import loop

    text = mb.precharge_include(1.14)
    release = mb.PRE_AT + mb.PRECHARGE_TIME
    assert f"{release:.6e} 1.14" in text and f"{release + mb.LOGIC_EDGE:.6e} 0" in text
    assert "rgcal gcal_drv gcal 2000" in text
    for rail, (width, length) in loop.loop_capacitor().items():
        assert f".param loop_cap_{rail}_w={width:.6g}" in text
    assert ".csparam half=0.57" in text
