# =============================================================================
# model_curve.py  model error curve over temperature, one corner
# =============================================================================
"""make model: the model's error curve at one corner (nominal sample), after the alpha-trim at 30 C.

--temp takes one value, a list (a,b,c) or a range (-40:125:5).
"""
import argparse
import glob
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
from namib import trim  # noqa: E402


def temps_of(spec):
    if ":" in spec:
        a, b, c = (float(v) for v in spec.split(":"))
        return [round(t, 6) for t in np.arange(a, c + b / 2, b)]
    return [float(v) for v in spec.split(",")]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", default="27")
    ap.add_argument("--config", default="signoff/namib.toml")
    a = ap.parse_args()
    temps = temps_of(a.temp)
    at = "temp=" + ",".join(f"{t:g}" for t in temps)

    # all temperatures in one call, then each run's log
    r = subprocess.run(["signoff", "sim", a.config, "model", "--corner", a.corner, "--at", at, "--samples", "0"],
                       capture_output=True, text=True)
    runs = {}
    for log in glob.glob(os.path.join("build/signoff", "*.sim.model", "spec", "model", f"{a.corner}_temp_*",
                                      "command.log")):
        m = re.search(r"_temp_([-0-9.]+)$", os.path.dirname(log))
        if not m:
            continue
        vals = dict((k, float(v)) for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", open(log).read(), re.M))
        runs[float(m.group(1))] = vals

    # curve and worst point
    rows, missing = [], []
    for t in temps:
        v = runs.get(float(t))
        if not v or "trimmed_err_c" not in v:
            missing.append(t)
            continue
        rows.append((t, v["trimmed_err_c"], v["untrimmed_err_c"], int(v["k2"]), v["x"]))
    print(f"model error curve, corner {a.corner}, nominal sample, alpha trimmed at 30 C")
    print(f"{'T (C)':>8} {'trimmed (C)':>12} {'untrimmed (C)':>14} {'range':>6} {'X':>9}")
    for t, e, u, k2, x in rows:
        print(f"{t:8.1f} {e:12.4f} {u:14.4f} {'k2' if k2 else 'k1':>6} {x:9.5f}")
    if rows:
        tw, ew = trim.worst_point([r_[0] for r_ in rows], [r_[1] for r_ in rows])
        print(f"worst point: {ew:+.4f} C at {tw:g} C")
    if missing or r.returncode != 0:
        print(f"model_curve: no figure at {missing or 'some temperature'}; signoff said:\n{r.stdout[-1500:]}{r.stderr[-1500:]}",
              file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
