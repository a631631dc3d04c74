"""Loop bench decks"""

import re

import numpy as np

import pytest

from tekmel import loop


def setup():
    return loop.Setup("run", "header.spice", "leaves.spice", [], 1.2, "tt")


def source_value(deck, name):
    match = re.search(rf"^{name} \S+ 0 (\S+)$", deck, re.M)
    assert match, f"no source {name}"
    return float(match.group(1))


@pytest.mark.parametrize("band, trim1, trim0", [(0, 0, 0), (1, 0, 1.2), (2, 1.2, 0), (3, 1.2, 1.2)])
def test_band_sets_trim_bits(band, trim1, trim0):
    print(f"band {band}")
    deck = loop.delay_deck(setup(), band, 0.5, 60e-9, 1)
    assert source_value(deck, "vtrim1") == trim1
    assert source_value(deck, "vtrim0") == trim0


def test_run_rises_between_warmup_edges():
    period = 1 / loop.F_REF
    arm = loop.arm_time()
    last_warmup = loop.FIRST_EDGE + (loop.WARMUP - 1) * period
    first_counted = loop.FIRST_EDGE + loop.WARMUP * period
    assert last_warmup < arm < first_counted
    deck = loop.loop_deck(setup(), 2, 0.5)
    assert f"pwl(0 0 {arm:.6e} 0" in deck


def test_delay_point_held_open_and_timed_on_its_edge():
    deck = loop.delay_deck(setup(), 2, 0.4321, 150e-9, 9)
    assert source_value(deck, "vrun") == 0
    assert source_value(deck, "vvc") == pytest.approx(0.4321)
    assert "v(xcore.tap0)=0.6 rise=9" in deck and deck.count("rise=9") == 1
    assert "v(xcore.tap16)=0.6 rise=1 td=$&rise_tap14" in deck
    assert deck.count("rise=1 td=") == 8


def even_rises(hop=2e-9, start=100e-9):
    return [start + k * hop for k in range(9)]


def test_chain_delay_sums_the_hops():
    delay = loop.chain_delay(even_rises(2e-9), 16e-9)
    print(f"delay {delay * 1e9:.3f} ns")
    assert delay == pytest.approx(16e-9)
    assert loop.chain_delay(even_rises(1e-9), 16e-9) == pytest.approx(8e-9)


def test_chain_delay_names_a_lost_pulse():
    # The pulse dies after tap 10, and tap 12 rises on the next edge a period later
    times = even_rises(2.2e-9)
    for k in range(6, 9):
        times[k] += 16e-9
    with pytest.raises(RuntimeError, match="between tap 10 and tap 12"):
        loop.chain_delay(times, 16e-9)


def test_chain_delay_allows_a_line_slower_than_the_period():
    assert loop.chain_delay(even_rises(4e-9), 16e-9) == pytest.approx(32e-9)


@pytest.mark.parametrize("times", [
    even_rises()[:8],
    even_rises()[:8] + [-1],
    even_rises()[:4] + [float("nan")] + even_rises()[5:],
    list(reversed(even_rises())),
])
def test_chain_delay_refuses_a_missing_or_garbled_chain(times):
    with pytest.raises(RuntimeError):
        loop.chain_delay(times, 16e-9)


def test_preset_is_short_of_the_period():
    assert loop.DELAY_ERROR < 0


def test_preset_lies_on_the_fast_side_of_lock():
    # Delay falls by 20 ns/V through 16 ns at 0.5 V
    vcs = np.array([0.4, 0.5, 0.6])
    delays = 16e-9 - 20e-9 * (vcs - 0.5)
    lock, preset = loop.preset_points(vcs, delays, 16e-9)
    print(f"lock {lock:.4f} V, preset {preset:.4f} V")
    assert lock == pytest.approx(0.5)
    assert preset == pytest.approx(0.5 - loop.DELAY_ERROR / 20e-9)
    assert preset > lock


def test_preset_outside_the_points_is_nan():
    vcs = np.array([0.4, 0.5, 0.6])
    lock, preset = loop.preset_points(vcs, 30e-9 - 1e-9 * vcs, 16e-9)
    assert np.isnan(lock) and np.isnan(preset)


def printed_rises(times):
    return {f"rise_tap{2 * k}": t for k, t in enumerate(times)}


@pytest.mark.parametrize("printed, message", [
    (printed_rises(even_rises()[:8] + [-1]), "no delay"),
    ({}, "no delay"),
    (printed_rises(even_rises()[:5] + [t + 16e-9 for t in even_rises()[5:]]), "pulse was lost"),
])
def test_failed_delay_measure_fails_the_bench(monkeypatch, tmp_path, printed, message):
    monkeypatch.setattr(loop.bench, "write_spiceinit", lambda folder: None)
    monkeypatch.setattr(loop.bench, "run_deck", lambda *args, **kwargs: (printed, ""))
    here = loop.Setup(tmp_path, "header.spice", "leaves.spice", [], 1.2, "tt")
    with pytest.raises(RuntimeError, match=message):
        loop.delays(here, [(2, 0.45), (3, 0.45)], stop=200e-9, edge=9)


def test_delay_points_come_back_in_order(monkeypatch, tmp_path):
    hops = {0.40: 2.1e-9, 0.45: 2.0e-9}
    monkeypatch.setattr(loop.bench, "write_spiceinit", lambda folder: None)
    monkeypatch.setattr(loop.bench, "run_deck", lambda deck, *args, **kwargs: (
        printed_rises(even_rises(hops[0.40 if "0.40000" in deck.read_text() else 0.45])), ""))
    here = loop.Setup(tmp_path, "header.spice", "leaves.spice", [], 1.2, "tt")
    values = loop.delays(here, [(2, 0.40), (2, 0.45)], stop=200e-9, edge=9)
    assert values == pytest.approx([16.8e-9, 16.0e-9])


def traces(far_drops_edge):
    """Saved traces of an ideal locked loop, with the far end's edges taken from a list"""
    period = 1 / loop.F_REF
    step = 5e-12
    t = np.arange(0, loop.FIRST_EDGE + (loop.WARMUP + loop.CYCLES + 2) * period, step)
    tap0 = loop.FIRST_EDGE + 1e-9 + period * np.arange(loop.WARMUP + loop.CYCLES + 2)
    error = -300e-12 * 0.75 ** np.clip(np.arange(tap0.size) - loop.WARMUP, 0, None)

    def square(rises, width):
        # Linear 40 ps edges, so that interpolated crossings are exact
        corners = np.sort(np.concatenate([rises, rises + 40e-12, rises + width, rises + width + 40e-12]))
        levels = np.tile([0.0, 1.2, 1.2, 0.0], rises.size)
        return np.interp(t, corners, levels, left=0.0, right=0.0)

    out = np.concatenate([tap0[n] + 1.3e-9 + np.arange(8) * period / 8 for n in range(tap0.size)])
    far = out[np.arange(out.size) != 8 * (loop.WARMUP + 20) + 3] if far_drops_edge else out
    return {
        "time": t,
        "v(xcore.tap0)": square(tap0, period / 2),
        "v(xcore.tap16)": square(tap0 + period + error, period / 2),
        "v(fclk)": square(out, period / 16),
        "v(far)": square(far, period / 16),
        "i(vsupply)": np.full(t.size, -2e-3),
    }


def test_figures_come_from_the_far_end():
    locked = loop.figures_of(traces(False), 1.2)
    assert locked["locked"] == 1
    assert locked["power_mw"] == pytest.approx(2.4)
    dropped = loop.figures_of(traces(True), 1.2)
    print(f"far end missing an edge: locked {dropped['locked']}")
    assert dropped["locked"] == 0


def fake_line(monkeypatch, table):
    """Delays of a made-up line by band, falling linearly across the window"""
    asked = []

    def delays(setup, points, stop, edge):
        asked.extend(band for band, _ in points)
        return [table[band] - 20e-9 * (vc - 0.468) for band, vc in points]

    monkeypatch.setattr(loop, "delays", delays)
    return asked


def test_search_steps_down_from_band_3(monkeypatch):
    asked = fake_line(monkeypatch, {3: 13e-9, 2: 16.3e-9, 1: 20e-9, 0: 25e-9})
    band, lock, preset, slope, _ = loop.choose_preset(setup(), 16e-9)
    print(f"band {band}, lock {lock:.4f} V, preset {preset:.4f} V")
    assert band == 2
    assert set(asked) == {3, 2}
    assert lock == pytest.approx(0.468 + 0.3e-9 / 20e-9, abs=1e-6)
    assert preset > lock
    assert slope == pytest.approx(-20e-9)


def test_search_stops_at_a_gap_between_bands(monkeypatch):
    fake_line(monkeypatch, {3: 13e-9, 2: 18e-9, 1: 22e-9, 0: 27e-9})
    with pytest.raises(RuntimeError, match="between band 2 and band 3"):
        loop.choose_preset(setup(), 16e-9)


def test_search_fails_below_every_band(monkeypatch):
    fake_line(monkeypatch, {3: 5e-9, 2: 6e-9, 1: 7e-9, 0: 8e-9})
    with pytest.raises(RuntimeError, match="no band"):
        loop.choose_preset(setup(), 16e-9)


def first_order(scale):
    """Delay points falling by 20 ns/V, and a transistor loop of beta = 0.1 times the scale"""
    vcs = np.array([0.384, 0.468, 0.552])
    values = 16e-9 - 20e-9 * (vcs - 0.468)
    beta = 15e-6 * 20e-9 / 3e-12 * scale
    s = 4e-12
    e = s + (-300e-12 - s) * (1 - beta) ** np.arange(40)
    return (vcs, values), beta, {"errors_ps": e / 1e-12, "s_ps": s / 1e-12}


@pytest.mark.parametrize("scale, agrees", [(1.0, True), (1.3, False)])
def test_agreement_with_a_first_order_loop(scale, agrees):
    points, beta, result = first_order(scale)
    pct = loop.agreement(setup(), 2, points, (15e-6, 3e-12, [1.0], (None, None)), result)
    print(f"beta {beta:.3f}: step_error_pct {pct:.1f}")
    assert (pct < 20) == agrees


@pytest.mark.parametrize("gain, agrees", [(1.3, True), (1.0, False)])
def test_agreement_takes_the_detector_gain(gain, agrees):
    # A loop 1.3 times faster than Icp and the slope give agrees only with a detector of gain 1.3
    points, _, result = first_order(1.3)
    detector = (np.array([-1e-9, 0.0, 1e-9]), np.array([-gain * 1e-9, 0.0, gain * 1e-9]))
    pct = loop.agreement(setup(), 2, points, (15e-6, 3e-12, [1.0], detector), result)
    print(f"detector gain {gain}: step_error_pct {pct:.1f}")
    assert (pct < 20) == agrees
