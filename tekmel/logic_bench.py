"""Logic bench"""

import ast
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tekmel_ctrl.sv"
BENCH = ROOT / "tests" / "logic"
CASES = BENCH / "ctrl_cases.py"
RESET_TB = BENCH / "reset_tb.sv"
TOP = "tekmel_ctrl"

FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


def case_names(path=CASES):
    """Names of the coroutines that the cases module marks with cocotb.test"""
    tree = ast.parse(Path(path).read_text())
    names = []
    for node in tree.body:
        if not isinstance(node, ast.AsyncFunctionDef):
            continue
        for decorator in node.decorator_list:
            target = decorator.func if isinstance(decorator, ast.Call) else decorator
            if ast.unparse(target) == "cocotb.test":
                names.append(node.name)
    return names


def parse_results(path, expected):
    """Cases run and cases failed in a cocotb results file; a skipped or missing case fails"""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{path} is not readable XML: {error}") from None

    verdicts = {}
    for testcase in root.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise BenchError(f"{path} holds a test case without a name")
        bad = [child.tag for child in testcase if child.tag in ("failure", "error", "skipped")]
        verdicts[name] = not bad and verdicts.get(name, True)
    if not verdicts:
        raise BenchError(f"{path} holds no test case")

    missing = [name for name in expected if name not in verdicts]
    if missing:
        raise BenchError(f"{path} has no result for {', '.join(missing)}")
    failed = sorted(name for name, passed in verdicts.items() if not passed)
    return len(verdicts), failed


def parse_reset(log):
    """Unknown output bits printed by the reset test"""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        key, value = match.groups()
        if key in figures:
            raise BenchError(f"reset test printed {key} twice")
        if not value.isdigit():
            raise BenchError(f"reset test printed {key} = {value}")
        figures[key] = int(value)
    if "reset_unknowns" not in figures:
        raise BenchError("reset test printed no reset_unknowns")
    if figures.get("checks", 0) < 1:
        raise BenchError("reset test made no check")
    return figures["reset_unknowns"]


def need_tools(*names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise BenchError(f"not on PATH: {', '.join(missing)}")


def run_reset(folder, rtl=RTL):
    need_tools("iverilog", "vvp")
    folder = Path(folder)
    image = folder / "reset_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), str(rtl), str(RESET_TB)],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{compile_run.stderr}")
    sim = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = sim.stdout + sim.stderr
    (folder / "reset.log").write_text(log)
    if sim.returncode != 0:
        raise BenchError(f"the reset test ended with code {sim.returncode}, see {folder / 'reset.log'}")
    return parse_reset(log)


def run_cases(folder):
    need_tools("iverilog", "vvp")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise BenchError("cocotb is not installed") from None

    expected = case_names()
    if not expected:
        raise BenchError(f"{CASES.relative_to(ROOT)} holds no case")
    results = folder / "results.xml"
    if results.exists():
        results.unlink()

    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=folder / "sim",
                     timescale=("1ns", "1ps"), always=True)
        runner.test(hdl_toplevel=TOP, test_module=CASES.stem, build_dir=folder / "sim",
                    test_dir=folder, results_xml=str(results), seed=1,
                    log_file=folder / "cases.log")
    except SystemExit as exit_status:
        raise BenchError(f"the cocotb run ended with {exit_status.code}, see {folder / 'cases.log'}") from None
    except Exception as error:
        raise BenchError(f"the cocotb run failed: {error}") from None
    return parse_results(results, expected)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"logic bench in {folder}", flush=True)

    try:
        print("reset test", flush=True)
        unknowns = run_reset(folder)
        print(f"reset test: {unknowns} unknown output bits", flush=True)

        print(f"cases: {', '.join(case_names())}", flush=True)
        cases, failed = run_cases(folder)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr, flush=True)
        return 1

    for name in failed:
        print(f"failed case: {name} (see {folder / 'cases.log'})")
    print(f"failures = {len(failed)}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
