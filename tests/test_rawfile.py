"""Raw file reader tests"""

import math
import functools
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tekmel.rawfile import RawFileError, read

CASES = Path(__file__).resolve().parent / "cases"
R = 1e3
C = 1e-12
STEP_AT = 1e-9

RC_DECK = """rc step
v1 a 0 pwl(0 0 1n 0 1.001n 1)
r1 a b 1k
c1 b 0 1p
.tran 5p 6n 0 5p
.control
run
set filetype=binary
write rc_binary.raw v(a) v(b) i(v1)
set filetype=ascii
write rc_ascii.raw v(a) v(b) i(v1)
.endc
.end
"""

AC_DECK = """rc ac
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1p
.control
ac dec 5 1meg 1g
write rc_ac.raw v(b)
.endc
.end
"""

TWO_PLOT_DECK = """rc two plots
v1 a 0 dc 1
r1 a b 1k
c1 b 0 1p
.dc v1 0 1 0.5
.tran 0.1n 2n
.end
"""

def needs_ngspice(test):
    """Fail, never skip, where ngspice is missing"""
    @functools.wraps(test)
    def checked(*args, **kwargs):
        assert shutil.which("ngspice"), "ngspice is not on PATH"
        return test(*args, **kwargs)
    return checked


def run_ngspice(folder, deck, *options):
    (folder / "deck.cir").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", *options, "deck.cir"], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr


@pytest.fixture(scope="module")
def rc_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    print("running ngspice on the rc step deck")
    run_ngspice(folder, RC_DECK)
    return folder / "rc_binary.raw", folder / "rc_ascii.raw"


@needs_ngspice
@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_rc_step_known_answer(rc_files, kind):
    path = rc_files[0] if kind == "binary" else rc_files[1]
    data = read(path)
    assert list(data) == ["time", "v(a)", "v(b)", "i(v1)"]
    t = data["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(6e-9)
    assert all(data[name].shape == t.shape for name in data)

    # Compare the capacitor voltage one and two time constants after the step
    for tau_count in (1, 2):
        at = STEP_AT + 1e-12 + tau_count * R * C
        expected = 1 - math.exp(-tau_count)
        measured = np.interp(at, t, data["v(b)"])
        print(f"{kind}: v(b) at {tau_count} tau = {measured:.4f}, expected {expected:.4f}")
        assert measured == pytest.approx(expected, abs=0.01)

    # The source delivers power, so its current reads negative
    expected_current = -(data["v(a)"] - data["v(b)"]) / R
    assert np.allclose(data["i(v1)"], expected_current, atol=1e-8)
    assert data["i(v1)"].min() == pytest.approx(-1e-3, rel=0.02)


@needs_ngspice
def test_binary_and_ascii_agree(rc_files):
    binary, ascii_ = (read(p) for p in rc_files)
    assert binary.keys() == ascii_.keys()
    for name in binary:
        scale = max(np.abs(binary[name]).max(), 1e-30)
        assert np.allclose(binary[name], ascii_[name], rtol=0, atol=1e-12 * scale), name


@needs_ngspice
@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_truncated_file_raises(rc_files, tmp_path, kind):
    path = rc_files[0] if kind == "binary" else rc_files[1]
    data = path.read_bytes()
    cut = tmp_path / f"cut_{kind}.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(RawFileError, match="truncated"):
        read(cut)

    # Cut inside the header too
    cut.write_bytes(data[:150])
    with pytest.raises(RawFileError):
        read(cut)


@needs_ngspice
def test_trailing_bytes_raise(rc_files, tmp_path):
    longer = tmp_path / "longer.raw"
    longer.write_bytes(rc_files[0].read_bytes() + b"\0" * 8)
    with pytest.raises(RawFileError, match="after the data"):
        read(longer)


@needs_ngspice
def test_complex_file_raises(tmp_path):
    run_ngspice(tmp_path, AC_DECK)
    with pytest.raises(RawFileError, match="complex"):
        read(tmp_path / "rc_ac.raw")


@needs_ngspice
def test_multi_plot_file_raises(tmp_path):
    run_ngspice(tmp_path, TWO_PLOT_DECK, "-r", "two.raw")
    with pytest.raises(RawFileError, match="several plots"):
        read(tmp_path / "two.raw")


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read(tmp_path / "absent.raw")


@pytest.mark.parametrize("name, message", [
    ("garbled_header.txt", "unknown header"),
    ("garbled_values.txt", "unreadable number"),
])
def test_garbled_cases_raise(name, message):
    with pytest.raises(RawFileError, match=message):
        read(CASES / name)


def test_foreign_file_raises(tmp_path):
    other = tmp_path / "other.raw"
    other.write_text("time v(b)\n0 0\n1e-12 1e-3\n")
    with pytest.raises(RawFileError, match="not an ngspice raw file"):
        read(other)


def test_small_ascii_file_reads(tmp_path):
    text = (CASES / "garbled_values.txt").read_text().replace("x.5e-03", "2.5e-03")
    path = tmp_path / "fixed.raw"
    path.write_text(text)
    data = read(path)
    assert np.array_equal(data["time"], [0.0, 1e-12, 2e-12])
    assert np.array_equal(data["v(b)"], [0.0, 1e-3, 2.5e-3])
