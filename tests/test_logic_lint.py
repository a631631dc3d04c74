"""Lint and synthesis read of the control logic"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from model import calibration
from tekmel.logic_bench import RTL, TOP

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gain_table  # noqa: E402


def test_verilator_lint_is_clean():
    print(f"verilator --lint-only -Wall {RTL.name}")
    run = subprocess.run(["verilator", "--lint-only", "-Wall", str(RTL)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "%Warning" not in run.stderr and "%Error" not in run.stderr, run.stderr


def test_yosys_reads_and_synthesises(tmp_path):
    print(f"yosys read_slang and synth of {TOP}")
    script = f"read_slang {RTL}; synth -top {TOP}; stat"
    run = subprocess.run(["yosys", "-p", script], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr
    assert "ERROR" not in run.stdout
    assert "$_DFF" in run.stdout, "no flip-flop in the netlist"


def generated_table(text):
    """Counts and codes of the generated code_of function, with the ladder's ends"""
    rows = [(int(count), int(code)) for count, code in
            re.findall(r"count >= 8'd(\d+)\)\s+code_of = 4'd(\d+);", text)]
    ends = {name: int(value) for name, value in
            re.findall(r"localparam logic \[7:0\] (COUNT_LOW|COUNT_TOP|FALL_CYCLES)\s*= 8'd(\d+);", text)}
    return rows, ends


def table_code(rows, count):
    return next((code for least, code in rows if count >= least), 0)


def test_rtl_table_is_the_one_model_calibration_gives():
    print("tools/gain_table.py --check")
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "gain_table.py"), "--check"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    rows, ends = generated_table(RTL.read_text())
    edges = calibration.thresholds()
    assert len(rows) == calibration.CODES - 1
    assert ends == {"COUNT_LOW": edges[0], "COUNT_TOP": edges[-1],
                    "FALL_CYCLES": calibration.FALL_CYCLES}
    for count in range(edges[0], edges[-1]):
        assert table_code(rows, count) == calibration.gain_code(count)[0], count


def test_table_check_catches_an_edited_table(tmp_path, monkeypatch):
    source = RTL.read_text()
    line = "    else if (count >= 8'd44)  code_of = 4'd12;\n"
    assert source.count(line) == 1
    edited = source.replace(line, "    else if (count >= 8'd43)  code_of = 4'd12;\n")
    rows, _ = generated_table(edited)
    assert table_code(rows, 43) != calibration.gain_code(43)[0]
    print("gain table check on a copy with one threshold moved")
    assert gain_table.splice(edited) != edited
    assert gain_table.splice(source) == source
    with pytest.raises(ValueError):
        gain_table.splice(source.replace(gain_table.END, ""))
