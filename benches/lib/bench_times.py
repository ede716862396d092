# =============================================================================
# bench_times.py  bench run times from a signoff run
# =============================================================================
import json
import os
import sys

BUDGET_MIN = 180


def bench_rows(out):
    """[(bench, runs, longest s, total s)] from the run folders under out/spec."""
    spec = os.path.join(out, "spec")
    rows = []
    for bench in sorted(os.listdir(spec)) if os.path.isdir(spec) else []:
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        times = []
        for run in os.listdir(bdir):
            rdir = os.path.join(bdir, run)
            if os.path.isdir(rdir):
                # first file written to last, so the wait for a free core is not counted
                mt = [os.path.getmtime(os.path.join(rdir, f)) for f in os.listdir(rdir)]
                if mt:
                    times.append(max(mt) - min(mt))
        if times:
            rows.append((bench, len(times), max(times), sum(times)))
    return rows


def main(out):
    rep = os.path.join(out, "report.json")
    if not os.path.isfile(rep):
        sys.exit(f"bench_times: no {rep}")
    with open(rep) as f:
        js = json.load(f)
    for name, res in js.get("checks", {}).items():
        print(f"check {name:<10} {res.get('status', '?'):<5} {res.get('seconds', 0):8.0f} s")
    rows = bench_rows(out)
    if not rows:
        print("bench_times: no spec runs")
    for bench, n, longest, total in rows:
        print(f"bench {bench:<12} {n:4d} runs   longest {longest:7.0f} s   total {total:8.0f} s")
    runs = sum(r[1] for r in rows)
    total = sum(r[3] for r in rows)
    print(f"all benches  {runs:4d} runs   {total:8.0f} s = {total / 60:.0f} CPU minutes (one thread a run; "
          f"budget {BUDGET_MIN} minutes{', exceeded' if total > 60 * BUDGET_MIN else ''})")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/namib")
