"""Cell mismatch deck preparation"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("cell_mismatch", ROOT / "tools" / "cell_mismatch.py")
cell_mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cell_mismatch)


def test_each_device_gets_its_own_switch():
    print("mismatch copy of a two-device cell")
    text, names = cell_mismatch.mismatch_copy((CASES / "cell_mismatch_cell.spice").read_text())
    assert names == ["stp", "stn"]
    assert ".subckt delay_cell_mc in out vbn vbp vdd vss mm_stp=0 mm_stn=0" in text
    assert "xstp out vbp vdd vdd sg13_lv_pmos w=4u l=1u mm_ok={mm_stp}" in text
    assert "xstn out vbn vss vss sg13_lv_nmos w=2u l=1u mm_ok={mm_stn}" in text
    assert ".ends delay_cell_mc" in text


def test_masters_copy_the_starving_devices_without_mismatch():
    text, _ = cell_mismatch.mismatch_copy((CASES / "cell_mismatch_cell.spice").read_text())
    assert "xstn d g s b sg13_lv_nmos w=2u l=1u mm_ok=0" in text
    assert "xstp d g s b sg13_lv_pmos w=4u l=1u mm_ok=0" in text
    assert text.index(".subckt delay_cell_master_vbn") < text.index(".subckt delay_cell_master_vbp")


def test_cell_without_devices_fails():
    with pytest.raises(ValueError):
        cell_mismatch.mismatch_copy(".subckt delay_cell in out vbn vbp vdd vss\nr1 in out 1k\n.ends delay_cell\n")


def test_header_takes_the_mismatch_sections_and_drops_the_seed():
    header = (".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerMOShv.lib mos_tt\n"
              ".lib /kit/cornerRES.lib res_typ\n.option seed=1\n.temp 27\n")
    out = cell_mismatch.mismatch_header(header)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n" in out
    assert ".lib /kit/cornerMOShv.lib mos_tt_mismatch\n" in out
    assert "res_typ_mismatch" not in out
    assert "seed" not in out


def test_header_without_mos_sections_fails():
    with pytest.raises(ValueError):
        cell_mismatch.mismatch_header(".lib /kit/cornerRES.lib res_typ\n.option seed=1\n")


def test_tap_load_loses_its_mismatch():
    text = (".subckt delay_line_tap a vdd vss\nxbn m a vss vss sg13_lv_nmos w=1u l=1u\n"
            "Cw_a a vss 1f\n.ends delay_line_tap\n")
    out = cell_mismatch.quiet_load(text)
    assert ".subckt delay_line_tap_mc a vdd vss" in out
    assert "xbn m a vss vss sg13_lv_nmos w=1u l=1u mm_ok=0" in out
    assert "Cw_a a vss 1f\n" in out
    with pytest.raises(ValueError):
        cell_mismatch.quiet_load("r1 a b 1k\n")


def test_current_search_finds_a_one_over_current_law():
    print("current search on delay = 64 fC / I")
    current, delay, points = cell_mismatch.find_current(lambda i: 64e-15 / i)
    assert current == pytest.approx(40.96e-6, rel=1e-3)
    assert delay == pytest.approx(1.5625e-9, rel=2e-3)
    assert len(points) == 3


def test_current_search_with_fixed_delay():
    print("current search on delay = 0.3 ns + 40 fC / I")
    current, delay, _ = cell_mismatch.find_current(lambda i: 0.3e-9 + 40e-15 / i)
    assert current == pytest.approx(40e-15 / (1.5625e-9 - 0.3e-9), rel=3e-3)
    assert abs(delay / 1.5625e-9 - 1) <= 2e-3


def test_current_search_from_either_side():
    for first in ((20e-6, 60e-6), (60e-6, 20e-6), (80e-6, 120e-6), (5e-6, 8e-6)):
        current, _, _ = cell_mismatch.find_current(lambda i: 64e-15 / i, first=first)
        assert current == pytest.approx(40.96e-6, rel=3e-3)


def test_current_search_fails_on_a_wrong_law():
    print("current search on garbled delays")
    with pytest.raises(ValueError):
        cell_mismatch.find_current(lambda i: i * 1e-4)
    with pytest.raises(ValueError):
        cell_mismatch.find_current(lambda i: 1e-9)
    with pytest.raises(ValueError):
        cell_mismatch.find_current(lambda i: float("nan"))
    with pytest.raises(ValueError):
        cell_mismatch.find_current(lambda i: -64e-15 / i)


def test_current_search_gives_up():
    # Delay that never reaches the target
    with pytest.raises(ValueError):
        cell_mismatch.find_current(lambda i: 2e-9 + 64e-15 / i)


def test_cell_delay_from_figures():
    assert cell_mismatch.cell_delay({"cell_fall_ps": 1500.0, "cell_rise_ps": 1600.0}) == pytest.approx(1.55e-9)
    with pytest.raises(ValueError):
        cell_mismatch.cell_delay({"cell_fall_ps": 1500.0})
    with pytest.raises(ValueError):
        cell_mismatch.cell_delay({})
    with pytest.raises(ValueError):
        cell_mismatch.cell_delay({"cell_fall_ps": 1500.0, "cell_rise_ps": float("nan")})
    with pytest.raises(ValueError):
        cell_mismatch.cell_delay({"cell_fall_ps": -1500.0, "cell_rise_ps": 1600.0})


def test_current_goes_to_the_deck(tmp_path):
    cell_mismatch.write_current(tmp_path, 17.3867e-6)
    assert (tmp_path / "operating.spice").read_text() == ".param ib=1.73867e-05 mc_runs=0 period=4e-08\n"
