"""Noise bench tests"""

import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from tekmel import loop, noise_bench
from tekmel.rawfile import RawFileError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
PERIOD = 16e-9
PS = 1e-12


def write_raw(path, columns):
    """ASCII raw file of one real plot, the first column the scale"""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: noise bench test", "Plotname: test", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines.append("Values:")
    for k in range(points):
        lines.append(f" {k}\t{columns[names[0]][k]:.15e}")
        lines += [f"\t{columns[name][k]:.15e}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def near(expected, rel=1e-9):
    """Relative match alone, because the default absolute margin swallows picoseconds"""
    return pytest.approx(expected, rel=rel, abs=0)


@pytest.fixture
def reference(monkeypatch):
    monkeypatch.setattr(loop, "F_REF", 1 / PERIOD)


# Calibration
def cal_trace(low_rise, high_fall=101e-9, drop=()):
    """vc_high falling at high_fall, vc_low rising at low_rise, a 62.5 MHz clock from 4 ns"""
    t = np.arange(0, 900e-9, 0.25e-9)
    phase = np.mod(t - 4e-9, PERIOD)
    columns = {
        "time": t,
        "v(vc_high)": np.where(t < high_fall, VDD, 0.0),
        "v(vc_low)": np.where(t < low_rise, 0.0, VDD),
        "v(ref_clk)": np.where((t >= 4e-9) & (phase < PERIOD / 2), VDD, 0.0),
    }
    return {name: value for name, value in columns.items() if name not in drop}


def fake_cal(monkeypatch, tmp_path, columns=None, text=None):
    def spice(setup, name, deck, values, part, measures_may_fail=False):
        assert deck == "cal.sp"
        assert values["gain3"] == VDD and values["gain0"] == 0, "the calibration runs at code 8"
        folder = tmp_path / name
        folder.mkdir(exist_ok=True)
        if text is not None:
            (folder / "cal.raw").write_text(text)
        else:
            write_raw(folder / "cal.raw", columns)
        return folder, {}
    monkeypatch.setattr(loop, "spice", spice)
    return SimpleNamespace(vdd=VDD, folder=tmp_path)


@pytest.mark.parametrize("last_edge, count, code", [(42, 36, 10), (46, 40, 11), (39, 33, 9), (38, 32, 8)])
def test_calibration_count_and_code(monkeypatch, tmp_path, reference, last_edge, count, code):
    print(f"calibration ending after reference edge {last_edge}: count {count}, code {code}")
    low_rise = 4e-9 + last_edge * PERIOD + 4e-9
    setup = fake_cal(monkeypatch, tmp_path, cal_trace(low_rise))
    assert noise_bench.calibrate(setup) == (count, code)


def test_calibration_without_vc_low_fails(monkeypatch, tmp_path, reference):
    setup = fake_cal(monkeypatch, tmp_path, cal_trace(680e-9, drop=("v(vc_low)",)))
    with pytest.raises(RuntimeError, match=r"saved no v\(vc_low\)"):
        noise_bench.calibrate(setup)


def test_calibration_that_never_ends_fails(monkeypatch, tmp_path, reference):
    setup = fake_cal(monkeypatch, tmp_path, cal_trace(2e-6))
    with pytest.raises(RuntimeError, match="vc_low never rose"):
        noise_bench.calibrate(setup)


def test_garbled_calibration_file_fails(monkeypatch, tmp_path, reference):
    write_raw(tmp_path / "whole.raw", cal_trace(680e-9))
    text = (tmp_path / "whole.raw").read_text()
    setup = fake_cal(monkeypatch, tmp_path, text=text[: len(text) // 2])
    with pytest.raises(RawFileError, match="truncated"):
        noise_bench.calibrate(setup)


def test_calibration_beyond_the_ladder_fails(monkeypatch, tmp_path, reference):
    setup = fake_cal(monkeypatch, tmp_path, cal_trace(4e-9 + 12 * PERIOD + 4e-9))
    with pytest.raises(RuntimeError, match="beyond the ladder"):
        noise_bench.calibrate(setup)


# Detector
def detector_prints(**changes):
    printed = {"width_m10_ps": -10.6, "width_p10_ps": 10.0, "reset_up_ps": 150.0, "reset_dn_ps": 130.0}
    printed.update(changes)
    return {name: value for name, value in printed.items() if value is not None}


def test_detector_gain_and_reset_pulse():
    gain, reset = noise_bench.detector_inputs(detector_prints())
    assert gain == near(20.6 / 20, 1e-9)
    assert reset == near(140e-12, 1e-9)


@pytest.mark.parametrize("changes, message", [
    (dict(width_p10_ps=None), "printed no width_p10_ps"),
    (dict(reset_dn_ps=None), "printed no reset_dn_ps"),
    (dict(width_m10_ps=float("nan")), "width_m10_ps = nan"),
    (dict(width_m10_ps=10.0, width_p10_ps=-10.6), "does not grow"),
    (dict(reset_up_ps=0.0), "reset gates"),
])
def test_detector_missing_or_garbled_fails(changes, message):
    with pytest.raises(RuntimeError, match=message):
        noise_bench.detector_inputs(detector_prints(**changes))


def test_detector_runs_at_the_band_code_and_vc(monkeypatch, tmp_path):
    asked = {}

    def spice(setup, name, deck, values, part, measures_may_fail=False):
        asked.update(values, deck=deck)
        return tmp_path, detector_prints()
    monkeypatch.setattr(loop, "spice", spice)
    gain, _ = noise_bench.detector_run(SimpleNamespace(vdd=VDD), 2, 0.4712, 11)
    assert asked["deck"] == "noise_pfd.sp"
    assert asked["vc"] == 0.4712
    assert asked["stop"] == noise_bench.DETECTOR_STOP
    assert (asked["trim1"], asked["trim0"]) == (VDD, 0)
    assert [asked[f"gain{bit}"] for bit in (3, 2, 1, 0)] == [VDD, 0, VDD, VDD]
    assert gain == near(1.03)


# Band search and the sign of the delay slope
def fake_delays(monkeypatch, law):
    def delays(setup, points, stop, edge, code):
        return [law(band, vc) for band, vc in points]
    monkeypatch.setattr(loop, "delays", delays)


def test_band_and_vc_aimed_at_the_period(monkeypatch):
    low, high = 0.32 * VDD, 0.46 * VDD
    slow, fast = {3: 15.5e-9, 2: 17e-9}, {3: 14e-9, 2: 15e-9}

    def law(band, vc):
        return slow[band] * (fast[band] / slow[band]) ** ((vc - low) / (high - low))
    fake_delays(monkeypatch, law)
    band, ends, values, vc = noise_bench.band_ends(SimpleNamespace(vdd=VDD), PERIOD, 10)
    print(f"band {band}, vc {vc:.4f} V")
    assert band == 2
    assert ends == near([low, high])
    assert values == near([17e-9, 15e-9])
    assert law(2, vc) == near(PERIOD, 1e-9)


def test_delay_rising_with_vc_fails(monkeypatch):
    fake_delays(monkeypatch, lambda band, vc: 17e-9 + 10e-9 * (vc - 0.3))
    with pytest.raises(RuntimeError, match="not falling with vc"):
        noise_bench.band_ends(SimpleNamespace(vdd=VDD), PERIOD, 10)


def test_slope_sign():
    assert noise_bench.check_slope(-32.9e-9) == -32.9e-9
    for slope in (32.9e-9, 0.0, float("nan")):
        with pytest.raises(RuntimeError, match="must fall as vc rises"):
            noise_bench.check_slope(slope)


# Sensitivity from the kicked edges
def crossings(shifts=None):
    """Tap and far-end crossings of one cycle, each kicked one moved by its shift"""
    times = {}
    for m in range(17):
        times[f"tap{m}", "rise"] = np.array([10e-9 + m * 1e-9])
        times[f"tap{m}", "fall"] = np.array([10.5e-9 + m * 1e-9])
    times["far", "rise"] = np.array([11.2e-9])
    for key, shift in (shifts or {}).items():
        times[key] = times[key] + shift
    return SimpleNamespace(cross=times)


def cell_plan(offsets, charge=0.2e-15):
    return [dict(kind="cell", node="tap2", edge="rise", charge=charge, offset=offset,
                 before=("tap1", 11.5e-9), after=("tap3", 13.5e-9), family="rise")
            for offset in offsets]


def test_shift_is_read_after_the_kick_less_before(capsys):
    print("a kick on tap 2 that moves tap 3's falling edge 4 ps and tap 1's 1 ps")
    base = crossings()

    # tap 1 and tap 3 fall on the family that rises at tap 0; their rising edges move more
    kicked = crossings({("tap3", "fall"): 4 * PS, ("tap1", "fall"): 1 * PS,
                        ("tap3", "rise"): 40 * PS, ("tap1", "rise"): -20 * PS})
    offsets = [-40e-12, -10e-12, 20e-12]
    rows = noise_bench.shifts(base, kicked, cell_plan(offsets))
    for row in rows:
        assert row["shift"] == near(3 * PS)
        assert row["isf"] == near(3 * PS / 0.2e-15)
    found = noise_bench.sensitivities(rows)
    g0, g2 = found["cell", "rise"]
    assert g0 == near(60e-12 * 3 * PS / 0.2e-15)
    assert g2 == near(60e-12 * (3 * PS / 0.2e-15) ** 2)


def test_buffer_kick_is_read_at_the_far_end():
    base = crossings()
    kicked = crossings({("far", "rise"): 5 * PS, ("tap0", "rise"): 2 * PS})
    plan = [dict(kind="buffer", node="gb", edge="fall", charge=20e-15, offset=0.0,
                 before=("tap0", 10e-9), after=("far", 11.2e-9), family="rise")]
    row = noise_bench.shifts(base, kicked, plan)[0]
    assert row["shift"] == near(3 * PS)
    assert row["isf"] == near(3 * PS / 20e-15)


def test_kick_run_without_a_buffer_node_fails():
    t = np.linspace(0, 20e-9, 201)
    data = {"time": t, **{f"v(tap{m})": np.zeros(t.shape) for m in range(17)},
            "v(xbuf.ckb)": np.zeros(t.shape), "v(xbuf.g)": np.zeros(t.shape), "v(far)": np.zeros(t.shape)}
    with pytest.raises(RuntimeError, match=r"saved no v\(xbuf.gb\)"):
        noise_bench.Edges(data, VDD)


# Operating-point noise
def write_spectra(folder, level, drop=None):
    f = np.logspace(4, math.log10(300e6), 31)
    for name in noise_bench.NOISE_NODES:
        columns = {"frequency": f, "inoise_spectrum": np.full(f.shape, level[name][1]),
                   "onoise_spectrum": np.full(f.shape, level[name][0])}
        if name == drop:
            del columns["onoise_spectrum"]
        write_raw(folder / f"noise_{name}.raw", columns)


def quiet_levels():
    return {name: (1e-12, 1e-12) for name in noise_bench.NOISE_NODES}


def test_vic_noise_referred_to_vc(tmp_path):
    print("vbn 20 nV/rtHz at a gain of 0.25 from vc, vbp 10 nV/rtHz at 0.5: 50 nV/rtHz on vc")
    levels = quiet_levels()
    levels["vic_vbn"] = (20e-9, 80e-9)
    levels["vic_vbp"] = (10e-9, 20e-9)
    write_spectra(tmp_path, levels)
    grid = np.logspace(4, math.log10(250e6), 50)
    spectra = noise_bench.read_noise(tmp_path, grid)
    assert spectra["pump"] == near(np.full(grid.shape, 1e-12))
    assert noise_bench.vic_referred(spectra) == near(np.full(grid.shape, (50e-9) ** 2))


def test_noise_run_without_its_spectrum_fails(tmp_path):
    write_spectra(tmp_path, quiet_levels(), drop="pump")
    with pytest.raises(ValueError, match="no frequency or onoise_spectrum"):
        noise_bench.read_noise(tmp_path, np.logspace(4, 8, 10))


def test_missing_noise_run_fails(tmp_path):
    write_spectra(tmp_path, quiet_levels())
    (tmp_path / "noise_gb_fall.raw").unlink()
    with pytest.raises(FileNotFoundError):
        noise_bench.read_noise(tmp_path, np.logspace(4, 8, 10))


# Pump and capacitance runs
def fake_loop_runs(monkeypatch, tmp_path, pump_case, cap=4.4e-12):
    def spice(setup, name, deck, values, part, measures_may_fail=False):
        folder = tmp_path / name
        folder.mkdir(exist_ok=True)
        if deck == "loop_pump.sp":
            shutil.copy(CASES / pump_case, folder / "pump.txt")
            return folder, {}
        return folder, {} if cap is None else {"loop_cap": cap}
    monkeypatch.setattr(loop, "spice", spice)
    return SimpleNamespace(vdd=VDD, folder=tmp_path)


def test_pump_current_at_the_lock_point(monkeypatch, tmp_path):
    setup = fake_loop_runs(monkeypatch, tmp_path, "loop_pump_print.txt")
    icp, cap = noise_bench.loop_figures(setup, 2, 0.46, 0.45, 10)
    assert icp == near(0.5 * (19e-6 + 20e-6))
    assert cap == 4.4e-12


def test_garbled_pump_print_fails(monkeypatch, tmp_path):
    setup = fake_loop_runs(monkeypatch, tmp_path, "loop_pump_print_garbled.txt")
    with pytest.raises(ValueError, match="unreadable row"):
        noise_bench.loop_figures(setup, 2, 0.46, 0.45, 10)


def test_capacitance_run_without_its_figure_fails(monkeypatch, tmp_path):
    setup = fake_loop_runs(monkeypatch, tmp_path, "loop_pump_print.txt", cap=None)
    with pytest.raises(RuntimeError, match="printed no loop_cap"):
        noise_bench.loop_figures(setup, 2, 0.46, 0.45, 10)


# Estimate from the measured inputs
def pump_only(grid, level=5e-12):
    spectra = {name: np.full(grid.shape, 1e-30) for name in
               ("cell_rise", "cell_fall", "ckb_fall", "g_rise", "gb_fall")}
    spectra.update({"pump": np.full(grid.shape, level),
                    "vic_vbn": np.full(grid.shape, 1e-30), "vic_vbn_vc": np.full(grid.shape, 1e-30),
                    "vic_vbp": np.full(grid.shape, 1e-30), "vic_vbp_vc": np.full(grid.shape, 1e-30)})
    found = {("cell", "rise"): (0.0, 0.0), ("cell", "fall"): (0.0, 0.0),
             ("ckb", "fall"): (0.0, 0.0), ("g", "rise"): (0.0, 0.0), ("gb", "fall"): (0.0, 0.0)}
    return spectra, found


def test_estimate_takes_the_measured_gain_and_reset_pulse():
    print("white pump noise of 5 pA/rtHz: the measured reset pulse and gain set its share")
    grid = np.logspace(4, math.log10(250e6), 4000)
    spectra, found = pump_only(grid)
    icp, cap, slope = 28e-6, 4.4e-12, -33e-9
    beta, densities, jitter = noise_bench.estimate(grid, spectra, found, 1.0, 140e-12, icp, cap, slope)
    assert beta == near(icp * 33e-9 / cap)

    # Below the loop's bandwidth the pump reaches tap m as m/16 of its detector-referred charge
    share = np.mean((np.arange(0, 16, 2) / 16) ** 2)
    expected = share * (5e-12) ** 2 * 140e-12 / noise_bench.F_REF / icp ** 2
    assert densities["pump"][0] == near(expected, 1e-3)

    # Twice the pulse is twice the charge variance
    _, _, longer = noise_bench.estimate(grid, spectra, found, 1.0, 280e-12, icp, cap, slope)
    assert longer["pump"] / jitter["pump"] == near(math.sqrt(2), 1e-6)

    # Twice the gain halves the referred charge at low frequency
    _, steeper, _ = noise_bench.estimate(grid, spectra, found, 2.0, 140e-12, icp, cap, slope)
    assert steeper["pump"][0] == near(expected / 4, 1e-3)
