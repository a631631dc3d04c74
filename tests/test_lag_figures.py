"""Jitter peaking and start fit residual with the bias-path lag"""

import math

import numpy as np
import pytest

from model import tekmel_model as tm
from tekmel import model_bench as mb

VDD = 1.2
PS = 1e-12
F_REF = 62.5e6


def geometric(share, edges=60):
    """Shares of a lag whose correction reaches 1 - (1 - s)^k by edge k"""
    return [1 - (1 - share) ** k for k in range(1, edges + 1)]


def straight_params(beta, lag, f_ref=F_REF, band=3, cap=3e-12, slope=-10e-9):
    """A band with a straight delay law and a pump that gives exactly beta at the period"""
    vc = np.array([0.30, 0.40, 0.50, 0.60])
    delay = 1 / f_ref + slope * (vc - 0.45)
    return tm.near_lock(band, vc, delay, beta * cap / abs(slope), cap, list(lag), VDD)


# Peaking
@pytest.mark.parametrize("beta, expected", [(0.25, 0.07), (0.30, 0.34), (0.34, 0.61),
                                            (0.41, 1.1)])
def test_peaking_known_answers_at_share_036(beta, expected):
    found = tm.peaking_db(beta, geometric(0.36))
    print(f"beta {beta}, s 0.36: {found:.3f} dB")
    assert found == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("beta", [0.10, 0.19, 0.25, 0.30, 0.34])
def test_no_peaking_at_share_05_up_to_beta_034(beta):
    found = tm.peaking_db(beta, geometric(0.5))
    print(f"beta {beta}, s 0.5: {found:.4f} dB")
    assert found < 0.01


def test_lag_free_loop_has_no_peaking():
    for beta in (0.1, 0.25, 0.41, 0.9):
        assert tm.peaking_db(beta) == 0.0
        assert tm.peaking_db(beta, [1.0]) == 0.0


def test_peaking_grows_with_beta_and_with_lag():
    assert tm.peaking_db(0.41, geometric(0.36)) > tm.peaking_db(0.30, geometric(0.36))
    assert tm.peaking_db(0.41, geometric(0.36)) > tm.peaking_db(0.41, geometric(0.5))


def test_unstable_loop_reads_infinite_peaking():
    # A whole edge of delay gives z^2 - z + beta, unstable above beta = 1
    assert tm.peaking_db(2.5) == math.inf
    assert tm.peaking_db(1.2, [0.0, 1.0]) == math.inf
    assert math.isfinite(tm.peaking_db(0.9, [0.0, 1.0]))


def test_peaking_refuses_missing_or_swapped_inputs():
    for beta in (0.0, -0.2, math.nan, None):
        with pytest.raises((TypeError, ValueError)):
            tm.peaking_db(beta, geometric(0.36))
    with pytest.raises(ValueError):
        tm.peaking_db(0.3, [])
    with pytest.raises(ValueError):
        tm.peaking_db(0.3, [0.36, math.nan])
    with pytest.raises((TypeError, ValueError)):
        tm.peaking_db(geometric(0.36), 0.3)


# Start fit residual
def test_start_residual_known_answer():
    params = straight_params(0.19, geometric(0.36))
    beta, _ = tm.loop_beta(params, 3, F_REF)
    assert beta == pytest.approx(0.19, rel=1e-6)
    fit, e = tm.start_fit(params, 3, F_REF)
    print(f"beta 0.19, s 0.36: residual {fit.rms / PS:.3f} ps, s {fit.s / PS:.2f} ps")
    assert e[0] == pytest.approx(-300 * PS, abs=0.5 * PS)
    assert fit.rms / PS == pytest.approx(4.4, abs=0.1)
    assert fit.s / PS == pytest.approx(3.1, abs=0.1)


def test_start_residual_of_a_lag_free_loop_is_near_zero():
    params = straight_params(0.19, [1.0])
    fit, _ = tm.start_fit(params, 3, F_REF)
    print(f"no lag: residual {fit.rms / PS:.2e} ps, beta {fit.beta:.4f}")
    assert fit.rms < 0.01 * PS
    assert fit.beta == pytest.approx(0.19, abs=1e-4)


def test_start_residual_shrinks_with_a_faster_bias_path():
    slow = tm.start_fit(straight_params(0.19, geometric(0.36)), 3, F_REF)[0].rms
    fast = tm.start_fit(straight_params(0.19, geometric(0.5)), 3, F_REF)[0].rms
    print(f"s 0.36: {slow / PS:.3f} ps, s 0.5: {fast / PS:.3f} ps")
    assert fast == pytest.approx(0.85 * PS, abs=0.05 * PS)
    assert slow > 4 * fast


def test_start_fit_refuses_missing_lag_and_unreachable_start():
    params = straight_params(0.19, [1.0])
    params.lag = []
    with pytest.raises(tm.ParamsError):
        tm.start_fit(params, 3, F_REF)
    params = straight_params(0.19, [1.0])
    with pytest.raises(ValueError):
        tm.start_fit(params, 3, F_REF, e0_s=-30e-9)


# Worst case
def test_worst_picks_the_largest_in_either_order():
    cases = [(0.7, 62.5e6, 3, 9), (1.3, 40e6, 1, 4)]
    assert mb.worst(cases, "fit_residual_ps")[1] == 40e6
    assert mb.worst(cases[::-1], "fit_residual_ps")[1] == 40e6


def test_worst_keeps_an_unstable_loop_and_refuses_nonsense():
    assert mb.worst([(0.2, 1), (math.inf, 2)], "peaking_db")[0] == math.inf
    with pytest.raises(RuntimeError):
        mb.worst([], "peaking_db")
    with pytest.raises(RuntimeError):
        mb.worst([(0.2, 1), (math.nan, 2)], "peaking_db")


def test_start_residuals_take_the_calibrated_code_at_both_ends():
    params = tm.nominal()
    params.lag = geometric(0.36)
    found = mb.start_residuals(params)
    references = {f for _, f, _, _ in found}
    assert references == {mb.F_HIGH, mb.F_LOW}
    codes = {f: code for _, f, _, code in found}
    for f_ref, code in codes.items():
        assert code == tm.calibrate(params, f_ref)[1]
    assert all(value > 0.5 for value, *_ in found)


def test_bandwidth_rows_carry_peaking_at_the_larger_beta():
    params = tm.nominal()
    params.lag = [0.36, 0.8, 0.95]
    for f_ref, band, vc, _, _, beta_low, beta_high, code, peaking in mb.bandwidths(params):
        assert peaking == pytest.approx(tm.peaking_db(max(beta_low, beta_high), params.lag))


# Tap load copy
BUFFER = """.subckt buffer a y vdd vss
XMN m a vss vss sg13_lv_nmos w=1u l=1u ; input
XMP m a vdd vdd sg13_lv_pmos w=2u l=0.3u
XON y m vss vss sg13_lv_nmos w=1u l=0.13u
XOP y m vdd vdd sg13_lv_pmos w=2u l=0.13u
Cm m vss 1f
.ends buffer
.subckt gate a b y vdd vss
XNA y a x vss sg13_lv_nmos w=2u l=0.5u
XNB x b vss vss sg13_lv_nmos w=3u l=0.5u
XPA y a vdd vdd sg13_lv_pmos w=1u l=0.5u
XPB y b vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends gate
"""


def combiner_text(taps=17, extra=""):
    ports = " ".join(f"tap{k}" for k in range(taps))
    lines = [BUFFER, f".subckt combiner {ports}", "+ ck vdd vss"]
    for k in range(taps):
        lines.append(f"Xb{k} tap{k} b{k} vdd vss buffer")
        lines.append(f"Cw{k} tap{k} vss {k + 1}f")
    for k in range(taps - 1):
        lines.append(f"Xg{k} b{k} b{k + 1} s{k} vdd vss gate")
        lines.append(f"Cs{k} s{k} b{k} 0.5f")
    lines.append("Ccouple tap3 tap4 0.2f")
    lines.append(extra)
    lines.append(".ends combiner")
    return "\n".join(lines) + "\n"


def write_netlist(tmp_path, text):
    (tmp_path / "combiner.spice").write_text(text)
    top = tmp_path / "leaves.spice"
    top.write_text(".include combiner.spice\n")
    return top


def copy_of(lines, tap):
    start = lines.index(f"* load copy of tap{tap}")
    rest = lines[start + 1:]
    end = next((k for k, line in enumerate(rest) if line.startswith("* load copy")), len(rest))
    return rest[:end]


def test_tap_load_copy_holds_the_buffer_its_wires_and_the_gates_it_drives(tmp_path):
    lines = mb.tap_load_lines(write_netlist(tmp_path, combiner_text()))
    assert sum(line.startswith("* load copy") for line in lines) == 17
    copy = copy_of(lines, 4)
    for line in copy:
        print(line)
    devices = [line.split() for line in copy if line.startswith("x")]
    assert len(devices) == 4 + 4
    buffer = [d for d in devices if "_xb4_" in d[0]]
    assert [d[1:5] for d in buffer] == [["l4_xb4_m", "tap4", "0", "0"],
                                        ["l4_xb4_m", "tap4", "vdd", "vdd"],
                                        ["l4_b4", "l4_xb4_m", "0", "0"],
                                        ["l4_b4", "l4_xb4_m", "vdd", "vdd"]]
    assert "w=2u" in buffer[1] and "l=0.3u" in buffer[1]

    # b4 is input b of gate 3 and input a of gate 4, each device on its own rail
    gates = {d[0].split("_", 1)[1]: d[1:5] for d in devices if d not in buffer}
    assert gates == {"xg3_xnb": ["0", "l4_b4", "0", "0"], "xg3_xpb": ["vdd", "l4_b4", "vdd", "vdd"],
                     "xg4_xna": ["0", "l4_b4", "0", "0"], "xg4_xpa": ["vdd", "l4_b4", "vdd", "vdd"]}

    # Wires: the tap's own, the inner node's, the gate output's and the neighbour tap's to ground
    caps = sorted(" ".join(line.split()[1:]) for line in copy if line.startswith("c"))
    assert caps == ["0 l4_b4 0.5f", "0 tap4 0.2f", "l4_xb4_m 0 1f", "tap4 0 5f"]


def test_tap_load_copy_reads_a_flat_netlist(tmp_path):
    ports = " ".join(f"tap{k}" for k in range(17))
    body = []
    for k in range(17):
        body += [f"X{4 * k} m{k} tap{k} vss vss sg13_lv_nmos w=1u l=1u",
                 f"X{4 * k + 1} m{k} tap{k} vdd vdd sg13_lv_pmos w=2u l=0.3u",
                 f"X{4 * k + 2} b{k} m{k} vss vss sg13_lv_nmos w=1u l=0.13u",
                 f"X{4 * k + 3} b{k} m{k} vdd vdd sg13_lv_pmos w=2u l=0.13u",
                 f"Cw{k} b{k} vss 3f"]
    text = f".subckt combiner {ports} ck vdd vss\n" + "\n".join(body) + "\n.ends combiner\n"
    lines = mb.tap_load_lines(write_netlist(tmp_path, text))
    copy = copy_of(lines, 16)
    assert [line.split()[1:5] for line in copy if line.startswith("x")][2] == \
        ["l16_b16", "l16_m16", "0", "0"]
    assert [line.split()[1:] for line in copy if line.startswith("c")] == [["l16_b16", "0", "3f"]]


def test_tap_load_copy_refuses_a_missing_or_broken_combiner(tmp_path):
    with pytest.raises(RuntimeError):
        mb.tap_load_lines(tmp_path / "none.spice")
    with pytest.raises(RuntimeError):
        mb.tap_load_lines(write_netlist(tmp_path, BUFFER))
    with pytest.raises(RuntimeError):
        mb.tap_load_lines(write_netlist(tmp_path, combiner_text(taps=16)))
    with pytest.raises(RuntimeError):
        mb.tap_load_lines(write_netlist(tmp_path, combiner_text(extra="Xr tap5 vss rppd w=1u l=2u")))
    with pytest.raises(RuntimeError):
        mb.tap_load_lines(write_netlist(tmp_path, combiner_text(
            extra="Xpass tap5 b6 b5 vss sg13_lv_nmos w=1u l=0.13u")))
    broken = combiner_text().replace("Xb7 tap7 b7 vdd vss buffer", "")
    with pytest.raises(RuntimeError):
        mb.tap_load_lines(write_netlist(tmp_path, broken))
