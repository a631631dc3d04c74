"""Wake-up bench test traces"""

# Writes the wake_*.txt traces beside this script as ngspice ASCII raw files. Run it
# from anywhere; the traces are committed with it.

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.2
PERIOD = 16e-9
FIRST_RISE = 12e-9
EDGE = 150e-12
LOGIC_DELAY = 0.3e-9
NS = 1e-9

GAIN_BITS = ("gain3", "gain2", "gain1", "gain0")
COUNT_BITS = tuple(f"count{bit}" for bit in range(7, -1, -1))


def rise_time(cycle):
    return FIRST_RISE + cycle * PERIOD


def clock(end):
    """Reference rising at FIRST_RISE and every period after, high for half of it"""
    times, values = [0.0, FIRST_RISE - PERIOD / 2], [VDD, VDD]
    start = FIRST_RISE - PERIOD / 2
    while start < end:
        times += [start + EDGE, start + PERIOD / 2, start + PERIOD / 2 + EDGE, start + PERIOD]
        values += [0.0, 0.0, VDD, VDD]
        start += PERIOD
    return np.array(times), np.array(values)


def steps(level, changes):
    """A logic level that toggles at the given times, with 50 ps edges"""
    times, values = [0.0], [level]
    for at in changes:
        times += [at - 25e-12, at + 25e-12]
        values += [level, VDD - level]
        level = VDD - level
    return np.array(times), np.array(values)


def word(old, new, bits, at):
    """Bits that spell old and then new from time at, first bit the most significant"""
    shapes = {}
    for position, name in enumerate(bits):
        weight = 1 << (len(bits) - 1 - position)
        start = VDD if old & weight else 0.0
        shapes[name] = steps(start, [at] if (old ^ new) & weight else [])
    return shapes


def write(name, shapes, end, garble=False):
    grid = np.unique(np.concatenate([[0.0, end]] + [times for times, _ in shapes.values()]))
    grid = grid[grid <= end]
    columns = {"time": grid}
    for vector, (times, values) in shapes.items():
        columns[f"v({vector})"] = np.interp(grid, times, values)
    lines = ["Title: wake-up bench test trace", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(columns)}", f"No. Points: {grid.size}",
             "Variables:"]
    lines += [f"\t{i}\t{vector}\t{'time' if vector == 'time' else 'voltage'}"
              for i, vector in enumerate(columns)]
    lines.append("Values:")
    for point in range(grid.size):
        for i, values in enumerate(columns.values()):
            text = f"{values[point]:.9e}"
            if garble and point == grid.size // 2 and i == 3:
                text = "0.6O0000000e+00"
            lines.append(f" {point}\t{text}" if i == 0 else f"\t{text}")
    (HERE / name).write_text("\n".join(lines) + "\n")


def calibration(ending, vc_pre, vc_release, high_after, count, code, end_cycle, gcal_with_pre=False,
                pre_swapped=False):
    """One calibration: pre over cycles 2 to 6, gcal from there, the end at end_cycle

    ending is "fail", "trial" or "none". Every logic output moves LOGIC_DELAY after its
    reference rise.
    """
    pre_rise = rise_time(2) + LOGIC_DELAY
    pre_fall = rise_time(6) + LOGIC_DELAY
    end = rise_time(end_cycle) + LOGIC_DELAY
    shapes = {"ref_clk": clock(end + PERIOD)}

    # Pre over the precharge, and once more before a trial
    pre_edges = [pre_rise, pre_fall]
    if ending == "trial":
        pre_edges += [end - 4 * PERIOD, end]
    shapes["pre"] = steps(VDD if pre_swapped else 0.0, pre_edges)
    shapes["gcal"] = steps(0.0, [pre_rise if gcal_with_pre else pre_fall + 10e-12,
                                 end - (4 * PERIOD if ending == "trial" else 0.0)])
    shapes["run"] = steps(0.0, [end] if ending == "trial" else [])
    shapes["cal_fail"] = steps(0.0, [end] if ending == "fail" else [])

    # vc rises under the precharge, then falls under the sink
    shapes["vc"] = (np.array([0.0, pre_rise, pre_fall, end + PERIOD]),
                    np.array([vc_pre, vc_pre, vc_release, vc_release - 0.6]))
    high_fall = pre_fall + 3 * PERIOD
    shapes["vc_high"] = steps(0.0, [pre_rise + high_after, high_fall])

    # The code lands at the end, the count one reference rise later
    shapes.update(word(8, code, GAIN_BITS, end))
    shapes.update(word(0, count, COUNT_BITS, end + PERIOD))
    return shapes, end


def main():
    fail, end = calibration("fail", 0.0, 0.8, 59.0 * NS, 64, 15, 16)
    write("wake_fail.txt", fail, end + 1.5 * PERIOD)
    write("wake_cut_short.txt", fail, end + 0.5 * PERIOD)
    write("wake_garbled.txt", fail, end + 1.5 * PERIOD, garble=True)
    without_gcal = {name: shape for name, shape in fail.items() if name != "gcal"}
    write("wake_no_gcal.txt", without_gcal, end + 1.5 * PERIOD)
    half_bit = dict(fail)
    times, values = half_bit["count6"]
    half_bit["count6"] = (times, np.minimum(values, 0.5 * VDD))
    write("wake_half_level.txt", half_bit, end + 1.5 * PERIOD)

    trial, end = calibration("trial", 0.3, 0.97, 36.8 * NS, 44, 12, 20)
    write("wake_trial.txt", trial, end + 1.5 * PERIOD)

    limit, end = calibration("none", 0.0, 0.8, 59.0 * NS, 0, 8, 16)
    write("wake_limit.txt", limit, end + 1.5 * PERIOD)

    swapped, end = calibration("fail", 0.0, 0.8, 59.0 * NS, 64, 15, 16, pre_swapped=True)
    write("wake_pre_swapped.txt", swapped, end + 1.5 * PERIOD)
    early, end = calibration("fail", 0.0, 0.8, 59.0 * NS, 64, 15, 16, gcal_with_pre=True)
    write("wake_gcal_early.txt", early, end + 1.5 * PERIOD)


if __name__ == "__main__":
    main()
