"""Random jitter bench"""

import argparse
import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import tekmel_model
from tekmel import bench, loop, measure, noise, rawfile

ROOT = Path(__file__).resolve().parent.parent

F_REF = 62.5e6

# Assume a crystal reference with a flat phase-noise floor of -150 dBc/Hz from
# 10 kHz. It is a stated input, printed with the figures. Through the loop it
# gives 0.7 ps, so even a floor 10 dB higher (2.2 ps) moves a 12 ps total by
# about 0.2 ps.
REFERENCE_FLOOR_DBC = -150.0

# Detector deck's phase errors, the loop bench's gain span either side of zero.
# Stop 2 ns before the loop bench's detector run, about 1 ns after the timed
# pair's gates have closed.
DETECTOR_OFFSETS_PS = (-10, 10)
DETECTOR_STOP = 22e-9

F_LOW = 10e3
F_HIGH = 250e6
GRID_POINTS = 2000

# Kick from the cycle after the first reference edge, and stop once the last
# kicked edge, the falling one launched half a period after the last rising one,
# has reached tap 16 about 1.2 periods after its launch. The second edge is
# already a running line's, and each shift is read against the same edge of
# the baseline, so a second warm-up cycle would only add run time.
WARMUP = 1
KICKED_CYCLES = 3
FLIGHT = 0.9

# Kick taps 2, 6, 10 and 14 on both edge families, each kick read from the tap
# before to the tap after it, and the buffer nodes on the rising output edges of
# taps 0, 4, 8 and 12, read at the spine's far end less the shift of their tap
LINE_TAPS = (2, 6, 10, 14)
LINE_OFFSETS = np.linspace(-1.4, 1.0, 12)
BUFFER_TAPS = (0, 4, 8, 12)
BUFFER_OFFSETS = (-1.2, -0.6, 0.0, 0.6)

# Size every kick at a few percent of its node's charge or less, for a shift of
# 3 to 10 ps. The buffer nodes carry 0.5 to 6 mA, the cells about 30 uA. Only
# the shift over the charge is used, so the size does not move the figure while
# the shift stays linear in it.
LINE_CHARGE = 0.2e-15
BUFFER_NODES = {"ckb": ("fall", 2e-15), "g": ("rise", 2e-15), "gb": ("fall", 20e-15)}
KICK_RISE = 5e-12
KICK_FLAT = 10e-12

# Kick sources in the running-line deck
SOURCE_NODES = {**{f"tap{m}": f"tap{m}" for m in LINE_TAPS},
                **{name: f"xbuf.{name}" for name in BUFFER_NODES}}

NOISE_NODES = ("vic_vbn", "vic_vbp", "pump", "cell_fall", "cell_rise") + tuple(
    f"{name}_{edge}" for name, (edge, _) in BUFFER_NODES.items())


def band_ends(setup, period, code):
    """Band the search selects, the delays at its window ends, and vc aimed at the period

    Each band is timed at V_lo alone until one is slow enough there, and only
    that band at V_hi, which saves a run for every band passed over.
    """
    ends = [share * setup.vdd for share in loop.WINDOW]
    stop = loop.FIRST_EDGE + (loop.DELAY_EDGE - 1 + loop.MAX_DELAY_PERIODS) * period
    for band in range(3, -1, -1):
        low = loop.delays(setup, [(band, ends[0])], stop=stop, edge=loop.DELAY_EDGE, code=code)[0]
        if low < period:
            continue
        high = loop.delays(setup, [(band, ends[1])], stop=stop, edge=loop.DELAY_EDGE, code=code)[0]
        if high >= low:
            raise RuntimeError(f"delay of band {band} is not falling with vc: {low} to {high}")
        if high > period:
            raise RuntimeError(f"{period * 1e9:.2f} ns falls between band {band} and band {band + 1}")
        return band, ends, [low, high], loop.aim(ends, [low, high], [period])[0]
    raise RuntimeError(f"no band reaches {period * 1e9:.2f} ns inside the window")


def kick_stop(period):
    return loop.FIRST_EDGE + (WARMUP + KICKED_CYCLES + FLIGHT) * period


def pulse_text(kicks):
    """PWL points of one source's kicks, given as (centre, charge)"""
    points = ["0 0"]
    for centre, charge in sorted(kicks):
        start = centre - KICK_RISE - KICK_FLAT / 2
        level = charge / (KICK_RISE + KICK_FLAT)
        for at, value in ((start, 0), (start + KICK_RISE, level),
                          (start + KICK_RISE + KICK_FLAT, level),
                          (start + 2 * KICK_RISE + KICK_FLAT, 0)):
            points.append(f"{at:.6e} {value:.6e}")
    times = [float(point.split()[0]) for point in points]
    if np.any(np.diff(times) <= 0):
        raise ValueError("two kicks on one node overlap")
    return " ".join(points)


def sources_text(kicks):
    """Kick sources of noise_kick.sp, one for each node, each pushing charge in"""
    lines = ["* Charge kicks"]
    for name, node in SOURCE_NODES.items():
        if kicks.get(name):
            lines.append(f"ikick_{name} 0 {node} pwl({pulse_text(kicks[name])})")
        else:
            lines.append(f"ikick_{name} 0 {node} dc 0")
    return "\n".join(lines) + "\n"


def kick_run(setup, name, band, vc, code, kicks):
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise_kick_sources.spice").write_text(sources_text(kicks))
    values = loop.line_values(setup, band, vc, kick_stop(1 / F_REF), code)
    values = {key: value for key, value in values.items() if key not in ("step_at", "step_v")}
    folder, _ = loop.spice(setup, name, "noise_kick.sp", values, "kick transients")
    return rawfile.read(folder / "kick.raw")


class Edges:
    """Crossings of the saved nodes of one kick run"""

    def __init__(self, data, vdd):
        self.data = data
        self.vdd = vdd
        half = vdd / 2
        self.t = data["time"]
        self.cross = {}
        names = [f"tap{m}" for m in range(loop.TAPS)] + list(BUFFER_NODES) + ["far"]
        for name in names:
            key = f"v({name})" if name.startswith("tap") or name == "far" else f"v(xbuf.{name})"
            if key not in data:
                raise RuntimeError(f"the kick run saved no {key}")
            for edge in ("rise", "fall"):
                self.cross[name, edge] = measure.crossings(self.t, data[key], half, edge)

    def trace(self, name):
        key = f"v({name})" if name.startswith("tap") or name == "far" else f"v(xbuf.{name})"
        return self.data[key]

    def family(self, edge, start, period):
        """Crossing of every tap for the edge that crosses tap 0 in the given direction at start"""
        other = "fall" if edge == "rise" else "rise"
        crossings = [self.cross[f"tap{m}", edge if m % 2 == 0 else other] for m in range(loop.TAPS)]
        return noise.follow_family(crossings, start, period / 4)

    def after(self, name, edge, at, within):
        later = self.cross[name, edge][self.cross[name, edge] > at]
        if later.size == 0 or later[0] - at > within:
            raise RuntimeError(f"no {edge} of {name} within {within * 1e12:.0f} ps of {at:.6g} s")
        return float(later[0])


def kicked_edges(base, period):
    """Tap times of both families for every kicked cycle of the baseline"""
    cycles = []
    for cycle in range(KICKED_CYCLES):
        launch = loop.FIRST_EDGE + (WARMUP + cycle) * period
        families = {}
        for edge in ("rise", "fall"):
            tap0 = base.cross["tap0", edge]
            start = tap0[tap0 > launch]
            if start.size == 0:
                raise RuntimeError(f"tap 0 has no {edge} after {launch:.6g} s")
            families[edge] = base.family(edge, start[0], period)
        cycles.append(families)
    return cycles


def plan_kicks(base, period):
    """Kick times and charges by source, and what each kick is read against"""
    low, high = 0.2 * base.vdd, 0.8 * base.vdd
    cycles = kicked_edges(base, period)
    kicks = {}
    plan = []

    # Delay cells, each offset once on each family
    for edge in ("rise", "fall"):
        for index, fraction in enumerate(LINE_OFFSETS):
            cycle, slot = divmod(index, len(LINE_TAPS))
            tap = LINE_TAPS[slot]
            times = cycles[cycle][edge]
            node_edge = edge if tap % 2 == 0 else ("fall" if edge == "rise" else "rise")
            width = noise.transition_time(base.t, base.trace(f"tap{tap}"), low, high, times[tap], node_edge)
            centre = times[tap] + fraction * width
            kicks.setdefault(f"tap{tap}", []).append((centre, LINE_CHARGE))
            plan.append(dict(kind="cell", node=f"tap{tap}", edge=node_edge, charge=LINE_CHARGE,
                             offset=centre - times[tap], before=(f"tap{tap - 1}", times[tap - 1]),
                             after=(f"tap{tap + 1}", times[tap + 1]), family=edge))

    # Buffer nodes on the rising output edges of unkicked taps
    for cycle, (name, (node_edge, charge)) in enumerate(BUFFER_NODES.items()):
        times = cycles[cycle]["rise"]
        for tap, fraction in zip(BUFFER_TAPS, BUFFER_OFFSETS):
            crossing = base.after(name, node_edge, times[tap], period / 8)
            width = noise.transition_time(base.t, base.trace(name), low, high, crossing, node_edge)
            centre = crossing + fraction * width
            far = base.after("far", "rise", crossing, period / 8)
            kicks.setdefault(name, []).append((centre, charge))
            plan.append(dict(kind="buffer", node=name, edge=node_edge, charge=charge,
                             offset=centre - crossing, before=(f"tap{tap}", times[tap]),
                             after=("far", far), family="rise"))
    return kicks, plan


def shifts(base, kicked, plan):
    """Impulse sensitivity of each kick in s/C, the read-out edge's shift less the reference edge's"""
    rows = []
    for kick in plan:
        before_name, before_at = kick["before"]
        after_name, after_at = kick["after"]
        before_edge = kick["family"] if int(before_name[3:]) % 2 == 0 else (
            "fall" if kick["family"] == "rise" else "rise")
        if after_name == "far":
            after_edge = "rise"
        else:
            after_edge = kick["family"] if int(after_name[3:]) % 2 == 0 else (
                "fall" if kick["family"] == "rise" else "rise")
        moved = (noise.kick_shift(base.cross[after_name, after_edge],
                                  kicked.cross[after_name, after_edge], after_at)
                 - noise.kick_shift(base.cross[before_name, before_edge],
                                    kicked.cross[before_name, before_edge], before_at))
        rows.append({**kick, "shift": moved, "isf": moved / kick["charge"]})
    return rows


def sensitivities(rows):
    """Integrals of the sensitivity and its square for each node and edge"""
    result = {}
    groups = {}
    for row in rows:
        key = "cell" if row["kind"] == "cell" else row["node"]
        groups.setdefault((key, row["edge"]), []).append(row)
    for (key, edge), group in sorted(groups.items()):
        offsets = [row["offset"] for row in group]
        values = [row["isf"] for row in group]
        result[key, edge] = noise.isf_integrals(offsets, values)
        print(f"sensitivity of {key} ({edge}): " + ", ".join(
            f"{row['offset'] * 1e12:.0f} ps {row['shift'] * 1e12:+.2f} ps"
            for row in sorted(group, key=lambda r: r["offset"])), flush=True)
    return result


def noise_values(setup, band, vc, code):
    values = {"vdd": setup.vdd, "vc": vc}
    values.update(loop.trim_levels(band, setup.vdd))
    values.update(loop.gain_levels(code, setup.vdd))
    return values


def read_noise(folder, grid):
    """Noise densities of the operating-point deck on the grid"""
    spectra = {}
    for name in NOISE_NODES:
        path = folder / f"noise_{name}.raw"
        f, density = noise.read_spectrum(path)
        spectra[name] = noise.on_grid(f, density, grid)
        if name.startswith("vic_"):
            f, referred = noise.read_spectrum(path, "inoise_spectrum")
            spectra[name + "_vc"] = noise.on_grid(f, referred, grid)
    return spectra


def vic_referred(spectra):
    """Noise on the bias lines referred to vc by their low-frequency gain

    Both lines are taken as moving together. Above the line drivers' crossover
    the gain from vc falls, and the noise referred at each frequency would grow
    with it although the lines carry less.
    """
    referred = 0
    for line in ("vbn", "vbp"):
        gain = spectra[f"vic_{line}"][0] / spectra[f"vic_{line}_vc"][0]
        referred = referred + 0.5 * spectra[f"vic_{line}"] / gain
    return referred ** 2


def calibrate(setup):
    """Count and code of the loop bench's transistor calibration at the bench's corner"""
    try:
        return loop.transistor_calibration(setup)
    except KeyError as error:
        raise RuntimeError(f"the calibration run saved no {error.args[0]}") from None


def detector_inputs(printed):
    """Small-signal gain within 10 ps of lock and the reset pulse, from the detector deck's prints

    The reset pulse is the mean of the UP gate at -10 ps and the DN gate at
    +10 ps. Each is the gate of the input that sets last, which the reset alone
    ends, so both switches conduct for that long.
    """
    names = [f"width_{loop.offset_name(offset)}_ps" for offset in DETECTOR_OFFSETS_PS]
    for name in names + ["reset_up_ps", "reset_dn_ps"]:
        if name not in printed:
            raise RuntimeError(f"the detector run printed no {name}")
        if not np.isfinite(printed[name]):
            raise RuntimeError(f"the detector run printed {name} = {printed[name]}")
    errors = np.array(DETECTOR_OFFSETS_PS, dtype=float) * noise.PS
    widths = np.array([printed[name] for name in names]) * noise.PS
    gain = loop.detector_gain(errors, widths)
    if not gain > 0:
        raise RuntimeError(f"detector gain {gain:.4g}: the UP less DN width does not grow with the error")
    up, down = printed["reset_up_ps"] * noise.PS, printed["reset_dn_ps"] * noise.PS
    if not up > 0 or not down > 0:
        raise RuntimeError(f"reset gates of {up / noise.PS:.4g} and {down / noise.PS:.4g} ps")
    return gain, 0.5 * (up + down)


def detector_run(setup, band, vc, code):
    values = loop.detector_values(setup, band, code)
    values.update(vc=vc, stop=DETECTOR_STOP)
    _, printed = loop.spice(setup, "pfd", "noise_pfd.sp", values, "detector")
    return detector_inputs(printed)


def check_slope(slope):
    """Refuse a delay that does not fall as vc rises, which would flip every loop figure"""
    if not np.isfinite(slope) or not slope < 0:
        raise RuntimeError(f"delay slope {slope * 1e9:.4g} ns/V: the delay must fall as vc rises")
    return slope


def loop_figures(setup, band, vc, lock, code):
    """Pump current at the lock point and the capacitance on vc"""
    _, printed = loop.spice(setup, "cap", "loop_cap.sp", loop.core_values(setup, code), "capacitance")
    if not np.isfinite(printed.get("loop_cap", np.nan)):
        raise RuntimeError("capacitance run printed no loop_cap")
    folder, _ = loop.spice(setup, "pump", "loop_pump.sp", loop.pump_values(setup, code), "pump")
    centre = 0.5 * sum(loop.WINDOW) * setup.vdd
    table = loop.read_print(folder / "pump.txt", loop.PUMP_COLUMNS)
    icp, _, _, _ = loop.pump_figures(table, lock, centre)
    return icp, printed["loop_cap"]


def estimate(grid, spectra, found, detector_gain, reset, icp, cap, slope):
    """Loop gain, then each source's density and jitter at the output edges"""
    beta = loop.beta_small(detector_gain, icp, slope, cap)
    cell = {edge: noise.Node(spectra[f"cell_{edge}"], *found["cell", edge]) for edge in ("rise", "fall")}
    buffer = [noise.Node(spectra[f"{name}_{edge}"], *found[name, edge])
              for name, (edge, _) in BUFFER_NODES.items()]
    inputs = noise.Inputs(f=grid, f_ref=F_REF, beta=beta, detector_gain=detector_gain, icp=icp,
                          slope=slope, reset_s=reset, cell_rise=cell["rise"],
                          cell_fall=cell["fall"], buffer=buffer, pump=spectra["pump"],
                          vic=vic_referred(spectra), reference_dbc=REFERENCE_FLOOR_DBC)
    densities, jitter = noise.combine(inputs, F_LOW, F_HIGH)
    return beta, densities, jitter


def write_spectra(path, grid, densities):
    names = list(densities)
    table = np.column_stack([grid] + [densities[name] for name in names])
    header = "frequency_hz," + ",".join(f"{name}_s2_per_hz" for name in names)
    np.savetxt(path, table, delimiter=",", header=header, comments="", fmt="%.6e")


def main():
    parser = argparse.ArgumentParser(description="random jitter estimate at one corner")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    parser.add_argument("--out", default=None)
    parser.add_argument("--workers", type=int, default=loop.NGSPICE_AT_ONCE, choices=(1, 2),
                        help="ngspice runs at once")
    args = parser.parse_args()
    loop.set_reference(F_REF)
    if "SIGNOFF_DIR" in os.environ:
        setup = loop.from_signoff()
    else:
        setup = loop.standalone(args.corner, args.out or ROOT / "build" / "noise" / args.corner, set())
    setup.slots = threading.BoundedSemaphore(args.workers)
    period = 1 / F_REF
    print(f"noise bench at {setup.corner}, {setup.vdd} V, {F_REF / 1e6:g} MHz, in {setup.folder}",
          flush=True)

    # Calibrate the gain as the logic does
    count, code = calibrate(setup)
    print(f"calibration count {count}, gain code {code}", flush=True)

    # Find the band and aim vc at the period
    band, ends, values, vc = band_ends(setup, period, code)
    print(f"band {band}, vc aimed at {vc:.4f} V", flush=True)

    # Run the baseline beside the operating-point noise and the detector
    with ThreadPoolExecutor(max_workers=2) as pool:
        base_job = pool.submit(kick_run, setup, "baseline", band, vc, code, {})
        detector_job = pool.submit(detector_run, setup, band, vc, code)
        noise_folder, _ = loop.spice(setup, "noise", "noise_op.sp",
                                     noise_values(setup, band, vc, code), "noise")
        base = Edges(base_job.result(), setup.vdd)
        detector_gain, reset = detector_job.result()
    noise.check_solver((noise_folder / "ngspice.log").read_text(errors="replace"))
    print(f"detector gain {detector_gain:.4f}, reset pulse {reset / noise.PS:.1f} ps", flush=True)

    # Delay at the aimed vc, lock and slope from the three points
    rises = [base.cross[f"tap{m}", "rise"] for m in range(loop.TAPS)]
    delay = loop.edge_delay(rises, loop.DELAY_EDGE, period)
    vcs = np.array(ends + [vc])
    delays = np.array(list(values) + [delay])
    order = np.argsort(vcs)
    lock, _ = loop.preset_points(vcs[order], delays[order], period)
    slope = check_slope(loop.slope_at(vcs[order], delays[order], vc))
    print(f"delay {delay * 1e9:.4f} ns at {vc:.4f} V, lock {lock:.4f} V, slope "
          f"{slope * 1e9:.2f} ns/V", flush=True)

    # Kick the cells and the buffer, beside the pump and capacitance runs
    kicks, plan = plan_kicks(base, period)
    print(f"{len(plan)} kicks", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        figures_job = pool.submit(loop_figures, setup, band, vc, lock, code)
        kicked = Edges(kick_run(setup, "kicked", band, vc, code, kicks), setup.vdd)
        icp, cap = figures_job.result()
    found = sensitivities(shifts(base, kicked, plan))

    # Loop gain, bandwidth and the sources through the loop
    grid = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), GRID_POINTS)
    beta, densities, jitter = estimate(grid, read_noise(noise_folder, grid), found,
                                       detector_gain, reset, icp, cap, slope)
    bandwidth = tekmel_model.bandwidth_hz(beta, F_REF)
    print(f"Icp {icp * 1e6:.2f} uA, loop capacitance {cap * 1e12:.3f} pF, beta {beta:.4f}, "
          f"bandwidth {bandwidth / 1e6:.2f} MHz", flush=True)
    write_spectra(setup.folder / "noise_spectra.csv", grid, densities)
    print(f"spectra in {setup.folder / 'noise_spectra.csv'}")

    # Report the inputs, then the estimate
    print(f"inputs measured at {setup.corner}: calibration count and code, detector gain and "
          "reset pulse; the reference floor is stated, not simulated")
    print(f"cal_count = {count}")
    print(f"gain_code = {code}")
    print(f"detector_gain = {detector_gain:.4f}")
    print(f"reset_pulse_ps = {reset / noise.PS:.2f}")
    print(f"reference_floor_dbc = {REFERENCE_FLOOR_DBC:g}")
    print("vbn and vbp noise taken as fully correlated (stated; uncorrelated lines would give "
          "1/sqrt(2) of rj_vic_ps)")
    print(f"band = {band}")
    print(f"vc_v = {vc:.4f}")
    print(f"delay_slope_ns_per_v = {slope * 1e9:.3f}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"loop_cap_pf = {cap * 1e12:.4f}")
    print(f"beta = {beta:.4f}")
    print(f"bw_mhz = {bandwidth / 1e6:.3f}")
    print("Random jitter estimate from .noise and impulse sensitivity, rising output edges, "
          f"{F_LOW / 1e3:g} kHz to {F_HIGH / 1e6:g} MHz; not the jitter of a noiseless transient")
    for name in ("vic", "line", "pump", "reference", "buffer"):
        print(f"rj_{name}_ps = {jitter[name] / noise.PS:.3f}")
    print(f"rj_ps = {jitter['total'] / noise.PS:.3f}")
    bench.print_cpu(setup.cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
