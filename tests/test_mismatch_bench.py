"""Mismatch jitter measurement tests"""

import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

from tekmel import measure, mismatch_bench, rawfile
from tekmel.mismatch_bench import (
    EDGES, Run, cycle_periods, locked_periods, next_vc, run_figures, spread_ps,
)

PS = 1e-12
T_REF = 16e-9
CASES = Path(__file__).parent / "cases"

# The test trace: 16 ns reference, tap 0 at 20 ns, a line 40 ps longer than the
# period spread evenly over the cell pairs, pair 3 longer by 12 ps and pair 5
# shorter by 8 ps, and output edge 2 late by 3 ps
TRACE_PERIODS_PS = np.array([0, 3, -3, 12, 0, -8, 0, -4]) + 2000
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
    periods, error = cycle_periods(rises, output, 1)
    print(f"periods {periods / PS} ps, error {error / PS:.3f} ps")
    assert np.allclose(periods, T_REF / EDGES, rtol=0, atol=1e-3 * PS)
    assert error == pytest.approx(0.0, abs=1e-3 * PS)


def test_long_line_gives_a_positive_error_and_a_short_last_period():
    rises, output = line(np.full(EDGES, 2005.0))
    periods, error = cycle_periods(rises, output, 1)
    assert error == pytest.approx(40 * PS, abs=1e-3 * PS)
    assert periods[0] == pytest.approx(2005 * PS, abs=1e-3 * PS)
    assert periods[-1] == pytest.approx(1965 * PS, abs=1e-3 * PS)


def test_a_late_output_edge_moves_two_periods():
    rises, output = line(np.full(EDGES, 2000.0), skew_ps=[0, 0, 3, 0, 0, 0, 0, 0])
    periods, _ = cycle_periods(rises, output, 1)
    assert periods[1] == pytest.approx(2003 * PS, abs=1e-3 * PS)
    assert periods[2] == pytest.approx(1997 * PS, abs=1e-3 * PS)


def test_the_second_cycle_is_timed_on_edge_two():
    rises, output = line(np.full(EDGES, 2000.0), cycles=3)
    output[EDGES + 1] += 6 * PS
    first, _ = cycle_periods(rises, output, 1)
    second, _ = cycle_periods(rises, output, 2)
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


# locked_periods and spread_ps

def test_correction_takes_out_an_even_extra_delay():
    periods = np.append(np.full(7, 2005.0), 1965.0) * PS
    corrected = locked_periods(periods, 40 * PS)
    print(f"corrected {corrected / PS} ps")
    assert np.allclose(corrected, 2000 * PS, rtol=0, atol=1e-6 * PS)
    assert spread_ps(corrected) == pytest.approx(0.0, abs=1e-6)


def test_correction_with_the_wrong_sign_doubles_the_error():
    periods = np.append(np.full(7, 2005.0), 1965.0) * PS
    assert spread_ps(locked_periods(periods, -40 * PS)) == pytest.approx(80.0, abs=1e-6)


def test_correction_keeps_the_cycle():
    periods = TRACE_RAW_PS * PS
    assert np.sum(locked_periods(periods, 40 * PS)) == pytest.approx(np.sum(periods), abs=1e-6 * PS)


@pytest.mark.parametrize("periods", [
    np.full(7, 2000.0) * PS,
    np.append(np.full(7, 2000.0), np.nan) * PS,
    np.append(np.full(7, 2000.0), -1.0) * PS,
])
def test_bad_periods_fail(periods):
    with pytest.raises(ValueError):
        locked_periods(periods, 0.0)


def test_spread_known_answer():
    assert spread_ps(TRACE_PERIODS_PS * PS) == pytest.approx(20.0, abs=1e-6)


# worse of the two references

@pytest.mark.parametrize("spreads", [(31.5, 44.0), (44.0, 31.5)])
def test_the_worse_reference_is_taken_in_either_order(spreads):
    assert measure.worst(spreads) == pytest.approx(44.0)


# figures from a trace

def test_trace_known_answer():
    delays, error, periods, locked = run_figures(CASES / "mismatch_trace.txt", 1.2, edge=1, limit=50 * PS)
    print(f"raw {periods / PS} ps, locked {locked / PS} ps, error {error / PS:.3f} ps")
    assert delays[-1] == pytest.approx(T_REF + 40 * PS, abs=0.01 * PS)
    assert error == pytest.approx(40 * PS, abs=0.01 * PS)
    assert np.allclose(periods / PS, TRACE_RAW_PS, rtol=0, atol=0.01)
    assert np.allclose(locked / PS, TRACE_PERIODS_PS, rtol=0, atol=0.01)
    assert spread_ps(locked) == pytest.approx(20.0, abs=0.01)
    assert spread_ps(periods) == pytest.approx(56.0, abs=0.01)


def test_trace_far_from_lock_gives_no_periods():
    delays, error, periods, locked = run_figures(CASES / "mismatch_trace.txt", 1.2, edge=1, limit=30 * PS)
    assert error == pytest.approx(40 * PS, abs=0.01 * PS)
    assert periods is None and locked is None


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


# vc search

def run_at(vc, delay):
    return Run(3, vc, delay, delay - T_REF, np.zeros(EDGES), np.zeros(EDGES), 0.0)


def test_search_lands_on_a_log_linear_law():
    # delay = 16.5 ns * exp(-3 (vc - 0.4)), so 16 ns lies at 0.4 + ln(16.5/16)/3
    law = lambda vc: 16.5e-9 * np.exp(-3 * (vc - 0.4))
    runs = [run_at(0.40, law(0.40)), run_at(0.45, law(0.45))]
    vc = next_vc(runs, T_REF, 0.384, 0.552, slope=-1.0)
    assert vc == pytest.approx(0.4 + np.log(16.5 / 16) / 3, abs=1e-9)


def test_search_takes_the_slope_for_its_first_step():
    vc = next_vc([run_at(0.384, 16.2e-9)], T_REF, 0.384, 0.552, slope=-2.5)
    assert vc == pytest.approx(0.384 + np.log(16.2 / 16) / 2.5, abs=1e-9)


def test_search_stays_inside_the_window():
    vc = next_vc([run_at(0.384, 30e-9)], T_REF, 0.384, 0.552, slope=-2.5)
    assert vc == pytest.approx(0.552)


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
