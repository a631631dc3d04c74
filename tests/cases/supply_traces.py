"""Supply bench test traces"""

# Writes supply_plain.txt, supply_up.txt, supply_down.txt, supply_no_tap8.txt and
# supply_garbled.txt beside this script, as ngspice ASCII raw files. Run it from
# anywhere; the traces are committed with it.

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.2
PERIOD = 16e-9
FIRST = 4.5e-9
EDGES = 13
RAMP = 100e-12
HIGH = 6e-9
STEP_AT = 4e-9 + 4.5 * PERIOD
DELAY = 15.9e-9

# Relative change of the settled delay, and of the two edges right after the step
CHANGES = {"plain": 0.0, "up": 0.015, "down": -0.012}
STEPS = {"plain": 0.0, "up": 0.02, "down": -0.02}
EARLY_SHARE = 0.5


def delays(change):
    starts = FIRST + PERIOD * np.arange(EDGES)
    result = np.full(EDGES, DELAY)
    after = np.nonzero(starts > STEP_AT)[0]
    result[after[:2]] = DELAY * (1 + EARLY_SHARE * change)
    result[after[2:]] = DELAY * (1 + change)
    return starts, result


def corners(rises):
    times, values = [0.0], [0.0]
    for rise in rises:
        times += [rise - RAMP / 2, rise + RAMP / 2, rise + HIGH - RAMP / 2, rise + HIGH + RAMP / 2]
        values += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(values)


def trace(name, taps=range(0, 17, 2)):
    starts, delay = delays(CHANGES[name])
    shapes = {f"v(xcore.tap{tap})": corners(starts + delay * tap / 16) for tap in taps}
    grid = np.unique(np.concatenate([[0.0, 220e-9]] + [times for times, _ in shapes.values()]))
    columns = {"time": grid}
    for vector, (times, values) in shapes.items():
        columns[vector] = np.interp(grid, times, values)
    columns["v(vdd)"] = np.where(grid > STEP_AT, VDD + STEPS[name], VDD)
    return columns


def write(path, columns, garble=False):
    names = list(columns)
    lines = ["Title: supply bench test trace, written by tests/cases/supply_traces.py", "Date: none",
             "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {columns['time'].size}", "Variables:"]
    lines += [f"\t{n}\t{name}\t{'time' if name == 'time' else 'voltage'}" for n, name in enumerate(names)]
    lines.append("Values:")
    for point in range(columns["time"].size):
        for n, name in enumerate(names):
            value = f"{columns[name][point]:.15e}"
            if garble and point == 40 and n == 3:
                value = "1.2e-0x9"
            lines.append(f" {point}\t{value}" if n == 0 else f"\t{value}")
    path.write_text("\n".join(lines) + "\n")


def main():
    for name in CHANGES:
        write(HERE / f"supply_{name}.txt", trace(name))
        print(f"wrote supply_{name}.txt")
    write(HERE / "supply_no_tap8.txt", trace("plain", taps=[0, 2, 4, 6, 10, 12, 14, 16]))
    write(HERE / "supply_garbled.txt", trace("plain"), garble=True)
    print("wrote supply_no_tap8.txt and supply_garbled.txt")


if __name__ == "__main__":
    main()
