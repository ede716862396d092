# =============================================================================
# fit_constants.py  decoder constants from the typical core
# =============================================================================
"""
    mu = alpha0 dVBE / (alpha0 dVBE + VBE0)      alpha0 makes mu most linear in T
    T  = A mu + B + c0 u^2 + c1 u^3,  u = mu - mu_ref

Run from the project root.
"""
import datetime
import json
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import minimize_scalar

TEMPS = [-40, -25, -10, 5, 20, 35, 50, 65, 80, 95, 110, 125]
CONFIG = "signoff/namib.toml"


OUT = "build/constants"


def core_points():
    """(dVBE, VBE0) at each of TEMPS from one `signoff sim` of the core bench, and what it ran on."""
    at = "temp=" + ",".join(str(t) for t in TEMPS)
    out = subprocess.run(["signoff", "sim", CONFIG, "core", "--corner", "tt", "--at", at, "--out", OUT],
                         capture_output=True, text=True)
    if out.returncode != 0:
        sys.exit(f"fit_constants: signoff sim of the core bench failed:\n{(out.stdout + out.stderr)[-3000:]}")
    pts, netlists = [], set()
    for t in TEMPS:
        run = os.path.join(OUT, "spec", "core", f"tt_temp_{float(t)}")
        log = os.path.join(run, "run.log")
        if not os.path.isfile(log):
            sys.exit(f"fit_constants: no log of the core bench at {t} C ({log})")
        text = open(log).read()
        m1 = re.search(r"^dvbe_mean_mv\s*=\s*([-0-9.e+]+)", text, re.M)
        m2 = re.search(r"^vbe0_v\s*=\s*([-0-9.e+]+)", text, re.M)
        if not m1 or not m2:
            sys.exit(f"fit_constants: dvbe_mean_mv or vbe0_v missing from {log}")
        pts.append((float(m1.group(1)) * 1e-3, float(m2.group(1))))
        cells = open(os.path.join(run, "cells.spice")).read()
        netlists.add("extracted" if re.search(r"^\* core, extracted\b", cells, re.M) else "schematic")
    if len(netlists) != 1:
        sys.exit(f"fit_constants: the runs differ in their core netlist: {netlists}")
    return pts, netlists.pop()


def commit():
    r = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if r.returncode != 0 or not r.stdout.strip():
        sys.exit("fit_constants: git describe failed")
    return r.stdout.strip()


def main():
    pts, netlist = core_points()
    dvbe = np.array([p[0] for p in pts])
    vbe0 = np.array([p[1] for p in pts])
    t = np.array(TEMPS, float)

    # alpha0, then the line and its cubic correction
    def nonlin(alpha):
        mu = alpha * dvbe / (alpha * dvbe + vbe0)
        return float(np.std(np.polyval(np.polyfit(mu, t, 1), mu) - t))

    alpha0 = minimize_scalar(nonlin, bounds=(3, 30), method="bounded").x
    mu = alpha0 * dvbe / (alpha0 * dvbe + vbe0)
    a, b = np.polyfit(mu, t, 1)
    mu_ref = float(np.mean(mu))
    u = mu - mu_ref
    resid = t - (a * mu + b)
    coef = np.linalg.lstsq(np.vstack([u ** 2, u ** 3]).T, resid, rcond=None)[0]
    fit = a * mu + b + coef[0] * u ** 2 + coef[1] * u ** 3

    out = {
        "generated_by": "model/fit_constants.py",
        "source": f"bench core (bias + core, 18 DEM states, no mismatch), corner tt, {netlist} core, "
                  f"signoff sim into {OUT}",
        "commit": commit(),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "temps_c": TEMPS,
        "dvbe_v": [round(float(x), 9) for x in dvbe],
        "vbe0_v": [round(float(x), 9) for x in vbe0],
        "alpha0": float(alpha0),
        "a": float(a),
        "b": float(b),
        "mu_ref": mu_ref,
        "corr": [float(coef[0]), float(coef[1])],
        "fit_residual_max_c": float(np.max(np.abs(fit - t))),
    }
    with open("model/namib/constants.json", "w") as f:
        json.dump(out, f, indent=1)
        f.write("\n")
    print(f"alpha0 = {alpha0:.4f}, A = {a:.3f}, B = {b:.3f}, fit residual {out['fit_residual_max_c']:.4f} C")


if __name__ == "__main__":
    main()
