"""Range bench arithmetic tests"""

import math
import re
import resource

import numpy as np
import pytest

from tekmel import range_bench
from tekmel.range_figures import (
    PulseLost, TripPoints, first_delay, narrowest_pulse, overlaps_pct, range_figures, running_delay,
    start_periods, trip_points, window_guess,
)

NS = 1e-9
VDD = 1.2


def table(rows):
    """Delays in ns by band, in the order vdd, hi, lo, zero"""
    return {(band, point): value * NS
            for band, values in rows.items()
            for point, value in zip(("vdd", "hi", "lo", "zero"), values)}


def plain_bands():
    return table({
        3: (8, 11, 15, 20),
        2: (10, 14, 19, 26),
        1: (13, 18, 24, 33),
        0: (16.5, 23, 30, 42),
    })


# trip points

def comparator_ramp(lo_rise, lo_fall, hi_rise, hi_fall, points=20001):
    """vc up from 0.3 V to 0.7 V and back, with ideal outputs that switch at the given levels"""
    t = np.linspace(0, 80e-6, points)
    vc = np.where(t < 40e-6, 0.3 + 0.01 * t / 1e-6, 0.7 - 0.01 * (t - 40e-6) / 1e-6)
    rising = t < 40e-6
    low = np.where(rising, vc < lo_rise, vc < lo_fall)
    high = np.where(rising, vc > hi_rise, vc > hi_fall)
    return t, vc, VDD * high, VDD * low


def test_trip_points_known_answer():
    t, vc, high, low = comparator_ramp(0.390, 0.380, 0.560, 0.548)
    trips = trip_points(t, vc, high, low, VDD)
    print(f"trips {trips}")
    assert trips.lo == pytest.approx(0.385, abs=1e-4)
    assert trips.hi == pytest.approx(0.554, abs=1e-4)
    assert trips.lo_hysteresis == pytest.approx(0.010, abs=1e-4)
    assert trips.hi_hysteresis == pytest.approx(0.012, abs=1e-4)
    low_worst, high_worst = trips.worst()
    assert low_worst == pytest.approx(0.385 + 0.010 + 0.010, abs=1e-4)
    assert high_worst == pytest.approx(0.554 - 0.010 - 0.012, abs=1e-4)


def test_trip_points_swapped_outputs_fail():
    t, vc, high, low = comparator_ramp(0.390, 0.380, 0.560, 0.548)
    with pytest.raises(ValueError):
        trip_points(t, vc, low, high, VDD)
    with pytest.raises(ValueError):
        trip_points(t, vc, VDD - high, low, VDD)


def test_trip_points_chatter_or_silence_fails():
    t, vc, high, low = comparator_ramp(0.390, 0.380, 0.560, 0.548)
    chatter = high.copy()
    chatter[(t > 10e-6) & (t < 10.1e-6)] = VDD
    with pytest.raises(ValueError):
        trip_points(t, vc, chatter, low, VDD)
    with pytest.raises(ValueError):
        trip_points(t, vc, np.zeros_like(high), low, VDD)
    with pytest.raises(ValueError):
        trip_points(t, vc, high, low, float("nan"))


def test_worst_trip_points_must_leave_a_window():
    with pytest.raises(ValueError):
        TripPoints(lo_rise=0.47, lo_fall=0.45, hi_rise=0.50, hi_fall=0.49).worst()


# running delay

def line_edges(delays, period=20 * NS, start=4 * NS):
    delays = np.asarray(delays) * NS
    t_tap0 = start + period * np.arange(delays.size + 2)
    t_tap16 = t_tap0[:delays.size] + delays
    return t_tap0, t_tap16


def test_running_delay_known_answer():
    t_tap0, t_tap16 = line_edges([18.0, 18.4, 18.6, 18.7, 18.75])
    delay, each = running_delay(t_tap0, t_tap16, 20 * NS, 5)
    assert delay == pytest.approx(18.75 * NS)
    assert each[0] == pytest.approx(18.0 * NS)
    delay, _ = running_delay(t_tap0, t_tap16, 20 * NS, 3)
    assert delay == pytest.approx(18.6 * NS)


def test_running_delay_two_edges_in_flight():
    period = 10 * NS
    t_tap0, t_tap16 = line_edges([24.0, 24.5, 24.8, 24.9], period=period)
    assert t_tap16[0] > t_tap0[2]
    delay, _ = running_delay(t_tap0, t_tap16, period, 4)
    assert delay == pytest.approx(24.9 * NS)


def test_running_delay_lost_or_added_edge_fails():
    t_tap0, t_tap16 = line_edges([18.0, 18.4, 18.6, 18.7, 18.75, 18.8])
    print("pulse dies after edge 2")
    with pytest.raises(ValueError, match="lost or added"):
        running_delay(t_tap0, np.delete(t_tap16, 2), 20 * NS, 5)
    print("glitch after edge 2")
    glitch = np.sort(np.append(t_tap16, t_tap16[2] + 5 * NS))
    with pytest.raises(ValueError, match="lost or added"):
        running_delay(t_tap0, glitch, 20 * NS, 5)


def test_running_delay_short_or_garbled_input_fails():
    t_tap0, t_tap16 = line_edges([18.0, 18.4, 18.6, 18.7])
    with pytest.raises(ValueError, match="pulse died"):
        running_delay(t_tap0, t_tap16, 20 * NS, 5)
    with pytest.raises(ValueError):
        running_delay(t_tap16, t_tap0, 20 * NS, 3)
    with pytest.raises(ValueError):
        running_delay(t_tap0, t_tap16, 10 * NS, 3)
    with pytest.raises(ValueError):
        running_delay(t_tap0, t_tap16[::-1], 20 * NS, 3)
    with pytest.raises(ValueError):
        running_delay(t_tap0, np.append(t_tap16, np.nan), 20 * NS, 3)
    with pytest.raises(ValueError):
        running_delay(t_tap0, t_tap16, 20 * NS, 1)


# range figures

def test_range_figures_known_answer():
    figures = range_figures(plain_bands())
    print(figures)
    assert figures["fout_low_mhz"] == pytest.approx(8 / 30e-9 / 1e6)
    assert figures["fout_high_mhz"] == pytest.approx(8 / 11e-9 / 1e6)
    assert figures["overlap_pct"] == pytest.approx(100 * (24 - 23) / 24)
    assert figures["start_min_ratio"] == pytest.approx(16.5 / 24)
    assert figures["start_max_ratio"] == pytest.approx(42 / 24)


def test_start_periods_follow_the_next_band():
    periods = start_periods(plain_bands())
    assert periods[3] == pytest.approx(16 * NS)
    assert periods[2] == pytest.approx(16 * NS)
    assert periods[1] == pytest.approx(19 * NS)
    assert periods[0] == pytest.approx(24 * NS)


def test_overlap_worst_pair_in_both_orders():
    delays = plain_bands()
    low_pair = overlaps_pct(delays)
    assert low_pair[2] == pytest.approx(100 / 15)
    assert low_pair[1] == pytest.approx(100 / 19)
    assert min(low_pair, key=low_pair.get) == 0

    delays[2, "hi"] = 14.7 * NS
    figures = range_figures(delays)
    assert figures["overlap_pct"] == pytest.approx(100 * 0.3 / 15)


def test_overlap_gap_is_negative():
    delays = plain_bands()
    delays[1, "hi"] = 25 * NS
    delays[1, "lo"] = 26 * NS
    delays[0, "vdd"] = 27 * NS
    delays[0, "hi"] = 28 * NS
    figures = range_figures(delays)
    assert figures["overlap_pct"] == pytest.approx(100 * (19 - 25) / 19)
    assert figures["overlap_pct"] < 0


def test_start_ratios_worst_band_in_both_orders():
    delays = plain_bands()
    delays[2, "vdd"] = 13.9 * NS
    delays[1, "vdd"] = 14 * NS
    delays[0, "vdd"] = 15 * NS
    delays[2, "zero"] = 40 * NS
    delays[1, "zero"] = 41 * NS
    figures = range_figures(delays)
    assert figures["start_min_ratio"] == pytest.approx(13.9 / 16)
    assert figures["start_max_ratio"] == pytest.approx(40 / 16)


def test_swapped_window_ends_fail():
    delays = plain_bands()
    delays[2, "hi"], delays[2, "lo"] = delays[2, "lo"], delays[2, "hi"]
    with pytest.raises(ValueError, match="not rising"):
        range_figures(delays)


def test_bands_out_of_order_fail():
    delays = plain_bands()
    for point in ("vdd", "hi", "lo", "zero"):
        delays[0, point], delays[3, point] = delays[3, point], delays[0, point]
    with pytest.raises(ValueError, match="not faster"):
        range_figures(delays)


@pytest.mark.parametrize("value", [None, float("nan"), -1e-9, 0.0, "18e-9", math.inf])
def test_missing_or_garbled_delay_fails(value):
    delays = plain_bands()
    if value is None:
        del delays[1, "lo"]
    else:
        delays[1, "lo"] = value
    with pytest.raises(ValueError):
        range_figures(delays)


# pulse width

PERIOD = 25 * NS
STARTS = 5 * NS + PERIOD * np.arange(4)


def tap_waves(arrived, level="high", delay=30 * NS):
    """Rising and falling edges of tap 0 and tap 16 for pulses of one level

    Tap 0 carries four pulses of 0.4 periods, one period apart. Tap 16 carries
    the pulses listed in arrived as (index, width), each with its rising edge
    one delay after tap 0's.
    """
    tap0 = [(t, t + 0.4 * PERIOD) for t in STARTS]
    rising = 0 if level == "high" else 1
    tap16 = []
    for k, width in arrived:
        edge = tap0[k][rising] + delay
        tap16.append((edge, edge + width) if level == "high" else (edge - width, edge))

    def edges(pulses, lead):
        starts = [a for a, _ in pulses]
        ends = [b for _, b in pulses]
        if level == "high":
            return np.array(starts), np.array(ends)
        # The wave starts low, rises once, then dips for each low pulse
        return np.array([lead] + ends), np.array(starts)

    return (*edges(tap0, 1 * NS), *edges(tap16, 1 * NS + delay))


@pytest.mark.parametrize("level", ["high", "low"])
def test_narrowest_pulse_known_answer(level):
    for widths in ([6 * NS, 4 * NS, 5 * NS], [4 * NS, 6 * NS, 5 * NS]):
        edges = tap_waves(list(enumerate(widths)), level)
        width, tap0_width = narrowest_pulse(*edges, level, PERIOD, 30 * NS, 0, 3)
        print(level, widths, width)
        assert width == pytest.approx(4 * NS)
        assert tap0_width == pytest.approx(10 * NS)


@pytest.mark.parametrize("level", ["high", "low"])
def test_narrowest_pulse_counts_only_the_pulses_asked_for(level):
    edges = tap_waves([(0, 1 * NS), (1, 6 * NS), (2, 5 * NS), (3, 2 * NS)], level)
    width, _ = narrowest_pulse(*edges, level, PERIOD, 30 * NS, 1, 2)
    assert width == pytest.approx(5 * NS)


def test_narrowest_pulse_with_two_pulses_in_flight():
    edges = tap_waves([(0, 3 * NS), (1, 2.5 * NS)], delay=37 * NS)
    assert edges[2][0] > STARTS[1]
    width, _ = narrowest_pulse(*edges, "high", PERIOD, 36 * NS, 0, 2)
    assert width == pytest.approx(2.5 * NS)


@pytest.mark.parametrize("level", ["high", "low"])
def test_lost_pulse_is_a_measured_loss(level):
    for arrived in ([], [(0, 4 * NS)], [(1, 4 * NS), (2, 4 * NS)]):
        print(f"{level} pulses {arrived} arrive")
        edges = tap_waves(arrived, level)
        if level == "low" and not arrived:
            edges = edges[:2] + (np.array([31 * NS]), np.array([]))
        with pytest.raises(PulseLost, match="never reached"):
            narrowest_pulse(*edges, level, PERIOD, 30 * NS, 0, 2)
    print("a pulse lost after the counted ones does not count")
    edges = tap_waves([(0, 4 * NS), (1, 4 * NS)], level)
    width, _ = narrowest_pulse(*edges, level, PERIOD, 30 * NS, 0, 2)
    assert width == pytest.approx(4 * NS)


def test_narrowest_pulse_garbled_input_fails():
    rise0, fall0, rise16, fall16 = tap_waves([(0, 4 * NS), (1, 4 * NS)])
    print("two rises in a row at tap 16")
    with pytest.raises(ValueError, match="alternate"):
        narrowest_pulse(rise0, fall0, np.sort(np.append(rise16, rise16[0] + 1 * NS)), fall16,
                        "high", PERIOD, 30 * NS, 0, 2)
    print("tap 16 rises where it should, but the run ends before it falls")
    with pytest.raises(ValueError, match="too short"):
        narrowest_pulse(rise0, fall0, rise16, fall16[:1], "high", PERIOD, 30 * NS, 0, 2)
    print("reference pulses missing at tap 0, or at the wrong period")
    with pytest.raises(ValueError, match="tap 0"):
        narrowest_pulse(rise0[:1], fall0[:1], rise16, fall16, "high", PERIOD, 30 * NS, 0, 2)
    with pytest.raises(ValueError, match="tap 0"):
        narrowest_pulse(rise0, fall0, rise16, fall16, "high", PERIOD, 30 * NS, 3, 2)
    with pytest.raises(ValueError, match="apart"):
        narrowest_pulse(rise0, fall0, rise16, fall16, "high", 20 * NS, 30 * NS, 0, 2)
    for bad in (np.append(rise16, np.nan), rise16[::-1]):
        with pytest.raises(ValueError):
            narrowest_pulse(rise0, fall0, bad, fall16, "high", PERIOD, 30 * NS, 0, 2)
    for level, period, delay, first, count in (("sideways", PERIOD, 30 * NS, 0, 2),
                                               ("high", PERIOD, 30 * NS, 0, 0),
                                               ("high", PERIOD, 30 * NS, -1, 2),
                                               ("high", PERIOD, float("nan"), 0, 2),
                                               ("high", 0.0, 30 * NS, 0, 2)):
        with pytest.raises(ValueError):
            narrowest_pulse(rise0, fall0, rise16, fall16, level, period, delay, first, count)


def test_pulse_plan_sets_the_short_phase_high_then_low():
    period = 20 * NS
    low_phases, counted, last = range_bench.pulse_plan(period)
    assert low_phases == pytest.approx([12 * NS, 12 * NS, 8 * NS])
    assert len(low_phases) == range_bench.REFERENCE_EDGES
    falls, rises = range_bench.train(period, low_phases)
    highs = [fall - rise for rise, fall in zip(rises, falls[1:])]
    print("high phases", [h / NS for h in highs])

    # Each counted low pulse at tap 0 is a short high phase followed by a long low one
    level, first, count = counted["high"]
    assert level == "low" and count >= 1
    assert highs[first:first + count] == pytest.approx([8 * NS] * count)
    assert low_phases[first + 1:first + count + 1] == pytest.approx([12 * NS] * count)

    # The counted high pulses at tap 0 are short low phases after one edge of each sign
    level, first, count = counted["low"]
    assert level == "high" and first >= 1
    assert low_phases[first:first + count] == pytest.approx([8 * NS] * count)
    assert last == pytest.approx(rises[-1])


def guess_inputs():
    """Band 0's own delays and band 1's running delays, in ns"""
    own = {"vdd": 6 * NS, "zero": 50 * NS}
    faster = {"vdd": 5 * NS, "hi": 13 * NS, "lo": 17 * NS, "zero": 25 * NS}
    return own, faster


def test_window_guess_follows_the_faster_band():
    own, faster = guess_inputs()
    assert window_guess(own, faster, "lo") == pytest.approx((6 + 44 * 12 / 20) * NS)
    assert window_guess(own, faster, "hi") == pytest.approx((6 + 44 * 8 / 20) * NS)
    assert window_guess(faster, faster, "lo") == pytest.approx(17 * NS)


@pytest.mark.parametrize("which, key, value", [("faster", "zero", None), ("own", "vdd", float("nan")),
                                               ("faster", "lo", 4 * NS), ("faster", "lo", 26 * NS),
                                               ("own", "zero", -1 * NS), ("faster", "lo", "17")])
def test_window_guess_missing_or_garbled_delay_fails(which, key, value):
    own, faster = guess_inputs()
    table = own if which == "own" else faster
    if value is None:
        del table[key]
    else:
        table[key] = value
    with pytest.raises(ValueError):
        window_guess(own, faster, "lo")


# decks and run plan

def bench_setup():
    return range_bench.Setup("run", "header.spice", ["leaves.spice"], VDD, "tt")


def params_of(text):
    values = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            for item in line.split()[1:]:
                name, value = item.split("=")
                values[name] = float(value)
    return values


def spice_number(text, params):
    """Value of a deck number or a braced expression of its parameters"""
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}
    text = text.strip("{}")
    for suffix, factor in scale.items():
        text = re.sub(rf"(\d)({suffix})\b", rf"\1*{factor}", text)
    return float(eval(text, {}, dict(params)))


def test_trip_ramp_is_slow_through_both_thresholds_up_then_down():
    params = params_of(range_bench.trip_params(bench_setup()))
    deck = range_bench.TRIP_DECK.read_text().replace("\n+", " ")
    source = next(line for line in deck.splitlines() if line.startswith("vvc "))
    inner = source.split("pwl(", 1)[1].rstrip().removesuffix(")")
    values = [spice_number(x, params) for x in re.findall(r"\{[^}]*\}|[^\s{}]+", inner)]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) >= 0)
    for threshold in (0.32 * VDD, 0.46 * VDD):
        for direction in (1, -1):
            segment = [i for i in range(len(levels) - 1)
                       if min(levels[i], levels[i + 1]) < threshold < max(levels[i], levels[i + 1])
                       and np.sign(levels[i + 1] - levels[i]) == direction]
            assert len(segment) == 1, f"{threshold:.3f} V crossed {len(segment)} times"
            i = segment[0]
            slope = abs(levels[i + 1] - levels[i]) / (times[i + 1] - times[i])
            print(f"{threshold:.3f} V, direction {direction}: {slope / 1e3:.2f} mV/us")
            assert 1e3 <= slope <= 5e3


@pytest.mark.parametrize("band, trim1, trim0", [(0, 0, 0), (1, 0, VDD), (2, VDD, 0), (3, VDD, VDD)])
def test_point_params_set_band_vc_and_edges(band, trim1, trim0):
    text = range_bench.point_params(bench_setup(), band, 0.4321, 20e-9, [10e-9] * 3, 150e-9)
    params = params_of(text)
    print(params)
    assert params["trim1"] == trim1 and params["trim0"] == trim0
    assert params["vc"] == pytest.approx(0.4321)
    falls = [params[f"fall{k}"] for k in range(1, 4)]
    rises = [params[f"rise{k}"] for k in range(1, 4)]
    assert np.diff(falls) == pytest.approx([20e-9] * 2)
    assert np.subtract(rises, falls) == pytest.approx([10e-9] * 3)
    assert falls[0] == pytest.approx(range_bench.FIRST_EDGE)
    assert params["tstop"] == pytest.approx(150e-9)
    assert params["single"] == 0
    assert params["tstep"] <= 20e-9 / 50
    assert ".include header.spice" in text and ".include leaves.spice" in text
    assert "delay_line.spice" in text
    with pytest.raises(ValueError):
        range_bench.point_params(bench_setup(), band, 0.4321, 20e-9, [10e-9] * 2, 150e-9)


def test_quiet_run_has_one_reference_edge():
    params = params_of(range_bench.point_params(bench_setup(), 2, 0.5, None, None, 80e-9))
    assert params["single"] == 1
    assert params["fall1"] == pytest.approx(range_bench.FIRST_EDGE)
    edges = sorted([params[f"fall{k}"] for k in range(1, 4)] + [params[f"rise{k}"] for k in range(1, 4)])
    assert edges[0] == params["fall1"] and edges[1] > 1e3 * 80e-9


def test_point_deck_takes_every_parameter_from_its_include():
    deck = range_bench.POINT_DECK.read_text()
    params = params_of(range_bench.point_params(bench_setup(), 2, 0.5, 20e-9, [10e-9] * 3, 80e-9))
    used = set(re.findall(r"\{([^}]*)\}", deck))
    names = {name for expression in used for name in re.findall(r"[a-z_][a-z_0-9]*", expression)}
    print(sorted(names))
    assert names <= set(params)
    assert ".include range_point.spice" in deck
    assert "tekmel_core" not in deck and "xpfd" not in deck


def test_run_plan_quiet_edge_then_timed():
    timed = range_bench.TIMED_EDGE
    point = range_bench.Point(1, "lo", 0.41)
    assert range_bench.next_run(point) == (None, 1)
    point.runs.append(range_bench.Run(None, 1, 21e-9, float("nan")))
    assert range_bench.next_run(point) == (21e-9, timed)
    point.runs.append(range_bench.Run(21e-9, timed, 21.5e-9, 1e-12))
    assert range_bench.next_run(point) is None


@pytest.mark.parametrize("running", [22.5e-9, 19.5e-9])
def test_run_plan_repeats_a_period_off_by_more_than_the_tolerance(running):
    # The running delay 7 % above or 7 % below the quiet one gets one more run at itself
    timed = range_bench.TIMED_EDGE
    point = range_bench.Point(1, "lo", 0.41)
    point.runs += [range_bench.Run(None, 1, 21e-9, float("nan")),
                   range_bench.Run(21e-9, timed, running, 1e-12)]
    assert range_bench.next_run(point) == (running, timed)
    point.runs.append(range_bench.Run(running, timed, running * 1.01, 1e-12))
    assert range_bench.next_run(point) is None


def test_run_plan_repeats_then_fails():
    timed = range_bench.TIMED_EDGE
    point = range_bench.Point(0, "zero", 0.0)
    point.runs += [range_bench.Run(None, 1, 36e-9, 0.0),
                   range_bench.Run(36e-9, timed, 40e-9, 0.0),
                   range_bench.Run(40e-9, timed, 44e-9, 0.0)]
    assert range_bench.next_run(point) == (44e-9, timed)
    point.runs.append(range_bench.Run(44e-9, timed, 48e-9, 0.0))
    with pytest.raises(RuntimeError, match="not near"):
        range_bench.next_run(point)


def test_run_plan_starts_a_guessed_point_timed():
    timed = range_bench.TIMED_EDGE
    point = range_bench.Point(1, "hi", 0.53, guess=20e-9)
    assert range_bench.next_run(point) == (20e-9, timed)
    point.runs.append(range_bench.Run(20e-9, timed, 20.5e-9, 1e-12))
    assert point.quiet is None
    assert range_bench.next_run(point) is None
    print("a guess 4 % off is accepted, 7 % off gets one more run at the running delay")
    point = range_bench.Point(1, "hi", 0.53, guess=20e-9)
    point.runs.append(range_bench.Run(20e-9, timed, 20.8e-9, 1e-12))
    assert range_bench.next_run(point) is None
    point = range_bench.Point(1, "hi", 0.53, guess=20e-9)
    point.runs.append(range_bench.Run(20e-9, timed, 21.5e-9, 1e-12))
    assert range_bench.next_run(point) == (21.5e-9, timed)


def test_timed_run_stops_after_the_timed_edge_reaches_tap_16():
    period = 20e-9
    stop = range_bench.timed_stop(period, 3)
    tap16 = range_bench.FIRST_EDGE + 2 * period + 1.15 * period
    print(f"stop {stop * 1e9:.2f} ns, tap 16 near {tap16 * 1e9:.2f} ns")
    assert tap16 < stop < tap16 + 0.5 * period


def test_first_delay_known_answer_and_bad_counts():
    assert first_delay([11e-9], [52e-9]) == pytest.approx(41e-9)
    with pytest.raises(ValueError):
        first_delay([11e-9], [])
    with pytest.raises(ValueError):
        first_delay([11e-9], [52e-9, 60e-9])
    with pytest.raises(ValueError):
        first_delay([52e-9], [11e-9])


def test_failed_simulation_fails_the_run(tmp_path):
    print("deck with an unknown model")
    runner = range_bench.Runner()
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\n.include broken.spice\nx1 a 0 no_such_subckt\n.tran 1n 10n\n.end\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        runner.run(tmp_path / "run", deck, ".param x=1\n")


def test_runner_counts_each_run_under_its_part(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider deck\n.include divider.spice\nv1 a 0 {v}\nr1 a b 1k\nr2 b 0 1k\n"
                    ".csparam stop={stop}\n.control\ntran 1n $&stop\nprint v(b)[10]\n.endc\n.end\n")
    runner = range_bench.Runner()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner.run(tmp_path / "first", deck, ".param v=1 stop=1u\n", "quiet edges")
    runner.run(tmp_path / "second", deck, ".param v=2 stop=20u\n", "timed runs")
    log = runner.run(tmp_path / "third", deck, ".param v=4 stop=20u\n", "timed runs")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    children = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(runner.cpu, f"children {children:.4f} s")
    assert "2.000000e+00" in log
    assert runner.runs == 3
    assert sorted(runner.cpu) == ["quiet edges", "timed runs"]
    assert all(cpu > 0 for cpu in runner.cpu.values())
    assert runner.cpu["timed runs"] > runner.cpu["quiet edges"]
    assert sum(runner.cpu.values()) == pytest.approx(children, abs=2e-3)


def report_inputs(widths):
    delays = plain_bands()
    points = {}
    for (band, name), delay in delays.items():
        point = range_bench.Point(band, name, 0.5)
        point.runs.append(range_bench.Run(delay * 0.99, range_bench.TIMED_EDGE, delay, 2e-12))
        points[band, name] = point
    pulses = {}
    for (band, phase), width in zip(sorted((b, p) for b in range(4) for p in ("high", "low")),
                                    widths):
        pulses[band, phase] = range_bench.Pulse(band, phase, 20 * NS, width * NS,
                                                "" if width else "0 of 2 pulses reached tap 16")
    trips = TripPoints(lo_rise=0.390, lo_fall=0.380, hi_rise=0.560, hi_fall=0.548)
    return trips, points, pulses


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        match = range_bench.bench.FIGURE.match(line)
        if not match:
            assert line.startswith("pulse lost: "), f"line {line!r} is not a figure"
            continue
        figures[match.group(1)] = float(match.group(2))
    return figures


def test_report_prints_every_row_as_a_figure(capsys):
    trips, points, _ = report_inputs([7] * 8)
    range_bench.report(bench_setup(), trips, points)
    figures = printed_figures(capsys.readouterr().out)
    print(figures)
    assert figures["fout_low_mhz"] == pytest.approx(266.667, abs=1e-3)
    assert figures["fout_high_mhz"] == pytest.approx(727.273, abs=1e-3)
    assert figures["overlap_pct"] == pytest.approx(100 / 24, abs=1e-4)
    assert figures["start_min_ratio"] == pytest.approx(16.5 / 24, abs=1e-5)
    assert figures["start_max_ratio"] == pytest.approx(1.75, abs=1e-5)
    assert figures["v_lo_worst_v"] == pytest.approx(0.405)
    assert figures["d_b2_lo_ns"] == pytest.approx(19)
    assert not any(name.startswith("pulse") for name in figures)


def test_report_without_every_point_fails(capsys):
    trips, points, _ = report_inputs([7] * 8)
    del points[1, "hi"]
    with pytest.raises(ValueError, match="band 1 at hi"):
        range_bench.report(bench_setup(), trips, points)


def lo_points(points):
    return {key: point for key, point in points.items() if key[1] == "lo"}


def test_pulse_report_prints_every_width(capsys):
    widths = [7, 6, 7.5, 7.2, 7.1, 6.8, 7.3, 7.4]
    trips, points, pulses = report_inputs(widths)
    range_bench.report_pulses(bench_setup(), trips, lo_points(points), pulses)
    figures = printed_figures(capsys.readouterr().out)
    print(figures)
    assert figures["pulse_min_pct"] == pytest.approx(30)
    assert figures["pulse_b0_low_pct"] == pytest.approx(30)
    assert figures["pulse_b2_high_pct"] == pytest.approx(35.5)
    assert figures["d_b2_lo_ns"] == pytest.approx(19)
    assert "d_b2_hi_ns" not in figures and "overlap_pct" not in figures


def test_pulse_report_takes_the_narrowest_pulse_in_both_orders(capsys):
    for widths in ([7, 7, 7, 7, 7, 7, 5, 6], [7, 7, 7, 7, 7, 7, 6, 5]):
        trips, points, pulses = report_inputs(widths)
        range_bench.report_pulses(bench_setup(), trips, lo_points(points), pulses)
        figures = printed_figures(capsys.readouterr().out)
        assert figures["pulse_min_pct"] == pytest.approx(25)


def test_pulse_report_prints_a_lost_pulse_as_zero_with_its_band(capsys):
    trips, points, pulses = report_inputs([7, 7, 0, 7, 7, 7, 7, 7])
    range_bench.report_pulses(bench_setup(), trips, lo_points(points), pulses)
    text = capsys.readouterr().out
    figures = printed_figures(text)
    assert figures["pulse_min_pct"] == 0
    assert figures["pulse_b1_high_pct"] == 0
    lost = [line for line in text.splitlines() if line.startswith("pulse lost: ")]
    print(lost)
    assert len(lost) == 1 and "band 1, reference high" in lost[0]


def test_pulse_report_without_every_width_fails(capsys):
    trips, points, pulses = report_inputs([7] * 8)
    del pulses[3, "low"]
    with pytest.raises(ValueError, match="no pulse width"):
        range_bench.report_pulses(bench_setup(), trips, lo_points(points), pulses)
    trips, points, pulses = report_inputs([7] * 8)
    pulses[2, "high"].width = float("nan")
    with pytest.raises(ValueError, match="band 2, reference high"):
        range_bench.report_pulses(bench_setup(), trips, lo_points(points), pulses)


def test_missing_signoff_netlist_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(FileNotFoundError):
        range_bench.setup_from_signoff()


def test_settled_point_needs_a_timed_run_near_its_period():
    timed = range_bench.TIMED_EDGE
    point = range_bench.Point(1, "lo", 0.41)
    assert range_bench.settled(point) is None
    point.runs.append(range_bench.Run(None, 1, 21e-9, float("nan")))
    assert range_bench.settled(point) is None
    point.runs.append(range_bench.Run(21e-9, timed, 22.5e-9, 1e-12))
    assert range_bench.settled(point) is None
    point.runs.append(range_bench.Run(22.5e-9, timed, 22.4e-9, 1e-12))
    assert range_bench.settled(point) == pytest.approx(22.4e-9)


def fake_runs(monkeypatch):
    """Stand-ins for the ngspice runs of a sweep, each logged as it is asked for"""
    delays = plain_bands()
    asked = []

    def trips(runner, setup):
        asked.append(("trips",))
        return TripPoints(lo_rise=0.390, lo_fall=0.380, hi_rise=0.560, hi_fall=0.548)

    def point(runner, setup, point, period, edges):
        asked.append(("point", point.band, point.name, period))
        delay = delays[point.band, point.name]
        if period is None:
            point.runs.append(range_bench.Run(None, 1, 0.95 * delay, float("nan")))
        else:
            point.runs.append(range_bench.Run(period, edges, delay, 1e-12))
        return point

    def pulse(runner, setup, band, vc, delay, pulses):
        asked.append(("pulse", band, vc, delay))
        for phase in range_bench.REFERENCE_PHASES:
            pulses[band, phase].period = delay
            pulses[band, phase].width = 0.3 * delay
        return band

    monkeypatch.setattr(range_bench, "measure_trips", trips)
    monkeypatch.setattr(range_bench, "measure_point", point)
    monkeypatch.setattr(range_bench, "measure_pulses", pulse)
    return asked, delays


def test_range_sweep_runs_no_pulse(monkeypatch):
    asked, delays = fake_runs(monkeypatch)
    trips, points, pulses = range_bench.sweep(bench_setup(), workers=1)
    print(asked)
    assert pulses == {}
    assert not [run for run in asked if run[0] == "pulse"]
    assert sorted(points) == sorted((b, n) for b in range(4) for n in ("vdd", "hi", "lo", "zero"))
    assert all(range_bench.settled(point) == delays[key] for key, point in points.items())


def test_pulse_sweep_times_v_lo_alone_then_each_band_once(monkeypatch):
    asked, delays = fake_runs(monkeypatch)
    trips, points, pulses = range_bench.sweep(bench_setup(), workers=1, pulses_only=True)
    print(asked)
    low, _ = trips.worst()
    assert sorted(points) == [(b, "lo") for b in range(4)]
    assert {run[2] for run in asked if run[0] == "point"} == {"lo"}
    quiet = [run for run in asked if run[0] == "point" and run[3] is None]
    assert sorted(run[1] for run in quiet) == [0, 1, 2, 3]
    pulse_runs = sorted(run for run in asked if run[0] == "pulse")
    assert pulse_runs == [("pulse", b, pytest.approx(low), pytest.approx(delays[b, "lo"]))
                          for b in range(4)]
    assert sorted(pulses) == sorted((b, p) for b in range(4) for p in ("high", "low"))
