# =============================================================================
# model_curve.py  the model's trimmed error curve at one corner
# =============================================================================
import argparse
import json
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
from namib import curve, decoder  # noqa: E402

FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def fail(msg):
    print(f"model_curve: {msg}", file=sys.stderr)
    sys.exit(1)


def figures(path):
    if not os.path.isfile(path):
        return {}
    return {k: float(v) for k, v in FIGURE.findall(open(path).read())}


def runs_of(out, bench, corner):
    """{(temp, sample or 0): figures} of one bench's run folders under out (0 is the nominal run)."""
    folder = os.path.join(out, "spec", bench)
    pattern = re.compile(rf"^{re.escape(corner)}_temp_([-+0-9.eE]+?)(?:_sample_(\d+))?$")
    runs = {}
    for name in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
        m = pattern.match(name)
        if not m:
            raise SystemExit(f"model_curve: unexpected run folder {os.path.join(folder, name)}")
        runs[(float(m.group(1)), int(m.group(2) or 0))] = figures(os.path.join(folder, name, "command.log"))
    return runs


def constants_stamp():
    """(the decoder constants, their date): every model run reads them when it decodes."""
    with open(decoder._CONST_PATH) as f:
        date = json.load(f).get("date", "?")
    return decoder.load_constants(), date


def find(runs, temp, sample):
    for (t, s), figs in runs.items():
        if s == sample and abs(t - temp) < 1e-6:
            return figs
    return None


def main():
    ap = argparse.ArgumentParser(description="the model's trimmed error curve at one corner")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", default="-40:125:5", help="start:stop:step, or a list a,b,c")
    ap.add_argument("--samples", type=int, default=40, help="mismatch samples a temperature (the row has 40)")
    ap.add_argument("--config", default="signoff/namib.toml")
    ap.add_argument("--out", help="folder of this curve's runs, emptied first (default build/model_curve/CORNER)")
    ap.add_argument("-j", "--jobs", type=int, default=2, help="simulations at a time")
    a = ap.parse_args()
    try:
        temps = curve.temperatures(a.temp)
    except curve.CurveError as e:
        fail(str(e))
    if a.samples < 2:
        fail(f"--samples {a.samples}: 3 sigma needs at least two samples")
    out = a.out or os.path.join("build", "model_curve", a.corner)

    # two signoff calls, because one call runs every bench it names for every sample: the model's
    # samples, then the resolution bench at every temperature with no sample
    at = "temp=" + ",".join(f"{t:.6g}" for t in temps)
    base = ["signoff", "sim", a.config]
    calls = [("model", str(a.samples)), ("resolution", "0")]
    # signoff empties its folders too, but not when it stops before running: no earlier run may be read
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out, exist_ok=True)
    log_path = os.path.join(out, "signoff.log")
    print(f"{len(temps)} temperatures x {a.samples} samples, {a.jobs} simulations at a time; signoff's "
          f"output in {log_path}", file=sys.stderr, flush=True)
    failed_calls = []
    stamp = constants_stamp()
    with open(log_path, "w") as log:
        for bench, samples in calls:
            cmd = base + [bench, "--corner", a.corner, "--at", at, "--samples", samples, "-j", str(a.jobs),
                          "--out", os.path.join(out, bench)]
            log.write("$ " + " ".join(cmd) + "\n")
            log.flush()
            rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT).returncode
            if rc != 0:
                failed_calls.append(f"signoff sim {bench} exited {rc}")
    if constants_stamp()[0] != stamp[0]:
        failed_calls.append("the decoder constants (model/namib/constants.json) changed while the curve ran, "
                            "so its runs decoded with two sets")
    model = runs_of(os.path.join(out, "model"), "model", a.corner)
    res = runs_of(os.path.join(out, "resolution"), "resolution", a.corner)

    # points, and every run that gave no figure
    missing = []
    points, rows = [], []
    for t in temps:
        errors, untrimmed, ranges = [], [], set()
        for sample in range(1, a.samples + 1):
            figs = find(model, t, sample)
            if not figs or "trimmed_err_c" not in figs:
                missing.append(f"model {t:g} C sample {sample}")
                continue
            errors.append(figs["trimmed_err_c"])
            untrimmed.append(figs["untrimmed_err_c"])
            ranges.add(int(figs["k2"]))
        nominal = find(model, t, 0)
        if nominal is not None and "trimmed_err_c" not in nominal:
            missing.append(f"model {t:g} C nominal")
        noise = find(res, t, 0)
        if not noise or "res_est_mk" not in noise:
            missing.append(f"resolution {t:g} C")
        pt = None
        if len(errors) >= 2:
            try:
                pt = curve.point(t, errors)
                points.append(pt)
            except curve.CurveError as e:
                missing.append(str(e))
        rows.append((t, pt, float(np.mean(untrimmed)) if untrimmed else None,
                     (nominal or {}).get("trimmed_err_c"),
                     "/".join("k2" if k2 else "k1" for k2 in sorted(ranges)) or "-",
                     (noise or {}).get("res_est_mk")))

    # the curve
    def num(value, fmt):
        width = int(re.search(r"\d+", fmt).group(0))
        if value is None:
            return f"{'-':>{width}}"
        return f"{(0.0 if abs(value) < 5e-5 else value):{fmt}}"

    print(f"model error curve, corner {a.corner}, {a.samples} mismatch samples a temperature, "
          f"alpha trimmed at 30 C in each sample, decoder constants of {stamp[1]}")
    print(f"runs: signoff sim {a.config} model, resolution; in {out}")
    print(f"{'T (C)':>7} {'mean (C)':>9} {'3 sigma (C)':>11} {'mean-3s (C)':>11} {'mean+3s (C)':>11} "
          f"{'untrimmed mean':>14} {'nominal (C)':>11} {'range':>5} {'res (mK rms)':>12}")
    for t, pt, untrimmed_mean, nominal_err, range_text, res_mk in rows:
        print(f"{t:7.1f} {num(pt and pt.mean, '+9.4f')} {num(pt and 3 * pt.sigma, '11.4f')} "
              f"{num(pt and pt.low, '+11.4f')} {num(pt and pt.high, '+11.4f')} {num(untrimmed_mean, '+14.4f')} "
              f"{num(nominal_err, '+11.4f')} {range_text:>5} {num(res_mk, '12.2f')}")
    if points:
        worst_temp, worst_err = curve.worst(points)
        bound = "mean - 3 sigma" if worst_err < 0 else "mean + 3 sigma"
        print(f"worst point: {worst_err:+.4f} C ({bound}) at {worst_temp:g} C")
        print(f"worst_err_c = {worst_err:.6g}")
        print(f"worst_temp_c = {worst_temp:.6g}")
    res_known = [(row[0], row[5]) for row in rows if row[5] is not None]
    if res_known:
        res_temp, res_worst = max(res_known, key=lambda item: item[1])
        print(f"resolution: at most {res_worst:.2f} mK rms (at {res_temp:g} C)")
        print(f"worst_res_mk = {res_worst:.6g}")

    if missing or failed_calls:
        more = f" and {len(missing) - 10} more" if len(missing) > 10 else ""
        fail(f"no figure from {len(missing)} run(s){': ' if missing else ''}{', '.join(missing[:10])}{more}"
             f"{'; ' if failed_calls else ''}{'; '.join(failed_calls)} (log {log_path})")


if __name__ == "__main__":
    main()
