"""Supply-step bench"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from tekmel import bench, loop, measure, rawfile

DECK = "supply_core.sp"
RAW = "supply.raw"
EVEN_TAPS = tuple(range(0, loop.TAPS, 2))

# 20 mV each way, the ripple row's amplitude, reached in 1 ns
STEP_V = 20e-3
STEP_RISE = 1e-9

# Step the supply half a period after the warm-up's last reference edge, let four
# edges pass for the VIC's references and the bias lines to follow, then time
# three edges. A run stops half a period after the last timed edge's next
# reference edge, by which time its tap 16 rise is out.
STEP_AFTER = loop.WARMUP + 0.5
SETTLE = 4
TIMED = 3
TAIL = 0.5

# Hold the gain code at the calibration's starting code. With the PFD held reset
# the pump is off, and the code only selects which Icp copy feeds the pump's
# reference diode, so it moves neither the line's current nor vc. The copies'
# gate load on the masters was not run against the figure.
GAIN_CODE = loop.GAIN_MIDDLE


# Figure
def even_rises(data, prefix="xcore."):
    """Rising crossings of the even taps, from a trace that must hold each of them"""
    t = data.get("time")
    if t is None:
        raise ValueError("trace holds no time vector")
    rises = []
    for tap in EVEN_TAPS:
        name = f"v({prefix}tap{tap})"
        if name not in data:
            raise ValueError(f"trace holds no {name}")
        rises.append(measure.crossings(t, data[name], _half(data), "rise"))
    return rises


def _half(data):
    vdd = data.get("v(vdd)")
    if vdd is None or vdd.size == 0 or not np.all(np.isfinite(vdd)):
        raise ValueError("trace holds no usable v(vdd)")
    return float(vdd[0]) / 2


def edge_delays(rises, period, after, skip=SETTLE, count=TIMED):
    """Tap 0 rise and tap 0 to tap 16 delay of count edges, skipping skip edges after time after

    Each even tap's rise is the first after the even tap before it, and a hop of
    more than half a period fails as a lost pulse.
    """
    if len(rises) != len(EVEN_TAPS):
        raise ValueError(f"need the rises of {len(EVEN_TAPS)} even taps, have {len(rises)}")
    tap0 = measure._checked_edges(rises[0], "tap 0 rises")
    later = tap0[tap0 > after]
    if later.size < skip + count:
        raise ValueError(f"tap 0 rose {later.size} times after {after:.4g} s, {skip + count} needed")
    starts = later[skip:skip + count]
    delays = []
    for start in starts:
        times = [float(start)]
        for tap, edges in zip(EVEN_TAPS[1:], rises[1:]):
            edges = np.asarray(edges, dtype=float)
            following = edges[edges > times[-1]]
            if following.size == 0:
                raise ValueError(f"the edge from {start:.6g} s never reaches tap {tap}")
            times.append(float(following[0]))
        delays.append(loop.chain_delay(times, period))
    return np.asarray(starts, dtype=float), np.asarray(delays, dtype=float)


def run_delays(raw, period, after):
    """Timed edges and their delays from one run's trace"""
    return edge_delays(even_rises(rawfile.read(raw)), period, after)


def step_share(plain, stepped, step_v, vdd):
    """Change of the mean delay in % of delay, for each % of VDD that the step moved"""
    plain = np.asarray(plain, dtype=float)
    stepped = np.asarray(stepped, dtype=float)
    if plain.size == 0 or plain.shape != stepped.shape:
        raise ValueError(f"need as many stepped delays as plain ones, have {stepped.size} and {plain.size}")
    if not np.all(np.isfinite(plain)) or not np.all(np.isfinite(stepped)) or np.any(plain <= 0):
        raise ValueError("delays must be positive and finite")
    if step_v == 0 or not vdd > 0:
        raise ValueError(f"a step of {step_v} V on {vdd} V gives no share")
    return float((stepped.mean() / plain.mean() - 1) / (step_v / vdd))


def supply_figures(plain, up, down, vdd, step_v=STEP_V):
    """delay_per_vdd for the step up and the step down, and the worse of the two with its sign"""
    rising = step_share(plain, up, step_v, vdd)
    falling = step_share(plain, down, -step_v, vdd)
    worst = rising if abs(rising) >= abs(falling) else falling
    return {"delay_per_vdd": worst, "delay_per_vdd_up": rising, "delay_per_vdd_down": falling,
            "delay_ns": float(np.mean(plain)) * 1e9}


def matched_edges(plain_starts, starts, period):
    """A stepped run's timed edges must be the plain run's, within a quarter period"""
    if np.any(np.abs(np.asarray(starts) - np.asarray(plain_starts)) > period / 4):
        raise ValueError(f"timed edges at {starts} do not match the plain run's {plain_starts}")


# Runs
def supply_values(setup, band, vc, step_v, code=GAIN_CODE):
    period = 1 / loop.F_REF
    step_at = loop.FIRST_EDGE + STEP_AFTER * period
    edges = int(np.ceil(STEP_AFTER)) + SETTLE + TIMED
    values = {"vdd": setup.vdd, "period": period, "first_edge": loop.FIRST_EDGE, "vc": vc,
              "step_at": step_at, "step_rise": STEP_RISE, "step_v": step_v,
              "max_step": loop.LINE_STEP, "stop": loop.FIRST_EDGE + (edges + TAIL) * period}
    values.update(loop.trim_levels(band, setup.vdd))
    values.update(loop.gain_levels(code, setup.vdd))
    return values


def run_steps(setup, band, vc):
    """Timed delays of the plain run and of the runs stepped up and down"""
    period = 1 / loop.F_REF
    steps = {"plain": 0.0, "up": STEP_V, "down": -STEP_V}

    def one(item):
        name, step_v = item
        values = supply_values(setup, band, vc, step_v)
        folder, _ = loop.spice(setup, f"supply_{name}", DECK, values, "supply steps")
        return run_delays(folder / RAW, period, values["step_at"])

    with ThreadPoolExecutor(max_workers=loop.NGSPICE_AT_ONCE) as pool:
        results = dict(zip(steps, pool.map(one, steps.items())))
    for name in ("up", "down"):
        matched_edges(results["plain"][0], results[name][0], period)
    for name, (_, delays) in results.items():
        print(f"{name}: " + ", ".join(f"{delay * 1e9:.4f}" for delay in delays) + " ns", flush=True)
    return {name: delays for name, (_, delays) in results.items()}


def main():
    parser = argparse.ArgumentParser(description="supply-step bench")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    parser.add_argument("--out", default=None)
    parser.add_argument("--workers", type=int, default=loop.NGSPICE_AT_ONCE,
                        help="ngspice runs at once, 1 or 2")
    args = parser.parse_args()
    if not 1 <= args.workers <= loop.NGSPICE_AT_ONCE:
        parser.error(f"--workers must lie in 1 to {loop.NGSPICE_AT_ONCE}")
    loop.set_workers(args.workers)

    if "SIGNOFF_DIR" in os.environ:
        setup = loop.from_signoff()
    else:
        folder = args.out or loop.ROOT / "build" / "supply" / args.corner
        setup = loop.standalone(args.corner, folder, set())
    period = 1 / loop.F_REF
    print(f"supply bench at {setup.corner}, {setup.vdd} V, {loop.F_REF / 1e6:g} MHz, "
          f"steps of {STEP_V * 1e3:g} mV, in {setup.folder}", flush=True)

    # Find the lock band and vc as the loop bench does
    band, lock, _, _, _ = loop.choose_preset(setup, period, GAIN_CODE)
    print(f"band {band}, lock near {lock:.4f} V", flush=True)

    # Step the supply each way with vc on its capacitor
    delays = run_steps(setup, band, lock)
    result = supply_figures(delays["plain"], delays["up"], delays["down"], setup.vdd)

    print(f"band = {band}")
    print(f"vc_lock_v = {lock:.4f}")
    for key in ("delay_ns", "delay_per_vdd_up", "delay_per_vdd_down", "delay_per_vdd"):
        print(f"{key} = {result[key]:.6g}")
    bench.print_cpu(setup.cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
