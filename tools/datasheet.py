"""Datasheet from the sign-off tables"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TABLE_COLUMNS = ("Row", "Limit", "Unit", "Least", "Greatest", "Status")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")

# Figures whose view follows from the bench, whatever netlist the run used
FIGURE_VIEWS = {"loop.step_error_pct": "model and schematic"}
BENCH_VIEWS = {"model": "model", "logic": "RTL", "flow": "routed logic"}
NETLIST_VIEWS = {"schematic": "schematic", "layout": "extracted"}

PINS = [
    ("ref", "clock", "input",
     "40 to 62.5 MHz, 0 V to VDD, duty cycle 40 to 60 %, 20 to 80 % edges up to 500 ps",
     "Reference clock, which enters the delay line and the detector"),
    ("fclk", "clock", "output",
     "320 to 500 MHz (8 times ref), 0 V to VDD, into the clock spine (π of 1 pF, 50 Ω, 1 pF)",
     "Fabric clock, held low while fclk_en is low"),
    ("fmon", "clock", "output", "320 to 500 MHz, 0 V to VDD",
     "Ungated output clock for the logic's edge count"),
    ("pre", "digital", "input", "0 V or VDD",
     "Precharges vc to VDD and clears the output enable"),
    ("run", "digital", "input", "0 V or VDD",
     "Enables the detector, and its rise arms the shot pulse"),
    ("track", "digital", "input", "0 V or VDD",
     "Moves both window thresholds out by about 40 mV once the loop is locked"),
    ("fclk_en", "digital", "input", "0 V or VDD",
     "Enables fclk, retimed so that fclk never glitches"),
    ("trim1, trim0", "digital", "input", "0 V or VDD",
     "Band b = 2·trim1 + trim0, band 3 the fastest"),
    ("gcal", "digital", "input", "0 V or VDD",
     "Turns on the calibration sink, which pulls vc down at Icp/16"),
    ("gain3 to gain0", "digital", "input", "0 V or VDD",
     "Gain code g of the pump current, Icp(g) = Icp(8)·1.1^(g − 8)"),
    ("bias_en", "digital", "input", "0 V or VDD",
     "Starts the bias, and clears the output enable while low"),
    ("vc_high", "digital", "output", "0 V or VDD, asynchronous",
     "High while vc is above the window's upper threshold (0.46·VDD)"),
    ("vc_low", "digital", "output", "0 V or VDD, asynchronous",
     "High while vc is below the window's lower threshold (0.32·VDD)"),
    ("vc", "analog", "output", "0 V to VDD, 0.32 to 0.46·VDD in lock",
     "Control voltage on the 4.26 pF loop capacitor, for observation only. Any load on it adds to the loop capacitance"),
    ("vdd", "supply", "input", "1.14 to 1.26 V", "Supply of every block"),
    ("vss", "supply", "input", "0 V", "Ground"),
]

PLOTS = [
    ("tuning.png", "Tap 0 to tap 16 delay against vc in every band",
     "The tuning curves give the delay of the first edge through a quiet line at tt, slow and fast (schematic, `make tuning`)."),
    ("lock_tt.png", "Phase error and vc of the loop at tt",
     "The lock transient is the closed transistor loop at tt with a 62.5 MHz reference (schematic, `make lock-plot`)."),
    ("combiner_layout.png", "Layout of the edge combiner",
     "The combiner is drawn by `layout/combiner.py` (`make layout-plot`)."),
    ("noise_tt.png", "Phase noise by source",
     "The phase noise is an estimate from .noise and delay-cell sensitivity, split by source."),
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


def split_cells(line):
    """Cells of one Markdown table line, with escaped bars kept"""
    inner = line.strip()
    if not (inner.startswith("|") and inner.endswith("|")):
        raise DatasheetError(f"not a table line: {line!r}")
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", inner[1:-1])]


def read_table(path):
    """Rows of spec/table.md as dictionaries keyed by column"""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no table rows")
    header = split_cells(lines[0])
    missing = [name for name in TABLE_COLUMNS if name not in header]
    if missing:
        raise DatasheetError(f"{path}: missing column {', '.join(missing)}")
    if not all(re.fullmatch(r":?-{3,}:?", cell) for cell in split_cells(lines[1])):
        raise DatasheetError(f"{path}: the second line is not the header rule")
    table = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if len(cells) != len(header):
            raise DatasheetError(f"{path}, line {number}: {len(cells)} cells where the header has {len(header)}")
        table.append(dict(zip(header, cells)))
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


def build_rows(name, spec_dir, configuration, run):
    """Every row of one configuration, checked against its own table"""
    corners, specs = load_configuration(configuration)
    drawn = drawn_cells(configuration)
    table = read_table(Path(spec_dir) / "table.md")
    values = read_values(Path(spec_dir) / "values.csv")
    corner_names = [corner["name"] for corner in corners]
    typical = next((corner["name"] for corner in corners if corner.get("process") == "tt"), None)

    # Match the table's rows to the configuration's
    by_label = {spec.get("about") or spec["name"]: spec for spec in specs}
    labels = [record["Row"] for record in table]
    unknown = [label for label in labels if label not in by_label]
    if unknown:
        raise DatasheetError(f"{name}: table rows not in {configuration}: {unknown[0]!r}")
    absent = [label for label in by_label if label not in labels]
    if absent:
        raise DatasheetError(f"{name}: rows of {configuration} missing from the table: {absent[0]!r}")
    known = {spec["name"] for spec in specs}
    stray = sorted({record["row"] for record in values} - known)
    if stray:
        raise DatasheetError(f"{name}: values of unknown rows: {', '.join(stray)}")

    # Collect each row's figures
    rows = []
    for record in table:
        spec = by_label[record["Row"]]
        where = f"{name}, row {spec['name']}"
        mine = [value for value in values if value["row"] == spec["name"]]
        low, high = parse_limit(record["Limit"], where)
        units = {value["unit"] for value in mine}
        if units - {record["Unit"]}:
            raise DatasheetError(f"{where}: unit {sorted(units)} in values against {record['Unit']!r} in the table")
        row = {
            "name": spec["name"],
            "about": record["Row"],
            "unit": record["Unit"],
            "min_limit": low,
            "max_limit": high,
            "status": record["Status"],
            "stretch": bool(spec.get("stretch")),
            "run": run,
            "configuration": name,
            "measured": bool(mine),
        }
        if not mine:
            if record["Least"] or record["Greatest"]:
                raise DatasheetError(f"{where}: the table has figures but values.csv has none")
            rows.append(row)
            continue

        # Check the spread against the table's own
        numbers = [value["value"] for value in mine]
        try:
            least, greatest = float(record["Least"]), float(record["Greatest"])
        except ValueError:
            raise DatasheetError(f"{where}: cannot read Least {record['Least']!r} or Greatest {record['Greatest']!r}") from None
        if not (close(least, min(numbers)) and close(greatest, max(numbers))):
            raise DatasheetError(f"{where}: table spread {least:g} to {greatest:g} disagrees with values.csv")

        # Take the typical value and the corners run
        places = [corner_of(value["where"], corner_names, where) for value in mine]
        at_typical = [value["value"] for value in mine if value["where"] == typical]
        row |= {
            "least": min(numbers),
            "greatest": max(numbers),
            "typical": at_typical[0] if len(at_typical) == 1 else None,
            "corners": [corner for corner in corner_names if corner in places],
            "view": view_of(spec, {value["netlist"] for value in mine}, where, drawn),
        }
        rows.append(row)
    return corners, rows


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


def number(value):
    return "" if value is None else f"{value:.5g}".replace("-", "−")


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


def readme_parts(path):
    """First paragraph and first text diagram of the README"""
    text = read_text(path)
    paragraphs = [block.strip() for block in re.split(r"\n\s*\n", text)]
    description = next((block for block in paragraphs if block and not block.startswith(("#", "```", "|", "!"))), None)
    diagram = re.search(r"^```[^\n]*\n(.*?)^```", text, re.S | re.M)
    if not description or not diagram:
        raise DatasheetError(f"{path}: no opening paragraph or no text diagram")
    return description, diagram.group(1).rstrip("\n")


def passive(corner, part):
    return {"typ": "typical"}.get(corner.get(part, "typ"), corner.get(part, "typ"))


def corner_table(corners):
    lines = ["| Corner | Process | VDD | Temperature | Resistors | Capacitors | HBT |", "|---|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {number(corner['temp'])} °C"
                     f" | {passive(corner, 'res')} | {passive(corner, 'cap')} | {passive(corner, 'hbt')} |")
    return lines


def row_table(rows):
    lines = ["| Row | Description | Min | Typ | Max | Unit | Limit | Corners | View | Status | Run |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        label = f"`{row['configuration']}.{row['name']}`" + " (stretch)" * row["stretch"]
        if row["measured"]:
            figures = [number(row["least"]), number(row["typical"]), number(row["greatest"])]
            corners, view = ", ".join(row["corners"]), row["view"]
        else:
            figures, corners, view = ["", "not measured", ""], "", ""
        lines.append("| " + " | ".join([label, row["about"], *figures, unit_text(row["unit"]), limit_text(row), corners, view,
                                          row["status"], row["run"]]) + " |")
    return lines


def render(readme, configurations, images):
    """Markdown of the whole datasheet"""
    description, diagram = readme_parts(readme)
    sources = " and ".join(f"`{configuration}`" for _, _, configuration, _, _ in configurations)
    runs = " and ".join(f"{run} for `{configuration}`" for _, _, configuration, run, _ in configurations)
    lines = [
        "# Tekmel datasheet",
        "",
        f"This file is generated by `tools/datasheet.py` (`make datasheet`) from the sign-off tables (spec/table.md and spec/values.csv) of {sources}, and must not be edited by hand. It was generated from these runs ({runs}), and the Run column of the performance table names the run of each figure.",
        "",
        "## Description",
        "",
        description,
        "",
        "```",
        diagram,
        "```",
        "",
        "## Pins",
        "",
        "These are the pins of the analog core (`tekmel_core`). In the IP the control logic (`tekmel_ctrl`) drives every digital input and reads fmon, vc_high and vc_low, and `doc/logic.md` gives its own ports and registers.",
        "",
        "| Pin | Type | Direction | Range | Function |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {' | '.join(pin)} |" for pin in PINS]

    # Operating conditions
    lines += ["", "## Operating conditions", "",
              "The reference runs from 40 to 62.5 MHz, and fclk is exactly 8 times the reference. Every row is held at the corners below unless it names fewer. Passives move with the transistors.", ""]
    tables = {}
    for name, corners, _, _, _ in configurations:
        tables.setdefault(tuple(corner_table(corners)), []).append(f"`{name}`")
    for table, names in tables.items():
        if len(tables) > 1:
            lines += [f"Corners of {' and '.join(names)}:", ""]
        lines += [*table, ""]

    # Performance
    rows = [row for _, _, _, _, found in configurations for row in found]
    lines += [
        "## Performance",
        "",
        "Typ is the value at tt, left empty where a row has no single value there, and Min and Max are taken over every value of the row. The view says whether a figure comes from the model, the schematic, the extracted layout or the RTL. A schematic run names the drawn cells that it simulates from their extracted layout. A model figure takes its parameters from block simulations of the schematic at the same corner. The status is the sign-off verdict of the row, and a stretch row gates nothing.",
        "",
        *row_table(rows),
        "",
    ]
    missing = [f"`{row['configuration']}.{row['name']}`" for row in rows if not row["measured"]]
    if missing:
        lines += [f"These rows were not measured in the named runs: {', '.join(missing)}.", ""]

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


def main(argv=None):
    parser = argparse.ArgumentParser(description="write doc/datasheet.md from the sign-off tables")
    parser.add_argument("--tekmel", default="build/signoff/tekmel/spec", help="spec folder of the tekmel run")
    parser.add_argument("--combiner", default="build/signoff/combiner/spec", help="spec folder of the combiner run")
    parser.add_argument("--run", help="the run that made both tables, printed into the sheet")
    parser.add_argument("--tekmel-run", help="the run of the tekmel table, in place of --run")
    parser.add_argument("--combiner-run", help="the run of the combiner table, in place of --run")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--images", help="folder of the plots, doc/img beside the output by default")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)

    try:
        # Name the runs
        names = {"tekmel": args.tekmel_run or args.run, "combiner": args.combiner_run or args.run}
        for name, run in names.items():
            if not run or not run.strip():
                raise DatasheetError(f"no run is named for {name}: give --run or --{name}-run")

        # Read both configurations
        configurations = []
        for name, spec_dir in (("tekmel", args.tekmel), ("combiner", args.combiner)):
            configuration = f"signoff/{name}.toml"
            print(f"reading {name} from {spec_dir}")
            corners, rows = build_rows(name, spec_dir, ROOT / configuration, names[name].strip())
            measured = sum(row["measured"] for row in rows)
            print(f"  {len(rows)} rows, {measured} measured")
            configurations.append((name, corners, configuration, names[name].strip(), rows))

        # Write the sheet
        out = Path(args.out)
        images = Path(args.images) if args.images else out.parent / "img"
        text = render(args.readme, configurations, images)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text, encoding="utf-8")
        print(f"wrote {out}")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
