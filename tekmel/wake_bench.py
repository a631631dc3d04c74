"""Wake-up calibration bench"""

import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import calibration, sequencer
from tekmel import bench, loop, measure, rawfile

ROOT = bench.ROOT
DECK = ROOT / "benches" / "cal_wake.sp"
WRAPPER = ROOT / "benches" / "cal_wake_ctrl.sv"
RTL = ROOT / "rtl" / "tekmel_ctrl.sv"
WINDOW_DECK = ROOT / "benches" / "window.sp"
RAW = "cal_wake.raw"
IMAGE = "cal_wake_ctrl.vvp"
LEAVES = ("bias", "vic", "cp", "window")
STDCELLS = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

F_REF = 62.5e6
FIRST_EDGE = loop.FIRST_EDGE
NGSPICE_AT_ONCE = 2

# Release rst_n midway between the third and fourth reference rises, which come half a
# period after each fall of the source
RELEASE_CYCLES = 3

# Allow the reset synchroniser and the step out of Off, the bias wait, the longest precharge,
# the logic's whole wait for vc_high to fall and the ladder's top count, and then 16
# cycles more. The logic ends every calibration by then, so a run that reaches this
# limit has lost its way.
LIMIT_CYCLES = (RELEASE_CYCLES + sequencer.SYNC_STAGES + 1 + sequencer.BIAS_WAIT
                + sequencer.PRECHARGE_LIMIT + calibration.FALL_CYCLES + calibration.thresholds()[-1] + 16)

# Start the loss case 20 mV under the tracking low trip point, where vc_low rises as vc falls
LOSS_MARGIN = 20e-3

# Read the Count register at least this long after the reference rise that follows the
# end of the calibration, well after the logic's 0.1 ns output delay
READOUT = 1e-9

# Accept a final logic level within a tenth of the supply of either rail
LEVEL_SHARE = 0.1

STARTS = ("zero", "loss")
FIGURES = ("cal_fail", "gain_code", "count", "precharge_cycles", "vc_pre_v", "vc_release_v",
           "high_after_pre_ns", "trial")
GAIN_BITS = ("gain3", "gain2", "gain1", "gain0")
COUNT_BITS = tuple(f"count{bit}" for bit in range(7, -1, -1))
VECTORS = ("time", "v(vc)", "v(vc_high)", "v(ref_clk)", "v(pre)", "v(gcal)", "v(run)",
           "v(cal_fail)") + tuple(f"v({name})" for name in GAIN_BITS + COUNT_BITS)


class BenchError(RuntimeError):
    pass


# Figures
def first_after(times, after):
    """First time in a sorted array later than after, or None"""
    later = np.asarray(times, dtype=float)
    later = later[later > after]
    return float(later[0]) if later.size else None


def logic_word(levels, vdd, names):
    """The word that final logic levels spell, the first name the most significant bit"""
    word = 0
    for name, level in zip(names, levels):
        if not np.isfinite(level):
            raise ValueError(f"{name} ends at {level} V")
        if level >= (1 - LEVEL_SHARE) * vdd:
            bit = 1
        elif level <= LEVEL_SHARE * vdd:
            bit = 0
        else:
            raise ValueError(f"{name} ends at {level:.3f} V, no logic level at {vdd} V")
        word = 2 * word + bit
    return word


def precharge_edges(ref_rises, pre_rise, pre_fall):
    """Reference rises while pre was high, its own delayed rise and fall excluded"""
    ref_rises = measure._checked_edges(ref_rises, "reference rises")
    if not pre_fall > pre_rise:
        raise ValueError(f"pre fell at {pre_fall:.4e} s, not after it rose at {pre_rise:.4e} s")
    return int(np.count_nonzero((ref_rises > pre_rise) & (ref_rises < pre_fall)))


def trace_figures(data, vdd):
    """Figures of one wake-up run from its saved vectors"""
    missing = [name for name in VECTORS if name not in data]
    if missing:
        raise ValueError(f"the trace holds no {', '.join(missing)}")
    t = data["time"]
    half = vdd / 2

    def rises(name):
        return measure.crossings(t, data[f"v({name})"], half, "rise")

    def falls(name):
        return measure.crossings(t, data[f"v({name})"], half, "fall")

    # Find the calibration precharge and the release into the count
    pre_rise = first_after(rises("pre"), t[0])
    if pre_rise is None:
        raise ValueError("pre never rose")
    pre_fall = first_after(falls("pre"), pre_rise)
    if pre_fall is None:
        raise ValueError("pre never fell after it rose")
    gcal_rise = first_after(rises("gcal"), t[0])
    if gcal_rise is None:
        raise ValueError("gcal never rose")
    if gcal_rise < pre_fall:
        raise ValueError(f"gcal rose at {gcal_rise:.4e} s, before pre fell at {pre_fall:.4e} s")
    high_rise = first_after(rises("vc_high"), pre_rise)
    if high_rise is None:
        raise ValueError("vc_high never rose after pre rose")

    # Find how the calibration ended
    run_rise = first_after(rises("run"), gcal_rise)
    fail_rise = first_after(rises("cal_fail"), gcal_rise)
    if run_rise is None and fail_rise is None:
        raise ValueError("the run ended with neither a trial nor cal_fail")
    if run_rise is not None and fail_rise is not None:
        raise ValueError("both run and cal_fail rose")
    end = run_rise if run_rise is not None else fail_rise

    # Read the registers one reference rise after the end
    ref_rises = rises("ref_clk")
    readout = first_after(ref_rises, end)
    if readout is None or t[-1] < readout + READOUT:
        raise ValueError(f"the trace stops at {t[-1]:.4e} s, before the Count register is read "
                         f"after the end at {end:.4e} s")
    last = {name: float(data[f"v({name})"][-1]) for name in GAIN_BITS + COUNT_BITS}
    return {
        "cal_fail": int(fail_rise is not None),
        "gain_code": logic_word([last[name] for name in GAIN_BITS], vdd, GAIN_BITS),
        "count": logic_word([last[name] for name in COUNT_BITS], vdd, COUNT_BITS),
        "precharge_cycles": precharge_edges(ref_rises, pre_rise, pre_fall),
        "vc_pre_v": float(np.interp(pre_rise, t, data["v(vc)"])),
        "vc_release_v": float(np.interp(pre_fall, t, data["v(vc)"])),
        "high_after_pre_ns": (high_rise - pre_rise) * 1e9,
        "trial": int(run_rise is not None),
    }


def figures(path, vdd):
    """Figures of a saved wake-up run"""
    return trace_figures(rawfile.read(path), vdd)


def window_low_trip(printed):
    """vc at which vc_low rises with track high, from the window bench's figures"""
    value = printed.get("v_lo_fall_track")
    if value is None or not np.isfinite(value):
        raise ValueError("the window bench printed no v_lo_fall_track")
    low = printed.get("v_lo_fall")
    if low is None or not np.isfinite(low) or not value < low:
        raise ValueError(f"the tracking low trip point {value} V does not lie under the "
                         f"plain one {low} V")
    return float(value)


# Runs
class Setup:
    """Run folder, corner and views"""

    def __init__(self, folder, header, leaves, vdd, corner):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.leaves = [Path(path).resolve() for path in leaves]
        self.vdd = vdd
        self.corner = corner

    def check(self):
        for path in [self.header, *self.leaves, stdcells()]:
            if not path.is_file():
                raise BenchError(f"no file {path}")


def stdcells():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    return Path(pdk_root) / STDCELLS


def from_signoff():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return Setup(folder, os.environ["SIGNOFF_HEADER"], [os.environ["SIGNOFF_NETLIST"]],
                 float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])


def standalone(corner, folder):
    folder = Path(folder).resolve()
    bench.prepare(folder, corner, cells=[])
    leaves = [ROOT / "cells" / f"{name}.spice" for name in LEAVES]
    return Setup(folder, folder / "header.spice", leaves, bench.CORNERS[corner]["vdd"], corner)


def run_folder(setup, name):
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    bench.write_spiceinit(folder)
    return folder


def need_tools(*names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise BenchError(f"{', '.join(missing)} not found on PATH")


def build_logic(folder):
    """Compile the wrapper and the shipped RTL into the run folder"""
    result = subprocess.run(["iverilog", "-g2012", "-s", "cal_wake_ctrl", "-o", IMAGE,
                             str(WRAPPER), str(RTL)], cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / IMAGE).is_file():
        raise BenchError(f"iverilog failed, see {folder / 'iverilog.log'}")


def wake_values(setup, vc0, period):
    values = {"vdd": setup.vdd, "period": period, "first_edge": FIRST_EDGE,
              "release": FIRST_EDGE + RELEASE_CYCLES * period, "vc0": vc0,
              "max_step": loop.CAL_STEP, "stop": FIRST_EDGE + LIMIT_CYCLES * period}
    for rail, (width, length) in loop.loop_capacitor().items():
        values.update({f"loop_cap_{rail}_w": width, f"loop_cap_{rail}_l": length})
    return values


def run_deck(deck, folder):
    """One ngspice run of a deck copied into its folder, timed"""
    started = time.time()
    try:
        printed, _ = bench.run_deck(deck, folder)
    except RuntimeError as error:
        raise BenchError(str(error)) from None
    print(f"{folder.name} done in {time.time() - started:.0f} s", flush=True)
    return printed


def window_run(setup):
    """The window bench at the corner, for the tracking low trip point"""
    folder = run_folder(setup, "window")
    (folder / "header.spice").write_text(f".include {setup.header}\n.param vdd={setup.vdd}\n")
    (folder / "cells.spice").write_text("".join(f".include {path}\n" for path in setup.leaves))
    printed = run_deck(WINDOW_DECK, folder)
    try:
        return window_low_trip(printed)
    except ValueError as error:
        raise BenchError(f"window run: {error}") from None


def wake_run(setup, name, vc0, period):
    """One wake-up from vc0, and its figures"""
    folder = run_folder(setup, name)
    build_logic(folder)
    views = [f".include {setup.header}", *(f".include {path}" for path in setup.leaves),
             f".include {stdcells()}"]
    (folder / "views.spice").write_text("\n".join(views) + "\n")
    (folder / "cal_wake_params.spice").write_text(loop.param_text(wake_values(setup, vc0, period)))
    run_deck(DECK, folder)
    try:
        return figures(folder / RAW, setup.vdd)
    except ValueError as error:
        raise BenchError(f"{name} run: {error}") from None


def print_figures(prefix, result):
    for name in FIGURES:
        value = result[name]
        text = f"{value:.4f}" if isinstance(value, float) else f"{value}"
        print(f"{prefix}_{name} = {text}")


def main():
    parser = argparse.ArgumentParser(description="wake-up calibration bench")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    parser.add_argument("--f-ref", type=float, default=F_REF,
                        help="reference frequency in Hz, 40e6 to 62.5e6")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    if not 40e6 <= args.f_ref <= 62.5e6:
        parser.error("--f-ref must lie in 40e6 to 62.5e6")
    period = 1 / args.f_ref

    try:
        need_tools("ngspice", "iverilog")
        if "SIGNOFF_DIR" in os.environ:
            setup = from_signoff()
        else:
            name = "wake" if args.f_ref == F_REF else f"wake-{args.f_ref / 1e6:g}mhz"
            setup = standalone(args.corner, args.out or ROOT / "build" / name / args.corner)
        setup.check()
        print(f"wake-up bench at {setup.corner}, {setup.vdd} V, {args.f_ref / 1e6:g} MHz, "
              f"in {setup.folder}", flush=True)

        # Start from 0 V beside the window run, then from under the tracking trip point
        with ThreadPoolExecutor(max_workers=NGSPICE_AT_ONCE) as pool:
            zero_job = pool.submit(wake_run, setup, "zero", 0.0, period)
            trip = window_run(setup)
            loss_vc0 = trip - LOSS_MARGIN
            print(f"tracking low trip point {trip:.4f} V, loss start at {loss_vc0:.4f} V", flush=True)
            loss_job = pool.submit(wake_run, setup, "loss", loss_vc0, period)
            results = {"zero": zero_job.result(), "loss": loss_job.result()}
    except (BenchError, OSError) as error:
        print(f"wake-up bench failed: {error}", file=sys.stderr)
        return 1

    print(f"low_trip_track_v = {trip:.4f}")
    print(f"loss_vc0_v = {loss_vc0:.4f}")
    for name in STARTS:
        print_figures(name, results[name])
    print(f"cpu_minutes = {bench.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
