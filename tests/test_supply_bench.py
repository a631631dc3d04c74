"""Supply bench tests"""

from pathlib import Path

import numpy as np
import pytest

from tekmel import loop, rawfile, supply_bench

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 16e-9
STEP_AT = loop.FIRST_EDGE + supply_bench.STEP_AFTER * PERIOD
VDD = 1.2


def run(name):
    return supply_bench.run_delays(CASES / f"supply_{name}.txt", PERIOD, STEP_AT)


# Figures from traces

def test_traces_known_answer():
    # The traces move the settled delay by +1.5 % and -1.2 % for 20 mV on 1.2 V
    starts, plain = run("plain")
    _, up = run("up")
    _, down = run("down")
    result = supply_bench.supply_figures(plain, up, down, VDD)
    print(f"up {result['delay_per_vdd_up']:.4f}, down {result['delay_per_vdd_down']:.4f} %/%")
    assert np.allclose(plain, 15.9e-9, rtol=0, atol=0.01e-12)
    assert result["delay_per_vdd_up"] == pytest.approx(0.9, abs=0.002)
    assert result["delay_per_vdd_down"] == pytest.approx(0.72, abs=0.002)
    assert result["delay_per_vdd"] == pytest.approx(0.9, abs=0.002)
    assert result["delay_ns"] == pytest.approx(15.9, abs=1e-4)


def test_traces_skip_the_edges_right_after_the_step():
    # The two edges after the step carry half the change, and must not be timed
    starts, _ = run("up")
    assert starts[0] > STEP_AT + 4 * PERIOD
    _, early = supply_bench.edge_delays(
        supply_bench.even_rises(rawfile.read(CASES / "supply_up.txt")), PERIOD, STEP_AT, skip=0)
    assert early[0] == pytest.approx(15.9e-9 * 1.0075, rel=1e-6)


def test_trace_without_a_tap_fails():
    with pytest.raises(ValueError, match=r"no v\(xcore.tap8\)"):
        run("no_tap8")


def test_garbled_trace_fails():
    with pytest.raises(rawfile.RawFileError):
        run("garbled")


def test_missing_trace_fails():
    with pytest.raises(FileNotFoundError):
        run("no_such_run")


def test_trace_too_short_for_the_timed_edges_fails():
    rises = supply_bench.even_rises(rawfile.read(CASES / "supply_plain.txt"))
    with pytest.raises(ValueError, match="needed"):
        supply_bench.edge_delays(rises, PERIOD, STEP_AT, skip=4, count=10)


def test_lost_pulse_fails():
    rises = supply_bench.even_rises(rawfile.read(CASES / "supply_plain.txt"))
    # Tap 8 misses the first timed edge, so the edge hops a period there
    rises[4] = np.delete(rises[4], 9)
    with pytest.raises(RuntimeError, match="lost"):
        supply_bench.edge_delays(rises, PERIOD, STEP_AT)


# Step shares and the worse step

def test_share_sign_and_scale():
    plain = np.full(3, 16e-9)
    assert supply_bench.step_share(plain, plain * 1.01, 0.012, 1.2) == pytest.approx(1.0)
    assert supply_bench.step_share(plain, plain * 0.999, 0.012, 1.2) == pytest.approx(-0.1)
    assert supply_bench.step_share(plain, plain * 0.99, -0.012, 1.2) == pytest.approx(1.0)
    assert supply_bench.step_share(plain, plain * 1.001, -0.012, 1.2) == pytest.approx(-0.1)


@pytest.mark.parametrize("up_change, down_change, worst", [
    (0.015, -0.005, 0.9), (0.005, -0.015, 0.9),
    (-0.005, 0.001, -0.3), (0.001, 0.005, -0.3),
])
def test_worse_step_in_both_orders(up_change, down_change, worst):
    plain = np.full(3, 16e-9)
    result = supply_bench.supply_figures(plain, plain * (1 + up_change), plain * (1 + down_change), 1.2)
    assert result["delay_per_vdd"] == pytest.approx(worst)


@pytest.mark.parametrize("plain, stepped", [
    (np.array([]), np.array([])), (np.full(3, 16e-9), np.full(2, 16e-9)),
    (np.full(3, 16e-9), np.array([16e-9, np.nan, 16e-9])), (np.zeros(3), np.zeros(3)),
])
def test_bad_delays_fail(plain, stepped):
    with pytest.raises(ValueError):
        supply_bench.step_share(plain, stepped, 0.02, 1.2)


def test_zero_step_fails():
    with pytest.raises(ValueError):
        supply_bench.step_share(np.full(3, 16e-9), np.full(3, 16e-9), 0.0, 1.2)


def test_stepped_edges_must_match_the_plain_run():
    plain = np.array([100e-9, 116e-9, 132e-9])
    supply_bench.matched_edges(plain, plain + 1e-9, PERIOD)
    with pytest.raises(ValueError):
        supply_bench.matched_edges(plain, plain + PERIOD, PERIOD)


# Deck and run values

def test_deck_steps_the_supply_and_holds_the_pump_off():
    text = (loop.BENCHES / supply_bench.DECK).read_text()
    assert "vsupply vdd 0 pwl(0 {vdd} {step_at} {vdd} {step_at+step_rise} {vdd+step_v})" in text
    assert "vrun run_drv 0 0\n" in text and "vpre pre_drv 0 0\n" in text
    assert ".ic v(vc)={vc}" in text and "tekmel_core" in text
    assert "vvc" not in text


def test_run_values_cover_the_timed_edges():
    class Setup:
        vdd = 1.2
    values = supply_bench.supply_values(Setup(), 3, 0.45, 0.02)
    # The last timed edge leaves its reference edge by then and reaches tap 16 a period later
    edges = np.ceil(supply_bench.STEP_AFTER) + supply_bench.SETTLE + supply_bench.TIMED
    assert values["stop"] > loop.FIRST_EDGE + edges * PERIOD
    assert values["step_v"] == 0.02 and values["vc"] == 0.45
    assert (values["trim1"], values["trim0"]) == (1.2, 1.2)
