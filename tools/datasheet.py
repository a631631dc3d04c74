"""Datasheet of the Tekmel IP"""

import argparse
import csv
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TABLE_COLUMNS = ("Row", "Limit", "Unit", "Least", "Greatest", "Status")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
RECORD_HEADER = ("Row", "Limit", "Figure", "View", "Conditions", "Run")
REGISTER_HEADER = ("Address", "Register", "Bits", "Reset", "Access", "Function")
LOGIC_PORT_HEADER = ("Port", "Direction", "Function")

# Figures whose view follows from the bench, whatever netlist the run used
FIGURE_VIEWS = {"loop.step_error_pct": "model and schematic"}
BENCH_VIEWS = {"model": "model", "logic": "RTL", "flow": "routed logic"}
NETLIST_VIEWS = {"schematic": "schematic", "layout": "extracted"}

# Conditions and references of each sign-off bench
BENCH_CONDITIONS = {
    "loop": "62.5 MHz reference, band and gain code from the calibration and band search",
    "range": "every band, references of 40 to 62.5 MHz",
    "model": "references of 40 to 62.5 MHz, every band whose lock point lies in the window",
    "mismatch": "40 and 62.5 MHz references, bands of the band search",
    "noise": "62.5 MHz reference, 10 kHz to 250 MHz, estimate from .noise and impulse sensitivity",
    "ripple": "62.5 MHz reference, 20 mV of 1 MHz supply ripple",
    "logic": "RTL against the typical loop model",
    "flow": "slow and fast libraries, 5 % derate",
    "skew": "seventeen taps driven with equal edges, ck loaded by the output buffer",
}
BENCH_REFERENCES_MHZ = {"loop": {62.5}, "noise": {62.5}, "ripple": {62.5}, "mismatch": {40.0, 62.5}}
REFERENCE_MHZ = (40.0, 62.5)
RATIO = 8

# Records that the run cannot give and the sheet must carry
REQUIRED_REFERENCES = {"deterministic_jitter": 40.0}
PEAKING_KEY = "model.peaking_db"

UNITS = r"(?:ps|ns|us|µs|MHz|GHz|mW|mA|uA|µA|dBc|dB|%|V|mV)"
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

# Pins of tekmel_core: type, direction, range, function, and the logic's port that drives or reads it
CORE_PINS = {
    "ref": ("clock", "input", "40 to 62.5 MHz, 0 V to VDD, duty cycle 40 to 60 %, 20 to 80 % edges up to 500 ps",
            "Reference clock, which enters the delay line and the detector", "ref_clk"),
    "fclk": ("clock", "output", "320 to 500 MHz (8 times ref), 0 V to VDD, into the clock spine (π of 1 pF, 50 Ω, 1 pF)",
             "Fabric clock, held low while fclk_en is low", ""),
    "fmon": ("clock", "output", "320 to 500 MHz, 0 V to VDD", "Ungated output clock for the logic's edge count", "fmon"),
    "pre": ("digital", "input", "0 V or VDD", "Precharges vc to VDD and clears the output enable", "pre"),
    "run": ("digital", "input", "0 V or VDD", "Enables the detector, and its rise arms the shot pulse", "run"),
    "track": ("digital", "input", "0 V or VDD", "Moves both window thresholds out by about 40 mV once the loop is locked", "track"),
    "fclk_en": ("digital", "input", "0 V or VDD", "Enables fclk, retimed so that fclk never glitches", "fclk_en"),
    **{f"trim{bit}": ("digital", "input", "0 V or VDD", "Band b = 2·trim1 + trim0, band 3 the fastest", f"trim[{bit}]")
       for bit in (1, 0)},
    "gcal": ("digital", "input", "0 V or VDD", "Turns on the calibration sink, which pulls vc down at Icp/16", "gcal"),
    **{f"gain{bit}": ("digital", "input", "0 V or VDD", "Gain code g of the pump current, Icp(g) = Icp(8)·1.1^(g − 8)",
                      f"gain[{bit}]") for bit in (3, 2, 1, 0)},
    "bias_en": ("digital", "input", "0 V or VDD", "Starts the bias, and clears the output enable while low", "bias_en"),
    "vc_high": ("digital", "output", "0 V or VDD, asynchronous",
                "High while vc is above the window's upper threshold (0.46·VDD)", "vc_high"),
    "vc_low": ("digital", "output", "0 V or VDD, asynchronous",
               "High while vc is below the window's lower threshold (0.32·VDD)", "vc_low"),
    "vc": ("analog", "output", "0 V to VDD, 0.32 to 0.46·VDD in lock",
           "Control voltage on the loop capacitor, for observation only. Any load on it adds to the loop capacitance", ""),
    "vdd": ("supply", "input", "1.14 to 1.26 V", "Supply of every block", ""),
    "vss": ("supply", "input", "0 V", "Ground", ""),
}

LOGIC_CLOCKS = {"ref_clk": "40 to 62.5 MHz", "fmon": "320 to 500 MHz"}

PLOTS = [
    ("tuning.png", "Tap 0 to tap 16 delay against vc in every band",
     "The tuning curves give the delay of the first edge through a quiet line at tt, slow and fast (schematic, `make tuning`), "
     "and the plot's title names the commit of the runs. A running line is a few percent slower than this first edge, "
     "so the loop's lock points lie off these curves."),
    ("lock_tt.png", "Phase error and vc of the loop at tt",
     "The lock transient is the closed transistor loop at tt with a 62.5 MHz reference (`make lock-plot`)."),
    ("noise_tt.png", "Phase noise by source",
     "The phase noise is an estimate from .noise and delay-cell sensitivity, split by source (`make noise-plot`), "
     "and the plot's title names the run."),
    ("combiner_layout.png", "Layout of the edge combiner",
     "The combiner is the one drawn block, drawn by `layout/combiner.py` (`make layout-plot`)."),
]


class DatasheetError(Exception):
    pass


def read_text(path):
    """Text of a file that must exist"""
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def load_configuration(path):
    """Corners and rows of a sign-off configuration and its includes"""
    corners, rows = [], []
    queue = [Path(path)]
    seen = set()
    while queue:
        file = queue.pop(0)
        if file in seen:
            continue
        seen.add(file)
        try:
            data = tomllib.loads(read_text(file))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{file}: {error}") from None
        corners += data.get("corner", [])
        rows += data.get("spec", [])
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            queue.append(ROOT / name if not Path(name).is_absolute() else Path(name))
    if not corners or not rows:
        raise DatasheetError(f"{path} and its includes hold no [[corner]] or no [[spec]]")
    return corners, rows


def drawn_cells(path):
    """The drawn cells that each bench of a configuration simulates"""
    data = tomllib.loads(read_text(Path(path)))
    drawn = {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    benches = {}
    for bench in data.get("bench", []):
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        benches[bench["name"]] = sorted(drawn.intersection(cells))
    return benches


# Markdown tables

def split_cells(line):
    """Cells of one Markdown table line, with escaped bars kept"""
    inner = line.strip()
    if not (inner.startswith("|") and inner.endswith("|")):
        raise DatasheetError(f"not a table line: {line!r}")
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", inner[1:-1])]


def table_rows(lines, header, where):
    """Rows below a header line and its rule, up to the first line that is not a table line"""
    if len(lines) < 2 or not all(re.fullmatch(r":?-{3,}:?", cell) for cell in split_cells(lines[1])):
        raise DatasheetError(f"{where}: the line under the header is not the header rule")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        if not line.strip().startswith("|"):
            break
        cells = split_cells(line)
        if len(cells) != len(header):
            raise DatasheetError(f"{where}, table line {number}: {len(cells)} cells where the header has {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def find_table(text, header, where):
    """Rows of the one table in a document whose header is exactly the one given"""
    lines = text.splitlines()
    wanted = "| " + " | ".join(header) + " |"
    starts = [index for index, line in enumerate(lines) if line.strip() == wanted]
    if not starts:
        raise DatasheetError(f"{where}: no table with the header {wanted}")
    if len(starts) > 1:
        raise DatasheetError(f"{where}: {len(starts)} tables with the header {wanted}")
    return table_rows(lines[starts[0]:], header, where)


def read_table(path):
    """Rows of spec/table.md as dictionaries keyed by column"""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no table rows")
    header = split_cells(lines[0])
    missing = [name for name in TABLE_COLUMNS if name not in header]
    if missing:
        raise DatasheetError(f"{path}: missing column {', '.join(missing)}")
    table = table_rows(lines, header, path)
    if len(table) != len(lines) - 2:
        raise DatasheetError(f"{path}: a line after the table is not a table line")
    return table


def read_values(path):
    """Rows of spec/values.csv with their values as numbers"""
    with open_or_fail(path) as stream:
        reader = csv.DictReader(stream)
        missing = [name for name in VALUE_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise DatasheetError(f"{path}: missing column {', '.join(missing)}")
        values = []
        for number, record in enumerate(reader, start=2):
            if None in record or None in record.values():
                raise DatasheetError(f"{path}, line {number}: wrong number of fields")
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}, line {number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}, line {number}: value {record['value']!r} is not finite")
            values.append(record | {"value": value})
    return values


def open_or_fail(path):
    try:
        return open(path, newline="", encoding="utf-8")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def parse_limit(text, where):
    """Limit text such as 'at most 320' as (min, max)"""
    low = high = None
    for part in text.split(", "):
        found = re.fullmatch(r"at (least|most) ([-+]?[0-9.]+(?:e[-+]?\d+)?)", part.strip())
        if not found:
            raise DatasheetError(f"{where}: cannot read the limit {text!r}")
        if found.group(1) == "least":
            low = float(found.group(2))
        else:
            high = float(found.group(2))
    return low, high


def corner_of(where, corners, source):
    """Corner name at the start of a values.csv 'where' field"""
    name = re.match(r"[^\s,]*", where).group(0)
    if name not in corners:
        raise DatasheetError(f"{source}: unknown corner in {where!r}")
    return name


def close(a, b):
    return math.isclose(a, b, rel_tol=2e-4, abs_tol=1e-9)


def same(a, b):
    return a is None and b is None or a is not None and b is not None and close(a, b)


# Figures of one line, the worst and the verdict

def spread(line, figures, corner_names, limits):
    """Fill in least, greatest, typical and worst of (value, corner) pairs, and the verdict"""
    numbers = [value for value, _ in figures]
    at_typical = [value for value, corner in figures if corner == "tt"]
    low, high = limits
    line |= {
        "least": min(numbers),
        "greatest": max(numbers),
        "typical": at_typical[0] if len(at_typical) == 1 else None,
        "corners": [name for name in corner_names if name in {corner for _, corner in figures}],
        "worst": max(numbers) if low is None else min(numbers) if high is None else None,
    }
    if line["worst"] is None:
        line["worst"] = max(numbers, key=lambda value: max(low - value, value - high))
    line["missed"] = (low is not None and min(numbers) < low) or (high is not None and max(numbers) > high)
    return line


# Sign-off run

def run_lines(name, spec_dir, configuration, run, specs, corner_names):
    """One line for every row that the run measured, checked against its own table"""
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise DatasheetError(f"no sign-off run of {name} at {spec_dir}")
    drawn = drawn_cells(configuration)
    table = read_table(spec_dir / "table.md")
    values = read_values(spec_dir / "values.csv")

    # Match the table's rows to the configuration's
    by_label = {spec.get("about") or spec["name"]: spec for spec in specs}
    labels = [record["Row"] for record in table]
    unknown = [label for label in labels if label not in by_label]
    if unknown:
        raise DatasheetError(f"{name}: table rows not in {configuration}: {unknown[0]!r}")
    known = {spec["name"] for spec in specs}
    stray = sorted({record["row"] for record in values} - known)
    if stray:
        raise DatasheetError(f"{name}: values of unknown rows: {', '.join(stray)}")

    # Collect each row's figures
    lines = {}
    for record in table:
        spec = by_label[record["Row"]]
        where = f"{name}, row {spec['name']}"
        mine = [value for value in values if value["row"] == spec["name"]]
        limits = parse_limit(record["Limit"], where)
        if not all(same(a, b) for a, b in zip(limits, (spec.get("min"), spec.get("max")))):
            raise DatasheetError(f"{where}: the table's limit {record['Limit']!r} is not the configuration's")
        units = {value["unit"] for value in mine}
        if units - {record["Unit"]}:
            raise DatasheetError(f"{where}: unit {sorted(units)} in values against {record['Unit']!r} in the table")
        if not mine:
            if record["Least"] or record["Greatest"]:
                raise DatasheetError(f"{where}: the table has figures but values.csv has none")
            continue

        # Check the spread against the table's own
        numbers = [value["value"] for value in mine]
        try:
            least, greatest = float(record["Least"]), float(record["Greatest"])
        except ValueError:
            raise DatasheetError(f"{where}: cannot read Least {record['Least']!r} or Greatest {record['Greatest']!r}") from None
        if not (close(least, min(numbers)) and close(greatest, max(numbers))):
            raise DatasheetError(f"{where}: table spread {least:g} to {greatest:g} disagrees with values.csv")

        # Take the verdict from the run and the figures from values.csv
        status = record["Status"].strip()
        if not status or status.startswith("not measured"):
            raise DatasheetError(f"{where}: status {status!r} beside figures")
        figures = [(value["value"], corner_of(value["where"], corner_names, where)) for value in mine]
        bench = spec.get("figure", "").rpartition(".")[0]
        line = spread({"source": "run", "run": run,
                       "view": view_of(spec, {value["netlist"] for value in mine}, where, drawn),
                       "conditions": BENCH_CONDITIONS.get(bench, "")}, figures, corner_names,
                      (spec.get("min"), spec.get("max")))
        line["missed"] = not status.startswith("met")
        samples = sum(1 for _, corner in figures if corner == figures[0][1])
        if spec.get("samples"):
            line["conditions"] += f", {samples} samples"
        lines[spec["name"]] = line
    return lines


def view_of(spec, netlists, where, drawn=None):
    """Model, schematic, extracted or RTL, from the bench and the netlist"""
    figure = spec.get("figure", "")
    bench = figure.rpartition(".")[0]
    if figure in FIGURE_VIEWS:
        return FIGURE_VIEWS[figure]
    if bench in BENCH_VIEWS:
        return BENCH_VIEWS[bench]
    views = []
    for netlist in sorted(netlists):
        if netlist not in NETLIST_VIEWS:
            raise DatasheetError(f"{where}: no view is known for netlist {netlist!r} of bench {bench!r}")
        views.append(NETLIST_VIEWS[netlist])
    view = " and ".join(views)

    # A schematic run still holds the drawn cells as extracted
    extracted = (drawn or {}).get(bench, [])
    if view == "schematic" and extracted:
        view += ", extracted " + " and ".join(extracted)
    return view


# Records of the README and signoff/pending

def read_records(path):
    """Rows of the README's results table, each with the keys that its Row cell names"""
    records = []
    for number, row in enumerate(find_table(read_text(path), RECORD_HEADER, path), start=1):
        keys = re.findall(r"`([^`]+)`", row["Row"])
        if not keys:
            raise DatasheetError(f"{path}, results row {number}: the Row cell names no row or figure in backticks")
        records.append(row | {"keys": keys, "where": f"{path}, results row {number} ({row['Row']})"})
    return records


def record_figures(text, corner_names, conditions, where):
    """Leading numbers of a Figure cell, each with the corner in its parentheses or the Conditions' one corner"""
    rest = text.replace("**", "").replace("−", "-").strip()
    figures = []
    while True:
        found = re.match(rf"({NUMBER})\s*{UNITS}?\s*(?:\(([^)]*)\))?\s*", rest)
        if not found:
            break
        note = (found.group(2) or "").strip()
        figures.append((float(found.group(1)), note if note in corner_names else None))
        rest = rest[found.end():]
        separator = re.match(r"(?:,|and)\s*", rest)
        if not separator:
            break
        rest = rest[separator.end():]
    if not figures:
        raise DatasheetError(f"{where}: the Figure cell {text!r} does not begin with a number")

    # Take the corner from the conditions when one figure stands alone
    named = [name for name in corner_names if re.search(rf"\b{re.escape(name)}\b", conditions)]
    if len(named) == 1 and all(corner is None for _, corner in figures):
        figures = [(value, named[0]) for value, _ in figures]
    return figures


def references_of(conditions):
    """Reference frequencies in MHz that a Conditions cell names"""
    found = set()
    for group in re.findall(rf"((?:{NUMBER}(?:\s*(?:,|and|or)\s*)?)+)\s*MHz", conditions):
        for number in re.findall(NUMBER, group):
            value = float(number)
            if REFERENCE_MHZ[0] <= value <= REFERENCE_MHZ[1]:
                found.add(value)
    return found


def record_line(record, spec, corner_names):
    """One line of the performance table from one record"""
    figures = record_figures(record["Figure"], corner_names, record["Conditions"], record["where"])
    line = {"source": "record", "run": record["Run"], "view": record["View"],
            "conditions": record["Conditions"], "references": references_of(record["Conditions"])}
    return spread(line, figures, corner_names, (spec.get("min"), spec.get("max")))


def records_for(spec, configuration, records):
    """Records whose Row cell names this row, by name or by its figure"""
    names = {spec["name"], f"{configuration}.{spec['name']}", spec.get("figure", "")}
    return [record for record in records if names.intersection(record["keys"])]


def read_pending(path):
    """Rows of signoff/pending as (key, reason)"""
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}, line {number}: a key without a reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


# Rows of one configuration

def build_rows(name, configuration, spec_dir, run, records, pending):
    """Performance lines of every row of one configuration, from the run and the records"""
    corners, specs = load_configuration(configuration)
    corner_names = [corner["name"] for corner in corners]
    measured = run_lines(name, spec_dir, configuration, run, specs, corner_names) if spec_dir else {}
    open_rows = {key.split(":")[2] for key, _ in pending
                 if re.fullmatch(rf"{re.escape(name)}:spec:[\w*]+", key)}

    rows = []
    for spec in specs:
        # Leave out records that give one figure for several figures
        mine, shared = [], []
        for record in records_for(spec, name, records):
            others = [key for key in record["keys"] if key.count(".") == 1 and not key.startswith(f"{name}.")
                      and key != spec.get("figure")]
            (shared if others else mine).append(record)

        lines = []
        if spec["name"] in measured:
            run_line = measured[spec["name"]]
            lines.append(run_line)

            # Add the records at references that the sign-off bench does not run
            bench = spec.get("figure", "").rpartition(".")[0]
            covered = BENCH_REFERENCES_MHZ.get(bench)
            for record in mine:
                line = record_line(record, spec, corner_names)
                if covered is not None and line["references"] - covered:
                    lines.append(line)
        else:
            lines += [record_line(record, spec, corner_names) for record in mine]
        if not lines:
            note = f" (lines naming other figures too: {'; '.join(record['Row'] for record in shared)})" if shared else ""
            source = f"no figure in the run {run!r} and " if spec_dir else "no run was read and it has "
            raise DatasheetError(f"{name}.{spec['name']} has {source}no line of its own in the results table{note}")

        # Demand the records that the run cannot give
        wanted = REQUIRED_REFERENCES.get(spec["name"])
        if wanted is not None and not any(wanted in line.get("references", ()) for line in lines):
            raise DatasheetError(f"{name}.{spec['name']} needs a line at a {wanted:g} MHz reference in the results table")

        rows.append({"name": spec["name"], "configuration": name, "about": spec.get("about") or spec["name"],
                     "unit": spec.get("unit", ""), "min_limit": spec.get("min"), "max_limit": spec.get("max"),
                     "stretch": bool(spec.get("stretch")), "open": spec["name"] in open_rows
                     or "*" in open_rows, "lines": lines})
    return corners, rows


def worst_line(row):
    """The line of a row whose worst figure lies furthest towards its limit"""
    low, high = row["min_limit"], row["max_limit"]
    if high is not None:
        return max(row["lines"], key=lambda line: line["worst"])
    if low is not None:
        return min(row["lines"], key=lambda line: line["worst"])
    raise DatasheetError(f"{row['configuration']}.{row['name']} has no limit to pick a worst by")


# Design facts

def floorplan(path):
    """Width, height and area of the core from its floorplan sketch"""
    found = re.search(r"^\*\s*Floorplan sketch,\s*(" + NUMBER + r")\s*um\s*x\s*(" + NUMBER + r")\s*um",
                      read_text(path), re.M)
    if not found:
        raise DatasheetError(f"{path}: no floorplan sketch line such as '* Floorplan sketch, 430 um x 350 um'")
    width, height = float(found.group(1)), float(found.group(2))
    return width, height, width * height


def subcircuit_ports(path, name):
    """Ports of one subcircuit, with continuation lines joined"""
    text = re.sub(r"\n\+", " ", read_text(path))
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not found:
        raise DatasheetError(f"{path}: no .subckt {name}")
    return [port for port in found.group(1).split() if "=" not in port]


def module_ports(path, name):
    """Direction, width and name of each port of a SystemVerilog module"""
    found = re.search(rf"\bmodule\s+{re.escape(name)}\s*\((.*?)\);", read_text(path), re.S)
    if not found:
        raise DatasheetError(f"{path}: no module {name} with an ANSI port list")
    ports = []
    for item in found.group(1).split(","):
        item = re.sub(r"//[^\n]*", "", item).strip()
        match = re.fullmatch(r"(input|output|inout)\s+(?:logic|wire)?\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", item)
        if not match:
            raise DatasheetError(f"{path}: cannot read the port {item!r}")
        width = abs(int(match.group(2)) - int(match.group(3))) + 1 if match.group(2) else 1
        ports.append((match.group(4), match.group(1), width))
    return ports


def logic_functions(path):
    """Function of each logic port from the Ports table of doc/logic.md"""
    functions = {}
    for row in find_table(read_text(path), LOGIC_PORT_HEADER, path):
        for name in row["Port"].split(","):
            functions[re.sub(r"\[.*\]", "", name).strip()] = row["Function"]
    return functions


def core_pin_table(ports, where):
    """Pins of the core, grouping the pins of one bus"""
    missing = [port for port in ports if port not in CORE_PINS]
    extra = [port for port in CORE_PINS if port not in ports]
    if missing or extra:
        raise DatasheetError(f"{where}: ports without a description {missing}, described but not ports {extra}")
    lines = ["| Pin | Type | Direction | Range | Function | Logic port |", "|---|---|---|---|---|---|"]
    groups = []
    for port in ports:
        kind, direction, span, function, logic = CORE_PINS[port]
        if groups and groups[-1][1:5] == (kind, direction, span, function):
            groups[-1][0].append(port)
            groups[-1][5].append(logic)
        else:
            groups.append(([port], kind, direction, span, function, [logic]))
    for names, kind, direction, span, function, logic in groups:
        label = names[0] if len(names) == 1 else f"{names[0]} to {names[-1]}" if len(names) > 2 else ", ".join(names)
        bus = re.sub(r"\[\d+\]$", "", logic[0])
        link = bus if len(logic) > 1 and all(re.sub(r"\[\d+\]$", "", item) == bus for item in logic) else ", ".join(logic)
        lines.append(f"| {label} | {kind} | {direction} | {span} | {function} | {f'`{link}`' if link else ''} |")
    return lines


def logic_pin_table(ports, functions, where):
    missing = [name for name, _, _ in ports if name not in functions]
    if missing:
        raise DatasheetError(f"{where}: no function for the ports {missing}")
    lines = ["| Port | Type | Direction | Width | Range | Function |", "|---|---|---|---|---|---|"]
    for name, direction, width in ports:
        kind = "clock" if name in LOGIC_CLOCKS else "digital"
        span = f"{LOGIC_CLOCKS[name]}, 0 V or VDD" if name in LOGIC_CLOCKS else "0 V or VDD"
        lines.append(f"| {name} | {kind} | {direction} | {width} | {span} | {functions[name]} |")
    return lines


def register_table(path):
    rows = find_table(read_text(path), REGISTER_HEADER, path)
    if not rows:
        raise DatasheetError(f"{path}: the register table is empty")
    lines = ["| " + " | ".join(REGISTER_HEADER) + " |", "|" + "---|" * len(REGISTER_HEADER)]
    lines += ["| " + " | ".join(row[column] for column in REGISTER_HEADER) + " |" for row in rows]
    return lines


def readme_parts(path):
    """First paragraph and first text diagram of the README"""
    text = read_text(path)
    paragraphs = [block.strip() for block in re.split(r"\n\s*\n", text)]
    description = next((block for block in paragraphs if block and not block.startswith(("#", "```", "|", "!"))), None)
    diagram = re.search(r"^```[^\n]*\n(.*?)^```", text, re.S | re.M)
    if not description or not diagram:
        raise DatasheetError(f"{path}: no opening paragraph or no text diagram")
    return description, diagram.group(1).rstrip("\n")


# Text

def number(value):
    return "" if value is None else f"{value:.5g}".replace("-", "−")


def significant_digits(value):
    """Significant digits of a figure as it was typed into a record"""
    mantissa = repr(float(value)).lower().split("e")[0]
    digits = mantissa.replace("-", "").replace(".", "").lstrip("0")
    return max(len(digits), 1)


def unit_text(unit):
    return {"us": "µs"}.get(unit, unit)


def limit_text(row):
    unit = unit_text(row["unit"])
    parts = []
    if row["min_limit"] is not None:
        parts.append(f"≥ {number(row['min_limit'])}")
    if row["max_limit"] is not None:
        parts.append(f"≤ {number(row['max_limit'])}")
    return (" and ".join(parts) + f" {unit}").strip()


def verdict(row, line):
    word = "missed" if line["missed"] else "open" if row["open"] else "met"
    return word + " (stretch)" * row["stretch"]


def passive(corner, part):
    return {"typ": "typical"}.get(corner.get(part, "typ"), corner.get(part, "typ"))


def corner_table(corners):
    lines = ["| Corner | Process | VDD | Temperature | Resistors | Capacitors | HBT |", "|---|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {number(corner['temp'])} °C"
                     f" | {passive(corner, 'res')} | {passive(corner, 'cap')} | {passive(corner, 'hbt')} |")
    return lines


def row_table(rows):
    lines = ["| Row | Description | Min | Typ | Max | Unit | Limit | Status | View | Conditions | Corners | Run |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        label = f"`{row['configuration']}.{row['name']}`"
        for line in row["lines"]:
            figures = [number(line["least"]), number(line["typical"]), number(line["greatest"])]
            lines.append("| " + " | ".join([label, row["about"], *figures, unit_text(row["unit"]), limit_text(row),
                                              verdict(row, line), line["view"], line["conditions"],
                                              ", ".join(line["corners"]), line["run"]]) + " |")
    return lines


def find_row(rows, name):
    found = [row for row in rows if row["name"] == name]
    if len(found) != 1:
        raise DatasheetError(f"the sheet needs the row {name}")
    return found[0]


def key_figures(rows, corners, area, records, core):
    """Figures that an integrator reads first, each with its source"""
    typical = next((corner for corner in corners if corner["name"] == "tt"), None)
    if typical is None:
        raise DatasheetError("no tt corner for the typical supply")
    vdds = [corner["vdd"] for corner in corners]
    temps = [corner["temp"] for corner in corners]

    # Supply current from the power at tt
    power = find_row(rows, "power")
    at_typical = [line for line in power["lines"] if line["typical"] is not None]
    if not at_typical:
        raise DatasheetError("the power row has no figure at tt, so the supply current is unknown")
    milliwatts = at_typical[0]["typical"]

    # Give the current no more digits than the recorded power
    milliamps = float(f"{milliwatts / typical['vdd']:.{significant_digits(milliwatts)}g}")

    # Worsts over every line
    lock = worst_line(find_row(rows, "lock_time"))
    jitter_row = find_row(rows, "deterministic_jitter")
    jitter = worst_line(jitter_row)
    low, high = worst_line(find_row(rows, "bandwidth_low")), worst_line(find_row(rows, "bandwidth_high"))
    random_line = worst_line(find_row(rows, "random_jitter"))
    peaking = [record for record in records if PEAKING_KEY in record["keys"]]
    if len(peaking) != 1:
        raise DatasheetError(f"the results table needs exactly one line for `{PEAKING_KEY}`, found {len(peaking)}")
    peaking_figures = record_figures(peaking[0]["Figure"], [corner["name"] for corner in corners],
                                     peaking[0]["Conditions"], peaking[0]["where"])
    peaking_db = max(value for value, _ in peaking_figures)

    width, height, square_um = area
    lines = ["| Parameter | Value | Conditions | Source |", "|---|---|---|---|"]
    lines += [
        f"| Reference | {number(REFERENCE_MHZ[0])} to {number(REFERENCE_MHZ[1])} MHz | | specification |",
        f"| Output | {RATIO} times the reference, {number(RATIO * REFERENCE_MHZ[0])} to {number(RATIO * REFERENCE_MHZ[1])} MHz | | specification |",
        f"| Supply | {typical['vdd']:g} V ± {round(100 * (max(vdds) - typical['vdd']) / typical['vdd']):g} % ({min(vdds):g} to {max(vdds):g} V) | | corners |",
        f"| Temperature | {number(min(temps))} to {number(max(temps))} °C | | corners |",
        f"| Core area | {number(square_um / 1e6)} mm² ({number(width)} µm × {number(height)} µm) | floorplan sketch; only the combiner is drawn | `{core}` |",
        f"| Supply current | {number(milliamps)} mA | tt, {typical['vdd']:g} V, 500 MHz out | power over VDD, {at_typical[0]['run']} |",
        f"| Power | {number(milliwatts)} mW | tt, 500 MHz out | {at_typical[0]['run']} |",
        f"| Lock time, worst | {number(lock['worst'])} µs | {lock['conditions']}; {', '.join(lock['corners'])} | {lock['run']} |",
        f"| Loop bandwidth | {number(low['worst'])} to {number(high['worst'])} MHz | every corner, band and reference | {low['run']} |",
        f"| Jitter peaking | {number(peaking_db)} dB | {peaking[0]['Conditions']} | {peaking[0]['Run']} |",
        f"| Deterministic jitter, worst | {number(jitter['worst'])} ps peak to peak ({verdict(jitter_row, jitter)}) | {jitter['conditions']}; {', '.join(jitter['corners'])} | {jitter['run']} |",
        f"| Random jitter | {number(random_line['worst'])} ps rms (estimate) | {random_line['conditions']} | {random_line['run']} |",
    ]
    return lines


def render(inputs, configurations, records, pending, images):
    """Markdown of the whole datasheet"""
    description, diagram = readme_parts(inputs["readme"])
    rows = [row for _, _, found in configurations for row in found]
    corners = configurations[0][1]
    if inputs["runs"]:
        runs = " and ".join(f"{run} for `signoff/{name}.toml`" for name, run in inputs["runs"].items())
        sources = f"the sign-off runs ({runs}), the results table of `{inputs['records']}` and `{inputs['pending']}`"
    else:
        sources = (f"the results table of `{inputs['records']}` and `{inputs['pending']}` alone, "
                   "because no sign-off run was read")
    lines = [
        "# Tekmel datasheet",
        "",
        f"This file is generated by `tools/datasheet.py` (`make datasheet`), here as `{inputs['command']}`, from {sources}. Do not edit it by hand. Change the generator or its inputs and run the command again.",
        "",
        "## Description",
        "",
        description,
        "",
        "```",
        diagram,
        "```",
        "",
        "## Key figures",
        "",
        *key_figures(rows, corners, inputs["area"], records, inputs["core"]),
        "",
        "## Operating conditions",
        "",
        f"You can feed the IP any reference from {number(REFERENCE_MHZ[0])} to {number(REFERENCE_MHZ[1])} MHz, and fclk is exactly {RATIO} times the reference. Every row is held at the corners below unless it names fewer. Passives move with the transistors.",
        "",
        *corner_table(corners),
        "",
        "## Pins",
        "",
        f"The analog core is `tekmel_core` in `{inputs['core']}`. The control logic drives every digital input of the core and reads fmon, vc_high and vc_low, so you connect only ref, fclk, vdd and vss of the core and the logic's own ports below. The last column names the logic port on the other side.",
        "",
        *inputs["core_pins"],
        "",
        f"The control logic is `tekmel_ctrl` in `{inputs['rtl']}`, clocked by the reference.",
        "",
        *inputs["logic_pins"],
        "",
        "## Registers",
        "",
        "The registers are written and read through reg_addr, reg_wdata, reg_wr and reg_rdata, synchronous to ref_clk. `doc/logic.md` gives the sequence and the effect of each write while the loop runs.",
        "",
        *inputs["registers"],
        "",
        "## Performance",
        "",
        "Every row of both sign-off configurations is listed with its limit. Min and Max are taken over the corners, samples or values of one line, and Typ is the value at tt, left empty where a line has no single value there. A row can have more than one line: the sign-off run's, and recorded runs at conditions that sign-off does not run (such as the loop at a 40 MHz reference). A row that sign-off did not measure shows its last recorded figure and the run that recorded it. The view says whether a figure comes from the model, the schematic, the extracted layout or the RTL. A missed row stays missed until a run meets it, and an open row is met by its figures but still stands in `signoff/pending`. A stretch row gates nothing.",
        "",
        *row_table(rows),
        "",
    ]

    # Open items
    if pending:
        rows_open = [(key, reason) for key, reason in pending if re.fullmatch(r"[\w*-]+:spec:[\w*]+", key)]
        others = [key for key, _ in pending if (key, _) not in rows_open]
        lines += ["## Open items", ""]
        if rows_open:
            lines += ["These rows stand open in `signoff/pending`, each with its reason as recorded there.", "",
                      "| Row | Reason |", "|---|---|"]
            lines += [f"| `{key}` | {reason.replace('|', chr(92) + '|')} |" for key, reason in rows_open]
            lines += [""]
        if others:
            lines += [f"`signoff/pending` also holds the project's own open items, each with its reason there: "
                      f"{', '.join(f'`{key}`' for key in others)}.", ""]

    # Plots
    lines += ["## Plots", ""]
    absent = []
    for file, title, text in PLOTS:
        if (Path(images) / file).is_file():
            lines += [f"![{title}](img/{file})", "", text, ""]
        else:
            absent.append(f"{title.lower()} (`doc/img/{file}`)")
    if absent:
        lines += [f"These plots do not exist yet: {', '.join(absent)}.", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def main(argv=None):
    parser = argparse.ArgumentParser(description="write doc/datasheet.md from a sign-off run and the recorded results")
    parser.add_argument("--tekmel", default="build/signoff/tekmel/spec", help="spec folder of the tekmel run")
    parser.add_argument("--combiner", default="build/signoff/combiner/spec", help="spec folder of the combiner run")
    parser.add_argument("--run", help="the run that made both tables, printed into the sheet")
    parser.add_argument("--tekmel-run", help="the run of the tekmel table, in place of --run")
    parser.add_argument("--combiner-run", help="the run of the combiner table, in place of --run")
    parser.add_argument("--records-only", action="store_true",
                        help="read no sign-off run, and take every figure from the results table")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--core", default=str(ROOT / "cells" / "tekmel_core.spice"))
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "tekmel_ctrl.sv"))
    parser.add_argument("--logic", default=str(ROOT / "doc" / "logic.md"))
    parser.add_argument("--images", help="folder of the plots, doc/img beside the output by default")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)

    try:
        # Name the runs
        folders = {"tekmel": args.tekmel, "combiner": args.combiner}
        runs = {}
        command = shlex.join(["python3", "tools/datasheet.py", *(sys.argv[1:] if argv is None else argv)])
        if args.records_only:
            folders = {name: None for name in folders}
        else:
            for name in folders:
                run = getattr(args, f"{name}_run") or args.run
                if not run or not run.strip():
                    raise DatasheetError(f"no run is named for {name}: give --run or --{name}-run")
                runs[name] = run.strip()

        # Read the records
        print(f"reading the results table of {args.readme} and {args.pending}")
        records = read_records(args.readme)
        pending = read_pending(args.pending)
        print(f"  {len(records)} recorded lines, {len(pending)} open items")

        # Read both configurations
        configurations = []
        for name, folder in folders.items():
            print(f"reading {name} from {folder or 'the records alone'}")
            corners, rows = build_rows(name, ROOT / f"signoff/{name}.toml", folder, runs.get(name), records, pending)
            counted = sum(len(row["lines"]) for row in rows)
            missed = sum(line["missed"] for row in rows for line in row["lines"])
            print(f"  {len(rows)} rows in {counted} lines, {missed} missed")
            configurations.append((name, corners, rows))

        # Read the design
        print("reading the floorplan, the ports and the registers")
        inputs = {
            "readme": args.readme, "runs": runs, "command": command,
            "records": relative(args.readme), "pending": relative(args.pending),
            "core": relative(args.core), "rtl": relative(args.rtl),
            "area": floorplan(args.core),
            "core_pins": core_pin_table(subcircuit_ports(args.core, "tekmel_core"), args.core),
            "logic_pins": logic_pin_table(module_ports(args.rtl, "tekmel_ctrl"), logic_functions(args.logic), args.rtl),
            "registers": register_table(args.logic),
        }

        # Write the sheet
        out = Path(args.out)
        images = Path(args.images) if args.images else out.parent / "img"
        text = render(inputs, configurations, records, pending, images)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text, encoding="utf-8")
        print(f"wrote {out}")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
