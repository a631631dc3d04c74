"""Closed-loop bench"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tekmel import bench, measure, rawfile

ROOT = Path(__file__).resolve().parent.parent

LEAVES = ["bias", "vic", "delay_cell", "combiner", "pfd", "cp", "window", "outbuf"]
F_REF = 62.5e6
CYCLES = 40
DELAY_ERROR = -0.3e-9
WARMUP = 8
FIRST_EDGE = 4e-9
SWEEP_WORKERS = 3
LOGIC_OHMS = 2000
LOGIC_LOAD = "2f"
LOGIC_EDGE = 100e-12
MAX_STEP = "10p"
LAG_STEP = "20p"
WINDOW = (0.32, 0.46)
MAX_DELAY_PERIODS = 3
TAPS = 17
GAIN_MIDDLE = 8

CORE_PINS = ("ref fclk fmon pre run track fclk_en trim1 trim0 gcal gain3 gain2 gain1 gain0 bias_en "
             "vc_high vc_low vc vdd 0")


class Setup:
    """Where the decks get their models and views"""

    def __init__(self, folder, header, leaves, hierarchy, vdd, corner):
        self.folder = Path(folder)
        self.header = header
        self.leaves = leaves
        self.hierarchy = hierarchy
        self.vdd = vdd
        self.corner = corner

    def includes(self):
        lines = [f".include {self.header}", f".include {self.leaves}"]
        lines += [f".include {path}" for path in self.hierarchy]
        return "\n".join(lines)


def from_signoff():
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench.write_spiceinit(folder)
    hierarchy = [ROOT / "cells" / "delay_line.spice", ROOT / "cells" / "tekmel_core.spice"]
    return Setup(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                 hierarchy, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])


def standalone(corner, folder, behavioural):
    """Schematic views, or behavioural ones for the blocks named"""
    folder = Path(folder).resolve()
    bench.prepare(folder, corner, cells=[])
    views = []
    for leaf in LEAVES:
        source = "behav" if leaf in behavioural else "cells"
        views.append(f".include {ROOT / source / (leaf + '.spice')}")
    (folder / "leaves.spice").write_text("\n".join(views) + "\n")
    line = "behav" if "delay_cell" in behavioural else "cells"
    hierarchy = [ROOT / line / "delay_line.spice", ROOT / "cells" / "tekmel_core.spice"]
    vdd = bench.CORNERS[corner]["vdd"]
    return Setup(folder, folder / "header.spice", folder / "leaves.spice", hierarchy, vdd, corner)


def loads():
    """Spine pi, logic inputs"""
    return "\n".join([
        "cnear fclk 0 1p",
        "rspine fclk far 50",
        "cfar far 0 1p",
        "cmon fmon 0 5f",
        "chigh vc_high 0 5f",
        "clow vc_low 0 5f",
    ])


def gain_levels(code, vdd):
    """Gain code bits as logic levels, gain3 first"""
    if not 0 <= code <= 15:
        raise ValueError(f"gain code {code} is outside 0 to 15")
    return [(f"gain{bit}", vdd if code >> bit & 1 else 0) for bit in (3, 2, 1, 0)]


def sources(setup, band, run, track, gain=GAIN_MIDDLE):
    """Supply, reference behind its source impedance, and the logic's stand-ins"""
    period = 1 / F_REF
    vdd = setup.vdd
    trim1 = vdd if band >= 2 else 0
    trim0 = vdd if band % 2 else 0
    lines = [
        f"vsupply vdd 0 {vdd}",
        f"vsource src 0 pulse({vdd} 0 {FIRST_EDGE:.3e} 150p 150p "
        f"{period / 2 - 150e-12:.6e} {period:.6e})",
        "rsource src ref 100",
    ]

    # Drive each control like a logic output, with real edges behind its own resistance
    controls = [("run", run), ("pre", 0), ("track", track), ("fclk_en", vdd),
                ("bias_en", vdd), ("trim1", trim1), ("trim0", trim0), ("gcal", 0)]
    controls += gain_levels(gain, vdd)
    for name, value in controls:
        lines.append(f"v{name} {name}_drv 0 {value}")
        lines.append(f"r{name} {name}_drv {name} {LOGIC_OHMS}")
        lines.append(f"c{name} {name} 0 {LOGIC_LOAD}")
    return "\n".join(lines)


def ramp(value, at, vdd):
    """A logic edge from low to high at the given time"""
    if value:
        return f"pwl(0 0 {at:.6e} 0 {at + LOGIC_EDGE:.6e} {vdd})"
    return "0"


def delay_deck(setup, band, vc, stop, edge):
    """Tap 0 to tap 16 delay of one reference edge at one band and vc"""
    return f"""tekmel delay point
{setup.includes()}
{bench.OPTIONS}
{sources(setup, band, run=0, track=0)}
* Hold vc through 10 ohm: an ideal source straight on the pump's node collapsed the time step at slow
vvc vc_hold 0 {vc:.5f}
rhold vc_hold vc 10
xcore {CORE_PINS} tekmel_core
{loads()}
.control
tran 20p {stop:.4e}
{follow_edge(setup.vdd / 2, edge)}
.endc
.end
"""


def follow_edge(half, edge):
    """Control lines that follow one rising edge from tap 0 to tap 16, two taps at a time

    Each even tap's rise is the first after the one before, so a pulse that dies
    in the line shows as a hop of a period instead of a delay a period long.
    """
    lines = ["let rise_tap0 = -1",
             f"meas tran rise_tap0 when v(xcore.tap0)={half} rise={edge}",
             'echo "rise_tap0 = $&rise_tap0"']
    for tap in range(2, TAPS, 2):
        lines += [f"let rise_tap{tap} = -1",
                  f"meas tran rise_tap{tap} when v(xcore.tap{tap})={half} rise=1 td=$&rise_tap{tap - 2}",
                  f'echo "rise_tap{tap} = $&rise_tap{tap}"']
    return "\n".join(lines)


def chain_delay(times, period):
    """Tap 0 to tap 16 delay from the rises of the even taps, or an error naming the lost pulse"""
    times = np.asarray(times, dtype=float)
    if times.size != TAPS // 2 + 1 or not np.all(np.isfinite(times)) or np.any(times <= 0):
        raise RuntimeError(f"no delay: the even taps' rises are {times}")
    # Allow a hop up to half a period, four times the longest line's two-cell delay
    hops = np.diff(times)
    lost = np.nonzero((hops <= 0) | (hops > period / 2))[0]
    if lost.size:
        tap = 2 * int(lost[0])
        raise RuntimeError(f"the pulse was lost between tap {tap} and tap {tap + 2} "
                           f"({hops[lost[0]] * 1e9:.2f} ns)")
    return float(times[-1] - times[0])


def delays(setup, points, stop, edge):
    """Run delay points side by side, one ngspice process and folder each"""
    def one(point):
        band, vc = point
        folder = setup.folder / f"delay_b{band}_{vc * 1e3:.0f}mv_e{edge}"
        folder.mkdir(parents=True, exist_ok=True)
        bench.write_spiceinit(folder)
        deck = folder / "delay.sp"
        deck.write_text(delay_deck(setup, band, vc, stop, edge))
        figures, _ = bench.run_deck(deck, folder, measures_may_fail=True)
        return [figures.get(f"rise_tap{tap}", -1) for tap in range(0, TAPS, 2)]

    with ThreadPoolExecutor(max_workers=SWEEP_WORKERS) as pool:
        rises = list(pool.map(one, points))

    # A point without a delay means the edge died in the line or never arrived
    results = []
    for (band, vc), times in zip(points, rises):
        try:
            delay = chain_delay(times, 1 / F_REF)
        except RuntimeError as error:
            raise RuntimeError(f"edge {edge} at band {band}, vc {vc:.4f} V: {error}") from None
        print(f"band {band}, vc {vc:.4f} V, edge {edge}: {delay * 1e9:.3f} ns", flush=True)
        results.append(delay)
    return results


def choose_preset(setup, period):
    """Band as the logic's search finds it, then vc for lock and for the delay error"""
    low, high = (share * setup.vdd for share in WINDOW)
    vcs = np.array([low, 0.5 * (low + high), high])

    # Step down from the fastest band, as the search does, until the window holds the period
    # Every delay is timed on the edge after the warm-up, because the first edge
    # through a quiet line runs faster than a running line. A band slower than the
    # one chosen is never run, so its pulse cannot fail a search that never reaches it.
    edge = WARMUP + 1
    stop = FIRST_EDGE + (WARMUP + MAX_DELAY_PERIODS) * period
    for band in range(3, -1, -1):
        values = np.array(delays(setup, [(band, vc) for vc in vcs], stop=stop, edge=edge))
        if np.any(np.diff(values) >= 0):
            raise RuntimeError(f"delay of band {band} is not falling with vc: {values}")
        if values[0] < period:
            continue
        if values[-1] > period:
            raise RuntimeError(f"{period * 1e9:.2f} ns falls between band {band} and band {band + 1}")

        # Refine inside the interval that holds the period, where the curve may bend
        # A running line slows sharply once its delay nears the period, so a
        # straight line across a third of the window misplaces the preset.
        side = int(np.searchsorted(-values, -period)) - 1
        inner = np.linspace(vcs[side], vcs[side + 1], 4)[1:3]
        more = delays(setup, [(band, vc) for vc in inner], stop=stop, edge=edge)
        vcs = np.concatenate([vcs, inner])
        values = np.concatenate([values, more])
        order = np.argsort(vcs)
        vcs, values = vcs[order], values[order]
        if np.any(np.diff(values) >= 0):
            raise RuntimeError(f"delay of band {band} is not falling with vc: {values}")
        lock, preset = preset_points(vcs, values, period)
        if preset != preset:
            raise RuntimeError(f"band {band} has no preset for {DELAY_ERROR * 1e9:+.1f} ns")
        near = slice(max(side, 0), side + 4)
        slope = float(np.polyfit(vcs[near], values[near], 1)[0])
        return band, lock, preset, slope, (vcs, values)
    raise RuntimeError(f"no band reaches {period * 1e9:.2f} ns inside the window")


def preset_points(vcs, delays_s, period):
    """vc at which the delay equals the period, and vc for the start's delay error"""
    order = np.argsort(delays_s)
    x = np.asarray(delays_s)[order]
    y = np.asarray(vcs)[order]
    lock = float(np.interp(period, x, y, left=np.nan, right=np.nan))
    preset = float(np.interp(period + DELAY_ERROR, x, y, left=np.nan, right=np.nan))
    return lock, preset


def arm_time():
    """Raise run half a period before the first counted tap 0 edge"""
    return FIRST_EDGE + (WARMUP - 0.5) / F_REF


def loop_deck(setup, band, preset):
    arm = arm_time()
    stop = FIRST_EDGE + (WARMUP + CYCLES + 1.5) / F_REF
    run = ramp(1, arm, setup.vdd)
    return f"""tekmel closed loop
{setup.includes()}
{bench.OPTIONS}
{sources(setup, band, run=run, track=setup.vdd)}
xcore {CORE_PINS} tekmel_core
{loads()}
.ic v(vc)={preset:.5f}
.control
set filetype=binary
save v(xcore.tap0) v(xcore.tap16) v(far) v(vc) i(vsupply)
tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}
write loop.raw
.endc
.end
"""


def run(setup, name, text, measures_may_fail=False):
    deck = setup.folder / name
    deck.write_text(text)
    started = time.time()
    _, log = bench.run_deck(deck, setup.folder,
                            measures_may_fail=measures_may_fail)
    print(f"{name} done in {time.time() - started:.0f} s", flush=True)
    return log


def figures(setup, raw):
    return figures_of(rawfile.read(raw), setup.vdd)


def figures_of(data, vdd):
    """Loop figures from the saved traces, counted from the first tap 0 edge after run rises"""
    t = data["time"]
    half = vdd / 2
    tap0 = measure.crossings(t, data["v(xcore.tap0)"], half, "rise")
    tap0 = tap0[tap0 > arm_time()]
    tap16 = measure.crossings(t, data["v(xcore.tap16)"], half, "rise")

    # Take the output at the spine's far end, where the fabric sees it
    rise = measure.crossings(t, data["v(far)"], half, "rise")
    fall = measure.crossings(t, data["v(far)"], half, "fall")
    result = measure.loop_figures(tap0, tap16, rise, n_cycles=CYCLES, t_out_fall=fall,
                                  start_error=DELAY_ERROR)

    settled = tap0[CYCLES - 10:CYCLES + 1]
    result["power_mw"] = measure.power_mw(t, data["i(vsupply)"], vdd, settled[0], settled[-1])
    return result


def agreement_runs(setup, band, lock):
    """Pump current, loop capacitance and the bias path's step at the lock point"""
    from tekmel import bias_path, model_bench

    blocks = model_bench.Setup(setup.folder / "model", setup.header, setup.leaves,
                               setup.vdd, setup.corner)
    folder, _ = model_bench.simulate(blocks, "pump", model_bench.pump_deck(blocks))
    pump = model_bench.read_table(folder / "pump.txt", 2)
    icp = 0.5 * (np.interp(lock, pump[:, 0], pump[:, 1]) + np.interp(lock, pump[:, 0], pump[:, 2]))
    _, printed = model_bench.simulate(blocks, "cap", model_bench.cap_deck(blocks))
    cap = model_bench.need(printed, "loop_cap", "cap")
    _, printed = model_bench.simulate(blocks, "pfd", model_bench.pfd_deck(blocks))
    detector = model_bench.detector_table(printed)

    # Step vc on a running line at the lock point, with a coarser step than the loop's
    at = bias_path.step_time()
    plain = bias_path.simulate(setup, "lag_plain", bias_path.deck(setup, band, lock, None, LAG_STEP))
    stepped = bias_path.simulate(setup, "lag_step", bias_path.deck(setup, band, lock, at, LAG_STEP))
    count = bias_path.STEP_EDGE + bias_path.FINAL_EDGES[1] + 1
    shares, change = bias_path.step_shares(bias_path.edge_delays(plain, count),
                                           bias_path.edge_delays(stepped, count),
                                           bias_path.STEP_EDGE)
    lag = [float(min(max(x, 0.0), 1.2)) for x in shares[:6]]
    print(f"near lock: Icp {icp * 1e6:.2f} uA, loop capacitance {cap * 1e12:.3f} pF, "
          f"bias path {', '.join(f'{100 * x:.1f} %' for x in lag)} of {change * 1e12:.1f} ps",
          flush=True)
    gains = np.diff(detector[1]) / np.diff(detector[0])
    print(f"detector gain {', '.join(f'{g:.2f}' for g in gains)} between "
          f"{', '.join(f'{e * 1e12:.0f}' for e in detector[0])} ps", flush=True)
    return icp, cap, lag, detector


def agreement(setup, band, points, runs, result):
    """The model started from the transistor loop's first error, compared with it"""
    from model import tekmel_model

    icp, cap, lag, detector = runs
    vcs, values = points
    params = tekmel_model.near_lock(band, vcs, values, icp, cap, lag, setup.vdd,
                                    detector=detector, header=f"loop bench at {setup.corner}")
    e = np.asarray(result["errors_ps"]) * 1e-12
    pct, e_model = tekmel_model.compare_with_transistor(params, band, F_REF, e, result["s_ps"] * 1e-12)
    print("cycle  transistor  model (ps)")
    for n in range(0, e.size, 5):
        print(f"{n:5d}  {e[n] * 1e12:10.1f}  {e_model[n] * 1e12:10.1f}")
    return pct


def main():
    parser = argparse.ArgumentParser(description="closed-loop bench")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    parser.add_argument("--out", default=None)
    parser.add_argument("--behavioural", default="",
                        help="comma-separated leaf blocks to take from behav/ (or 'all')")
    args = parser.parse_args()

    if "SIGNOFF_DIR" in os.environ:
        setup = from_signoff()
    else:
        names = LEAVES if args.behavioural == "all" else [
            name for name in args.behavioural.split(",") if name]
        folder = args.out or ROOT / "build" / "loop" / args.corner
        setup = standalone(args.corner, folder, set(names))
    print(f"loop bench at {setup.corner}, {setup.vdd} V, in {setup.folder}", flush=True)

    # Find the band and the preset
    band, lock, preset, slope, points = choose_preset(setup, 1 / F_REF)
    print(f"band {band}, lock near {lock:.4f} V, preset {preset:.4f} V, "
          f"slope {slope * 1e9:.2f} ns/V", flush=True)

    # Run the loop, and beside it the block figures that the model needs
    with ThreadPoolExecutor(max_workers=2) as pool:
        model_job = pool.submit(agreement_runs, setup, band, lock)
        run(setup, "loop.sp", loop_deck(setup, band, preset))
        runs = model_job.result()
    result = figures(setup, setup.folder / "loop.raw")

    print(f"band = {band}")
    print(f"vc_preset_v = {preset:.4f}")
    print(f"delay_slope_ns_per_v = {slope * 1e9:.3f}")
    for key in ("locked", "spe_ps", "dj_pp_ps", "dj_raw_ps", "power_mw", "spur_dbc",
                "beta", "residual_ps", "tail30_ps"):
        if key in result:
            print(f"{key} = {result[key]:.6g}")

    # Compare with the model; a comparison that cannot be made prints no figure
    try:
        print(f"step_error_pct = {agreement(setup, band, points, runs, result):.4g}")
    except ValueError as error:
        print(f"no step_error_pct: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
