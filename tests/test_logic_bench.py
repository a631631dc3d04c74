"""Logic bench result parsing and reset test"""

from pathlib import Path

import pytest

from tekmel import logic_bench
from tekmel.logic_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases"


def test_results_all_passed():
    cases, failed = logic_bench.parse_results(CASES / "logic_results_pass.xml",
                                              ["exact_lock", "too_slow"])
    assert (cases, failed) == (3, [])


def test_failure_error_and_skip_all_count():
    cases, failed = logic_bench.parse_results(CASES / "logic_results_failed.xml", [])
    assert cases == 4
    assert failed == ["forced_low", "loss_count", "too_slow"]


def test_case_without_result_fails():
    with pytest.raises(BenchError, match="loss_window"):
        logic_bench.parse_results(CASES / "logic_results_pass.xml", ["exact_lock", "loss_window"])


@pytest.mark.parametrize("name", ["logic_results_garbled.xml", "logic_results_empty.xml",
                                  "no_such_results.xml"])
def test_unreadable_results_fail(name):
    print(f"results file {name}")
    with pytest.raises(BenchError):
        logic_bench.parse_results(CASES / name, [])


def test_reset_figures():
    assert logic_bench.parse_reset((CASES / "logic_reset_clean.log").read_text()) == 0
    assert logic_bench.parse_reset((CASES / "logic_reset_unknowns.log").read_text()) == 3


@pytest.mark.parametrize("name", ["logic_reset_garbled.log", "logic_reset_no_figure.log"])
def test_unreadable_reset_log_fails(name):
    with pytest.raises(BenchError):
        logic_bench.parse_reset((CASES / name).read_text())


def test_reset_log_needs_checks_and_one_figure():
    with pytest.raises(BenchError):
        logic_bench.parse_reset("reset_unknowns = 0\n")
    with pytest.raises(BenchError):
        logic_bench.parse_reset("checks = 5\nreset_unknowns = 0\nreset_unknowns = 0\n")


def test_case_names():
    assert logic_bench.case_names(CASES / "logic_cases_sample.py") == ["first_case", "second_case"]
    names = logic_bench.case_names()
    assert len(names) >= 6
    assert {"second_harmonic", "too_fast", "too_slow", "loss_window", "calibration_corners",
            "calibration_beyond", "reference_step", "gain_during_calibration", "band_locked",
            "gain_locked", "restart_locked", "disable_gate_wait", "restart_gate_wait",
            "model_sequencer"} <= set(names)


def test_reset_test_on_the_logic(tmp_path):
    print("reset test on rtl/tekmel_ctrl.sv")
    assert logic_bench.run_reset(tmp_path) == 0


def test_reset_test_finds_an_unreset_output(tmp_path):
    source = logic_bench.RTL.read_text()
    line = "      trim     <= 2'd3;\n"
    assert source.count(line) == 1
    rtl = tmp_path / "tekmel_ctrl.sv"
    rtl.write_text(source.replace(line, "      trim     <= trim;\n"))
    print("reset test on a copy whose trim has no reset value")
    assert logic_bench.run_reset(tmp_path, rtl=rtl) == 2


@pytest.mark.parametrize("line, unknowns", [("      gain     <= CAL_CODE;\n", 4),
                                            ("      gcal     <= 1'b0;\n", 1)])
def test_reset_test_finds_an_unreset_calibration_output(tmp_path, line, unknowns):
    source = logic_bench.RTL.read_text()
    assert source.count(line) == 1
    name = line.split("<=")[0].strip()
    rtl = tmp_path / "tekmel_ctrl.sv"
    rtl.write_text(source.replace(line, f"      {name} <= {name};\n"))
    print(f"reset test on a copy whose {name} has no reset value")
    assert logic_bench.run_reset(tmp_path, rtl=rtl) == unknowns


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic_bench.main() != 0
    assert "failures =" not in capsys.readouterr().out
