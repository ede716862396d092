"""Prints each bench's run times after `signoff run` (review R11), from the run folders it left.

usage: python3 benches/lib/bench_times.py build/signoff/namib
A run's time is from its first file written to its last (the folder's deck, logs and outputs), so it
counts the simulation, not the wait for a free core. Also prints each check's time from report.json.
"""
import json
import os
import sys


def main(out):
    rep = os.path.join(out, "report.json")
    if not os.path.isfile(rep):
        sys.exit(f"bench_times: no {rep}")
    with open(rep) as f:
        js = json.load(f)
    for name, res in js.get("checks", {}).items():
        print(f"check {name:<10} {res.get('status', '?'):<5} {res.get('seconds', 0):8.0f} s")
    spec = os.path.join(out, "spec")
    if not os.path.isdir(spec):
        print("bench_times: no spec runs")
        return
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        times = []
        for run in os.listdir(bdir):
            rdir = os.path.join(bdir, run)
            if not os.path.isdir(rdir):
                continue
            mt = [os.path.getmtime(os.path.join(rdir, f)) for f in os.listdir(rdir)]
            if mt:
                times.append(max(mt) - min(mt))
        if times:
            print(f"bench {bench:<12} {len(times):4d} runs   longest {max(times):7.0f} s   "
                  f"total {sum(times):8.0f} s")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/namib")
