"""Loop bench decks"""

import re

import pytest

from tekmel import loop


def setup():
    return loop.Setup("run", "header.spice", "leaves.spice", [], 1.2, "tt")


def source_value(deck, name):
    match = re.search(rf"^{name} \S+ 0 (\S+)$", deck, re.M)
    assert match, f"no source {name}"
    return float(match.group(1))


@pytest.mark.parametrize("band, trim1, trim0", [(0, 0, 0), (1, 0, 1.2), (2, 1.2, 0), (3, 1.2, 1.2)])
def test_band_sets_trim_bits(band, trim1, trim0):
    print(f"band {band}")
    deck = loop.delay_deck(setup(), band, 0.5, 60e-9, 1)
    assert source_value(deck, "vtrim1") == trim1
    assert source_value(deck, "vtrim0") == trim0


def test_run_rises_between_warmup_edges():
    period = 1 / loop.F_REF
    arm = loop.arm_time()
    last_warmup = loop.FIRST_EDGE + (loop.WARMUP - 1) * period
    first_counted = loop.FIRST_EDGE + loop.WARMUP * period
    assert last_warmup < arm < first_counted
    deck = loop.loop_deck(setup(), 2, 0.5)
    assert f"pwl(0 0 {arm:.6e} 0" in deck


def test_delay_point_held_open_and_timed_on_its_edge():
    deck = loop.delay_deck(setup(), 2, 0.4321, 150e-9, 9)
    assert source_value(deck, "vrun") == 0
    assert source_value(deck, "vvc") == pytest.approx(0.4321)
    assert "rise=9 targ" in deck and deck.count("rise=9") == 2


def test_preset_is_short_of_the_period():
    assert loop.DELAY_ERROR < 0
