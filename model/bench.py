#!/usr/bin/env python3
"""Model bench"""
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import rawfile  # noqa: E402
import regulator  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
VREF = 1.000
I_LOW, I_MID, I_HIGH = 5e-3, 10e-3, 20e-3
T_STEP, T_HOLD, T_EDGE = 0.8e-6, 300e-9, 200e-12
T_LEAD = 1.2e-6
PROFILE_SEED, PROFILE_TIME = 20261223, 1e-3
PHASES = 12
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters", re.M)


RUNNING = []


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"model: {text}", flush=True)


def figure(name, value):
    if not np.isfinite(value):
        raise BenchError(f"{name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


# Decks

def deck(name, header, netlist, values):
    text = (DECKS / f"{name}.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".include benches/", f".include {ROOT}/benches/").replace(".include spice/", f".include {ROOT}/spice/")
    for key, value in values.items():
        body = body.replace(f"@{key}@", value if isinstance(value, str) else f"{value:.6g}")
    left = sorted(set(re.findall(r"@[A-Z0-9_]+@", body)))
    if left:
        raise BenchError(f"{name}: unfilled {left}")
    return f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


def start(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    RUNNING.append(process)
    return name, process, log


def finish(folder, job, raws=()):
    name, process, log = job
    code = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    found = ERRORS.search(text)
    if code != 0 or found:
        cause = found.group(0).strip() if found else f"exit code {code}"
        raise BenchError(f"{name}: ngspice failed ({cause}); see {folder / name}.log")
    waves = [rawfile.read(folder / raw) for raw in raws]
    return text, waves


def run(folder, name, text, raws=()):
    return finish(folder, start(folder, name, text), raws)


# Block fits

def stage_table(wave):
    vg, vs = wave["v(vg)"], wave["v(vs)"]
    columns = int(np.argmax(np.abs(np.diff(vs)) > 1e-6)) + 1
    rows = len(vg) // columns
    if rows * columns != len(vg) or rows < 4:
        raise BenchError("stage_dc: sweep not a full grid")

    def grid(key):
        return wave[key].reshape(rows, columns)

    return regulator.Stage(
        vg=grid("v(vg)")[0], vs=grid("v(vs)")[:, 0],
        load=grid("i(vout)"), m2=grid("i(vm2)"),
        replica=grid("i(vrr)")[:, 0], ratio=grid("v(vfb)")[:, 0] / grid("v(vs)")[:, 0])


def preamp(wave):
    """Input offset of the preamplifier, and its gain and load drop where it balances."""
    vin = wave["v(vfb)"]
    difference = wave["v(xc.pl)"] - wave["v(xc.pr)"]
    if not (difference.min() < 0 < difference.max()):
        raise BenchError("cmp_dc: the preamplifier does not balance within the sweep")
    order = np.argsort(difference)
    offset = float(np.interp(0.0, difference[order], vin[order])) - VREF
    k = int(np.argmin(np.abs(vin - VREF - offset)))
    gain = abs(np.polyfit(vin[k - 4:k + 5], difference[k - 4:k + 5], 1)[0])
    drop = float(wave["v(vdd)"][k] - 0.5 * (wave["v(xc.pl)"][k] + wave["v(xc.pr)"][k]))
    return gain, drop, offset


def packets(wave):
    t, current = wave["time"], wave["i(vq)"]

    def charge(start, stop):
        inside = (t >= start) & (t <= stop)
        return float(np.trapezoid(current[inside], t[inside]))

    # Two packets land in each cycle, one on each clock edge
    up = charge(80e-9, 100e-9) / 2
    down = charge(200e-9, 220e-9) / 2
    if not (up > 0 > down):
        raise BenchError(f"pump: packets of {up * 1e15:.1f} and {down * 1e15:.1f} fC have the wrong signs")
    return regulator.Pump(up=up, down=down)


def write_envelope(path, t, v, start, stop, bins=1000):
    """Write VOUT's lowest and highest value in each of `bins` equal spans, for the datasheet's plot."""
    t, v = np.asarray(t), np.asarray(v)
    edges = np.linspace(start, stop, bins + 1)
    index = np.minimum(np.searchsorted(t, edges), len(v) - 1)
    with open(path, "w") as handle:
        handle.write("# Written by model/bench.py: VOUT envelope of the random profile\n")
        handle.write("t_us,vmin_v,vmax_v\n")
        for k in range(bins):
            part = v[index[k]:max(index[k + 1], index[k] + 1)]
            handle.write(f"{edges[k] * 1e6:.3f},{part.min():.6f},{part.max():.6f}\n")


def main():
    # Read the corner and the circuit
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run the bench through signoff")
    header = header_path.read_text()
    netlist = netlist_path.read_text()
    cells = regulator.subcircuits(netlist)
    kit = regulator.kit_mismatch(os.environ.get("PDK_ROOT", "/opt/pdk"))
    say(f"corner {corner}, VDD {vdd} V, working in {folder}")
    began = time.time()

    # Write a header without KLU for the noise run
    # KLU breaks .noise in this ngspice, so that run gets the same options less klu.
    quiet = folder / "header_noklu.spice"
    quiet.write_text(re.sub(r"(?im)^(\.options?\b.*?)\s+klu\b", r"\1", header))

    # Start the transistors' step beside the block runs
    # The preset reaches the limit cycle within 0.11 us at every corner (preset_lock_step),
    # so a step at 0.8 us leaves the level before it 0.3 us after 0.4 us of lock.
    t_stop = T_STEP + T_HOLD
    step_job = start(folder, "step", deck("step", header_path, netlist_path, {
        "T_STEP": f"{T_STEP:.4g}", "T_EDGE": f"{T_STEP + T_EDGE:.6g}", "T_STOP": f"{t_stop:.4g}"}))
    say(f"step: whole circuit started, 5 to 20 mA at {T_STEP * 1e6:g} us")

    # Simulate the output stage and replica on a grid
    say("stage_dc: array, output passives and replica against VG and VS")
    _, (wave,) = run(folder, "stage_dc", deck("stage_dc", header_path, netlist_path, {
        "VG_START": "1.4", "VG_STOP": "2.9", "VG_STEP": "5m",
        "VS_START": "0.9", "VS_STOP": "1.45", "VS_STEP": "25m"}), ["stage_dc.raw"])
    stage = stage_table(wave)

    # Simulate the preamplifier
    say("cmp_dc: preamplifier gain")
    _, (wave,) = run(folder, "cmp_dc", deck("cmp_dc", header_path, netlist_path, {}), ["cmp_dc.raw"])
    gain, drop, offset = preamp(wave)
    say(f"preamplifier gain {gain:.2f}, load drop {drop * 1e3:.0f} mV, input offset {offset * 1e3:.2f} mV")

    # Solve the DC point from the replica
    vg0, vrep0, ratio = regulator.dc_point(stage, VREF, offset)
    i_rep = float(np.interp(vrep0, stage.vs, stage.replica))
    vout_low = stage.vout(vg0, I_LOW)
    vout_mid = stage.vout(vg0, I_MID)
    vout_high = stage.vout(vg0, I_HIGH)
    say(f"DC point: VG {vg0:.4f} V, VREP {vrep0:.4f} V, ratio {ratio:.5f}, M2 {i_rep * 1e6:.2f} uA")

    # Simulate the gate capacitance and the output stage's noise
    say("stage_ac: C_G, Cgs and .noise of the output stage (no KLU)")
    text, _ = run(folder, "stage_ac", deck("stage_ac", quiet, netlist_path, {
        "VG0": vg0, "VREP0": vrep0, "VOUT_LOW": vout_low, "VOUT_HIGH": vout_high,
        "I_MID": I_MID, "I_REP": i_rep}))
    low = [float(x) for x in re.search(r"^cap_low (.*)$", text, re.M).group(1).split()]
    high = [float(x) for x in re.search(r"^cap_high (.*)$", text, re.M).group(1).split()]
    noise = float(re.search(r"^noise_total (\S+)", text, re.M).group(1))
    vg_noise = float(re.search(r"^noise_gate (\S+)", text, re.M).group(1))
    if abs(vg_noise - vg0) > 0.01:
        raise BenchError(f"stage_ac: VG of the noise copy is {vg_noise:.3f} V, not {vg0:.3f} V")
    stage.c_gate = 0.5 * (low[0] + high[0])
    stage.c_gs = -0.5 * (low[1] + high[1])
    say(f"C_G {stage.c_gate * 1e12:.1f} pF, Cgs {stage.c_gs * 1e12:.1f} pF, output noise {noise * 1e6:.1f} uV rms "
        "(an estimate from .noise of the stage alone, since ngspice has no periodic noise analysis)")

    # Fit VOUT's capacitance to the stage's own edge
    say("edge: output stage alone through the 5 to 20 mA edge")
    _, (wave,) = run(folder, "edge", deck("edge", header_path, netlist_path, {"VG0": vg0, "I_REP": i_rep}), ["edge.raw"])
    grid_resistance, c_out, fit_error = regulator.fit_edge(stage, wave["time"], wave["v(vout)"], vg0, I_LOW, I_HIGH, 5e-9, T_EDGE)
    say(f"edge fit: gate grid {grid_resistance:.3f} Ohm, VOUT {c_out * 1e12:.1f} pF, rms error {fit_error * 1e3:.2f} mV")

    # Simulate the pump's packets
    say("pump: charge a cycle at both clamp levels")
    vin0 = min(0.5 * vg0 + 0.35, vdd - 0.2)
    _, (wave,) = run(folder, "pump", deck("pump", header_path, netlist_path, {
        "VG0": vg0, "VOUT0": vout_mid, "VIN0": vin0, "VX0": 1.8 * vin0, "I_REP": i_rep}), ["pump.raw"])
    pump = packets(wave)
    say(f"packets {pump.up * 1e15:.1f} fC up, {pump.down * 1e15:.1f} fC down")

    # Spread of the DC output
    i_m2, gm_m2 = stage.transconductance(stage.m2, vg0, vrep0)
    i_m1, gm_m1 = stage.transconductance(stage.load, vg0, vout_mid)
    sigma_cmp, _ = regulator.comparator_sigma(cells, kit, gain, drop)
    terms = {
        "comparator": sigma_cmp / ratio,
        "divider": vrep0 * regulator.divider_sigma(cells, kit),
        "follower": regulator.follower_sigma(cells, kit, i_m1 / gm_m1, i_m2 / gm_m2),
        "replica_current": i_m2 / gm_m2 * regulator.replica_current_sigma(cells, kit),
    }
    sigma = math.sqrt(sum(v ** 2 for v in terms.values()))
    say("DC sigma terms at VOUT: " + ", ".join(f"{k} {v * 1e3:.2f} mV" for k, v in terms.items()))

    # Run the model's loop through the step at phases across its limit cycle
    # The limit cycle's phase at the step is not a property of the design, so the model's
    # minimum is the mean over twelve step times 10 ns apart, and the lowest is kept as well.
    # The model starts at its DC point and runs 1.2 us before its step, so that its ripple
    # is read over 0.8 us of limit cycle.
    loop = regulator.Loop(stage, pump, VREF + offset, grid_resistance, c_out)
    minima, droops = [], []
    for k in range(PHASES):
        when = T_LEAD - k * 10e-9
        t, _, vout = loop.run([0.0, when], [I_LOW, I_HIGH], vg0, when + T_HOLD)
        minima.append(measure.minimum(t, vout, when, when + T_HOLD)[0])
        droops.append(measure.droop(t, vout, when, 300e-9, T_HOLD))
        if k == 0:
            model_ripple = measure.ripple(t, vout, when - 800e-9, when)
            model_before = measure.mean(t, vout, when - 300e-9, when)
    model_min = float(np.mean(minima))
    model_lowest = measure.worst(enumerate(minima), lowest=True)[1]
    say(f"model step: {model_before:.4f} V before, {model_min:.4f} V lowest after on average, {model_lowest:.4f} V at worst")

    # Run a long random profile through the loop
    say(f"profile: {PROFILE_TIME * 1e3:g} ms of random steps, seed {PROFILE_SEED}")
    times, levels = regulator.random_profile(PROFILE_SEED, PROFILE_TIME, I_LOW, I_HIGH)
    t_profile, _, v_profile = loop.run(times, levels, vg0, PROFILE_TIME)
    profile_min, _ = measure.minimum(t_profile, v_profile, 1e-6, PROFILE_TIME)
    profile_max, _ = measure.maximum(t_profile, v_profile, 1e-6, PROFILE_TIME)
    write_envelope(folder / "profile.csv", t_profile, v_profile, 1e-6, PROFILE_TIME)

    # Measure the transistors' step
    say("step: waiting for the whole circuit")
    _, (wave,) = finish(folder, step_job, ["step.raw"])
    t_step, v_step = wave["time"], wave["v(vout)"]
    transistor_min, _ = measure.minimum(t_step, v_step, T_STEP, t_stop)
    transistor_before = measure.mean(t_step, v_step, T_STEP - 300e-9, T_STEP)
    say(f"transistor step: {transistor_before:.4f} V before, {transistor_min:.4f} V lowest after")

    # Print the figures
    figure("vmin_error_mv", abs(model_min - transistor_min) * 1e3)
    figure("vmin_model_v", model_min)
    figure("vmin_model_worst_v", model_lowest)
    figure("vmin_transistors_v", transistor_min)
    figure("vout_5ma_model_v", model_before)
    figure("vout_5ma_transistors_v", transistor_before)
    figure("vout_dc_v", vout_mid)
    figure("dc_sigma_mv", sigma * 1e3)
    figure("dc_3sigma_mv", 3 * sigma * 1e3)
    figure("dc_worst_mv", (abs(vout_mid - 1.2) + 3 * sigma) * 1e3)
    figure("cmp_sigma_mv", sigma_cmp * 1e3)
    figure("cmp_offset_mv", offset * 1e3)
    figure("droop_mv", float(np.mean(droops)) * 1e3)
    figure("droop_static_mv", (vout_low - vout_high) * 1e3)
    figure("ripple_mv", model_ripple * 1e3)
    figure("noise_uv_rms", noise * 1e6)
    figure("profile_vmin_v", profile_min)
    figure("profile_vmax_v", profile_max)
    figure("c_gate_pf", stage.c_gate * 1e12)
    figure("c_gs_pf", stage.c_gs * 1e12)
    figure("packet_up_fc", pump.up * 1e15)
    figure("packet_down_fc", pump.down * 1e15)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    say(f"done in {time.time() - began:.0f} s, CPU {children.ru_utime + children.ru_stime:.0f} s in ngspice "
        f"and {own.ru_utime + own.ru_stime:.0f} s in the model")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, regulator.ModelError, measure.MeasureError, rawfile.RawError, OSError, AttributeError) as error:
        print(f"model: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    finally:
        for process in RUNNING:
            if process.poll() is None:
                process.kill()
