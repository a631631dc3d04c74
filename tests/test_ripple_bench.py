"""Supply-ripple bench measurements"""

import json
from pathlib import Path

import numpy as np
import pytest

from tekmel import loop, ripple_bench

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


def edges(name):
    data = json.loads((CASES / name).read_text())
    return np.array(data["tap0"]), np.array(data["out"])


# Known answers
def test_one_ripple_period_of_whole_cycles():
    print("cycles for one ripple period")
    assert ripple_bench.ripple_cycles(62.5e6) == 63
    assert ripple_bench.ripple_cycles(40e6) == 40
    with pytest.raises(ValueError):
        ripple_bench.ripple_cycles(0)


def test_spread_of_baseline_and_ripple_cycles():
    # Every odd rise is 5 ps late, and cycle 9's fourth rise is 20 ps late
    print("baseline 10 ps, ripple 40 ps")
    tap0, out = edges("ripple_edges.json")
    result = ripple_bench.ripple_figures(tap0, out, 2, 4, 6, 6)
    assert result["dj_base_ps"] == pytest.approx(10, abs=0.01)
    assert result["dj_ripple_ps"] == pytest.approx(40, abs=0.01)
    assert result["dj_added_ps"] == pytest.approx(30, abs=0.01)


def test_added_jitter_takes_the_baseline_off_in_order():
    print("the ripple cycles come after the baseline")
    tap0, out = edges("ripple_edges.json")
    quiet = ripple_bench.ripple_figures(tap0, out, 6, 2, 10, 3)
    assert quiet["dj_added_ps"] == pytest.approx(0, abs=0.01)
    with pytest.raises(ValueError):
        ripple_bench.ripple_figures(tap0, out, 6, 6, 2, 4)


def test_cycle_spread_counts_the_period_into_the_next_cycle():
    print("cycle 9's last period runs into cycle 10")
    tap0, out = edges("ripple_edges.json")
    assert ripple_bench.cycle_spread(tap0, out, 9, 1) / PS == pytest.approx(40, abs=0.01)
    assert ripple_bench.cycle_spread(tap0, out, 10, 1) / PS == pytest.approx(10, abs=0.01)


# Bad inputs
def test_missing_output_edge_fails():
    print("a cycle with seven rises")
    tap0, out = edges("ripple_edges_missing.json")
    with pytest.raises(ValueError, match="7 output rises"):
        ripple_bench.ripple_figures(tap0, out, 2, 4, 6, 6)


def test_garbled_edges_fail():
    print("rises out of order, too few cycles, no rises")
    tap0, out = edges("ripple_edges_garbled.json")
    with pytest.raises(ValueError):
        ripple_bench.ripple_figures(tap0, out, 2, 4, 6, 6)
    tap0, out = edges("ripple_edges.json")
    with pytest.raises(ValueError):
        ripple_bench.ripple_figures(tap0[:10], out, 2, 4, 6, 6)
    with pytest.raises(ValueError):
        ripple_bench.ripple_figures(tap0, np.array([]), 2, 4, 6, 6)


# Deck
def test_deck_ripples_the_loop_benchs_supply():
    print("supply line and parameter file")
    deck = ripple_bench.ripple_deck()
    assert ripple_bench.RIPPLE_LINE in deck
    assert ripple_bench.SUPPLY_LINE not in deck
    assert ".include ripple_closed_params.spice" in deck
    assert deck.splitlines()[0].startswith("Tekmel closed loop with supply ripple")


def test_deck_without_the_supply_line_fails():
    print("a deck whose supply line differs")
    with pytest.raises(ValueError, match="vsupply"):
        ripple_bench.ripple_deck(CASES / "loop_deck_no_supply.sp")


def test_ripple_starts_after_the_baseline():
    print("ripple start and stop")
    setup = loop.Setup("run", "header.spice", "leaves.spice", [], 1.2, "tt")
    values = ripple_bench.ripple_values(setup, 3, 0.45, 10, 62.5e6)
    period = 16e-9
    start = loop.WARMUP + ripple_bench.SETTLE + ripple_bench.BASELINE
    assert values["ripple_at"] == pytest.approx(loop.FIRST_EDGE + start * period)
    assert values["stop"] - values["ripple_at"] > 1e-6
    assert values["ripple_v"] == pytest.approx(0.02)
    assert values["preset"] == 0.45
