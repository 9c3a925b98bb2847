"""Tests of the device-stress script (tools/stress.py)"""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "stress.py"


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the stress tests cannot run")
    d = tmp_path_factory.mktemp("stress")
    shutil.copy(ROOT / "tests" / "cases" / "stress.sp", d)
    print("writing the raw files with ngspice")
    subprocess.run(["ngspice", "-b", "stress.sp"], cwd=d, check=True, capture_output=True)
    return d


def stress(deck, raw):
    return subprocess.run([sys.executable, str(SCRIPT), "--deck", str(deck), "--raw", str(raw)],
                          capture_output=True, text=True)


def test_known_answer(case):
    run = stress(case / "stress.sp", case / "stress_full.raw")
    print(run.stdout)
    assert run.returncode == 0
    figures = [line for line in run.stdout.splitlines() if line.startswith("vstress_max_v = ")]
    assert len(figures) == 1
    assert float(figures[0].split("=")[1]) == pytest.approx(3.2, abs=1e-3)
    assert "x1.m1" in run.stdout and "x2.m2" not in run.stdout


def test_truncated_raw_fails(case, tmp_path):
    data = (case / "stress_full.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:len(data) - 100])
    run = stress(case / "stress.sp", cut)
    assert run.returncode != 0
    assert "vstress_max_v" not in run.stdout


def test_missing_raw_fails(case, tmp_path):
    run = stress(case / "stress.sp", tmp_path / "none.raw")
    assert run.returncode != 0


def test_unsaved_node_fails(case):
    run = stress(case / "stress.sp", case / "stress_partial.raw")
    assert run.returncode != 0
    assert "not saved" in run.stderr
