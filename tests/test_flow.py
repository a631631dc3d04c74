"""Logic flow report parsing"""

from pathlib import Path

import pytest

from tekmel import flow
from tekmel.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"
SETUP = "finish report_checks -path_delay max"
HOLD = "finish report_checks -path_delay min"
RULE = "=" * 74


def section(title, slacks):
    lines = [RULE, title, "-" * 74]
    for slack in slacks:
        lines += ["Startpoint: a", "Endpoint: b", "", f"{slack:>38}   slack (MET)", ""]
    return "\n".join(lines) + "\n"


def test_finish_report_slacks():
    text = (CASES / "flow_finish.rpt").read_text()
    assert flow.worst_slack(text, SETUP) == pytest.approx(0.68)
    assert flow.worst_slack(text, HOLD) == pytest.approx(0.12)


@pytest.mark.parametrize("slacks", [["0.50", "-0.20"], ["-0.20", "0.50"]])
def test_worst_slack_either_order(slacks):
    print(f"slacks {slacks}")
    assert flow.worst_slack(section(SETUP, slacks), SETUP) == pytest.approx(-0.20)


def test_other_sections_ignored():
    text = section(HOLD, ["0.30"]) + section(SETUP, ["0.90"]) + section("finish other", ["-1.00"])
    assert flow.worst_slack(text, SETUP) == pytest.approx(0.90)
    assert flow.worst_slack(text, HOLD) == pytest.approx(0.30)


@pytest.mark.parametrize("name, title", [("flow_finish_garbled.rpt", SETUP),
                                         ("flow_finish_no_hold.rpt", HOLD)])
def test_unreadable_report_fails(name, title):
    print(f"report {name}")
    with pytest.raises(FlowError):
        flow.worst_slack((CASES / name).read_text(), title)


def test_section_without_slack_fails():
    text = section(SETUP, []) + "No paths found.\n"
    with pytest.raises(FlowError, match="no slack"):
        flow.worst_slack(text, SETUP)


def test_repeated_section_fails():
    with pytest.raises(FlowError, match="two sections"):
        flow.worst_slack(section(SETUP, ["0.5"]) + section(SETUP, ["0.4"]), SETUP)


def test_route_violations():
    assert flow.route_violations((CASES / "flow_route.log").read_text()) == 0


def test_route_last_count_wins():
    log = ("[INFO DRT-0199]   Number of violations = 0.\n"
           "[INFO DRT-0199]   Number of violations = 3.\n"
           "[INFO DRT-0198] Complete detail routing.\n")
    assert flow.route_violations(log) == 3


@pytest.mark.parametrize("name", ["flow_route_unfinished.log", "flow_route_garbled.log"])
def test_unreadable_route_log_fails(name):
    print(f"routing log {name}")
    with pytest.raises(FlowError):
        flow.route_violations((CASES / name).read_text())


def test_route_log_without_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_missing_reports_fail(tmp_path):
    with pytest.raises(FlowError, match="left no"):
        flow.read_figures(tmp_path)


def test_stopped_flow_fails(tmp_path, monkeypatch):
    fake_home = tmp_path / "orfs"
    fake_home.mkdir()
    (fake_home / "Makefile").write_text("finish:\n\t@echo 'Running floorplan.tcl'\n\t@exit 2\n")
    monkeypatch.setenv("FLOW_HOME", str(fake_home))
    with pytest.raises(FlowError, match="stopped with code"):
        flow.run_flow(tmp_path)


def test_main_prints_no_figure_when_flow_stops(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() == 1
    assert " = " not in capsys.readouterr().out
