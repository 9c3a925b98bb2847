"""Raw-file reader tests."""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import rawfile  # noqa: E402


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the reader's tests cannot run")
    d = tmp_path_factory.mktemp("raw")
    shutil.copy(ROOT / "tests" / "cases" / "rc.sp", d)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=d, check=True, capture_output=True)
    return d


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_reads_whole_file(raws, name):
    w = rawfile.read(raws / name)
    assert set(w) == {"time", "v(a)", "v(b)"}
    t, a, b = w["time"], w["v(a)"], w["v(b)"]
    assert t[0] == 0 and t[-1] == pytest.approx(20e-9)
    assert a.max() == pytest.approx(1.0)
    # the RC node lags the pulse: 1 kOhm * 1 pF = 1 ns
    i = np.searchsorted(t, 3e-9)
    assert 0.5 < b[i] < a[i]


def test_binary_and_ascii_agree(raws):
    wb = rawfile.read(raws / "rc_binary.raw")
    wa = rawfile.read(raws / "rc_ascii.raw")
    assert np.allclose(wb["v(b)"], wa["v(b)"], rtol=1e-6, atol=1e-9)


def test_truncated_binary_fails(raws, tmp_path):
    data = (raws / "rc_binary.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-100])
    with pytest.raises(rawfile.RawError, match="truncated"):
        rawfile.read(cut)


def test_truncated_ascii_fails(raws, tmp_path):
    text = (raws / "rc_ascii.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(rawfile.RawError):
        rawfile.read(cut)


def test_garbled_ascii_fails(raws, tmp_path):
    text = (raws / "rc_ascii.raw").read_text()
    i = text.index("Values:") + 200
    bad = tmp_path / "bad.raw"
    bad.write_text(text[:i] + "x#?" + text[i + 3:])
    with pytest.raises(rawfile.RawError):
        rawfile.read(bad)


def test_garbled_header_fails(raws, tmp_path):
    data = (raws / "rc_binary.raw").read_bytes().replace(b"No. Points:", b"No. Pints:")
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data)
    with pytest.raises(rawfile.RawError):
        rawfile.read(bad)


def test_truncated_binary_at_point_boundary_fails(raws, tmp_path):
    # One whole point of three variables cut off; a lazy reader misses this
    data = (raws / "rc_binary.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-3 * 8])
    with pytest.raises(rawfile.RawError):
        rawfile.read(cut)


def test_garbled_binary_value_fails(raws, tmp_path):
    data = bytearray((raws / "rc_binary.raw").read_bytes())
    body = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[body + 8 * 7: body + 8 * 8] = b"\xff" * 8
    bad = tmp_path / "bad.raw"
    bad.write_bytes(bytes(data))
    with pytest.raises(rawfile.RawError, match="non-finite"):
        rawfile.read(bad)
