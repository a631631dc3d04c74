"""Loop bench decks and measurements"""

import os
import stat
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import pytest

from model import calibration
from tekmel import loop

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / loop.F_REF


def setup(folder="run"):
    return loop.Setup(folder, "header.spice", "leaves.spice", [], 1.2, "tt")


# Deck parameters
@pytest.mark.parametrize("band, trim1, trim0", [(0, 0, 0), (1, 0, 1.2), (2, 1.2, 0), (3, 1.2, 1.2)])
def test_band_sets_trim_bits(band, trim1, trim0):
    print(f"band {band}")
    values = loop.line_values(setup(), band, 0.5, 60e-9, 8)
    assert values["trim1"] == trim1
    assert values["trim0"] == trim0


def test_gain_code_sets_its_bits_msb_first():
    values = loop.loop_values(setup(), 3, 0.45, 11)
    assert [values[f"gain{bit}"] for bit in (3, 2, 1, 0)] == [1.2, 0, 1.2, 1.2]
    with pytest.raises(ValueError):
        loop.gain_levels(16, 1.2)


def test_run_rises_between_warmup_edges():
    arm = loop.arm_time()
    last_warmup = loop.FIRST_EDGE + (loop.WARMUP - 1) * PERIOD
    first_counted = loop.FIRST_EDGE + loop.WARMUP * PERIOD
    assert last_warmup < arm < first_counted
    values = loop.loop_values(setup(), 2, 0.5, 8)
    assert values["arm"] == arm
    assert values["max_step"] <= 20e-12
    assert values["stop"] > loop.FIRST_EDGE + (loop.WARMUP + loop.CYCLES) * PERIOD


def test_line_deck_halts_on_the_rise_asked_for():
    assert loop.line_values(setup(), 2, 0.5, 60e-9, 8)["halt_rises"] == 0
    assert loop.line_values(setup(), 2, 0.5, 60e-9, 8, halt_rises=3)["halt_rises"] == 3
    deck = (loop.BENCHES / "loop_line.sp").read_text()
    assert ".csparam rises={halt_rises}" in deck
    assert "stop when v(tap16) > $&half" in deck


def test_delay_points_halt_on_the_timed_edge(monkeypatch):
    asked = []

    def rises(here, name, values, part):
        asked.append(values)
        start = loop.FIRST_EDGE + 2.5e-9 + PERIOD * np.arange(loop.DELAY_EDGE)
        return [start + tap * 1e-9 for tap in range(loop.TAPS)]

    monkeypatch.setattr(loop, "line_rises", rises)
    result = loop.delays(setup(), [(3, 0.384), (3, 0.552)], 80e-9, loop.DELAY_EDGE, 8)
    assert result == pytest.approx([16e-9, 16e-9])
    assert [values["halt_rises"] for values in asked] == [loop.DELAY_EDGE] * 2


def test_loop_figures_need_nothing_after_the_stop():
    stop = loop.loop_values(setup(), 2, 0.5, 8)["stop"]
    full = traces(False)
    kept = full["time"] <= stop
    cut = {name: trace[kept] for name, trace in full.items()}
    print(f"stop {stop * 1e9:.1f} ns, traces to {full['time'][-1] * 1e9:.1f} ns")
    assert cut["time"][-1] < full["time"][-1] - PERIOD
    whole, short = loop.figures_of(full, 1.2), loop.figures_of(cut, 1.2)
    for key in ("locked", "spe_ps", "dj_pp_ps", "dj_raw_ps", "power_mw", "spur_dbc", "residual_ps"):
        assert short[key] == pytest.approx(whole[key]), key


def test_step_is_held_off_in_a_plain_line():
    values = loop.line_values(setup(), 2, 0.4321, 150e-9, 8)
    assert values["vc"] == pytest.approx(0.4321)
    assert values["step_v"] == 0


def test_params_are_written_one_a_line():
    text = loop.param_text({"vdd": 1.2, "stop": 7.96e-7})
    assert text == ".param vdd=1.2\n.param stop=7.96e-07\n"
    with pytest.raises(ValueError, match="preset"):
        loop.param_text({"preset": float("nan")})


@pytest.mark.parametrize("deck, include", [
    ("loop_closed.sp", "loop_closed_params.spice"), ("loop_line.sp", "loop_line_params.spice"),
    ("cal.sp", "cal_params.spice"), ("loop_pump.sp", "loop_pump_params.spice"),
    ("loop_cap.sp", "loop_cap_params.spice"), ("loop_pfd.sp", "loop_pfd_params.spice")])
def test_decks_take_the_written_parameters(deck, include):
    text = (loop.BENCHES / deck).read_text()
    assert f".include {include}" in text and ".include views.spice" in text


def test_detector_deck_holds_every_offset():
    text = (loop.BENCHES / "loop_pfd.sp").read_text()
    for offset in loop.DETECTOR_OFFSETS_PS:
        assert f'echo "width_{loop.offset_name(offset)}_ps' in text
        assert f"{4000 + offset}p 1n 1n 7n 16n" in text


def deck_lines(deck):
    """Element lines of a deck, continuation lines joined"""
    lines = []
    for line in (loop.BENCHES / deck).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith(("*", ".")):
            lines.append(line.strip())
    return lines


def test_detector_pumps_take_icp_ref_from_a_vic():
    lines = deck_lines("loop_pfd.sp")
    sources = [line for line in lines if line.lower().startswith("i")]
    assert sources == []
    for offset in loop.DETECTOR_OFFSETS_PS:
        name = loop.offset_name(offset)
        vic = [line.split() for line in lines if line.startswith(f"xvic_{name} ")]
        pump = [line.split() for line in lines if line.startswith(f"xcp_{name} ")]
        assert len(vic) == 1 and len(pump) == 1
        assert vic[0][-1] == "vic" and vic[0][11] == f"icp_{name}"
        assert vic[0][2:8] == ["trim1", "trim0", "gain3", "gain2", "gain1", "gain0"]
        assert pump[0][7] == f"icp_{name}"


def test_detector_runs_at_the_band_and_code():
    values = loop.detector_values(setup(), 2, 11)
    assert (values["trim1"], values["trim0"]) == (1.2, 0)
    assert [values[f"gain{bit}"] for bit in (3, 2, 1, 0)] == [1.2, 0, 1.2, 1.2]
    assert values["timed_after"] < values["stop"]


def core_line(name):
    """One instance line of the core, in the bench's own ground"""
    lines = (loop.ROOT / "cells" / "tekmel_core.spice").read_text().splitlines()
    found = [line.split() for line in lines if line.startswith(name + " ")]
    assert len(found) == 1
    return ["0" if word == "vss" else word for word in found[0]]


def test_calibration_deck_holds_the_count_path_of_the_core():
    lines = [line.split() for line in deck_lines("cal.sp")]
    for name in ("xvic", "xcp", "xcloop_vss", "xcloop_vdd", "xwin", "xbias"):
        found = [words for words in lines if words[0] == name]
        assert len(found) == 1, name
        if name == "xcp":
            # The PFD is held reset: UP and DN off, their complements high
            assert found[0][1:5] == ["0", "vdd", "0", "vdd"]
            assert found[0][5:] == core_line(name)[5:]
        elif name.startswith("xcloop"):
            # The size comes from the core through the deck's parameters
            rail = name.split("_")[1]
            assert found[0][1:4] == ["vc", core_line(name)[2], "cap_cmim"]
            assert found[0][4:] == [f"w={{loop_cap_{rail}_w}}", f"l={{loop_cap_{rail}_l}}"]
        else:
            assert found[0] == core_line(name), name
    models = {words[-1] for words in lines if words[0].startswith("x")}
    assert "delay_line" not in models and "combiner" not in models and "tekmel_core" not in models


def test_calibration_deck_stops_after_vc_low():
    text = (loop.BENCHES / "cal.sp").read_text()
    assert "stop when v(vc_low) > $&half" in text
    assert text.index("stop when v(vc_low)") < text.index("stop when v(ref_clk) > $&half")


def fake_ngspice(folder, body):
    """A stand-in for ngspice on PATH, so that the runner can be tried without a simulator"""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


def test_runner_leaves_a_deck_that_reruns(monkeypatch, tmp_path):
    tools = fake_ngspice(tmp_path / "bin", 'echo "loop_cap = 3.1e-12"')
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(loop.bench, "write_spiceinit", lambda folder: None)
    here = setup(tmp_path)
    folder, printed = loop.spice(here, "cap", "loop_cap.sp", {"vdd": 1.2}, "capacitance")
    assert printed == {"loop_cap": 3.1e-12}
    assert (folder / "loop_cap_params.spice").read_text() == ".param vdd=1.2\n"
    assert (folder / "loop_cap.sp").read_text() == (loop.BENCHES / "loop_cap.sp").read_text()
    assert ".include header.spice" in (folder / "views.spice").read_text()
    assert here.cpu["capacitance"] >= 0


def test_runner_fails_on_an_error(monkeypatch, tmp_path):
    tools = fake_ngspice(tmp_path / "bin", 'echo "Error: no such vector"; exit 1')
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(loop.bench, "write_spiceinit", lambda folder: None)
    with pytest.raises(RuntimeError, match="ngspice failed on loop_cap.sp"):
        loop.spice(setup(tmp_path), "cap", "loop_cap.sp", {"vdd": 1.2}, "capacitance")


def test_runs_share_the_setup_ngspice_limit(monkeypatch, tmp_path):
    # Each stand-in run notes when it starts and ends, so the overlap can be counted
    book = tmp_path / "book.txt"
    tools = fake_ngspice(tmp_path / "bin", f'echo "+ $(date +%s.%N)" >> {book}\nsleep 0.3\n'
                                           f'echo "- $(date +%s.%N)" >> {book}')
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(loop.bench, "write_spiceinit", lambda folder: None)
    here = setup(tmp_path)
    with ThreadPoolExecutor(max_workers=5) as pool:
        list(pool.map(lambda n: loop.spice(here, f"run{n}", "loop_cap.sp", {"vdd": 1.2}, "capacitance"),
                      range(5)))
    events = sorted((float(time), 1 if sign == "+" else -1)
                    for sign, time in (line.split() for line in book.read_text().splitlines()))
    running = np.cumsum([step for _, step in events])
    print(f"most at once {running.max()}")
    assert running.max() == loop.NGSPICE_AT_ONCE


# Delay points
def even_rises(hop=2e-9, start=100e-9):
    return [start + k * hop for k in range(9)]


def line(pairs, edges=10, start=4e-9):
    """Rises of 17 taps for a number of edges a period apart, odd taps halfway"""
    even = np.concatenate([[0.0], np.cumsum(pairs)])
    taps = []
    for n in range(17):
        t = even[n // 2] if n % 2 == 0 else 0.5 * (even[n // 2] + even[n // 2 + 1])
        taps.append(start + t + PERIOD * np.arange(edges))
    return taps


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


def test_edge_delay_follows_the_edge_asked_for():
    pairs = np.full(8, 2.1e-9)
    taps = line(pairs)
    taps[0] = taps[0] + np.arange(10) * 1e-12
    delay = loop.edge_delay(taps, 9, PERIOD)
    print(f"edge 9: {delay * 1e9:.4f} ns")
    assert delay == pytest.approx(16.8e-9 - 8e-12, abs=1e-15)
    assert loop.edge_delay(taps, 1, PERIOD) == pytest.approx(16.8e-9, abs=1e-15)


def test_edge_delay_with_a_dead_pulse_fails():
    taps = line(np.full(8, 2e-9))
    taps[12] = taps[12][:8]
    with pytest.raises(RuntimeError, match="never reaches tap 12"):
        loop.edge_delay(taps, 9, PERIOD)
    with pytest.raises(RuntimeError, match="edge 11 needed"):
        loop.edge_delay(line(np.full(8, 2e-9)), 11, PERIOD)


def test_edge_delay_names_a_pulse_lost_inside_the_line():
    # Tap 8 misses edge 9 and rises only on the next one
    taps = line(np.full(8, 2e-9))
    taps[8] = np.delete(taps[8], 8)
    with pytest.raises(RuntimeError, match="lost between tap 6 and tap 8"):
        loop.edge_delay(taps, 9, PERIOD)


def test_failed_delay_point_fails_the_bench(monkeypatch):
    broken = line(np.full(8, 2e-9))
    broken[16] = broken[16][:3]
    monkeypatch.setattr(loop, "line_rises", lambda here, name, values, part: (
        broken if values["vc"] > 0.44 else line(np.full(8, 2e-9))))
    with pytest.raises(RuntimeError, match="band 2, vc 0.4500 V"):
        loop.delays(setup(), [(2, 0.40), (2, 0.45)], stop=200e-9, edge=9, code=8)


def test_delay_points_come_back_in_order(monkeypatch):
    hops = {0.40: 2.1e-9, 0.45: 2.0e-9}
    names = []

    def rises(here, name, values, part):
        names.append(name)
        return line(np.full(8, hops[round(values["vc"], 2)]))

    monkeypatch.setattr(loop, "line_rises", rises)
    values = loop.delays(setup(), [(2, 0.40), (2, 0.45)], stop=200e-9, edge=9, code=8)
    assert values == pytest.approx([16.8e-9, 16.0e-9])
    assert sorted(names) == ["delay_b2_400.0mv_e9", "delay_b2_450.0mv_e9"]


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


@pytest.mark.parametrize("order", [1, -1])
def test_aim_on_an_exponential_line_in_both_orders(order):
    # D = 20 ns exp(-vc / 2 V), so 16 ns lies at 2 ln(1.25) V
    vcs = np.array([0.3, 0.6])[::order]
    values = 20e-9 * np.exp(-vcs / 2)
    lock, preset = loop.aim(vcs, values, [16e-9, 15.7e-9])
    assert lock == pytest.approx(2 * np.log(1.25))
    assert preset == pytest.approx(2 * np.log(20 / 15.7))


def test_aim_stays_between_the_points():
    lock, = loop.aim([0.3, 0.6], [17e-9, 16.5e-9], [16e-9])
    assert lock == pytest.approx(0.6)


def test_slope_of_a_parabola_at_the_lock_point():
    # D = 16 ns - 30 ns/V x - 40 ns/V^2 x^2 about 0.45 V, with a far point that a line would follow
    vcs = np.array([0.384, 0.44, 0.45, 0.46, 0.552])
    x = vcs - 0.45
    values = 16e-9 - 30e-9 * x - 40e-9 * x ** 2
    values[-1] -= 1e-9
    assert loop.slope_at(vcs, values, 0.45) == pytest.approx(-30e-9)
    assert loop.slope_at(vcs, values, 0.446) == pytest.approx(-30e-9 + 80e-9 * 0.004)
    with pytest.raises(ValueError):
        loop.slope_at(vcs[:2], values[:2], 0.45)


def fake_line(monkeypatch, table):
    """Delays of a made-up line by band, falling linearly across the window"""
    asked = []

    def delays(here, points, stop, edge, code):
        asked.extend((band, vc) for band, vc in points)
        return [table[band] - 20e-9 * (vc - 0.468) for band, vc in points]

    monkeypatch.setattr(loop, "delays", delays)
    return asked


def test_search_steps_down_from_band_3(monkeypatch):
    asked = fake_line(monkeypatch, {3: 13e-9, 2: 16.3e-9, 1: 20e-9, 0: 25e-9})
    band, lock, preset, slope, points = loop.choose_preset(setup(), 16e-9, 8)
    print(f"band {band}, lock {lock:.4f} V, preset {preset:.4f} V")
    assert band == 2
    assert {b for b, _ in asked} == {3, 2}

    # Band 3 is ruled out at V_lo, so its V_hi is never timed
    assert asked[0] == (3, pytest.approx(0.32 * 1.2))
    assert [b for b, _ in asked] == [3, 2, 2, 2, 2]
    assert lock == pytest.approx(0.468 + 0.3e-9 / 20e-9, abs=1e-6)
    assert preset > lock
    assert slope == pytest.approx(-20e-9)
    assert points[0].size == 4


def test_search_aims_its_inner_points_at_lock_and_preset(monkeypatch):
    asked = fake_line(monkeypatch, {3: 16.3e-9, 2: 20e-9, 1: 25e-9, 0: 30e-9})
    loop.choose_preset(setup(), 16e-9, 8)
    # The line is straight and the aim straight on the log, so they differ by a few mV
    inner = sorted(vc for _, vc in asked[2:])
    assert inner[0] == pytest.approx(0.483, abs=5e-3)
    assert inner[1] == pytest.approx(0.498, abs=5e-3)


def test_search_times_an_edge_that_can_cross_two_periods(monkeypatch):
    runs = []

    def delays(here, points, stop, edge, code):
        runs.append((stop, edge))
        return [13e-9 - 20e-9 * (vc - 0.468) if band == 3 else 16.3e-9 - 20e-9 * (vc - 0.468)
                for band, vc in points]

    monkeypatch.setattr(loop, "delays", delays)
    loop.choose_preset(setup(), PERIOD, 8)
    assert {edge for _, edge in runs} == {loop.DELAY_EDGE}
    enters = loop.FIRST_EDGE + (loop.DELAY_EDGE - 1) * PERIOD
    for stop, _ in runs:
        assert enters + 2 * PERIOD < stop < enters + 3 * PERIOD


def test_search_stops_at_a_gap_between_bands(monkeypatch):
    fake_line(monkeypatch, {3: 13e-9, 2: 18e-9, 1: 22e-9, 0: 27e-9})
    with pytest.raises(RuntimeError, match="between band 2 and band 3"):
        loop.choose_preset(setup(), 16e-9, 8)


def test_search_fails_below_every_band(monkeypatch):
    fake_line(monkeypatch, {3: 5e-9, 2: 6e-9, 1: 7e-9, 0: 8e-9})
    with pytest.raises(RuntimeError, match="no band"):
        loop.choose_preset(setup(), 16e-9, 8)


@pytest.mark.parametrize("centre, message", [(16e-9, "no band"), (18e-9, "not falling")])
def test_search_refuses_a_rising_band(monkeypatch, centre, message):
    # A rising line below the period at V_lo is passed over, one above it is refused
    monkeypatch.setattr(loop, "delays", lambda here, points, stop, edge, code: [
        centre + 20e-9 * (vc - 0.468) for _, vc in points])
    with pytest.raises(RuntimeError, match=message):
        loop.choose_preset(setup(), 16e-9, 8)


# Gain calibration
def cal_traces(high_fall, low_rise, step=0.1e-9, stop=3e-6):
    """Comparator outputs with 200 ps edges and the reference clock"""
    t = np.arange(0, stop, step)

    def edge(at, rising):
        level = np.clip((t - at) / 200e-12 + 0.5, 0, 1) * 1.2
        return level if rising else 1.2 - level

    clock = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * loop.F_REF * (t - loop.FIRST_EDGE) + np.pi))
    return t, edge(high_fall, False), edge(low_rise, True), clock


def clock_rises(stop=3e-6):
    return loop.FIRST_EDGE + PERIOD / 2 + PERIOD * np.arange(int(stop / PERIOD))


def test_cal_crossings_give_the_count():
    # vc_high falls 3 ns after a clock rise, vc_low rises 27 periods later
    rises = clock_rises()
    high_fall = rises[100] + 3e-9
    low_rise = high_fall + 27 * PERIOD
    t, high, low, clock = cal_traces(high_fall, low_rise)
    found_fall, found_rise, edges = loop.cal_crossings(t, high, low, clock, 1.2, loop.release_time())
    count = calibration.count_cycles(found_fall, found_rise, edges)
    print(f"count {count}")
    assert found_fall == pytest.approx(high_fall, abs=1e-12)
    assert found_rise == pytest.approx(low_rise, abs=1e-12)
    assert edges[:3] == pytest.approx(rises[:3], abs=1e-10)
    assert count == 27


def test_cal_crossings_in_the_wrong_order_fail():
    t, high, low, clock = cal_traces(1.5e-6, 1.2e-6)
    with pytest.raises(ValueError, match="before vc_high fell"):
        loop.cal_crossings(t, high, low, clock, 1.2, loop.release_time())


@pytest.mark.parametrize("which, message", [("high", "vc_high never fell"), ("low", "vc_low never rose")])
def test_cal_without_a_crossing_fails(which, message):
    t, high, low, clock = cal_traces(1.2e-6, 1.6e-6)
    if which == "high":
        high = np.full(t.size, 1.2)
    else:
        low = np.zeros(t.size)
    with pytest.raises(ValueError, match=message):
        loop.cal_crossings(t, high, low, clock, 1.2, loop.release_time())


def test_cal_ignores_a_fall_before_the_release():
    # vc_high dips while pre still holds vc, then falls for good
    t, high, low, clock = cal_traces(1.2e-6, 1.6e-6)
    high[(t > 10e-9) & (t < 20e-9)] = 0
    found_fall, _, _ = loop.cal_crossings(t, high, low, clock, 1.2, loop.release_time())
    assert found_fall == pytest.approx(1.2e-6, abs=1e-12)


def fake_cal_run(monkeypatch, high_fall, low_rise):
    t, high, low, clock = cal_traces(high_fall, low_rise, stop=4e-6)
    monkeypatch.setattr(loop, "spice", lambda *args, **kwargs: (Path("cal"), {}))
    monkeypatch.setattr(loop.rawfile, "read", lambda path: {
        "time": t, "v(vc_high)": high, "v(vc_low)": low, "v(ref_clk)": clock})


@pytest.mark.parametrize("cycles", [31, 24, 40])
def test_transistor_calibration_picks_the_code(monkeypatch, cycles):
    high_fall = clock_rises()[100] + 3e-9
    fake_cal_run(monkeypatch, high_fall, high_fall + cycles * PERIOD)
    count, code = loop.transistor_calibration(setup())
    print(f"{cycles} cycles: count {count}, code {code}")
    assert count == cycles
    assert code == calibration.gain_code(cycles)[0]
    assert (code > 8) == (cycles > 32) and (code < 8) == (cycles < 30)


@pytest.mark.parametrize("cycles", [5, 70])
def test_count_beyond_the_ladder_fails(monkeypatch, cycles):
    high_fall = clock_rises()[50] + 3e-9
    fake_cal_run(monkeypatch, high_fall, high_fall + cycles * PERIOD)
    with pytest.raises(RuntimeError, match="beyond the ladder"):
        loop.transistor_calibration(setup())


def test_calibration_without_a_sink_fails(monkeypatch):
    # With no sink vc stays at VDD and neither comparator moves
    t = np.arange(0, 4e-6, 1e-9)
    monkeypatch.setattr(loop, "spice", lambda *args, **kwargs: (Path("cal"), {}))
    monkeypatch.setattr(loop.rawfile, "read", lambda path: {
        "time": t, "v(vc_high)": np.full(t.size, 1.2), "v(vc_low)": np.zeros(t.size),
        "v(ref_clk)": cal_traces(1e-6, 2e-6, step=1e-9, stop=4e-6)[3]})
    with pytest.raises(RuntimeError, match="vc_high never fell"):
        loop.transistor_calibration(setup())


def test_calibration_run_lasts_past_the_ladder():
    values = loop.cal_values(setup())
    assert values["release"] == pytest.approx(loop.FIRST_EDGE + 4 * PERIOD)
    assert [values[f"gain{bit}"] for bit in (3, 2, 1, 0)] == [1.2, 0, 0, 0]
    assert (values["stop"] - values["release"]) * loop.F_REF > 4 * calibration.thresholds()[-1]


def test_calibration_takes_the_core_loop_capacitor(tmp_path):
    values = loop.cal_values(setup())
    assert values["loop_cap_vss_w"] == pytest.approx(41.24e-6) and values["loop_cap_vss_l"] == pytest.approx(41.24e-6)
    assert values["loop_cap_vdd_w"] == pytest.approx(33.66e-6) and values["loop_cap_vdd_l"] == pytest.approx(33.66e-6)
    core = tmp_path / "core.spice"
    core.write_text("xcloop_vdd vc vdd cap_cmim w=30u l=10u\nxcloop_vss vc vss cap_cmim w=40u l=20u\n")
    sizes = loop.loop_capacitor(core)
    assert sizes["vss"] == pytest.approx((40e-6, 20e-6)) and sizes["vdd"] == pytest.approx((30e-6, 10e-6))


def test_core_loop_capacitor_keeps_its_total():
    # Area at 1.5 fF/um2 and edge at 0.04 fF/um, as the kit's cmim_core
    sizes = loop.loop_capacitor().values()
    total = sum(1.5e-3 * w * l + 40e-12 * 2 * (w + l) for w, l in sizes)
    whole = 1.5e-3 * 53.25e-6 ** 2 + 40e-12 * 4 * 53.25e-6
    assert total == pytest.approx(whole, rel=1e-3)


@pytest.mark.parametrize("text", ["", "xcloop_vss vc vss cap_cmim w=40u l=40u\n",
                                  "xcloop_vss vc vss cap_cmim w=40u\nxcloop_vdd vc vdd cap_cmim w=40u l=40u\n",
                                  "xcloop_vss vc vdd cap_cmim w=40u l=40u\nxcloop_vdd vc vdd cap_cmim w=40u l=40u\n",
                                  "xcloop_vss vc vss cap_cmim w=40u l=40u\nxcloop_vss vc vss cap_cmim w=40u l=40u\n"
                                  "xcloop_vdd vc vdd cap_cmim w=40u l=40u\n"])
def test_loop_capacitor_missing_or_doubled_fails(tmp_path, text):
    core = tmp_path / "core.spice"
    core.write_text(text)
    with pytest.raises(ValueError, match="exactly one xcloop"):
        loop.loop_capacitor(core)


# Lock-point figures
def test_pump_print_reads_every_column():
    table = loop.read_print(CASES / "loop_pump_print.txt", loop.PUMP_COLUMNS)
    assert table.shape == (49, 6)
    assert table[2, 1] == pytest.approx(11e-6)


@pytest.mark.parametrize("name", ["loop_pump_print_garbled.txt", "loop_pump_print_short_row.txt",
                                  "pump_print.txt"])
def test_garbled_or_short_pump_print_fails(name):
    with pytest.raises(ValueError):
        loop.read_print(CASES / name, loop.PUMP_COLUMNS)


def test_pump_figures_of_a_known_pump():
    table = loop.read_print(CASES / "loop_pump_print.txt", loop.PUMP_COLUMNS)
    icp, vc, sink, ratio = loop.pump_figures(table, 0.45, 0.468)
    print(f"Icp {icp * 1e6:.3f} uA, ratio {ratio:.4f}")
    assert icp == pytest.approx(0.5 * (19e-6 + 20e-6))
    assert ratio == pytest.approx(1.21)
    assert np.interp(0.45, vc, sink) == pytest.approx(19.5e-6 / 16)


def test_pump_figures_outside_the_sweep_or_dead_fail():
    table = loop.read_print(CASES / "loop_pump_print.txt", loop.PUMP_COLUMNS)
    with pytest.raises(ValueError, match="misses"):
        loop.pump_figures(table, 1.3, 0.468)
    dead = table.copy()
    dead[:, 5] = 0
    with pytest.raises(ValueError, match="Icp branch"):
        loop.pump_figures(dead, 0.45, 0.468)
    sinking = table.copy()
    sinking[:, 1] *= -1
    with pytest.raises(ValueError, match="pump currents"):
        loop.pump_figures(sinking, 0.45, 0.468)


def detector_printed(gain_near, gain_far=1.05):
    widths = {-200: -200 * gain_far, -50: -50 * 1.2, -10: -10 * gain_near, 0: 0.0,
              10: 10 * gain_near, 50: 50 * 1.2, 200: 200 * gain_far}
    return {f"width_{loop.offset_name(k)}_ps": w + 3.0 for k, w in widths.items()}


def test_detector_gain_near_zero():
    errors, widths = loop.detector_table(detector_printed(1.4))
    assert loop.detector_gain(errors, widths) == pytest.approx(1.4)
    assert loop.detector_gain(errors, widths, span=200e-12) == pytest.approx(1.05)


def test_detector_gain_keeps_its_sign():
    errors, widths = loop.detector_table(detector_printed(1.4))
    assert loop.detector_gain(errors, -widths) == pytest.approx(-1.4)


def test_detector_without_its_points_fails():
    printed = detector_printed(1.4)
    del printed["width_p10_ps"]
    with pytest.raises(RuntimeError, match="width_p10_ps"):
        loop.detector_table(printed)
    errors, widths = loop.detector_table(detector_printed(1.4))
    with pytest.raises(ValueError, match="no points"):
        loop.detector_gain(errors, widths, span=20e-12)
    with pytest.raises(ValueError, match="rise"):
        loop.detector_gain(errors[::-1], widths)


def test_beta_of_the_first_locked_loop():
    # 1.44, 20.4 uA, 35.5 ns/V and 3.17 pF gave 0.33 at tt
    beta = loop.beta_small(1.44, 20.4e-6, -35.5e-9, 3.17e-12)
    assert beta == pytest.approx(0.329, abs=1e-3)
    with pytest.raises(ValueError):
        loop.beta_small(1.0, 20e-6, 35e-9, 0.0)


# Loop figures
def decaying(n):
    return -300e-12 * 0.75 ** n


def traces(far_drops_edge, errors=decaying):
    """Saved traces of a loop whose cycle n after the arm has the error errors(n)"""
    step = 5e-12
    t = np.arange(0, loop.FIRST_EDGE + (loop.WARMUP + loop.CYCLES + 2) * PERIOD, step)
    tap0 = loop.FIRST_EDGE + 1e-9 + PERIOD * np.arange(loop.WARMUP + loop.CYCLES + 2)
    error = errors(np.clip(np.arange(tap0.size) - loop.WARMUP, 0, None).astype(float))

    def square(rises, width):
        # Linear 40 ps edges, so that interpolated crossings are exact
        corners = np.sort(np.concatenate([rises, rises + 40e-12, rises + width, rises + width + 40e-12]))
        levels = np.tile([0.0, 1.2, 1.2, 0.0], rises.size)
        return np.interp(t, corners, levels, left=0.0, right=0.0)

    out = np.concatenate([tap0[n] + 1.3e-9 + np.arange(8) * PERIOD / 8 for n in range(tap0.size)])
    far = out[np.arange(out.size) != 8 * (loop.WARMUP + 12) + 3] if far_drops_edge else out
    return {
        "time": t,
        "v(xcore.tap0)": square(tap0, PERIOD / 2),
        "v(xcore.tap16)": square(tap0 + PERIOD + error, PERIOD / 2),
        "v(fclk)": square(out, PERIOD / 16),
        "v(far)": square(far, PERIOD / 16),
        "i(vsupply)": np.full(t.size, -2e-3),
    }


def test_figures_come_from_the_far_end():
    locked = loop.figures_of(traces(False), 1.2)
    assert locked["locked"] == 1
    assert locked["power_mw"] == pytest.approx(2.4)
    dropped = loop.figures_of(traces(True), 1.2)
    print(f"far end missing an edge: locked {dropped['locked']}")
    assert dropped["locked"] == 0


# Lock needs the start removed
def test_a_loop_that_never_corrects_is_not_locked():
    stuck = loop.figures_of(traces(False, lambda n: np.full(n.size, -300e-12)), 1.2)
    print(f"constant error: locked {stuck['locked']}, A {stuck['amplitude_ps']:.1f} ps, "
          f"spe {stuck['spe_ps']:.1f} ps, residual {stuck['residual_ps']:.2f} ps")
    assert stuck["residual_ps"] < 2 and abs(stuck["tail30_ps"]) < 1
    assert stuck["start_removed"] == 0
    assert stuck["locked"] == 0


def test_a_decaying_loop_is_locked():
    figures = loop.figures_of(traces(False), 1.2)
    print(f"decay: A {figures['amplitude_ps']:.1f} ps, s {figures['s_ps']:.2f} ps")
    assert figures["amplitude_ps"] == pytest.approx(-300, abs=1)
    assert figures["start_removed"] == 1
    assert figures["locked"] == 1


def test_a_decay_of_the_wrong_sign_is_not_locked():
    # The first cycle starts 300 ps short, every later one lies on a decay from +300 ps
    def overshoot(n):
        return np.where(n == 0, -300e-12, 300e-12 * 0.75 ** n)

    figures = loop.figures_of(traces(False, overshoot), 1.2)
    print(f"wrong sign: A {figures['amplitude_ps']:.1f} ps, s {figures['s_ps']:.2f} ps")
    assert figures["amplitude_ps"] == pytest.approx(300, abs=1)
    assert abs(figures["s_ps"]) < 1
    assert figures["locked"] == 0


@pytest.mark.parametrize("share, locked", [(0.66, 0), (0.67, 1)])
def test_lock_needs_two_thirds_of_the_first_error(share, locked):
    # Cycles 1 on lie on a decay that extrapolates to the share of the -300 ps start
    def partial(n):
        return np.where(n == 0, -300e-12, -2e-12 - share * 300e-12 * 0.75 ** n)

    figures = loop.figures_of(traces(False, partial), 1.2)
    print(f"share {share}: A {figures['amplitude_ps']:.1f} ps, locked {figures['locked']}")
    assert figures["amplitude_ps"] == pytest.approx(-share * 300, abs=0.5)
    assert figures["locked"] == locked


@pytest.mark.parametrize("first, amplitude, s, removed", [
    (-300, -200.1, 0, True), (-300, -199.9, 0, False),
    (-300, -290, -29.9, True), (-300, -290, -30.1, False), (-300, -290, 30.1, False),
    (300, 290, 5, True), (300, -290, 5, False), (-300, 290, 5, False),
    (-300, 0, -300, False),
])
def test_removed_start_rule(first, amplitude, s, removed):
    assert loop.removed_start(first, amplitude, s) == removed


@pytest.mark.parametrize("first, amplitude, s", [
    (0, -290, 0), (-300, float("nan"), 0), (-300, -290, float("inf")),
])
def test_removed_start_without_a_start_fails(first, amplitude, s):
    with pytest.raises(ValueError):
        loop.removed_start(first, amplitude, s)


# Model agreement
def first_order(scale):
    """Delay points falling by 20 ns/V, and a transistor loop of beta = 0.1 times the scale"""
    vcs = np.array([0.384, 0.468, 0.552])
    values = 16e-9 - 20e-9 * (vcs - 0.468)
    beta = 15e-6 * 20e-9 / 3e-12 * scale
    s = 4e-12
    e = s + (-300e-12 - s) * (1 - beta) ** np.arange(40)
    return (vcs, values), beta, {"errors_ps": e / 1e-12, "s_ps": s / 1e-12}


def near(icp=15e-6, detector=(None, None), ratio=1.0):
    vc = np.linspace(0, 1.2, 49)
    return loop.NearLock(icp, 3e-12, [1.0], detector, vc, np.full(vc.size, icp / 16), ratio)


@pytest.mark.parametrize("scale, agrees", [(1.0, True), (1.3, False)])
def test_agreement_with_a_first_order_loop(scale, agrees):
    points, beta, result = first_order(scale)
    params = loop.model_params(setup(), 2, points, near(), 8)
    pct = loop.agreement(params, 2, result, 8)
    print(f"beta {beta:.3f}: step_error_pct {pct:.1f}")
    assert (pct < 20) == agrees


@pytest.mark.parametrize("gain, agrees", [(1.3, True), (1.0, False)])
def test_agreement_takes_the_detector_gain(gain, agrees):
    # A loop 1.3 times faster than Icp and the slope give agrees only with a detector of gain 1.3
    points, _, result = first_order(1.3)
    detector = (np.array([-1e-9, 0.0, 1e-9]), np.array([-gain * 1e-9, 0.0, gain * 1e-9]))
    params = loop.model_params(setup(), 2, points, near(detector=detector), 8)
    pct = loop.agreement(params, 2, result, 8)
    print(f"detector gain {gain}: step_error_pct {pct:.1f}")
    assert (pct < 20) == agrees


def test_model_pump_is_taken_back_to_the_calibration_code():
    points, _, _ = first_order(1.0)
    params = loop.model_params(setup(), 2, points, near(icp=18.15e-6, ratio=1.21), 10)
    assert params.icp(0.45)[0] == pytest.approx(15e-6)
    assert params.gain_ratio[10] == pytest.approx(1.21)
    assert params.gain_ratio[7] == pytest.approx(calibration.factor(7))
    assert params.cal_sink_a == pytest.approx(np.full(params.icp_vc.size, 18.15e-6 / 16))


def test_model_count_is_taken_from_calibrate(monkeypatch):
    from model import tekmel_model

    points, _, _ = first_order(1.0)
    params = loop.model_params(setup(), 2, points, near(), 8)
    monkeypatch.setattr(tekmel_model, "calibrate", lambda p, f: (26, 9, False), raising=False)
    assert loop.model_count(params) == ((26, 9, False), "")

    def refuse(p, f):
        raise ValueError("no sink current")

    monkeypatch.setattr(tekmel_model, "calibrate", refuse, raising=False)
    assert loop.model_count(params) == (None, "no sink current")
