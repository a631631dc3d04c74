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
