"""Range bench arithmetic tests"""

import math

import numpy as np
import pytest

from tekmel import range_bench
from tekmel.range_figures import (
    TripPoints, first_delay, overlaps_pct, range_figures, running_delay, start_periods, trip_points,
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


# decks and run plan

def bench_setup():
    return range_bench.loop.Setup("run", "header.spice", "leaves.spice", [], VDD, "tt")


def test_ramp_is_slow_through_both_thresholds_up_then_down():
    corners = range_bench.ramp(VDD)
    times = np.array([t for t, _ in corners])
    levels = np.array([v for _, v in corners])
    assert np.all(np.diff(times) > 0)
    for threshold in (0.32 * VDD, 0.46 * VDD):
        for direction in (1, -1):
            segment = [i for i in range(len(corners) - 1)
                       if min(levels[i], levels[i + 1]) < threshold < max(levels[i], levels[i + 1])
                       and np.sign(levels[i + 1] - levels[i]) == direction]
            assert len(segment) == 1, f"{threshold:.3f} V crossed {len(segment)} times"
            i = segment[0]
            slope = abs(levels[i + 1] - levels[i]) / (times[i + 1] - times[i])
            print(f"{threshold:.3f} V, direction {direction}: {slope / 1e3:.2f} mV/us")
            assert 1e3 <= slope <= 5e3


@pytest.mark.parametrize("band, trim1, trim0", [(0, 0, 0), (1, 0, VDD), (2, VDD, 0), (3, VDD, VDD)])
def test_delay_deck_sets_band_vc_and_period(band, trim1, trim0):
    deck = range_bench.delay_deck(bench_setup(), band, 0.4321, 20e-9, 150e-9)
    assert f"vtrim1 trim1 0 {trim1}\n" in deck
    assert f"vtrim0 trim0 0 {trim0}\n" in deck
    assert "vvc vc_hold 0 0.43210\n" in deck and "rhold vc_hold vc 10\n" in deck
    assert "vrun run 0 0\n" in deck and "vtrack track 0 0\n" in deck
    assert " 2.000000e-08)" in deck
    step = float(deck.split("\ntran ")[1].split()[0])
    assert step <= 20e-9 / 50


def test_run_plan_quiet_edge_then_timed():
    timed = range_bench.TIMED_EDGES
    point = range_bench.Point(1, "lo", 0.41)
    assert range_bench.next_run(point) == (None, 1)
    point.runs.append(range_bench.Run(None, 1, 21e-9, float("nan")))
    assert range_bench.next_run(point) == (21e-9, timed)
    point.runs.append(range_bench.Run(21e-9, timed, 21.5e-9, 1e-12))
    assert range_bench.next_run(point) is None


@pytest.mark.parametrize("running", [22e-9, 20e-9])
def test_run_plan_repeats_a_period_off_by_more_than_the_tolerance(running):
    # The running delay 4.8 % above or 4.8 % below the quiet one gets one more run at itself
    timed = range_bench.TIMED_EDGES
    point = range_bench.Point(1, "lo", 0.41)
    point.runs += [range_bench.Run(None, 1, 21e-9, float("nan")),
                   range_bench.Run(21e-9, timed, running, 1e-12)]
    assert range_bench.next_run(point) == (running, timed)
    point.runs.append(range_bench.Run(running, timed, running * 1.01, 1e-12))
    assert range_bench.next_run(point) is None


def test_run_plan_repeats_then_fails():
    timed = range_bench.TIMED_EDGES
    point = range_bench.Point(0, "zero", 0.0)
    point.runs += [range_bench.Run(None, 1, 36e-9, 0.0),
                   range_bench.Run(36e-9, timed, 40e-9, 0.0),
                   range_bench.Run(40e-9, timed, 44e-9, 0.0)]
    assert range_bench.next_run(point) == (44e-9, timed)
    point.runs.append(range_bench.Run(44e-9, timed, 48e-9, 0.0))
    with pytest.raises(RuntimeError, match="not near"):
        range_bench.next_run(point)


def test_quiet_run_has_one_reference_edge():
    deck = range_bench.delay_deck(bench_setup(), 2, 0.5, None, 80e-9)
    source = next(line for line in deck.splitlines() if line.startswith("vsource"))
    assert "pwl(" in source and "pulse" not in source
    levels = [float(x) for x in source.split("pwl(")[1].rstrip(")").split()[1::2]]
    assert levels == [VDD, VDD, 0.0]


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
    deck = "broken deck\nx1 a 0 no_such_subckt\n.tran 1n 10n\n.end\n"
    with pytest.raises(RuntimeError, match="ngspice failed"):
        runner.run(tmp_path, "broken.sp", deck)


def test_report_prints_every_row_as_a_figure(capsys):
    delays = plain_bands()
    points = {}
    for (band, name), delay in delays.items():
        point = range_bench.Point(band, name, 0.5)
        point.runs.append(range_bench.Run(delay * 0.99, range_bench.TIMED_EDGES, delay, 2e-12))
        points[band, name] = point
    trips = TripPoints(lo_rise=0.390, lo_fall=0.380, hi_rise=0.560, hi_fall=0.548)
    range_bench.report(bench_setup(), trips, points)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        match = range_bench.bench.FIGURE.match(line)
        assert match, f"line {line!r} is not a figure"
        figures[match.group(1)] = float(match.group(2))
    print(figures)
    assert figures["fout_low_mhz"] == pytest.approx(266.667, abs=1e-3)
    assert figures["fout_high_mhz"] == pytest.approx(727.273, abs=1e-3)
    assert figures["overlap_pct"] == pytest.approx(100 / 24, abs=1e-4)
    assert figures["start_min_ratio"] == pytest.approx(16.5 / 24, abs=1e-5)
    assert figures["start_max_ratio"] == pytest.approx(1.75, abs=1e-5)
    assert figures["v_lo_worst_v"] == pytest.approx(0.405)
    assert figures["d_b2_lo_ns"] == pytest.approx(19)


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
