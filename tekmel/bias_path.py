"""Bias-path bench"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from tekmel import bench, loop, measure

PS = 1e-12
STEP_V = 0.010
STEP_EDGE = loop.WARMUP + 1
FINAL_EDGES = (5, 9)
SETTLED_CYCLES = 3
TAPS = 17
LAST_EDGE_PERIODS = 1.5


def follow_edge(rises, start):
    """Rise of every even tap for the edge that reaches tap 0 at start

    Each even tap's rise is the first one after the even tap before it, so a
    glitch on one tap while the line starts up cannot shift the pairing.
    """
    if len(rises) != TAPS:
        raise ValueError(f"need the rises of {TAPS} taps, have {len(rises)}")
    times = [start]
    for tap in range(2, TAPS, 2):
        edges = measure._checked_edges(rises[tap], f"tap {tap} rises")
        later = edges[edges > times[-1]]
        if later.size == 0:
            raise ValueError(f"the edge from {start:.6g} s never reaches tap {tap}")
        times.append(float(later[0]))
    return np.array(times)


def edge_delays(rises, count):
    """Tap 0 to tap 16 delay of the first count edges"""
    tap0 = measure._checked_edges(rises[0], "tap 0 rises")
    if tap0.size < count:
        raise ValueError(f"{tap0.size} edges at tap 0, {count} needed")
    return np.array([follow_edge(rises, start)[-1] - start for start in tap0[:count]])


def step_shares(plain, stepped, first, final_edges=FINAL_EDGES):
    """Share of the final delay change carried by each edge from the first one after the step"""
    plain = np.asarray(plain, dtype=float)
    stepped = np.asarray(stepped, dtype=float)
    last = first + final_edges[1]
    if plain.size <= last or stepped.size <= last:
        raise ValueError(f"need {last + 1} edges in both runs, have {plain.size} and {stepped.size}")
    change = stepped[:last + 1] - plain[:last + 1]
    final = float(np.mean(change[first + final_edges[0]:last + 1]))
    if abs(final) < 0.1 * PS:
        raise ValueError(f"the step moved the delay by only {final / PS:.3g} ps")
    return change[first:] / final, final


def pair_spread(rises, edge):
    """Spread of the eight tap-pair delays (tap 2j to tap 2j + 2) of one edge"""
    tap0 = measure._checked_edges(rises[0], "tap 0 rises")
    if tap0.size <= edge:
        raise ValueError(f"tap 0 has no rise for edge {edge}")
    pairs = np.diff(follow_edge(rises, tap0[edge]))
    return float(np.ptp(pairs)), pairs


def step_time():
    """Where tap 0 crosses on the step edge, three cell delays after the falling reference"""
    period = 1 / loop.F_REF
    return loop.FIRST_EDGE + STEP_EDGE * period + 3 * period / 16


def deck_values(setup, band, vc, step_at, code=loop.GAIN_MIDDLE, max_step=loop.LINE_STEP,
                final_edges=FINAL_EDGES):
    """Parameters of the running-line deck, plain or with the step"""
    count = STEP_EDGE + final_edges[1] + 1

    # Stop once the last counted edge has crossed a line locked to one period
    stop = loop.FIRST_EDGE + (count - 1 + LAST_EDGE_PERIODS) / loop.F_REF
    if step_at is None:
        return loop.line_values(setup, band, vc, stop, code, max_step=max_step)
    return loop.line_values(setup, band, vc, stop, code, step_at=step_at, step_v=STEP_V,
                            max_step=max_step)


def simulate(setup, name, values, part="bias path"):
    return loop.line_rises(setup, name, values, part)


def main():
    parser = argparse.ArgumentParser(description="bias-path bench")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    parser.add_argument("--out", default=None)
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--vc", type=float, default=None, help="lock point, found when not given")
    parser.add_argument("--gain", type=int, default=loop.GAIN_MIDDLE, help="gain code")
    args = parser.parse_args()

    if "SIGNOFF_DIR" in os.environ:
        setup = loop.from_signoff()
    else:
        folder = args.out or loop.ROOT / "build" / "bias_path" / args.corner
        setup = loop.standalone(args.corner, folder, set())
    print(f"bias-path bench at {setup.corner}, {setup.vdd} V, in {setup.folder}", flush=True)

    # Find the lock point on a running line
    period = 1 / loop.F_REF
    if args.band is None or args.vc is None:
        band, vc = loop.choose_preset(setup, period, args.gain)[:2]
    else:
        band, vc = args.band, args.vc
    print(f"band {band}, lock point {vc:.4f} V", flush=True)

    # Step vc where tap 0 crosses on the step edge, with and without the step
    step_at = step_time()
    with ThreadPoolExecutor(max_workers=2) as pool:
        plain, stepped = pool.map(lambda job: simulate(setup, *job), [
            ("plain", deck_values(setup, band, vc, None, args.gain, loop.MAX_STEP)),
            ("stepped", deck_values(setup, band, vc, step_at, args.gain, loop.MAX_STEP))])

    # Compare the two runs edge by edge
    count = STEP_EDGE + FINAL_EDGES[1] + 1
    d_plain = edge_delays(plain, count)
    d_step = edge_delays(stepped, count)
    shares, final = step_shares(d_plain, d_step, STEP_EDGE)
    offset = step_at - plain[0][STEP_EDGE]
    spreads = [pair_spread(plain, STEP_EDGE - n)[0] for n in range(1, SETTLED_CYCLES + 1)]
    running = d_plain[STEP_EDGE - 1]

    print(f"band = {band}")
    print(f"vc_lock_v = {vc:.4f}")
    print(f"step_after_tap0_ps = {offset / PS:.1f}")
    print(f"delay_change_ps = {final / PS:.2f}")
    for n, share in enumerate(shares[:4]):
        print(f"edge {n + 1} after the step carries {100 * share:.1f} %")
    print(f"first_edge_pct = {100 * shares[0]:.2f}")
    print(f"second_edge_pct = {100 * shares[1]:.2f}")
    print(f"pair_spread_ps = {max(spreads) / PS:.2f}")
    print(f"running_delay_ns = {running * 1e9:.4f}")
    print(f"cpu_minutes = {bench.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
