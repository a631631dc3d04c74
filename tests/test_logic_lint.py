"""Lint and synthesis read of the control logic"""

import subprocess

from tekmel.logic_bench import RTL, TOP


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
