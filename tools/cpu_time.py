#!/usr/bin/env python3
"""CPU time of a sign-off run, bench by bench."""

import argparse
import os
import sys
from collections import defaultdict


def run_seconds(run_dir):
    deck = os.path.join(run_dir, "run.sp")
    log = os.path.join(run_dir, "run.log")
    if not (os.path.isfile(deck) and os.path.isfile(log)):
        return None
    return max(0.0, os.path.getmtime(log) - os.path.getmtime(deck))


def bench_times(spec_dir):
    totals = defaultdict(float)
    counts = defaultdict(int)
    for bench in sorted(os.listdir(spec_dir)):
        bench_dir = os.path.join(spec_dir, bench)
        if not os.path.isdir(bench_dir):
            continue
        for run in sorted(os.listdir(bench_dir)):
            seconds = run_seconds(os.path.join(bench_dir, run))
            if seconds is not None:
                totals[bench] += seconds
                counts[bench] += 1
    return totals, counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", help="signoff's out folder, such as build/signoff/rail")
    args = parser.parse_args()

    spec_dir = os.path.join(args.out, "spec")
    if not os.path.isdir(spec_dir):
        print(f"cpu_time: no runs under {spec_dir}", file=sys.stderr)
        return 1

    totals, counts = bench_times(spec_dir)
    if not totals:
        print(f"cpu_time: no finished run under {spec_dir}", file=sys.stderr)
        return 1

    # One ngspice thread a run, at most one run a core, so a run's wall time is its CPU time
    print(f"CPU-minutes by bench ({args.out}; one ngspice thread a run, wall time of each run)")
    for bench in sorted(totals, key=totals.get, reverse=True):
        print(f"  {bench:12s} {counts[bench]:4d} runs  {totals[bench] / 60:7.1f} CPU-min")
    print(f"  {'total':12s} {sum(counts.values()):4d} runs  {sum(totals.values()) / 60:7.1f} CPU-min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
