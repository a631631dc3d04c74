"""Datasheet generator tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases" / "datasheet"
TEKMEL_RUN = "clean-clone CI on commit b90941d"
COMBINER_RUN = "signoff run on commit de947ea"


def generate(tmp_path, combiner="combiner", tekmel="tekmel", images=None, runs=None, readme="readme.md",
             extra=()):
    """Sheet text and exit status from the case folders"""
    out = tmp_path / "datasheet.md"
    runs = runs if runs is not None else ["--tekmel-run", TEKMEL_RUN, "--combiner-run", COMBINER_RUN]
    status = datasheet.main([
        "--tekmel", str(CASES / tekmel), "--combiner", str(CASES / combiner),
        "--readme", str(CASES / readme), "--pending", str(CASES / "pending"),
        "--images", str(images or tmp_path / "img"), "--out", str(out), *runs, *extra,
    ])
    return status, out.read_text() if out.exists() else ""


def lines_of(text, name):
    return [line for line in text.splitlines() if line.startswith(f"| `{name}`")]


def line_of(text, name):
    found = lines_of(text, name)
    assert len(found) == 1, f"no single line for {name}"
    return found[0]


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split(" | ")]


def key_figure(text, name):
    found = [line for line in text.splitlines() if line.startswith(f"| {name} |")]
    assert len(found) == 1, f"no key figure {name}"
    return cells(found[0])


# Rows of the run

def test_run_row_has_figures_limit_view_conditions_and_run(tmp_path):
    status, text = generate(tmp_path)
    assert status == 0
    line = line_of(text, "tekmel.static_phase_error")
    print(line)
    assert cells(line)[2:] == ["0.58923", "0.58923", "6.3503", "ps", "≤ 15 ps", "met", "schematic, extracted combiner",
                               "62.5 MHz reference, band and gain code from the calibration and band search",
                               "tt, slow, fast", TEKMEL_RUN]


def test_extracted_combiner_row(tmp_path):
    status, text = generate(tmp_path)
    assert status == 0
    line = line_of(text, "combiner.combiner_skew")
    print(line)
    assert cells(line)[2:8] == ["1.441", "2.232", "3.419", "ps", "≤ 5 ps", "met"]
    assert cells(line)[8] == "extracted" and cells(line)[-1] == COMBINER_RUN


@pytest.mark.parametrize("name, view", [
    ("tekmel.bandwidth_high", "model"),
    ("tekmel.static_phase_error", "schematic, extracted combiner"),
    ("tekmel.logic_bench", "RTL"),
    ("combiner.combiner_skew", "extracted"),
])
def test_views(tmp_path, name, view):
    _, text = generate(tmp_path)
    assert cells(line_of(text, name))[8] == view


def test_lower_limit_and_missing_typical(tmp_path):
    _, text = generate(tmp_path)
    assert cells(line_of(text, "tekmel.output_range_high"))[2:7] == ["628.19", "668.13", "687.86", "MHz", "≥ 500 MHz"]
    assert cells(line_of(text, "tekmel.reference_spur"))[2:7] == ["−50.876", "", "−50.876", "dBc", "≤ −30 dBc"]


def test_stretch_row(tmp_path):
    _, text = generate(tmp_path)
    assert cells(line_of(text, "tekmel.reference_spur_stretch"))[7] == "met (stretch)"


# Missed rows

def test_missed_run_row_says_missed_with_its_figure_and_run(tmp_path):
    status, text = generate(tmp_path, tekmel="tekmel_missed")
    assert status == 0
    run_line = [line for line in lines_of(text, "tekmel.deterministic_jitter") if TEKMEL_RUN in line]
    assert len(run_line) == 1
    print(run_line[0])
    assert cells(run_line[0])[2:8] == ["9.0352", "11.81", "36.2", "ps", "≤ 35 ps", "missed"]
    assert "not measured" not in text


def test_recorded_only_row_takes_the_record(tmp_path):
    _, text = generate(tmp_path)
    line = line_of(text, "tekmel.ripple_jitter_stretch")
    print(line)
    assert cells(line)[2:] == ["224.5", "224.5", "224.5", "ps", "≤ 25 ps", "missed (stretch)", "schematic",
                               "62.5 MHz, 20 mV of 1 MHz ripple, tt", "tt", "make ripple, commit 5555555"]


def test_recorded_samples_of_the_mismatch_row(tmp_path):
    _, text = generate(tmp_path)
    line = cells(line_of(text, "tekmel.jitter_mismatch"))
    print(line)
    assert line[2:8] == ["77", "", "102.6", "ps", "≤ 60 ps", "missed"]
    assert line[-1] == "signoff sim mismatch, commit 3333333"


def test_figure_by_bench_name_and_a_met_record(tmp_path):
    _, text = generate(tmp_path)
    assert cells(line_of(text, "tekmel.random_jitter"))[2:8] == ["8.32", "8.32", "8.32", "ps", "≤ 12 ps", "met"]
    assert cells(line_of(text, "tekmel.flow_hold_slack"))[2:8] == ["0.12", "", "0.12", "ns", "≥ 0 ns", "met"]


def test_deterministic_jitter_carries_the_40mhz_run(tmp_path):
    _, text = generate(tmp_path)
    found = lines_of(text, "tekmel.deterministic_jitter")
    assert len(found) == 2
    forty = cells(found[1])
    print(forty)
    assert forty[2:8] == ["22.49", "29.59", "35.69", "ps", "≤ 35 ps", "missed"]
    assert forty[9:] == ["40 MHz reference, band 1", "tt, slow, fast", "make loop-40mhz, commit 2222222"]


def test_superseded_record_is_left_out(tmp_path):
    _, text = generate(tmp_path)
    assert "commit 1111111" not in text


def test_worst_is_picked_in_either_order(tmp_path):
    _, forward = generate(tmp_path)
    _, reverse = generate(tmp_path, tekmel="tekmel_reordered", readme="readme_reordered.md")
    for name in ("tekmel.deterministic_jitter", "tekmel.output_range_high", "tekmel.lock_time"):
        assert sorted(lines_of(forward, name)) == sorted(lines_of(reverse, name))
    for name in ("Deterministic jitter, worst", "Lock time, worst", "Loop bandwidth"):
        assert key_figure(forward, name) == key_figure(reverse, name)
    assert key_figure(forward, "Deterministic jitter, worst")[1] == "35.69 ps peak to peak (missed)"
    assert key_figure(forward, "Lock time, worst")[1] == "5.375 µs"
    assert key_figure(forward, "Loop bandwidth")[1] == "1.5015 to 3.2931 MHz"


def test_worst_of_a_lower_limit_is_the_least():
    row = {"configuration": "tekmel", "name": "band_overlap", "min_limit": 2, "max_limit": None,
           "lines": [{"worst": 3.9}, {"worst": 2.1}, {"worst": 5.4}]}
    assert datasheet.worst_line(row)["worst"] == 2.1
    row["lines"].reverse()
    assert datasheet.worst_line(row)["worst"] == 2.1


def test_record_figures_with_corners_and_words():
    corners = ["tt", "slow", "fast"]
    assert datasheet.record_figures("**77.0, 94.5 and 102.6 ps** in samples 1 to 3", corners, "tt", "case") == [
        (77.0, "tt"), (94.5, "tt"), (102.6, "tt")]
    assert datasheet.record_figures("−51.1 (slow), -49.2 (tt)", corners, "", "case") == [(-51.1, "slow"), (-49.2, "tt")]
    assert datasheet.record_figures("1 (band 2)", corners, "", "case") == [(1.0, None)]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.record_figures("about eight", corners, "", "case")


def test_references_of_conditions():
    assert datasheet.references_of("40 MHz reference, band 1") == {40.0}
    assert datasheet.references_of("40 and 62.5 MHz, tt") == {40.0, 62.5}
    assert datasheet.references_of("62.5 MHz, 20 mV of 1 MHz ripple, 500 MHz out") == {62.5}


# Integrator's figures

def test_area_current_peaking_and_lock_time(tmp_path):
    _, text = generate(tmp_path)
    assert key_figure(text, "Core area")[1] == "0.1505 mm² (430 µm × 350 µm)"
    assert key_figure(text, "Supply current")[1] == "3.399 mA"
    assert key_figure(text, "Jitter peaking")[1:] == ["0 dB", "62.5 MHz, tt", "make nominal, commit 8888888"]
    assert key_figure(text, "Supply")[1] == "1.2 V ± 5 % (1.14 to 1.26 V)"
    assert key_figure(text, "Temperature")[1] == "−40 to 125 °C"


def test_supply_current_keeps_the_power_figure_digits():
    assert datasheet.significant_digits(5.87) == 3
    assert datasheet.significant_digits(4.0788) == 5
    assert datasheet.significant_digits(0.0587) == 3
    assert f"{5.87 / 1.2:.{datasheet.significant_digits(5.87)}g}" == "4.89"


def test_pins_and_registers(tmp_path):
    _, text = generate(tmp_path)
    assert "| gain3 to gain0 | digital | input | 0 V or VDD |" in text
    assert "| trim1, trim0 | digital | input | 0 V or VDD |" in text and "| `trim` |" in text
    assert "| reg_wdata | digital | input | 8 | 0 V or VDD |" in text
    assert "| ref_clk | clock | input | 1 | 40 to 62.5 MHz, 0 V or VDD |" in text
    assert "| 6 | Gain | [3:0] code, 7 force | 0x08 | R/W |" in text


def test_open_items_from_pending(tmp_path):
    _, text = generate(tmp_path)
    assert "| `tekmel:spec:jitter_mismatch` | missed with three recorded attempts |" in text
    assert "each with its reason there: `loop_40mhz`." in text


def test_header_names_the_runs_and_the_command(tmp_path):
    _, text = generate(tmp_path)
    head = "\n".join(text.splitlines()[:3])
    assert "generated by `tools/datasheet.py`" in head and "make datasheet" in head and "Do not edit it by hand" in head
    assert TEKMEL_RUN in head and COMBINER_RUN in head


def test_records_only(tmp_path):
    status, text = generate(tmp_path, readme="readme_complete.md", runs=[], extra=["--records-only"])
    assert status == 0
    head = "\n".join(text.splitlines()[:3])
    print(head)
    assert "because no sign-off run was read" in head and "--records-only" in head
    assert cells(line_of(text, "tekmel.lock_time"))[2:] == [
        "4.525", "4.875", "5.375", "µs", "≤ 10 µs", "met", "schematic", "62.5 MHz", "tt, slow, fast",
        "record run, commit 9999999"]
    assert len(lines_of(text, "tekmel.deterministic_jitter")) == 2


def test_records_only_needs_a_record_for_every_row(tmp_path, capsys):
    status, text = generate(tmp_path, readme="readme.md", runs=[], extra=["--records-only"])
    error = capsys.readouterr().err
    print(error)
    assert status != 0 and text == ""
    assert "no run was read and it has no line of its own" in error


def test_only_existing_plots_are_shown(tmp_path):
    images = tmp_path / "img"
    images.mkdir()
    (images / "tuning.png").write_bytes(b"\x89PNG\r\n")
    _, text = generate(tmp_path, images=images)
    assert "![Tap 0 to tap 16 delay against vc in every band](img/tuning.png)" in text
    assert "img/lock_tt.png)" not in text
    assert "(`doc/img/noise_tt.png`)" in text and "(`doc/img/lock_tt.png`)" in text


# Inputs that must fail

@pytest.mark.parametrize("case", [
    "combiner_no_values",
    "combiner_no_netlist",
    "combiner_garbled_value",
    "combiner_short_row",
    "combiner_no_status",
    "combiner_bad_limit",
    "combiner_wrong_spread",
    "combiner_unknown_corner",
    "absent",
])
def test_bad_input_fails(tmp_path, case, capsys):
    status, text = generate(tmp_path, combiner=case)
    print(capsys.readouterr().err)
    assert status != 0
    assert text == ""


@pytest.mark.parametrize("readme, message", [
    ("readme_old_header.md", "no table with the header"),
    ("readme_no_40mhz.md", "needs a line at a 40 MHz reference"),
    ("readme_no_ripple.md", "ripple_jitter_stretch has no figure in the run"),
    ("readme_garbled_figure.md", "does not begin with a number"),
    ("absent.md", "cannot read"),
])
def test_missing_or_garbled_records_fail(tmp_path, readme, message, capsys):
    status, text = generate(tmp_path, readme=readme)
    error = capsys.readouterr().err
    print(error)
    assert status != 0 and text == ""
    assert message in error


def test_missing_run_fails(tmp_path, capsys):
    status, text = generate(tmp_path, tekmel="absent")
    error = capsys.readouterr().err
    print(error)
    assert status != 0 and text == ""
    assert "no sign-off run of tekmel" in error


def test_a_run_must_be_named(tmp_path):
    status, _ = generate(tmp_path, runs=["--run", " "])
    assert status != 0


def test_exit_status_of_the_script(tmp_path):
    command = [sys.executable, str(ROOT / "tools" / "datasheet.py"), "--tekmel", str(CASES / "tekmel"),
               "--combiner", str(CASES / "combiner_garbled_value"), "--readme", str(CASES / "readme.md"),
               "--pending", str(CASES / "pending"), "--run", "test", "--out", str(tmp_path / "out.md")]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "is not a number" in result.stderr
