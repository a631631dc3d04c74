"""Mismatch jitter measurement tests"""

import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

from tekmel import measure, mismatch_bench, rawfile
from tekmel.mismatch_bench import (
    EDGES, aim_vc, bias_curve, correction_bound_ps, cycle_periods, locked_periods, run_figures,
    spread_ps, start_bias, worse,
)

PS = 1e-12
T_REF = 16e-9
CASES = Path(__file__).parent / "cases"

# The test trace: 16 ns reference, tap 0 at 20 ns, a line 40 ps longer than the
# period spread evenly over the cell pairs, pair 3 longer by 12 ps and pair 5
# shorter by 8 ps, and output edge 2 late by 3 ps
TRACE_PAIRS_PS = np.array([2005, 2005, 2005, 2017, 2005, 1997, 2005, 2001], dtype=float)
TRACE_RAW_PS = np.array([5, 8, 2, 17, 5, -3, 5, -39]) + 2000


def line(pairs_ps, start=3e-9, cycles=2, latency=1.2e-9, skew_ps=None):
    """Rises of 17 taps and of the output for a line with the given cell-pair delays"""
    pairs = np.asarray(pairs_ps, dtype=float) * PS
    even = start + np.concatenate([[0.0], np.cumsum(pairs)])
    rises = [None] * 17
    for j, tap in enumerate(range(0, 17, 2)):
        rises[tap] = even[j] + np.arange(cycles) * T_REF
    for tap in range(1, 17, 2):
        rises[tap] = 0.5 * (rises[tap - 1] + rises[tap + 1])
    skew = np.zeros(EDGES) if skew_ps is None else np.asarray(skew_ps) * PS
    output = np.concatenate([even[:EDGES] + k * T_REF + latency + skew for k in range(cycles)])
    return rises, output


# cycle_periods

def test_even_line_gives_equal_periods():
    rises, output = line(np.full(EDGES, T_REF / EDGES / PS))
    periods, error, evens = cycle_periods(rises, output, 1)
    print(f"periods {periods / PS} ps, error {error / PS:.3f} ps")
    assert np.allclose(periods, T_REF / EDGES, rtol=0, atol=1e-3 * PS)
    assert error == pytest.approx(0.0, abs=1e-3 * PS)
    assert evens[-1] - evens[0] == pytest.approx(T_REF, abs=1e-3 * PS)


def test_long_line_gives_a_positive_error_and_a_short_last_period():
    rises, output = line(np.full(EDGES, 2005.0))
    periods, error, _ = cycle_periods(rises, output, 1)
    assert error == pytest.approx(40 * PS, abs=1e-3 * PS)
    assert periods[0] == pytest.approx(2005 * PS, abs=1e-3 * PS)
    assert periods[-1] == pytest.approx(1965 * PS, abs=1e-3 * PS)


def test_a_late_output_edge_moves_two_periods():
    rises, output = line(np.full(EDGES, 2000.0), skew_ps=[0, 0, 3, 0, 0, 0, 0, 0])
    periods, _, _ = cycle_periods(rises, output, 1)
    assert periods[1] == pytest.approx(2003 * PS, abs=1e-3 * PS)
    assert periods[2] == pytest.approx(1997 * PS, abs=1e-3 * PS)


def test_the_second_cycle_is_timed_on_edge_two():
    rises, output = line(np.full(EDGES, 2000.0), cycles=3)
    output[EDGES + 1] += 6 * PS
    first, _, _ = cycle_periods(rises, output, 1)
    second, _, _ = cycle_periods(rises, output, 2)
    assert first[0] == pytest.approx(2000 * PS, abs=1e-3 * PS)
    assert second[0] == pytest.approx(2006 * PS, abs=1e-3 * PS)
    assert second[1] == pytest.approx(1994 * PS, abs=1e-3 * PS)


def test_a_lost_output_edge_fails():
    rises, output = line(np.full(EDGES, 2000.0))
    with pytest.raises(ValueError):
        cycle_periods(rises, np.delete(output, 4), 1)


def test_output_later_than_an_output_period_fails():
    rises, output = line(np.full(EDGES, 2000.0), latency=2.5e-9)
    with pytest.raises(ValueError, match="after their taps"):
        cycle_periods(rises, output, 1)


def test_missing_taps_fail():
    rises, output = line(np.full(EDGES, 2000.0))
    with pytest.raises(ValueError, match="17 taps"):
        cycle_periods(rises[:16], output, 1)


def test_a_single_tap_0_edge_fails():
    rises, output = line(np.full(EDGES, 2000.0), cycles=1)
    with pytest.raises(ValueError, match="tap 0 rose 1 times"):
        cycle_periods(rises, output, 1)


# locked_periods: a locked line with an uneven pattern, stretched by 1 %, must
# come back to the locked line's periods

LOCKED_PAIRS_PS = np.array([2100, 1950, 2030, 1920, 2000, 2060, 1990, 1950], dtype=float)
STRETCH = 1.01


def stretched():
    rises, output = line(LOCKED_PAIRS_PS * STRETCH)
    periods, error, evens = cycle_periods(rises, output, 1)
    locked_rises, locked_output = line(LOCKED_PAIRS_PS)
    locked, _, _ = cycle_periods(locked_rises, locked_output, 1)
    return periods, error, evens, locked


def test_correction_restores_a_stretched_line():
    periods, error, evens, locked = stretched()
    corrected = locked_periods(periods, evens, error)
    print(f"error {error / PS:.2f} ps, raw {periods / PS} ps, corrected {corrected / PS} ps")
    assert error == pytest.approx(0.01 * T_REF, abs=1e-3 * PS)
    assert np.allclose(corrected, locked, rtol=0, atol=1e-3 * PS)
    assert spread_ps(corrected) == pytest.approx(180.0, abs=1e-3)


@pytest.mark.parametrize("scale", [2.0, -1.0, 0.0])
def test_correction_scaled_wrongly_misses(scale):
    periods, error, evens, locked = stretched()
    wrong = locked_periods(periods, evens, scale * error)
    assert np.max(np.abs(wrong - locked)) > 100 * PS


def test_correction_keeps_the_cycle():
    periods, error, evens, _ = stretched()
    assert np.sum(locked_periods(periods, evens, error)) == pytest.approx(np.sum(periods), abs=1e-6 * PS)


def test_correction_of_an_even_line_is_an_even_shift():
    evens = 3e-9 + np.arange(EDGES + 1) * 2005 * PS
    periods = np.append(np.full(7, 2005.0), 1965.0) * PS
    corrected = locked_periods(periods, evens, 40 * PS)
    assert np.allclose(corrected, 2000 * PS, rtol=0, atol=1e-6 * PS)


@pytest.mark.parametrize("periods", [
    np.full(7, 2000.0) * PS,
    np.append(np.full(7, 2000.0), np.nan) * PS,
    np.append(np.full(7, 2000.0), -1.0) * PS,
])
def test_bad_periods_fail(periods):
    with pytest.raises(ValueError):
        locked_periods(periods, 3e-9 + np.arange(EDGES + 1) * 2 * 1e-9, 0.0)


@pytest.mark.parametrize("evens", [
    np.arange(EDGES) * 2e-9,
    np.arange(EDGES + 1)[::-1] * 2e-9,
    np.append(np.arange(EDGES) * 2e-9, np.nan),
])
def test_bad_even_taps_fail(evens):
    with pytest.raises(ValueError):
        locked_periods(np.full(EDGES, 2000.0) * PS, evens, 0.0)


def test_a_missing_error_fails():
    with pytest.raises(ValueError):
        locked_periods(np.full(EDGES, 2000.0) * PS, np.arange(EDGES + 1) * 2e-9, float("nan"))


# correction_bound_ps

def test_bound_known_answer():
    # Even pairs of 2005 ps, so no sharing term; corrected periods spread by 20 ps,
    # so the kick term is 20 ps * 40 ps / (16040 ps / 16)
    evens = 3e-9 + np.arange(EDGES + 1) * 2005 * PS
    periods = (np.append(np.full(7, 2005.0), 1965.0) + [0, 10, -10, 0, 0, 0, 0, 0]) * PS
    bound = correction_bound_ps(periods, evens, 40 * PS)
    assert bound == pytest.approx(20 * 40 / (16040 / 16), rel=1e-9)


def test_bound_of_uneven_pairs():
    periods, error, evens, locked = stretched()
    pairs = np.diff(evens)
    sharing = error * np.ptp(pairs) / (evens[-1] - evens[0])
    kicks = spread_ps(locked) * PS * error / ((evens[-1] - evens[0]) / 16)
    assert correction_bound_ps(periods, evens, error) == pytest.approx((sharing + kicks) / PS, rel=1e-6)
    assert correction_bound_ps(periods, evens, -error) > 0


def test_bound_at_lock_is_zero():
    evens = 3e-9 + np.arange(EDGES + 1) * 2000 * PS
    assert correction_bound_ps(np.full(EDGES, 2000.0) * PS, evens, 0.0) == 0.0


def test_spread_known_answer():
    assert spread_ps((np.array([0, 3, -3, 12, 0, -8, 0, -4]) + 2000) * PS) == pytest.approx(20.0, abs=1e-6)


# worse of the two references

@pytest.mark.parametrize("figures", [[(31.5, 1.2), (44.0, 3.4)], [(44.0, 3.4), (31.5, 1.2)]])
def test_the_worse_reference_is_taken_in_either_order(figures):
    assert worse(figures) == (44.0, 3.4)


@pytest.mark.parametrize("figures", [[], [(31.5, 1.2), (float("nan"), 0.0)]])
def test_worse_of_nothing_or_nan_fails(figures):
    with pytest.raises(ValueError):
        worse(figures)


# figures from a trace

def trace_locked():
    """Locked periods of the test trace, worked out from its pairs and skew"""
    delay = TRACE_PAIRS_PS.sum()
    error = delay - 16000
    locked = TRACE_RAW_PS.astype(float).copy()
    locked[:-1] -= TRACE_PAIRS_PS[:-1] * error / delay
    locked[-1] += (delay - TRACE_PAIRS_PS[-1]) * error / delay
    return locked


def test_trace_known_answer():
    delays, error, periods, locked, evens = run_figures(CASES / "mismatch_trace.txt", 1.2, edge=1, limit=50 * PS)
    print(f"raw {periods / PS} ps, locked {locked / PS} ps, error {error / PS:.3f} ps")
    assert delays[-1] == pytest.approx(T_REF + 40 * PS, abs=0.01 * PS)
    assert error == pytest.approx(40 * PS, abs=0.01 * PS)
    assert np.allclose(np.diff(evens) / PS, TRACE_PAIRS_PS, rtol=0, atol=0.01)
    assert np.allclose(periods / PS, TRACE_RAW_PS, rtol=0, atol=0.01)
    assert np.allclose(locked / PS, trace_locked(), rtol=0, atol=0.01)
    assert spread_ps(locked) == pytest.approx(np.ptp(trace_locked()), abs=0.01)
    assert spread_ps(periods) == pytest.approx(56.0, abs=0.01)


def test_trace_far_from_lock_gives_no_periods():
    delays, error, periods, locked, evens = run_figures(CASES / "mismatch_trace.txt", 1.2, edge=1, limit=30 * PS)
    assert error == pytest.approx(40 * PS, abs=0.01 * PS)
    assert periods is None and locked is None and evens is None


def test_trace_without_the_timed_edge_gives_only_delays():
    delays, error, periods, locked, evens = run_figures(CASES / "mismatch_trace.txt", 1.2, edge=5)
    assert delays.size >= 1 and error is None and periods is None


def test_trace_with_a_lost_output_edge_fails():
    with pytest.raises(ValueError):
        run_figures(CASES / "mismatch_trace_lost_edge.txt", 1.2, edge=1, limit=50 * PS)


def test_garbled_trace_fails():
    with pytest.raises(rawfile.RawFileError, match="unreadable number"):
        run_figures(CASES / "mismatch_trace_garbled.txt", 1.2, edge=1)


def test_trace_without_the_spine_fails():
    with pytest.raises(ValueError, match=r"no v\(far\)"):
        run_figures(CASES / "mismatch_trace_no_far.txt", 1.2, edge=1)


def test_missing_trace_fails():
    with pytest.raises(FileNotFoundError):
        run_figures(CASES / "no_such_trace.txt", 1.2, edge=1)


# bias sweep and aim

def test_bias_sweep_known_answer():
    vc, vbn = bias_curve(CASES / "mismatch_bias.txt")
    assert vc[0] == pytest.approx(0.384) and vc[-1] == pytest.approx(0.552)
    assert np.allclose(vbn, 0.30 + 0.5 * (vc - 0.384), rtol=0, atol=1e-12)


def test_garbled_bias_sweep_fails():
    with pytest.raises(rawfile.RawFileError, match="unreadable number"):
        bias_curve(CASES / "mismatch_bias_garbled.txt")


def test_bias_falling_with_vc_fails():
    with pytest.raises(ValueError, match="does not rise"):
        bias_curve(CASES / "mismatch_bias_falling.txt")


def test_bias_sweep_of_a_trace_fails():
    with pytest.raises(ValueError, match="one sweep"):
        bias_curve(CASES / "mismatch_trace.txt")


def test_missing_bias_sweep_fails():
    with pytest.raises(FileNotFoundError):
        bias_curve(CASES / "no_such_sweep.txt")


def test_aim_known_answer():
    # log delay straight in vbn: 20 ns at 0.30 V, 16 ns at 0.34 V, so 18 ns at
    # 0.30 + 0.04 ln(20/18)/ln(20/16), and vc = 0.384 + (vbn - 0.30) / 0.5
    vc, vbn = bias_curve(CASES / "mismatch_bias.txt")
    wanted = 0.30 + 0.04 * np.log(20 / 18) / np.log(20 / 16)
    aimed = aim_vc((0.30, 20e-9), (0.34, 16e-9), 18e-9, vc, vbn)
    assert aimed == pytest.approx(0.384 + (wanted - 0.30) / 0.5, abs=1e-9)


def test_aim_at_a_bracket_end():
    vc, vbn = bias_curve(CASES / "mismatch_bias.txt")
    assert aim_vc((0.32, 18e-9), (0.34, 16e-9), 18e-9, vc, vbn) == pytest.approx(0.384 + 0.02 / 0.5, abs=1e-9)


@pytest.mark.parametrize("slow, fast, target", [
    ((0.30, 20e-9), (0.34, 16e-9), 21e-9),
    ((0.30, 20e-9), (0.34, 16e-9), 15e-9),
    ((0.34, 20e-9), (0.30, 16e-9), 18e-9),
])
def test_aim_without_a_bracket_fails(slow, fast, target):
    vc, vbn = bias_curve(CASES / "mismatch_bias.txt")
    with pytest.raises(ValueError):
        aim_vc(slow, fast, target, vc, vbn)


def test_aim_outside_the_band_fails():
    vc, vbn = bias_curve(CASES / "mismatch_bias.txt")
    with pytest.raises(ValueError, match="outside the band"):
        aim_vc((0.36, 20e-9), (0.40, 16e-9), 17e-9, vc, vbn)


# run parameters

class Plain:
    vdd = 1.2


def test_probe_runs_the_line_alone():
    values = mismatch_bench.values(Plain(), 16e-9, 3, 0.384, "probe")
    assert values["sweep_step"] == 0
    assert values["line_step"] == pytest.approx(100e-12)
    assert values["line_stop"] == pytest.approx(2e-9 + 2.5 * 16e-9 + 2e-9)
    assert (values["trim1"], values["trim0"]) == (1.2, 1.2)
    assert values["fclk_en"] == 0


@pytest.mark.parametrize("period, edge", [(16e-9, 3), (25e-9, 3)])
def test_timed_run_stops_after_its_cycle(period, edge):
    values = mismatch_bench.values(Plain(), period, 1, 0.4, "timed")
    assert values["sweep_step"] == 0
    assert values["line_step"] == pytest.approx(period / 800)
    assert values["line_stop"] == pytest.approx(2e-9 + (edge + 0.25) * period + 2e-9)
    assert values["fclk_en"] == 1.2


def test_sweep_runs_the_bias_alone():
    values = mismatch_bench.values(Plain(), 16e-9, 2, 0.0, "sweep")
    assert values["line_stop"] == 0
    assert (values["sweep_low"], values["sweep_high"], values["sweep_step"]) == pytest.approx((0.384, 0.552, 0.004))
    assert (values["trim1"], values["trim0"]) == (1.2, 0)


def test_unknown_run_kind_fails():
    with pytest.raises(ValueError):
        mismatch_bench.values(Plain(), 16e-9, 2, 0.4, "search")


# vbn of a line run at its operating point

def test_start_bias_known_answer():
    assert start_bias(CASES / "mismatch_start.txt") == pytest.approx(0.3712, abs=1e-12)


def test_start_bias_without_the_operating_point_fails():
    with pytest.raises(ValueError, match="first point"):
        start_bias(CASES / "mismatch_start_late.txt")


def test_start_bias_of_a_trace_without_vbn_fails():
    with pytest.raises(ValueError, match=r"v\(vbn\)"):
        start_bias(CASES / "mismatch_trace.txt")


def test_garbled_start_bias_fails():
    with pytest.raises(rawfile.RawFileError, match="unreadable number"):
        start_bias(CASES / "mismatch_start_garbled.txt")


def test_missing_start_bias_fails():
    with pytest.raises(FileNotFoundError):
        start_bias(CASES / "no_such_run.txt")


# exit status of the bench

def signoff_run(monkeypatch, tmp_path, body, netlist=True):
    """The bench under sign-off's variables, with a stand-in simulator on PATH"""
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text("* corner tt\n")
    if netlist:
        (tmp_path / "netlist.spice").write_text("* leaves\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    monkeypatch.setattr(mismatch_bench.bench, "write_spiceinit", lambda folder: None)
    monkeypatch.setattr(sys, "argv", ["mismatch_bench"])
    return mismatch_bench.main()


def test_main_fails_when_the_simulation_fails(monkeypatch, tmp_path):
    assert signoff_run(monkeypatch, tmp_path, 'echo "Error: no such vector"; exit 1') != 0


def test_main_fails_without_a_trace(monkeypatch, tmp_path):
    assert signoff_run(monkeypatch, tmp_path, "exit 0") != 0


def test_main_fails_without_the_netlist(monkeypatch, tmp_path):
    assert signoff_run(monkeypatch, tmp_path, "exit 0", netlist=False) != 0


# band search and bias sweeps, with stand-in runs

# V_lo delays of a line like tt's: band 3 short of 16 ns, band 2 long of it and
# short of 25 ns, band 1 long of 25 ns
LOW_DELAYS = {3: 15.88e-9, 2: 20.04e-9, 1: 26.55e-9, 0: 34.0e-9}
LOW_VBN = {3: 0.396, 2: 0.375, 1: 0.356, 0: 0.338}


def stand_in(monkeypatch, low_delays=LOW_DELAYS):
    runs, sweeps = [], []

    def simulate(setup, reference, band, vc, probe=False):
        low = mismatch_bench.window(setup.vdd)[0]
        if probe:
            assert vc == pytest.approx(low)
            run = mismatch_bench.Run(reference.f_ref, band, vc, LOW_VBN[band], low_delays[band],
                                     None, None, None, None)
        else:
            periods = np.full(EDGES, reference.period / EDGES)
            evens = np.arange(EDGES + 1) * reference.period / EDGES
            run = mismatch_bench.Run(reference.f_ref, band, vc, LOW_VBN[band] + 0.01, reference.period,
                                     0.0, periods, periods, evens)
        reference.runs.append(run)
        runs.append((reference.label, band, "probe" if probe else "timed"))
        return run

    def sweep(setup, band):
        sweeps.append(band)
        vc = np.linspace(0.384, 0.552, 43)
        return vc, LOW_VBN[band] + 0.2 * (vc - 0.384)

    monkeypatch.setattr(mismatch_bench, "simulate", simulate)
    monkeypatch.setattr(mismatch_bench, "sweep", sweep)
    return runs, sweeps


def locate_both(sweeps_done=None):
    sweeps_done = {} if sweeps_done is None else sweeps_done
    earlier = []
    references = [mismatch_bench.Reference(f) for f in (62.5e6, 40e6)]
    for reference in references:
        mismatch_bench.locate(Plain(), reference, earlier, sweeps_done)
        earlier += reference.runs
    return references


def test_search_picks_the_bands_and_sweeps_each_once(monkeypatch):
    runs, sweeps = stand_in(monkeypatch)
    fast, slow = locate_both()
    print(runs)
    assert (fast.band, slow.band) == (2, 1)
    assert sweeps == [2, 1]
    assert runs == [("62.5 MHz", 3, "probe"), ("62.5 MHz", 2, "probe"), ("62.5 MHz", 2, "timed"),
                    ("40 MHz", 1, "probe"), ("40 MHz", 1, "timed")]


def test_a_band_taken_at_both_references_is_swept_once(monkeypatch):
    delays = {**LOW_DELAYS, 2: 26.0e-9}
    runs, sweeps = stand_in(monkeypatch, delays)
    fast, slow = locate_both()
    assert (fast.band, slow.band) == (2, 2)
    assert sweeps == [2]


def test_a_failed_sweep_fails_the_search(monkeypatch):
    stand_in(monkeypatch)

    def broken(setup, band):
        raise RuntimeError(f"band {band} bias sweep: no usable sweep of vc")

    monkeypatch.setattr(mismatch_bench, "sweep", broken)
    with pytest.raises(RuntimeError, match="bias sweep"):
        locate_both()
