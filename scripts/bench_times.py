#!/usr/bin/env python3
"""Print the time that each bench of a sign-off run took, from its run folders.

Each run of a bench has a folder build/signoff/NAME/spec/BENCH/RUN, written from the run's start
(its deck, or the netlist a command bench reads) to its end (the log and data it leaves); the
run's time is the gap between the oldest and the newest file in it. One ngspice run uses one
core, so the sum is also the bench's CPU time. Fails if a configuration has no run folder at all,
or a run left fewer than two files.
"""
import os
import sys


def bench_times(top):
    spec = os.path.join(top, "spec")
    if not os.path.isdir(spec):
        raise SystemExit(f"bench times: no run folders under {spec}")
    times = {}
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        runs = [r for r in os.listdir(folder) if os.path.isdir(os.path.join(folder, r))]
        total = 0.0
        for r in runs:
            stamps = [os.path.getmtime(os.path.join(d, f))
                      for d, _, files in os.walk(os.path.join(folder, r)) for f in files]
            if len(stamps) < 2:
                raise SystemExit(f"bench times: {os.path.join(folder, r)} left fewer than two files")
            total += max(stamps) - min(stamps)
        if runs:
            times[bench] = (len(runs), total)
    if not times:
        raise SystemExit(f"bench times: no runs under {spec}")
    return times


def main(tops):
    for top in tops:
        times = bench_times(top)
        print(f"bench times of {top} (one core a run):")
        for bench, (n, t) in sorted(times.items(), key=lambda kv: -kv[1][1]):
            print(f"  {bench:14s} {n:4d} runs {t / 60:7.1f} min")
        print(f"  {'all':14s} {sum(n for n, _ in times.values()):4d} runs "
              f"{sum(t for _, t in times.values()) / 60:7.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["build/signoff/bunting_vref"]))
