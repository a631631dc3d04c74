"""Bias-path bench measurements"""

import numpy as np
import pytest

from tekmel import bias_path

NS = 1e-9
PS = 1e-12


def test_shares_of_a_known_lag():
    # A one-pole lag that leaves 30 % of the change to each later edge
    first = 9
    plain = np.full(20, 16.0 * NS)
    change = np.zeros(20)
    change[first:] = -40 * PS * (1 - 0.3 ** np.arange(1, 20 - first + 1))
    shares, final = bias_path.step_shares(plain, plain + change, first)
    print(f"shares {shares[:3]}")
    assert final == pytest.approx(-40 * PS, rel=1e-3)
    assert shares[0] == pytest.approx(0.70, abs=1e-3)
    assert shares[1] == pytest.approx(0.91, abs=1e-3)


def test_shares_keep_their_sign_with_a_falling_step():
    first = 9
    plain = np.full(20, 16.0 * NS)
    stepped = plain.copy()
    stepped[first:] += 25 * PS
    stepped[first] -= 5 * PS
    shares, final = bias_path.step_shares(plain, stepped, first)
    assert final == pytest.approx(25 * PS)
    assert shares[0] == pytest.approx(0.8)


def test_step_without_effect_fails():
    plain = np.full(20, 16.0 * NS)
    with pytest.raises(ValueError):
        bias_path.step_shares(plain, plain, 9)


def test_short_runs_fail():
    with pytest.raises(ValueError):
        bias_path.step_shares(np.ones(10), np.ones(10), 9)


def line(pairs):
    """Rises of 17 taps for two edges, odd taps halfway between"""
    even = np.concatenate([[0.0], np.cumsum(pairs)])
    taps = []
    for n in range(17):
        t = even[n // 2] if n % 2 == 0 else 0.5 * (even[n // 2] + even[n // 2 + 1])
        taps.append(np.array([t, t + 16 * NS]) + 4 * NS)
    return taps


@pytest.mark.parametrize("order", [1, -1])
def test_pair_spread_in_both_orders(order):
    pairs = np.full(8, 2 * NS)
    pairs[2] += 7 * PS
    pairs[5] -= 3 * PS
    spread, found = bias_path.pair_spread(line(pairs[::order]), 1)
    print(f"spread {spread / PS:.2f} ps")
    assert spread == pytest.approx(10 * PS, abs=1e-3 * PS)
    assert found == pytest.approx(pairs[::order])


def test_pair_spread_needs_every_tap():
    with pytest.raises(ValueError):
        bias_path.pair_spread(line(np.full(8, 2 * NS))[:16], 0)


def test_pair_spread_needs_the_edge():
    with pytest.raises(ValueError):
        bias_path.pair_spread(line(np.full(8, 2 * NS)), 2)


def test_pair_spread_with_two_taps_swapped_fails():
    taps = line(np.full(8, 2 * NS))
    taps[4], taps[6] = taps[6], taps[4]
    with pytest.raises(ValueError):
        bias_path.pair_spread(taps, 1)


def test_delays_of_a_line_with_known_pairs():
    pairs = np.full(8, 2 * NS) + np.arange(8) * PS
    delays = bias_path.edge_delays(line(pairs), 2)
    print(f"delays {delays / NS}")
    assert delays == pytest.approx(np.full(2, pairs.sum()), abs=1e-3 * PS)


def test_delays_survive_a_glitch_at_start():
    taps = line(np.full(8, 2 * NS))
    taps[8] = np.concatenate([[0.1 * NS], taps[8]])
    delays = bias_path.edge_delays(taps, 2)
    assert delays == pytest.approx(np.full(2, 16 * NS), abs=1e-3 * PS)


def test_delays_with_a_dead_edge_fail():
    taps = line(np.full(8, 2 * NS))
    taps[12] = taps[12][:1]
    with pytest.raises(ValueError, match="never reaches tap 12"):
        bias_path.edge_delays(taps, 2)


def test_delays_need_enough_edges():
    with pytest.raises(ValueError):
        bias_path.edge_delays(line(np.full(8, 2 * NS)), 3)


def test_step_deck_stops_after_the_last_counted_edge():
    from tekmel import loop

    here = loop.Setup("run", "header.spice", "leaves.spice", [], 1.2, "tt")
    plain = bias_path.deck_values(here, 3, 0.42, None, 9)
    stepped = bias_path.deck_values(here, 3, 0.42, bias_path.step_time(), 9)
    period = 1 / loop.F_REF
    last = loop.FIRST_EDGE + (bias_path.STEP_EDGE + bias_path.FINAL_EDGES[1]) * period
    assert last + period < plain["stop"] < last + 2 * period
    assert plain["step_v"] == 0 and stepped["step_v"] == pytest.approx(bias_path.STEP_V)
    assert stepped["step_at"] == pytest.approx(bias_path.step_time())
    assert stepped["gain3"] == 1.2 and stepped["gain0"] == 1.2


def stepped_line(first, lag=0.3, change=-40 * PS, size=15):
    """Delays of one run that settles before the step, then follows a one-pole lag"""
    delays = np.full(size, 16.0 * NS)
    delays[:2] -= [60 * PS, 8 * PS]
    delays[first:] += change * (1 - lag ** np.arange(1, size - first + 1))
    return delays


def test_one_run_shares_of_a_known_lag():
    first = 5
    shares, final = bias_path.settled_step_shares(stepped_line(first), first, final_edges=(3, 5))
    print(f"shares {shares[:3]}")
    whole = np.mean(1 - 0.3 ** np.arange(4, 7))
    assert final == pytest.approx(-40 * PS * whole)
    assert shares[0] == pytest.approx(0.70 / whole)
    assert shares[1] == pytest.approx(0.91 / whole)


def test_one_run_shares_keep_their_sign_and_size():
    first = 5
    rising = stepped_line(first, lag=0.5, change=25 * PS)
    shares, final = bias_path.settled_step_shares(rising, first, final_edges=(3, 5))
    whole = np.mean(1 - 0.5 ** np.arange(4, 7))
    assert final == pytest.approx(25 * PS * whole)
    assert shares[0] == pytest.approx(0.5 / whole)
    doubled = stepped_line(first, lag=0.5, change=50 * PS)
    assert bias_path.settled_step_shares(doubled, first, final_edges=(3, 5))[1] == pytest.approx(2 * final)


def test_one_run_baseline_skips_the_warm_up():
    # The first two edges run fast; a baseline that took them in would read 17 ps off
    first = 5
    shares, final = bias_path.settled_step_shares(stepped_line(first), first, before=3,
                                                  final_edges=(3, 5))
    assert final == pytest.approx(-40 * PS, rel=2e-3)
    _, skewed = bias_path.settled_step_shares(stepped_line(first), first, before=5, final_edges=(3, 5))
    assert abs(skewed - final) > 10 * PS


@pytest.mark.parametrize("delays, first", [
    (np.full(8, 16 * NS), 5),
    (stepped_line(5)[:10], 5),
    (stepped_line(2), 2),
    (np.where(np.arange(15) == 9, np.nan, stepped_line(5)), 5),
])
def test_one_run_short_or_garbled_fails(delays, first):
    with pytest.raises(ValueError):
        bias_path.settled_step_shares(delays, first, final_edges=(3, 5))
