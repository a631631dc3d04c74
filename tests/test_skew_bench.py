"""Combiner skew measurement tests"""

import os
import shutil
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

from tekmel import rawfile, skew_bench
from tekmel.skew_bench import cycle_edges, figures, skew_ps

PS = 1e-12
T_REF = 16e-9
SLOT = T_REF / 8
CASES = Path(__file__).parent / "cases"


def slotted(deviations_ps, start=3e-9, latency=0.5e-9):
    """Rises at their slots after a start edge, each moved by its deviation"""
    return start + latency + np.arange(8) * SLOT + np.asarray(deviations_ps) * PS


# skew_ps

def test_skew_known_answer():
    edges = slotted([0.0, 1.5, -2.0, 0.5, 3.0, -1.0, 0.0, 2.0])
    skew = skew_ps(edges)
    print(f"known spread: {skew:.4f} ps")
    assert skew == pytest.approx(5.0, abs=1e-3)


def test_skew_ignores_the_common_delay():
    deviations = [0.0, 1.5, -2.0, 0.5, 3.0, -1.0, 0.0, 2.0]
    assert skew_ps(slotted(deviations, latency=1.7e-9)) == pytest.approx(5.0, abs=1e-3)


def test_skew_even_edges_read_zero():
    assert skew_ps(slotted(np.zeros(8))) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("deviations", [
    [3.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -2.0],
    [-2.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 3.0],
    [0.0, 0.0, 0.0, -2.0, 3.0, 0.0, 0.0, 0.0],
    [0.0, 0.0, 0.0, 3.0, -2.0, 0.0, 0.0, 0.0],
])
def test_skew_takes_the_spread_in_either_order(deviations):
    print(f"deviations {deviations} ps")
    assert skew_ps(slotted(deviations)) == pytest.approx(5.0, abs=1e-3)


def test_skew_with_a_period_of_half_size_fails_the_answer():
    edges = slotted([0.0, 1.5, -2.0, 0.5, 3.0, -1.0, 0.0, 2.0])
    assert skew_ps(edges, T_REF / 2) > 1000


@pytest.mark.parametrize("edges, message", [
    (slotted(np.zeros(8))[:7], "7 edges"),
    (np.append(slotted(np.zeros(8)), 20e-9), "9 edges"),
    (slotted(np.zeros(8))[[0, 2, 1, 3, 4, 5, 6, 7]], "increasing"),
    (np.where(np.arange(8) == 4, np.nan, slotted(np.zeros(8))), "NaN"),
    ([], "0 edges"),
])
def test_skew_bad_edges_raise(edges, message):
    with pytest.raises(ValueError, match=message):
        skew_ps(edges)


# cycle_edges

def test_cycle_edges_picks_the_cycle_after_the_start():
    start = np.array([3e-9, 3e-9 + T_REF])
    rises = np.concatenate([slotted(np.zeros(8)), slotted(np.zeros(8)) + T_REF])
    edges = cycle_edges(start, rises, after=10e-9)
    assert np.allclose(edges, slotted(np.zeros(8)) + T_REF)


def test_cycle_edges_missing_edge_raises():
    rises = np.delete(slotted(np.zeros(8)), 5)
    with pytest.raises(ValueError, match="7 rising edges"):
        cycle_edges([3e-9], rises, after=0)


def test_cycle_edges_extra_edge_raises():
    rises = np.sort(np.append(slotted(np.zeros(8)), 3e-9 + 4.9e-9))
    with pytest.raises(ValueError, match="9 rising edges"):
        cycle_edges([3e-9], rises, after=0)


def test_cycle_edges_edge_in_the_wrong_slot_raises():
    # Edge 3 lost and a stray edge in slot 0, so eight remain but one is misplaced
    rises = np.sort(np.append(np.delete(slotted(np.zeros(8)), 3), 3e-9 + 0.9e-9))
    with pytest.raises(ValueError, match="outside its slot"):
        cycle_edges([3e-9], rises, after=0)


def test_cycle_edges_no_start_edge_raises():
    with pytest.raises(ValueError, match="no start edge"):
        cycle_edges([3e-9], slotted(np.zeros(8)), after=5e-9)


# figures from a trace

def test_figures_known_trace():
    skew, tap_skew, edges = figures(CASES / "skew_trace.txt", 1.2, cycle=0)
    print(f"trace: ck {skew:.4f} ps, taps {tap_skew:.4f} ps")
    assert skew == pytest.approx(5.1, abs=0.01)
    assert tap_skew == pytest.approx(0.3, abs=0.01)
    assert edges.size == 8


def test_figures_seven_edges_fail():
    with pytest.raises(ValueError, match="7 rising edges"):
        figures(CASES / "skew_trace_seven_edges.txt", 1.2, cycle=0)


def test_figures_garbled_trace_fails():
    with pytest.raises(rawfile.RawFileError, match="unreadable number"):
        figures(CASES / "skew_trace_garbled.txt", 1.2, cycle=0)


def test_figures_missing_trace_fails():
    with pytest.raises(FileNotFoundError):
        figures(CASES / "no_such_trace.txt", 1.2, cycle=0)


def test_figures_trace_without_ck_fails():
    with pytest.raises(ValueError, match=r"no v\(ck\)"):
        figures(CASES / "skew_trace_no_ck.txt", 1.2, cycle=0)


# exit status of the bench

def signoff_run(monkeypatch, tmp_path, body, trace=None):
    """The bench under sign-off's variables, with a stand-in simulator on PATH"""
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    folder = tmp_path / "run"
    folder.mkdir()
    if trace:
        shutil.copy(CASES / trace, folder / skew_bench.RAW)
    (tmp_path / "header.spice").write_text("* corner tt\n")
    (tmp_path / "netlist.spice").write_text("* combiner\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(skew_bench.bench, "write_spiceinit", lambda folder: None)
    monkeypatch.setattr(skew_bench, "CYCLES", 1)
    monkeypatch.setattr(sys, "argv", ["skew_bench"])
    return skew_bench.main()


def printed_edges():
    _, _, edges = figures(CASES / "skew_trace.txt", 1.2, cycle=0)
    lines = [f"ck_rise_{j} = {t:.9e}" for j, t in enumerate(edges)]
    return "\n".join(f"echo '{line}'" for line in lines + ["tap0_rise = 3e-09"])


def test_main_prints_the_skew(monkeypatch, tmp_path, capsys):
    status = signoff_run(monkeypatch, tmp_path, printed_edges(), "skew_trace.txt")
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert "skew_ps = 5.1" in out


def test_main_fails_when_the_simulation_fails(monkeypatch, tmp_path):
    status = signoff_run(monkeypatch, tmp_path, 'echo "Error: no such vector"; exit 1', "skew_trace.txt")
    assert status != 0


def test_main_fails_on_seven_edges(monkeypatch, tmp_path):
    status = signoff_run(monkeypatch, tmp_path, printed_edges(), "skew_trace_seven_edges.txt")
    assert status != 0


def test_main_fails_without_a_trace(monkeypatch, tmp_path):
    assert signoff_run(monkeypatch, tmp_path, printed_edges()) != 0
