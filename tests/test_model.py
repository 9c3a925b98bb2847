"""Model measure and loop tests."""
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import rawfile  # noqa: E402
import regulator  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "model" / "bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# Synthetic waveforms

def dip(depth=0.1, at=2e-9, width=1e-9, level=1.2):
    """A flat level with a triangular dip of known depth and time, sampled unevenly."""
    t = np.sort(np.concatenate([np.linspace(0, 10e-9, 701), np.random.default_rng(1).uniform(0, 10e-9, 300)]))
    t = np.unique(np.concatenate([t, [at]]))
    v = level - depth * np.clip(1 - np.abs(t - at) / width, 0, None)
    return t, v


def test_minimum_finds_depth_and_time():
    t, v = dip(depth=0.1, at=4e-9)
    low, when = measure.minimum(t, v, 1e-9, 9e-9)
    assert low == pytest.approx(1.1, abs=1e-9)
    assert when == pytest.approx(4e-9, abs=1e-12)


def test_maximum_of_a_bump():
    t, v = dip(depth=-0.05, at=6e-9)
    high, when = measure.maximum(t, v, 0, 10e-9)
    assert high == pytest.approx(1.25, abs=1e-9)
    assert when == pytest.approx(6e-9, abs=1e-12)


def test_droop_is_level_less_minimum():
    t, v = dip(depth=0.08, at=5e-9)
    assert measure.droop(t, v, 3e-9, 2e-9, 5e-9) == pytest.approx(0.08, abs=1e-6)


def test_droop_sign_on_an_overshoot():
    # A bump above the level is no droop: the figure goes negative, not to the bump's height
    t, v = dip(depth=-0.08, at=5e-9)
    assert measure.droop(t, v, 3e-9, 2e-9, 5e-9) == pytest.approx(0.0, abs=1e-9)


def test_droop_window_after_the_step_only():
    # The dip lies before the step, so the droop after it is zero
    t, v = dip(depth=0.08, at=2e-9)
    assert measure.droop(t, v, 4e-9, 0.5e-9, 5e-9) == pytest.approx(0.0, abs=1e-9)


def test_mean_weighs_time_not_samples():
    t = np.concatenate([np.linspace(0, 1e-9, 1000, endpoint=False), [1e-9, 2e-9]])
    v = np.where(t < 1e-9, 1.0, 2.0)
    v[-1] = 2.0
    # 1 V for the first nanosecond, 2 V for the second, crowded samples in the first
    assert measure.mean(t, v, 0, 2e-9) == pytest.approx(1.5, abs=1e-3)


def test_ripple_of_a_sine():
    t = np.linspace(0, 1e-6, 20001)
    v = 1.2 + 0.004 * np.sin(2 * np.pi * 25e6 * t)
    assert measure.ripple(t, v, 0.1e-6, 0.9e-6) == pytest.approx(0.008, rel=1e-3)


@pytest.mark.parametrize("side", [1, -1])
def test_settling_time_of_an_exponential(side):
    tau, event = 20e-9, 100e-9
    t = np.linspace(0, 1e-6, 100001)
    v = 1.2 - side * 0.1 * np.exp(-np.clip(t - event, 0, None) / tau) * (t >= event)
    expected = tau * np.log(0.1 / 0.005)
    assert measure.settling_time(t, v, event, 1.2, 0.005) == pytest.approx(expected, rel=1e-3)


def test_settling_time_counts_the_last_exit():
    t = np.linspace(0, 1e-6, 10001)
    v = np.full_like(t, 1.2)
    v[(t > 200e-9) & (t < 210e-9)] = 1.1
    v[(t > 600e-9) & (t < 650e-9)] = 1.3
    assert measure.settling_time(t, v, 100e-9, 1.2, 0.01) == pytest.approx(550e-9, abs=1e-9)


def test_settling_time_fails_when_never_settled():
    t = np.linspace(0, 1e-6, 1001)
    v = 1.2 - 0.1 * (t > 0.5e-6)
    with pytest.raises(measure.MeasureError, match="still outside"):
        measure.settling_time(t, v, 0.1e-6, 1.2, 0.01)


# Worst-case picks

@pytest.mark.parametrize("order", [1, -1])
def test_worst_low_in_both_orders(order):
    results = [("tt", 1.136), ("ss_cold", 1.121), ("ff_hot", 1.149)][::order]
    assert measure.worst(results, lowest=True) == ("ss_cold", 1.121)
    assert measure.worst(dict(results), lowest=False) == ("ff_hot", 1.149)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_deviation_in_both_orders(order):
    results = [("tt", 1.21), ("ss_hot", 1.17), ("ff_hot", 1.225)][::order]
    assert measure.worst_deviation(results, 1.2) == ("ss_hot", 1.17)


def test_worst_rejects_missing_values():
    with pytest.raises(measure.MeasureError):
        measure.worst({"tt": 1.2, "ss_cold": float("nan")})
    with pytest.raises(measure.MeasureError):
        measure.worst({})


# Missing or garbled input

def test_window_outside_record_fails():
    t, v = dip()
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.minimum(t, v, 5e-9, 20e-9)


def test_non_finite_samples_fail():
    t, v = dip()
    v[10] = np.nan
    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure.ripple(t, v, 0, 10e-9)


def test_unequal_lengths_fail():
    t, v = dip()
    with pytest.raises(measure.MeasureError):
        measure.ripple(t, v[:-1], 0, 10e-9)


# Model loop on a square-law stage

def square_law_stage(gain=0.5, threshold=0.95, c_gate=150e-12, c_gs=0.0):
    """A stage with I = gain (VG - VOUT - VT)^2 and a replica at 1/187.5 of it loaded by 22.5 kOhm."""
    vg = np.linspace(1.4, 2.9, 301)
    vs = np.linspace(0.9, 1.45, 23)
    overdrive = np.clip(vg[None, :] - vs[:, None] - threshold, 0, None)
    current = gain * overdrive ** 2
    return regulator.Stage(vg=vg, vs=vs, load=current, m2=current / 187.5, replica=vs / 22.5e3,
                           ratio=np.full_like(vs, 5 / 6), c_gate=c_gate, c_gs=c_gs)


def test_static_droop_is_the_gate_source_change():
    stage = square_law_stage()
    vg0, vrep0, _ = regulator.dc_point(stage, 1.0)
    assert vrep0 == pytest.approx(1.2, abs=1e-4)
    expected = np.sqrt(20e-3 / 0.5) - np.sqrt(5e-3 / 0.5)
    assert stage.vout(vg0, 5e-3) - stage.vout(vg0, 20e-3) == pytest.approx(expected, abs=1e-3)


def test_gate_coupling_deepens_the_droop():
    # VG falls by Cgs/C_G of VOUT's fall, so the droop grows by C_G/(C_G - Cgs)
    stage = square_law_stage(c_gate=150e-12, c_gs=50e-12)
    vg0, _, _ = regulator.dc_point(stage, 1.0)
    loop = regulator.Loop(stage, regulator.Pump(0.0, 0.0), 1.0, 1.0, 10e-12)
    vout = loop.vout(vg0, 5e-3)
    charge = stage.c_gate * vg0 - stage.c_gs * vout
    _, low = loop.settle(charge, 5e-3, vout)
    _, high = loop.settle(charge, 20e-3, vout)
    expected = (np.sqrt(20e-3 / 0.5) - np.sqrt(5e-3 / 0.5)) * 150 / 100
    assert low - high == pytest.approx(expected, rel=5e-3)


def test_ripple_scales_with_packet_size():
    stage = square_law_stage(c_gate=150e-12, c_gs=20e-12)
    vg0, _, _ = regulator.dc_point(stage, 1.0)
    ripples = []
    for packet in (0.2e-12, 0.4e-12):
        loop = regulator.Loop(stage, regulator.Pump(packet, -packet), 1.0, 1.0, 10e-12)
        t, _, vout = loop.run([0.0], [10e-3], vg0, 2e-6)
        ripples.append(measure.ripple(t, vout, 0.5e-6, 2e-6))
    assert ripples[0] > 1e-3
    assert ripples[1] / ripples[0] == pytest.approx(2.0, rel=0.1)


def test_limit_cycle_brackets_the_dc_point():
    # Decisions come on rising edges only, so the cycle may sit off centre by about a packet
    stage = square_law_stage(c_gate=150e-12, c_gs=20e-12)
    vg0, _, _ = regulator.dc_point(stage, 1.0)
    loop = regulator.Loop(stage, regulator.Pump(0.3e-12, -0.3e-12), 1.0, 1.0, 10e-12)
    t, vg, _ = loop.run([0.0], [10e-3], vg0, 2e-6)
    step = 0.3e-12 / (150e-12 - 20e-12)
    assert measure.mean(t, vg, 0.5e-6, 2e-6) == pytest.approx(vg0, abs=1.5 * step)
    assert measure.minimum(t, vg, 0.5e-6, 2e-6)[0] < vg0 < measure.maximum(t, vg, 0.5e-6, 2e-6)[0]


def test_edge_undershoots_below_the_static_level():
    stage = square_law_stage(c_gate=150e-12, c_gs=20e-12)
    vg0, _, _ = regulator.dc_point(stage, 1.0)
    vout0 = stage.vout(vg0, 5e-3)
    t, vg, vout = regulator.edge_response(stage, 10.0, 10e-12, vg0, vout0, 5e-3, 20e-3, 200e-12, 5e-9)
    loop = regulator.Loop(stage, regulator.Pump(0.0, 0.0), 1.0, 10.0, 10e-12)
    _, settled = loop.settle(stage.c_gate * vg0 - stage.c_gs * vout0, 20e-3, vout0)
    assert vout.min() < settled - 1e-3
    assert vout[-1] == pytest.approx(settled, abs=1e-4)


def test_profile_is_fixed_and_in_range():
    times, levels = regulator.random_profile(7, 100e-6, 5e-3, 20e-3)
    again = regulator.random_profile(7, 100e-6, 5e-3, 20e-3)
    assert np.array_equal(times, again[0]) and np.array_equal(levels, again[1])
    assert np.all(np.diff(times) >= 300e-9)
    assert levels.min() >= 5e-3 and levels.max() <= 20e-3
    assert times[-1] >= 100e-6


# Kit mismatch and netlist sizes

def test_pair_sigma_follows_area():
    kit = {"nmos_delvto": 0.007, "nmos_factuo": 0.005}
    device = regulator.Instance("XP1", ["CL", "VFB", "TP", "VSS"], "sg13_hv_nmos", {"w": "40u", "l": "1u"})
    small = regulator.Instance("XP1", ["CL", "VFB", "TP", "VSS"], "sg13_hv_nmos", {"w": "10u", "l": "1u"})
    assert regulator.mos_sigmas(device, kit)[0] == pytest.approx(0.007 / np.sqrt(40))
    assert regulator.mos_sigmas(small, kit)[0] / regulator.mos_sigmas(device, kit)[0] == pytest.approx(2.0)


def test_subcircuits_read_sizes_and_continuations():
    text = """* cell
.subckt rail_cmp VDD VSS
XP1 CL VFB TP VSS sg13_hv_nmos w=40u $ comment
+ l=1u ng=4
XRL PL VDD VSS rppd w=0.5u l=200u b=0
.ends rail_cmp
"""
    cells = regulator.subcircuits(text)
    first = cells["rail_cmp"][0]
    assert first.cell == "sg13_hv_nmos" and first.nodes == ["CL", "VFB", "TP", "VSS"]
    assert first.um("w") == pytest.approx(40) and first.um("l") == pytest.approx(1)
    assert cells["rail_cmp"][1].cell == "rppd"


# Stage table from an ngspice sweep

@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the stage-table tests cannot run")
    folder = tmp_path_factory.mktemp("sweep")
    shutil.copy(ROOT / "tests" / "cases" / "sweep.sp", folder)
    print("running tests/cases/sweep.sp in ngspice")
    subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "sweep.raw"


def test_stage_table_from_nested_sweep(sweep):
    stage = bench.stage_table(rawfile.read(sweep))
    assert stage.vg == pytest.approx(np.linspace(1.5, 2.5, 11))
    assert stage.vs == pytest.approx(np.linspace(0.9, 1.4, 6))
    assert stage.load[2, 7] == pytest.approx((stage.vg[7] - stage.vs[2]) / 100, rel=1e-6)
    assert stage.m2[4, 3] == pytest.approx((stage.vg[3] - stage.vs[4]) / 10e3, rel=1e-6)
    assert stage.replica == pytest.approx(stage.vs / 20e3, rel=1e-6)
    assert stage.ratio == pytest.approx(np.full(6, 5 / 6), rel=1e-6)


def test_truncated_sweep_fails(sweep, tmp_path):
    data = sweep.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 6 * 8])
    with pytest.raises(rawfile.RawError):
        bench.stage_table(rawfile.read(cut))


def test_garbled_sweep_fails(sweep, tmp_path):
    data = bytearray(sweep.read_bytes())
    body = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[body + 8 * 13: body + 8 * 14] = b"\xff" * 8
    bad = tmp_path / "bad.raw"
    bad.write_bytes(bytes(data))
    with pytest.raises(rawfile.RawError):
        rawfile.read(bad)
