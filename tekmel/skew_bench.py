"""Combiner skew bench"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from tekmel import bench, measure, rawfile

PS = 1e-12
PERIOD = 16e-9
FIRST_EDGE = 2e-9
CYCLES = 3
EDGES = 8
DECK = bench.ROOT / "benches" / "combiner_skew.sp"
RAW = "combiner_skew.raw"
LEAVES = ("delay_cell", "outbuf")


def skew_ps(edges, period=PERIOD):
    """Spread of the eight edges' deviations from their slots j*period/8, in ps"""
    edges = measure._checked_edges(edges, "edges")
    if edges.size != EDGES:
        raise ValueError(f"{edges.size} edges, {EDGES} needed")
    if not period > 0:
        raise ValueError(f"period {period!r} is not positive")
    deviation = edges - np.arange(EDGES) * period / EDGES
    return float(np.ptp(deviation)) / PS


def cycle_edges(t_start, t_rise, after, period=PERIOD):
    """The eight rises of one cycle, from the first start edge at or after a time

    A rise belongs to the cycle when it falls within one period of the start edge.
    Each must lie in its own slot, so a lost or doubled edge cannot shift the rest.
    """
    t_start = measure._checked_edges(t_start, "start edges")
    t_rise = measure._checked_edges(t_rise, "rising edges")
    later = t_start[t_start >= after]
    if later.size == 0:
        raise ValueError(f"no start edge after {after:.6g} s")
    start = float(later[0])
    edges = t_rise[(t_rise >= start) & (t_rise < start + period)]
    if edges.size != EDGES:
        raise ValueError(f"{edges.size} rising edges in the cycle from {start:.6g} s, {EDGES} expected")

    # Check each edge against its slot
    slot = period / EDGES
    offset = edges - start - np.arange(EDGES) * slot
    stray = np.flatnonzero((offset < 0) | (offset >= slot))
    if stray.size:
        j = int(stray[0])
        raise ValueError(f"edge {j} at {edges[j]:.6g} s lies outside its slot "
                         f"({offset[j] / PS:.1f} ps after it opens)")
    return edges


def traces(path, vdd):
    """Rises of ck and of the even taps at half supply"""
    data = rawfile.read(path)
    names = ["time", "v(ck)"] + [f"v(tap{k})" for k in range(0, 2 * EDGES + 1, 2)]
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    t = data["time"]
    half = vdd / 2
    ck = measure.crossings(t, data["v(ck)"], half, "rise")
    taps = [measure.crossings(t, data[f"v(tap{k})"], half, "rise") for k in range(0, 2 * EDGES + 1, 2)]
    return ck, taps


def cycle_figures(ck, taps, cycle, period=PERIOD, first_edge=FIRST_EDGE):
    """Skew of ck, and of the firing taps that feed it, in one cycle"""
    after = first_edge + cycle * period
    edges = cycle_edges(taps[0], ck, after, period)

    # The firing tap of edge j is tap 2j, taken at its first rise after tap 2j - 2
    fired = [float(taps[0][taps[0] >= after][0])]
    for tap, rises in enumerate(taps[1:EDGES], 1):
        later = rises[rises > fired[-1]]
        if later.size == 0:
            raise ValueError(f"tap {2 * tap} never rises after tap {2 * tap - 2}")
        fired.append(float(later[0]))
    return skew_ps(edges, period), skew_ps(fired, period), edges


def figures(path, vdd, cycle=CYCLES - 1, period=PERIOD, first_edge=FIRST_EDGE):
    """Figures of one cycle of a saved trace"""
    ck, taps = traces(path, vdd)
    return cycle_figures(ck, taps, cycle, period, first_edge)


def setup(args):
    """Run folder, header, netlist and supply, from sign-off or made here"""
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        bench.write_spiceinit(folder)
        return folder, header, netlist, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
    folder = Path(args.out or bench.ROOT / "build" / "skew" / args.corner).resolve()
    bench.prepare(folder, args.corner, cells=[])
    netlist = bench.ROOT / "cells" / "combiner.spice"
    return folder, folder / "header.spice", netlist, bench.CORNERS[args.corner]["vdd"], args.corner


def main():
    parser = argparse.ArgumentParser(description="combiner skew bench")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    folder, header, netlist, vdd, corner = setup(args)
    for path in (header, netlist):
        if not path.is_file():
            print(f"no file {path}", file=sys.stderr)
            return 1
    print(f"combiner skew bench at {corner}, {vdd} V, in {folder}", flush=True)

    # Write the views that the deck includes
    lines = [f".include {header}", f".param vdd={vdd}", f".include {netlist}"]
    lines += [f".include {bench.ROOT / 'cells' / (leaf + '.spice')}" for leaf in LEAVES]
    (folder / "views.spice").write_text("\n".join(lines) + "\n")

    # Simulate and time the edges of the last cycle
    try:
        printed, _ = bench.run_deck(DECK, folder)
        ck, taps = traces(folder / RAW, vdd)
        skew, tap_skew, edges = cycle_figures(ck, taps, CYCLES - 1)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"combiner skew bench failed: {error}", file=sys.stderr)
        return 1

    # Show the cycle before as a check of settling
    if CYCLES > 1:
        try:
            before = cycle_figures(ck, taps, CYCLES - 2)
            print(f"cycle {CYCLES - 2}: ck skew {before[0]:.3f} ps, firing taps {before[1]:.3f} ps",
                  flush=True)
        except ValueError as error:
            print(f"cycle {CYCLES - 2}: {error}", flush=True)
    print(f"cycle {CYCLES - 1}: ck skew {skew:.3f} ps, firing taps {tap_skew:.3f} ps", flush=True)

    # Check the deck's own timing of the last cycle against the trace
    deck_edges = [printed.get(f"ck_rise_{j}", np.nan) for j in range(EDGES)]
    if not np.allclose(deck_edges, edges, rtol=0, atol=0.5 * PS):
        print(f"the deck's ck edges {deck_edges} differ from the trace's {list(edges)}", file=sys.stderr)
        return 1
    print(f"tap_skew_ps = {tap_skew:.4g}")
    print(f"latency_ps = {(edges[0] - printed.get('tap0_rise', np.nan)) / PS:.4g}")
    print(f"skew_ps = {skew:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
