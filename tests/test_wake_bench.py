"""Wake-up bench figures"""

import os
import shutil
import stat
import sys
from pathlib import Path

import pytest

from tekmel import bench, rawfile, wake_bench

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def window_printed(name):
    printed = {}
    for line in (CASES / name).read_text().splitlines():
        match = bench.FIGURE.match(line)
        if match:
            printed[match.group(1)] = float(match.group(2))
    return printed


# Figures of known traces
def test_failed_calibration_reads_its_figures():
    result = wake_bench.figures(CASES / "wake_fail.txt", VDD)
    print(result)
    assert result["cal_fail"] == 1
    assert result["trial"] == 0
    assert result["gain_code"] == 15
    assert result["count"] == 64
    assert result["precharge_cycles"] == 4
    assert result["vc_pre_v"] == pytest.approx(0.0, abs=1e-6)
    assert result["vc_release_v"] == pytest.approx(0.8, abs=1e-6)
    assert result["high_after_pre_ns"] == pytest.approx(59.0, abs=1e-6)


def test_calibration_into_a_trial_reads_its_figures():
    result = wake_bench.figures(CASES / "wake_trial.txt", VDD)
    print(result)
    assert result["cal_fail"] == 0
    assert result["trial"] == 1
    assert result["gain_code"] == 12
    assert result["count"] == 44
    assert result["precharge_cycles"] == 4
    assert result["vc_pre_v"] == pytest.approx(0.3, abs=1e-6)
    assert result["vc_release_v"] == pytest.approx(0.97, abs=1e-6)
    assert result["high_after_pre_ns"] == pytest.approx(36.8, abs=1e-6)


def test_logic_word_takes_the_first_bit_as_the_most_significant():
    assert wake_bench.logic_word([VDD, 0, 0, 0], VDD, "abcd") == 8
    assert wake_bench.logic_word([0, 0, 0, VDD], VDD, "abcd") == 1
    assert wake_bench.logic_word([0, VDD, 0, 0, 0, 0, 0, 0], VDD, "abcdefgh") == 64


def test_precharge_counts_the_edges_inside_the_pulse():
    edges = [12e-9 + 16e-9 * k for k in range(10)]
    assert wake_bench.precharge_edges(edges, 44.3e-9, 108.3e-9) == 4
    assert wake_bench.precharge_edges(edges, 44.3e-9, 76.3e-9) == 2
    with pytest.raises(ValueError, match="not after it rose"):
        wake_bench.precharge_edges(edges, 108.3e-9, 44.3e-9)


# Swapped edges
def test_pre_that_falls_before_it_rises_fails():
    with pytest.raises(ValueError, match="pre never fell after it rose"):
        wake_bench.figures(CASES / "wake_pre_swapped.txt", VDD)


def test_gcal_before_the_release_fails():
    with pytest.raises(ValueError, match="before pre fell"):
        wake_bench.figures(CASES / "wake_gcal_early.txt", VDD)


def test_tracking_trip_above_the_plain_one_fails():
    with pytest.raises(ValueError, match="does not lie under"):
        wake_bench.window_low_trip(window_printed("wake_window_swapped.log"))


# Missing or garbled inputs
def test_missing_trace_fails():
    with pytest.raises(FileNotFoundError):
        wake_bench.figures(CASES / "no_such_trace.txt", VDD)


def test_garbled_trace_fails():
    with pytest.raises(rawfile.RawFileError, match="unreadable number"):
        wake_bench.figures(CASES / "wake_garbled.txt", VDD)


def test_trace_without_gcal_fails():
    with pytest.raises(ValueError, match=r"no v\(gcal\)"):
        wake_bench.figures(CASES / "wake_no_gcal.txt", VDD)


def test_trace_cut_before_the_readout_fails():
    with pytest.raises(ValueError, match="before the Count register is read"):
        wake_bench.figures(CASES / "wake_cut_short.txt", VDD)


def test_run_at_its_limit_fails():
    with pytest.raises(ValueError, match="neither a trial nor cal_fail"):
        wake_bench.figures(CASES / "wake_limit.txt", VDD)


def test_count_bit_between_levels_fails():
    with pytest.raises(ValueError, match="count6 ends at 0.600 V"):
        wake_bench.figures(CASES / "wake_half_level.txt", VDD)


# Window trip point
def test_window_gives_the_tracking_low_trip_point():
    trip = wake_bench.window_low_trip(window_printed("wake_window.log"))
    assert trip == pytest.approx(0.321163, abs=1e-9)


def test_window_without_the_tracking_trip_point_fails():
    with pytest.raises(ValueError, match="no v_lo_fall_track"):
        wake_bench.window_low_trip(window_printed("wake_window_no_track.log"))


# Deck and logic
def test_limit_covers_the_logic_own_time_outs():
    assert wake_bench.LIMIT_CYCLES >= 3 + 40 + 4 + 250 + 64
    values = wake_bench.wake_values(wake_bench.Setup(".", "h", [], VDD, "tt"), 0.0, 16e-9)
    assert values["stop"] == pytest.approx(wake_bench.FIRST_EDGE + wake_bench.LIMIT_CYCLES * 16e-9)
    assert values["max_step"] <= 0.25e-9
    deck = wake_bench.DECK.read_text()
    assert deck.splitlines()[0].startswith("Tekmel")
    assert "stop when v(run) > $&half" in deck
    assert "stop when v(cal_fail) > $&half" in deck
    assert ".ic v(vc)={vc0}" in deck
    assert ".option rshunt=1e12" in deck


def test_wrapper_compiles_with_the_shipped_rtl(tmp_path):
    wake_bench.build_logic(tmp_path)
    assert (tmp_path / wake_bench.IMAGE).stat().st_size > 0


# Exit status under sign-off
def signoff_run(monkeypatch, tmp_path, body):
    """The bench under sign-off's variables, with a stand-in simulator on PATH"""
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    kit = tmp_path / "pdk" / wake_bench.STDCELLS
    kit.parent.mkdir(parents=True)
    kit.write_text("* standard cells\n")
    (tmp_path / "header.spice").write_text("* corner tt\n")
    (tmp_path / "netlist.spice").write_text("* cells\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(wake_bench.bench, "write_spiceinit", lambda folder: None)
    monkeypatch.setattr(sys, "argv", ["wake_bench"])
    return wake_bench.main()


def stand_in(trace, window="wake_window.log"):
    """Window figures for the window deck, a saved trace for the wake-up deck"""
    return (f'case "$2" in\n'
            f'  window.sp) cat "{CASES / window}" ;;\n'
            f'  cal_wake.sp) cp "{CASES / trace}" {wake_bench.RAW} ;;\n'
            f'  *) exit 1 ;;\n'
            f'esac')


def test_main_prints_both_starts(monkeypatch, tmp_path, capsys):
    status = signoff_run(monkeypatch, tmp_path, stand_in("wake_fail.txt"))
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert "loss_vc0_v = 0.3012" in out
    for start in wake_bench.STARTS:
        assert f"{start}_count = 64" in out
        assert f"{start}_cal_fail = 1" in out
    assert "cpu_minutes = " in out


def test_main_fails_when_the_simulation_fails(monkeypatch, tmp_path):
    assert signoff_run(monkeypatch, tmp_path, 'echo "Error: no such vector"; exit 1') != 0


def test_main_fails_on_an_unreadable_figure(monkeypatch, tmp_path):
    assert signoff_run(monkeypatch, tmp_path, stand_in("wake_garbled.txt")) != 0


def test_main_fails_without_the_window_figure(monkeypatch, tmp_path):
    assert signoff_run(monkeypatch, tmp_path, stand_in("wake_fail.txt", "wake_window_no_track.log")) != 0


def test_main_fails_without_icarus(monkeypatch, tmp_path):
    real = shutil.which("ngspice")
    monkeypatch.setattr(wake_bench.shutil, "which", lambda name: None if name == "iverilog" else real)
    assert signoff_run(monkeypatch, tmp_path, stand_in("wake_fail.txt")) != 0
