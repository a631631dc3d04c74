"""Random jitter estimate tests"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model import tekmel_model
from tekmel import noise
from tekmel.rawfile import RawFileError

CASES = Path(__file__).resolve().parent / "cases"
F_REF = 62.5e6
K_BOLTZMANN = 1.380649e-23
PS = 1e-12


def grid(points=4000):
    return np.logspace(4, math.log10(250e6), points)


def quiet_inputs(f, **changes):
    """Every source silent, so that a test can switch on one"""
    silent = noise.Node(np.full(f.shape, 1e-30), 0.0, 0.0)
    values = dict(f=f, f_ref=F_REF, beta=0.0, detector_gain=1.0, icp=10e-6, slope=-40e-9,
                  reset_s=140e-12, cell_rise=silent, cell_fall=silent, buffer=[],
                  pump=np.zeros(f.shape), vic=np.zeros(f.shape), reference_dbc=-400.0)
    values.update(changes)
    return noise.Inputs(**values)


# Spectra of the .noise runs
def test_resistor_current_noise_is_4kt_over_r():
    print("reading a 1 kohm resistor's short-circuit noise current")
    f, density = noise.read_spectrum(CASES / "noise_resistor.txt")
    expected = math.sqrt(4 * K_BOLTZMANN * 300.15 / 1e3)
    assert f[0] == pytest.approx(10e3, rel=1e-6, abs=0)
    assert density == pytest.approx(np.full(f.shape, expected), rel=1e-3, abs=0)


def test_truncated_spectrum_fails():
    with pytest.raises(RawFileError):
        noise.read_spectrum(CASES / "noise_resistor_truncated.txt")


def test_negative_density_fails():
    with pytest.raises(ValueError, match="finite and positive"):
        noise.read_spectrum(CASES / "noise_resistor_negative.txt")


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.read_spectrum(tmp_path / "noise_none.raw")


def test_unknown_vector_fails():
    with pytest.raises(ValueError, match="no frequency or"):
        noise.read_spectrum(CASES / "noise_resistor.txt", "onoise_total")


def test_noise_runs_must_use_sparse():
    noise.check_solver("Using SPARSE 1.3 as Direct Linear Solver\nUsing SPARSE 1.3 as Direct Linear Solver")
    with pytest.raises(ValueError, match="KLU"):
        noise.check_solver("Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver")
    with pytest.raises(ValueError, match="no linear solver"):
        noise.check_solver("")


def test_grid_follows_a_power_law():
    f = np.logspace(4, 8, 5)
    density = 1e-9 / np.sqrt(f)
    inside = np.array([2e4, 3.3e5, 7e7])
    assert noise.on_grid(f, density, inside) == pytest.approx(1e-9 / np.sqrt(inside), rel=1e-9, abs=0)
    with pytest.raises(ValueError, match="leaves the spectrum"):
        noise.on_grid(f, density, np.array([1e3, 1e5]))


# Kicks and sensitivity
def test_kick_shift_sign():
    base = [1e-9, 2e-9, 3e-9]
    kicked = [1e-9, 2.005e-9, 3e-9]
    assert noise.kick_shift(base, kicked, 2.1e-9) == pytest.approx(5 * PS, rel=1e-6, abs=0)
    assert noise.kick_shift(kicked, base, 2.1e-9) == pytest.approx(-5 * PS, rel=1e-6, abs=0)
    assert noise.kick_shift(base, kicked, 1.1e-9) == pytest.approx(0.0, abs=1e-18)


def test_kick_shift_needs_matching_crossings():
    with pytest.raises(ValueError, match="crossings"):
        noise.kick_shift([1e-9, 2e-9], [1e-9], 1e-9)
    with pytest.raises(ValueError, match="crossings"):
        noise.kick_shift([], [], 1e-9)


def test_rectangular_sensitivity():
    print("integrating a sensitivity of 1/I over a 0.8 ns ramp")
    current = 30e-6
    ramp = 0.8e-9
    offsets = np.linspace(-ramp, 0, 9)
    isf = np.full(offsets.shape, 1 / current)
    g0, g2 = noise.isf_integrals(offsets, isf)
    assert g0 == pytest.approx(ramp / current, rel=1e-6, abs=0)
    assert g2 == pytest.approx(ramp / current ** 2, rel=1e-6, abs=0)

    # Same answer in any order, and the sign kept
    order = np.array([4, 0, 8, 2, 6, 1, 7, 3, 5])
    assert noise.isf_integrals(offsets[order], -isf[order])[0] == pytest.approx(-ramp / current, rel=1e-6, abs=0)


@pytest.mark.parametrize("offsets, isf, message", [
    ([0.0, 1e-10], [1.0, 1.0], "three or more"),
    ([0.0, 1e-10, 2e-10], [1.0, float("nan"), 1.0], "not finite"),
    ([0.0, 1e-10, 1e-10], [1.0, 1.0, 1.0], "share an offset"),
    ([0.0, 1e-10, 2e-10], [1.0, 1.0], "matching"),
])
def test_garbled_sensitivity_fails(offsets, isf, message):
    with pytest.raises(ValueError, match=message):
        noise.isf_integrals(offsets, isf)


def test_follow_family_takes_the_next_crossing():
    crossings = [np.array([1e-9, 17e-9]), np.array([2e-9, 18e-9]), np.array([0.5e-9, 4e-9, 19e-9])]
    assert noise.follow_family(crossings, 1e-9, 4e-9) == pytest.approx([1e-9, 2e-9, 4e-9], rel=1e-6, abs=0)
    with pytest.raises(ValueError, match="lost before tap 2"):
        noise.follow_family(crossings, 1e-9, 1.5e-9)


def test_transition_time_of_a_ramp():
    t = np.linspace(0, 1e-9, 1001)
    rise = np.clip((t - 0.2e-9) / 100e-12, 0, 1) * 1.2
    fall = 1.2 - rise
    assert noise.transition_time(t, rise, 0.24, 0.96, 0.25e-9, "rise") == pytest.approx(60e-12, rel=1e-6, abs=0)
    assert noise.transition_time(t, fall, 0.24, 0.96, 0.25e-9, "fall") == pytest.approx(60e-12, rel=1e-6, abs=0)
    with pytest.raises(ValueError, match="no whole"):
        noise.transition_time(t, rise, 0.24, 0.96, 0.25e-9, "fall")


# Loop and reference
def test_loop_transfer_bandwidth_matches_the_model():
    beta = 0.2
    bandwidth = tekmel_model.bandwidth_hz(beta, F_REF)
    print(f"beta {beta}: 3 dB at {bandwidth / 1e6:.3f} MHz")
    assert abs(noise.loop_transfer(bandwidth, beta, F_REF)) == pytest.approx(1 / math.sqrt(2), rel=1e-6, abs=0)
    assert noise.loop_transfer(1.0, beta, F_REF) == pytest.approx(1.0, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        noise.loop_transfer(1e6, -0.1, F_REF)


def test_reference_floor_round_trip():
    density = noise.reference_psd(-150, F_REF)
    assert noise.phase_noise_dbc(density, F_REF) == pytest.approx(-150, rel=1e-6, abs=0)
    assert noise.phase_noise_dbc(density, 8 * F_REF) == pytest.approx(-150 + 20 * math.log10(8), rel=1e-6, abs=0)


# Combination
def test_white_cell_noise_without_loop():
    print("white cell noise, loop open: ten cells' variance on the mean rising edge")
    f = grid()
    floor = 2e-12
    g2 = 1e9
    cell = noise.Node(np.full(f.shape, floor), 0.0, g2)
    _, jitter = noise.combine(quiet_inputs(f, cell_rise=cell, cell_fall=cell))

    # Edges at taps 0 to 14 carry 3 to 17 cells, ten on average
    variance = floor ** 2 / 2 * g2
    kept = (F_REF / 2 - 10e3) / (F_REF / 2)
    assert jitter["line"] == pytest.approx(math.sqrt(10 * variance * kept), rel=5e-3, abs=0)
    assert jitter["total"] == pytest.approx(jitter["line"], rel=1e-6, abs=0)


def test_flicker_moves_edges_by_the_sensitivity_integral():
    f = grid()
    floor = 1e-12
    flicker = np.sqrt(floor ** 2 + 1e-18 / f)
    cell = noise.Node(flicker, 2e-9 / 30e-6 * 0.5, 0.0)
    densities, _ = noise.combine(quiet_inputs(f, cell_rise=cell, cell_fall=cell))

    # The white floor is the spectrum's least value, which still holds 1e-18/250e6 of flicker
    expected = 10 * cell.g0 ** 2 * (flicker[0] ** 2 - flicker.min() ** 2)
    assert densities["line"][0] == pytest.approx(expected, rel=1e-6, abs=0)


def test_slow_vic_noise_open_loop_and_closed():
    print("slow noise on vc: every cell's share adds, and the loop keeps only the three ahead of tap 0")
    f = grid()
    slope = -40e-9
    level = 1e-14

    # Hold the noise under 1 MHz, so that no band folds onto the reference rate
    vic = np.where(f < 1e6, level, 0.0)
    taps = np.arange(0, 16, 2)
    opened, _ = noise.combine(quiet_inputs(f, vic=vic, slope=slope))
    expected = np.mean((3 + taps) ** 2) * (slope / 16) ** 2 * level
    assert opened["vic"][0] == pytest.approx(expected, rel=1e-3, abs=0)

    closed, _ = noise.combine(quiet_inputs(f, vic=vic, slope=slope, beta=0.2))
    assert closed["vic"][0] == pytest.approx(9 * (slope / 16) ** 2 * level, rel=1e-2, abs=0)


def test_fast_vic_noise_folds_onto_the_reference_rate():
    f = grid()
    slope = -40e-9
    level = 1e-14

    # Noise only at f_ref + 1 MHz reads as 1 MHz, where every cell sees nearly the same phase
    vic = np.where(np.abs(f - (F_REF + 1e6)) < 0.2e6, level, 0.0)
    folded, _ = noise.combine(quiet_inputs(f, vic=vic, slope=slope))
    at = np.argmin(np.abs(f - 1e6))
    cell = 1 / (16 * F_REF)
    taps = np.arange(0, 16, 2)
    phase = np.exp(2j * np.pi * (F_REF + f[at]) * cell)
    gains = [abs(sum(phase ** i for i in range(-3, m))) ** 2 for m in taps]
    assert folded["vic"][at] == pytest.approx(np.mean(gains) * (slope / 16) ** 2 * level, rel=0.05, abs=0)


def test_pump_noise_passes_the_loop():
    f = grid()
    pump = np.full(f.shape, 5e-12)
    closed, _ = noise.combine(quiet_inputs(f, pump=pump, beta=0.2))
    share = np.mean((np.arange(0, 16, 2) / 16) ** 2)
    charge = 5e-12 ** 2 * 140e-12 / F_REF
    assert closed["pump"][0] == pytest.approx(share * charge / 10e-6 ** 2, rel=1e-3, abs=0)
    opened, _ = noise.combine(quiet_inputs(f, pump=pump, beta=0.0))
    assert opened["pump"][0] == 0


def test_reference_passes_to_every_edge():
    f = grid()
    density = noise.reference_psd(-150, F_REF)
    _, jitter = noise.combine(quiet_inputs(f, reference_dbc=-150.0, beta=0.0))
    expected = math.sqrt(density * (F_REF / 2 - 10e3))
    assert jitter["reference"] == pytest.approx(expected, rel=5e-3, abs=0)


def test_loop_shapes_the_reference_at_each_tap():
    print("reference through 1 - (m/16) H(z) (1 - z) at beta 0.2, summed over the taps here")
    f = grid()
    beta = 0.2
    densities, _ = noise.combine(quiet_inputs(f, reference_dbc=-150.0, beta=beta))
    at = np.argmin(np.abs(f - 5e6))
    z = np.exp(2j * np.pi * f[at] / F_REF)
    h = beta / (z - 1 + beta)
    passed = np.mean([abs(1 - m / 16 * h * (1 - z)) ** 2 for m in range(0, 16, 2)])
    assert passed > 1.05
    assert densities["reference"][at] == pytest.approx(passed * noise.reference_psd(-150, F_REF),
                                                       rel=1e-6, abs=0)


def test_buffer_noise_once_an_edge():
    f = grid()
    floor = 5e-12
    g2 = 1e5
    node = noise.Node(np.full(f.shape, floor), 0.0, g2)
    _, jitter = noise.combine(quiet_inputs(f, buffer=[node, node]))
    kept = (4 * F_REF - 10e3) / (4 * F_REF)
    assert jitter["buffer"] == pytest.approx(math.sqrt(2 * floor ** 2 / 2 * g2 * kept), rel=5e-3, abs=0)


def test_parts_add_in_quadrature():
    f = grid()
    cell = noise.Node(np.full(f.shape, 2e-12), 0.0, 1e9)
    _, jitter = noise.combine(quiet_inputs(f, cell_rise=cell, cell_fall=cell, reference_dbc=-150.0,
                                           vic=np.full(f.shape, 1e-14), beta=0.2))
    parts = [jitter[name] for name in ("line", "buffer", "pump", "vic", "reference")]
    assert jitter["total"] == pytest.approx(math.sqrt(sum(p ** 2 for p in parts)), rel=1e-6, abs=0)


@pytest.mark.parametrize("change, message", [
    (dict(pump=np.zeros(10)), "pump"),
    (dict(vic="nan"), "vic"),
    (dict(icp=0.0), "Icp"),
])
def test_garbled_inputs_fail(change, message):
    f = grid(200)
    if change.get("vic") == "nan":
        change = dict(vic=np.full(f.shape, np.nan))
    with pytest.raises(ValueError, match=message):
        noise.combine(quiet_inputs(f, **change))


# Phase noise plot
def plot_script():
    path = Path(__file__).resolve().parent.parent / "tools" / "plot_noise.py"
    spec = importlib.util.spec_from_file_location("plot_noise", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_plot_reads_every_source():
    f, densities = plot_script().read_spectra(CASES / "noise_spectra_sample.csv")
    assert f == pytest.approx([1e4, 1e6, 1e8], rel=1e-6, abs=0)
    assert densities["vic"][0] == pytest.approx(1e-28, rel=1e-6, abs=0)
    assert densities["buffer"][2] == pytest.approx(1e-33, rel=1e-6, abs=0)


def test_plot_refuses_a_missing_source():
    with pytest.raises(ValueError, match="no column for vic"):
        plot_script().read_spectra(CASES / "noise_spectra_no_vic.csv")
