#!/usr/bin/env python3
"""Datasheet plots from a sign-off run."""
import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import rawfile  # noqa: E402

SIM = ROOT / "build" / "signoff"
OUT = ROOT / "doc" / "plots"


def load(bench, where, name):
    """From `make plots` (signoff sim), or from a whole run's folder given as argument."""
    if len(sys.argv) > 1:
        # a whole run names its folders tt_range_hi_1, signoff sim tt_range_hi_1.0
        return rawfile.read(Path(sys.argv[1]) / bench / where.replace(".0", "") / name)
    return rawfile.read(SIM / f"rail.sim.{bench}" / "spec" / bench / where / name)


def model_file(name):
    """The model bench's output at tt, from `make plots` or a whole run's folder."""
    if len(sys.argv) > 1:
        return Path(sys.argv[1]) / "model" / "tt" / name
    return SIM / "rail.sim.model" / "spec" / "model" / "tt" / name


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    d = load("startup", "tt_range_hi_1.0", "startup.raw")
    t = d["time"] * 1e6
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    ax[0].plot(t, d["v(xdut.vg)"], lw=0.8, label="VG")
    ax[0].plot(t, d["v(vout)"], lw=0.8, label="VOUT")
    ax[0].axhspan(1.165, 1.235, color="g", alpha=0.15, label="DC band")
    ax[0].set_ylabel("V"); ax[0].legend(loc="lower right", fontsize=7)
    ax[1].plot(t, d["v(xdut.xcore.vin)"], lw=0.4, label="VIN (pump input)")
    ax[1].set_ylabel("V"); ax[1].legend(loc="lower right", fontsize=7)
    ax[2].plot(t, d["v(xdut.xcore.boost)"], lw=0.8, label="BOOST")
    ax[2].set_ylabel("V"); ax[2].set_xlabel("time, us (EN rises at 0.1 us)")
    ax[2].legend(loc="upper right", fontsize=7)
    fig.suptitle("Start-up from EN, high range, 120 ohm load, tt (schematic, lumped array, startup bench)", fontsize=9)
    fig.tight_layout(); fig.savefig(OUT / "startup_tt.png", dpi=90); plt.close(fig)

    d = load("main", "tt", "stress.raw")
    t = d["time"] * 1e6
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    ax[0].plot(t, d["v(vout)"], lw=0.6, label="VOUT")
    ax[0].axhspan(1.165, 1.235, color="g", alpha=0.15, label="DC band")
    ax[0].axhline(1.08, color="r", lw=0.6); ax[0].axhline(1.32, color="r", lw=0.6)
    ax[0].set_ylabel("V"); ax[0].legend(loc="lower right", fontsize=7)
    ax[1].plot(t, d["v(pg)"], lw=0.8, label="PG")
    ax[1].plot(t, d["v(en)"], lw=0.6, ls="--", label="EN")
    ax[1].set_ylabel("V"); ax[1].set_xlabel("time, us (load steps 5 -> 20 mA from 9 us)")
    ax[1].legend(loc="center right", fontsize=7)
    fig.suptitle("Start-up with PG, then load steps, high range, tt (schematic, lumped array, logic under d_cosim, main bench)", fontsize=8)
    fig.tight_layout(); fig.savefig(OUT / "startup_pg_tt.png", dpi=90); plt.close(fig)

    env = np.loadtxt(model_file("profile.csv"), delimiter=",", skiprows=2)
    fig, ax = plt.subplots(1, 1, figsize=(6.4, 3.2))
    ax.fill_between(env[:, 0] / 1e3, env[:, 1], env[:, 2], lw=0, label="VOUT, lowest to highest each us")
    ax.axhline(1.08, color="r", lw=0.6); ax.axhline(1.32, color="r", lw=0.6, label="1.08-1.32 V window")
    ax.axhspan(1.165, 1.235, color="g", alpha=0.15, label="DC band")
    ax.set_ylim(1.05, 1.35); ax.set_ylabel("V"); ax.set_xlabel("loop time, ms")
    ax.legend(loc="lower right", fontsize=7)
    ax.set_title("Model, 1 ms of random high-range steps (seeded), parameters fitted at tt (model bench)", fontsize=8)
    fig.tight_layout(); fig.savefig(OUT / "model_profile_tt.png", dpi=90); plt.close(fig)

    d = load("ripple", "tt_range_hi_0.0", "ripple.raw")
    t = d["time"] * 1e6
    m = t >= 0.5
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.0), sharex=True)
    ax[0].plot(t[m], 1e3 * (d["v(vout)"][m] - 1.2), lw=0.8)
    ax[0].set_ylabel("VOUT - 1.2 V, mV")
    ax[1].plot(t[m], d["v(xdut.xcore.vin)"][m], lw=0.5)
    ax[1].set_ylabel("VIN, V")
    ax[2].plot(t[m], d["v(xdut.xcore.up)"][m], lw=0.8)
    ax[2].set_ylabel("UP, V"); ax[2].set_xlabel("time, us")
    fig.suptitle("Limit cycle at the range floor, low range, 1.25 mA, tt (schematic, lumped array, ripple bench)", fontsize=9)
    fig.tight_layout(); fig.savefig(OUT / "ripple_low_tt.png", dpi=90); plt.close(fig)

    d = load("step", "tt_range_hi_1.0", "step.raw")
    t = d["time"] * 1e6
    m = t >= 0.9
    fig, ax = plt.subplots(1, 1, figsize=(6.4, 3.2))
    ax.plot(t[m], d["v(vout)"][m], lw=0.8)
    ax.axhline(1.08, color="r", lw=0.6); ax.axhline(1.32, color="r", lw=0.6)
    ax.set_ylabel("VOUT, V"); ax.set_xlabel("time, us")
    ax.set_title("High range, 5 -> 20 -> 5 mA steps, 200 ps edges, tt (schematic, lumped array, step bench)", fontsize=9)
    fig.tight_layout(); fig.savefig(OUT / "step_high_tt.png", dpi=90); plt.close(fig)
    print("wrote", ", ".join(p.name for p in sorted(OUT.glob("*.png"))))


if __name__ == "__main__":
    main()
