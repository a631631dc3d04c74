"""Logic flow"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "tekmel_ctrl"
VARIANT = "base"
THREADS = 2

RULE = re.compile(r"^={20,}\s*$")
SLACK = re.compile(r"^\s*(\S+)\s+slack\s+\((?:MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"Number of violations\s*=\s*(.*)$")
ROUTE_DONE = "Complete detail routing"


class FlowError(RuntimeError):
    pass


def report_sections(text):
    """Sections of an ORFS report, by the title under each rule of equals signs"""
    sections = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if not RULE.match(lines[index]) or index + 1 >= len(lines):
            index += 1
            continue
        title = lines[index + 1].strip()
        body = []
        index += 2
        while index < len(lines) and not RULE.match(lines[index]):
            body.append(lines[index])
            index += 1
        if title in sections:
            raise FlowError(f"report has two sections named '{title}'")
        sections[title] = body
    return sections


def worst_slack(text, title):
    """Smallest slack printed in one section of an ORFS report"""
    sections = report_sections(text)
    if title not in sections:
        raise FlowError(f"report has no section '{title}'")
    slacks = []
    for line in sections[title]:
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowError(f"unreadable slack line in '{title}': {line.strip()}")
        try:
            slacks.append(float(match.group(1)))
        except ValueError:
            raise FlowError(f"unreadable slack in '{title}': {match.group(1)}") from None
    if not slacks:
        raise FlowError(f"section '{title}' holds no slack")
    return min(slacks)


def route_violations(log):
    """Violations left by the last detailed-route iteration in a routing log"""
    if ROUTE_DONE not in log:
        raise FlowError("the routing log does not show detailed routing complete")
    counts = []
    for line in log.splitlines():
        match = VIOLATIONS.search(line)
        if not match:
            continue
        value = match.group(1).strip().rstrip(".")
        if not value.isdigit():
            raise FlowError(f"unreadable violation count: {line.strip()}")
        counts.append(int(value))
    if not counts:
        raise FlowError("the routing log holds no violation count")
    return counts[-1]


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point to OpenROAD-flow-scripts")

    # Start from an empty variant so that nothing of an earlier run is reused
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / PLATFORM / DESIGN / VARIANT, ignore_errors=True)

    # Run make from the work folder so that stray files land there
    command = ["make", f"--file={flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={THREADS}", "finish"]
    # Drop the caller's make flags so that no job count reaches the flow
    environment = dict(os.environ)
    environment.pop("MAKEFLAGS", None)
    environment.pop("MFLAGS", None)
    log_path = work / "flow.log"
    with open(log_path, "w") as log, subprocess.Popen(
            command, cwd=work, env=environment, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running "):
                print(f"flow: {line.strip()}", flush=True)
    if process.returncode != 0:
        raise FlowError(f"the flow stopped with code {process.returncode}, see {log_path}")


def read_figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    finish = reports / "6_finish.rpt"
    route = logs / "5_2_route.log"
    for path in (finish, route):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    text = finish.read_text()
    return {
        "setup_slack_ns": worst_slack(text, "finish report_checks -path_delay max"),
        "hold_slack_ns": worst_slack(text, "finish report_checks -path_delay min"),
        "route_violations": route_violations(route.read_text()),
    }


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    print(f"flow of {DESIGN} in {work}, {THREADS} threads", flush=True)

    start = time.monotonic()
    try:
        run_flow(work)
        figures = read_figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"flow finished in {time.monotonic() - start:.0f} s", flush=True)

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
