"""Model bench measurements and starts"""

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
    """Tap 0 and tap 16 rises of a line that carries one edge a period"""
    t_tap0 = mb.FIRST_EDGE + (np.arange(len(delays)) + offset) * period
    return t_tap0, t_tap0 + np.asarray(delays)


def test_edge_delays_pair_edges_in_order():
    t_tap0, t_tap16 = line(16 * NS, [20 * NS, 21 * NS, 22 * NS])
    times, delays = mb.edge_delays(t_tap0, t_tap16, 16 * NS)
    assert np.allclose(delays, [20 * NS, 21 * NS, 22 * NS])
    assert np.allclose(times, t_tap0)

    # Edges still in flight at the end are left out
    _, delays = mb.edge_delays(t_tap0, t_tap16[:2], 16 * NS)
    assert delays.size == 2


def test_edge_delays_refuse_a_lost_or_extra_edge():
    t_tap0, t_tap16 = line(16 * NS, [10 * NS] * 4)
    with pytest.raises(ValueError):
        mb.edge_delays(np.delete(t_tap0, 2), t_tap16[:3], 16 * NS)
    with pytest.raises(ValueError):
        mb.edge_delays(t_tap0[:2], t_tap16, 16 * NS)
    with pytest.raises(ValueError):
        mb.edge_delays(t_tap0, t_tap16 - 11 * NS, 16 * NS)
    with pytest.raises(ValueError):
        mb.edge_delays(t_tap0, [], 16 * NS)


def staircase_edges(period, values, hold=5, slow_hold=8, settle_from=None):
    """Edges of a staircase whose levels take the given delays, settling after one edge"""
    levels = [0.8, 0.2]
    schedule, stop = mb.staircase(1.2, period, levels, hold, slow_hold, warmup=0)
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
                                                     settle_from=200 * PS)
    found = mb.level_delays(t_tap0, delays, schedule, stop, settle=2)
    with pytest.raises(RuntimeError):
        mb.check_settled(found, 1)


def test_staircase_steps_land_after_each_reference_edge():
    period = 20 * NS
    schedule, stop = mb.staircase(1.2, period, (1.0, 0.5, 0.0), hold=5, slow_hold=8, warmup=3)
    starts = [start for start, _, _ in schedule]
    assert starts[0] == pytest.approx(mb.FIRST_EDGE + mb.STEP_AFTER)
    assert np.allclose(np.diff(starts), [8 * period, 8 * period])
    assert stop == pytest.approx(starts[-1] + 8 * period)
    assert [vc for *_, vc in schedule] == pytest.approx([1.2, 0.6, 0.0])


@pytest.mark.parametrize("sign", [1, -1])
def test_lag_shares_recover_a_known_step_response(sign):
    period = mb.LAG_PERIOD
    count = mb.LAG_WARMUP + 14
    t_tap0 = mb.FIRST_EDGE + (np.arange(count) + 0.15) * period
    plain = np.full(count, 16 * NS) + np.linspace(0, 3 * PS, count)
    response = np.zeros(count)
    response[mb.LAG_WARMUP:] = 1.0
    response[mb.LAG_WARMUP:mb.LAG_WARMUP + 3] = [0.8, 0.97, 0.995]
    stepped = plain + sign * 300 * PS * response
    shares, offset, change = mb.lag_shares(t_tap0, plain, stepped, mb.lag_step_time(), 12)
    print(f"shares {shares}, offset {offset / PS:.0f} ps")
    assert np.allclose(shares, [0.8, 0.97, 0.995])
    assert change == pytest.approx(sign * 300 * PS)
    assert offset > 0


def test_slow_lag_keeps_every_edge_until_the_change_is_whole():
    count = mb.LAG_WARMUP + 24
    t_tap0 = mb.FIRST_EDGE + (np.arange(count) + 0.15) * mb.LAG_PERIOD
    plain = np.full(count, 16 * NS)
    response = 1 - 0.6 ** np.clip(np.arange(count) - mb.LAG_WARMUP + 1, 0, None)
    shares, _, _ = mb.lag_shares(t_tap0, plain, plain + 300 * PS * response,
                                 mb.lag_step_time(), 22)
    print(np.round(shares, 4))
    assert shares[0] == pytest.approx(0.4, rel=1e-3)
    assert shares[1] == pytest.approx(0.64, rel=1e-3)
    assert 0.995 <= shares[-1] and shares[-2] < 0.995


def test_lag_shares_fail_when_the_change_has_not_settled():
    count = mb.LAG_WARMUP + 14
    t_tap0 = mb.FIRST_EDGE + (np.arange(count) + 0.15) * mb.LAG_PERIOD
    plain = np.full(count, 16 * NS)
    creeping = plain + 300 * PS * (1 - 0.8 ** np.clip(np.arange(count) - mb.LAG_WARMUP + 1, 0, None))
    with pytest.raises(RuntimeError):
        mb.lag_shares(t_tap0, plain, creeping, mb.lag_step_time(), 12)
    with pytest.raises(RuntimeError):
        mb.lag_shares(t_tap0, plain, plain + 0.1 * PS, mb.lag_step_time(), 12)
    with pytest.raises(RuntimeError):
        mb.lag_shares(t_tap0, plain[:10], plain[:10], mb.lag_step_time(), 12)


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
    found = mb.bandwidths(params)
    for f_ref, band, vc, bw_low, bw_high, beta_low, beta_high in found:
        assert bw_low <= bw_high and beta_low <= beta_high
        assert params.v_lo - params.track_v < vc < params.v_hi + params.track_v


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
    params = tm.nominal()
    period = params.band_delay(0, params.v_lo) * 1.1
    start = sequencer.wake_up(params, 1 / period, 0.6, 0.0, seed=3)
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


def test_large_steps_get_the_long_hold():
    schedule, _ = mb.staircase(1.2, 20 * NS, (1.0, 0.6, 0.49, 0.45), hold=5, slow_hold=8, warmup=0)
    holds = [hold for _, hold, _ in schedule]
    assert holds == [5, 8, 5, 5]


def test_default_staircase_fits_four_settled_edges_a_level():
    period = 60 * NS
    schedule, stop = mb.staircase(1.2, period)
    holds = [hold for _, hold, _ in schedule]
    print(f"holds {holds}, {sum(holds)} periods")
    assert holds == [7, 5, 4, 4, 4, 4, 4, 4, mb.KNEE_HOLD, 5]

    # Edges that take nearly a period, launched 5 ns after each source edge
    count = sum(holds)
    t_tap0 = mb.reference_edges(count, period) + 5 * NS
    delays = np.full(count, 50 * NS)
    for index, (start, _, vc) in enumerate(schedule):
        delays[t_tap0 >= start] = (60 - 40 * vc / 1.2) * NS * 0.8
    found = mb.level_delays(t_tap0, delays, schedule, stop, mb.SETTLE_EDGES)
    assert [settled.size for *_, settled in found] == [h - mb.SETTLE_EDGES for h in holds]
    mb.check_settled(found, 0)


def test_steps_land_between_the_source_edge_and_its_tap_0_edge():
    period = 30 * NS
    schedule, _ = mb.staircase(1.2, period, (1.0, 0.4), hold=4, slow_hold=5, warmup=3)
    source = mb.reference_edges(20, period)
    for start, _, _ in schedule:
        before = source[source <= start][-1]
        assert 0.15 * NS < start - before < 1 * NS


def test_probe_gives_the_arrival_of_each_edge():
    period = mb.PROBE_PERIOD
    known = np.array([57.9, 56.6, 56.5]) * NS
    arrivals = mb.probe_arrivals(mb.reference_edges(3, period) + known, period)
    assert np.allclose(arrivals, known)
    assert mb.staircase_period(0, known[-1]) == pytest.approx(62.2 * NS)

    # A short delay keeps the band's own period
    assert mb.staircase_period(3, 10 * NS) == pytest.approx(mb.band_period(3), abs=0.1 * NS)


def test_probe_refuses_a_lost_late_or_swapped_edge():
    period = mb.PROBE_PERIOD
    t_tap16 = mb.reference_edges(3, period) + 50 * NS
    with pytest.raises(RuntimeError):
        mb.probe_arrivals(t_tap16[:2], period)
    with pytest.raises(RuntimeError):
        mb.probe_arrivals(np.append(t_tap16, t_tap16[-1] + period), period)
    with pytest.raises(RuntimeError):
        mb.probe_arrivals(t_tap16 + 0.9 * period, period)
    with pytest.raises(RuntimeError):
        mb.probe_arrivals(t_tap16 - 60 * NS, period)
    with pytest.raises(RuntimeError):
        mb.probe_arrivals(t_tap16[::-1], period)


def test_settling_check_passes_edge_noise_and_refuses_a_drift():
    period = 30 * NS
    schedule, stop = mb.staircase(1.2, period, (1.0, 0.9), hold=4, slow_hold=5, warmup=3)
    count = sum(hold for _, hold, _ in schedule)
    t_tap0 = mb.reference_edges(count, period) + 2 * NS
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
    schedule, stop = mb.staircase(1.2, period, (1.0, 0.2), hold=4, slow_hold=8, warmup=3)
    count = sum(hold for _, hold, _ in schedule)
    t_tap0 = mb.reference_edges(count, period) + 2 * NS
    delays = np.where(t_tap0 < schedule[1][0], 6 * NS, 20 * NS)

    # A level that creeps down to 20 ns over its first settled edges
    second = np.flatnonzero(t_tap0 >= schedule[1][0])
    delays[second[:5]] += np.array([900, 400, 200, 100, 50]) * PS
    found = mb.level_delays(t_tap0, delays, schedule, stop)
    print(np.round(found[1][4] / NS, 4))
    assert found[1][4].size == 6
    assert found[1][1] == pytest.approx(20 * NS)
    mb.check_settled(found, 0)
