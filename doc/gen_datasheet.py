# =============================================================================
# gen_datasheet.py  datasheet result tables from a signoff run
# =============================================================================
"""Run from the project root after `signoff run signoff/namib.toml`:

    python3 doc/gen_datasheet.py [RUN] [--iact-temps DIR --iact-commit SHA]

RUN defaults to build/signoff/namib. DIR is the --out folder of one `signoff sim` of the iact bench
at other temperatures; its commit is given, because a sim folder does not record one.
"""
import argparse
import csv
import datetime
import json
import math
import os
import re
import subprocess
import sys
import tomllib

DATASHEET = "doc/datasheet.md"
CORNERS = ("tt", "ss", "ff")
MODEL_TEMPS = (-40, -20, 0, 15, 50, 75, 100, 125)
SAMPLES = 40

# benches whose figures come from the Python model, the RTL or the flow rather than a transistor transient
MODEL_BENCHES = {"model": "model", "resolution": "model (noise estimate)", "supply": "model",
                 "ctrl_rtl": "RTL simulation", "ctrl_flow": "OpenROAD flow"}

NUMBER = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# the benches' own words for a failed run: "wake_failed = 1", "ota_steps: FAILED (...)", "iact: ... failed: ..."
FAILED = re.compile(r"^\w+_failed\s*=\s*1\b|: FAILED\b|^\w+: .*\bfailed\b")
CAUGHT = re.compile(r"caught by (spec:\w+|\S+)")
UNITS = {"degC": "°C", "degC/V": "°C/V", "uA": "µA", "us": "µs", "uV": "µV", "deg": "°"}


class RunError(Exception):
    pass


# =============================================================================
# Reading a run folder
# =============================================================================

def need_file(path):
    if not os.path.isfile(path):
        raise RunError(f"missing file {path}")
    return path


def parse_log(path):
    """{name: [values]} of every `name = number` line; a value that is not a number is kept as None."""
    out = {}
    for line in open(need_file(path), errors="replace"):
        m = NUMBER.match(line.strip())
        if not m:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            value = None
        out.setdefault(m.group(1), []).append(value)
    return out


def utc_stamp(path):
    t = datetime.datetime.fromtimestamp(os.path.getmtime(path), tz=datetime.timezone.utc)
    return t.strftime("%Y-%m-%d %H:%M")


def run_name(corner, temp=None, sample=None):
    name = corner if temp is None else f"{corner}_temp_{temp:g}"
    return name if sample is None else f"{name}_sample_{sample}"


def parse_where(where):
    """'tt temp=-40' -> ('tt', -40.0); 'ff' -> ('ff', None); a sampled row's suffix and a row's
    supply conditions (vdd=1.32) are dropped."""
    m = re.match(r"^(\w+)(?: temp=(-?[0-9.]+))?((?: \w+=-?[0-9.]+)*)(?:, .*)?$", where)
    if not m:
        raise RunError(f"cannot read the place {where!r}")
    return m.group(1), (float(m.group(2)) if m.group(2) else None)


def where_run(where):
    """The run folder's name of a place with more conditions than a temperature
    ('tt temp=125 vdd=1.32 vddd=1.32' -> 'tt_temp_125_vdd_1.32_vddd_1.32'), else None."""
    fields = where.split(", ")[0].split()
    if len(fields) <= 2:
        return None
    return "_".join([fields[0]] + [part for f in fields[1:] for part in f.split("=", 1)])


def supply_of(where):
    """The analog supply that a place names (vdd=1.32), or None at the corner's own."""
    m = re.search(r"\bvdd=(-?[0-9.]+)", where)
    return float(m.group(1)) if m else None


class Spec:
    """One [[spec]] row of the configuration."""

    def __init__(self, raw, locked):
        self.name = raw["name"]
        self.about = raw["about"]
        self.figure = raw["figure"]
        self.bench, self.value_name = self.figure.split(".", 1)
        self.unit = raw.get("unit", "")
        self.min = raw.get("min")
        self.max = raw.get("max")
        self.stretch = raw.get("stretch", False)
        self.samples = raw.get("samples")
        self.locked = locked

    def limit_text(self):
        parts = []
        if self.min is not None:
            parts.append(f"≥ {fmt(self.min)}")
        if self.max is not None:
            parts.append(f"≤ {fmt(self.max)}")
        return " and ".join(parts)

    def margin(self, least, greatest):
        """Distance from the nearest limit, positive inside it."""
        margins = []
        if self.min is not None:
            margins.append(least - self.min)
        if self.max is not None:
            margins.append(self.max - greatest)
        return min(margins)


class Folder:
    """The bench runs under spec/ of a signoff run or sim folder, each with its command.log or run.log."""

    def __init__(self, out):
        self.out = out
        self._logs = {}

    def run_dir(self, bench, corner, temp=None, sample=None, rname=None):
        """The run folder of a place, or of the run named rname (a run with more conditions than a
        temperature and a sample, such as tt_temp_125_vdd_1.32_vddd_1.32)."""
        base = os.path.join(self.out, "spec", bench)
        names = [rname or run_name(corner, temp, sample)]
        if temp is not None and rname is None:
            # signoff sim names a temperature given on its command line as a float
            names.append(f"{corner}_temp_{float(temp)}" + ("" if sample is None else f"_sample_{sample}"))
        for name in names:
            if os.path.isdir(os.path.join(base, name)):
                return os.path.join(base, name)
        raise RunError(f"no run folder {os.path.join(base, names[0])}")

    def runs(self, bench):
        base = os.path.join(self.out, "spec", bench)
        if not os.path.isdir(base):
            raise RunError(f"no runs of bench {bench} in {self.out}")
        return sorted(os.listdir(base))

    def log(self, bench, corner, temp=None, sample=None, rname=None):
        d = self.run_dir(bench, corner, temp, sample, rname)
        if d not in self._logs:
            logs = [p for p in (os.path.join(d, "command.log"), os.path.join(d, "run.log")) if os.path.isfile(p)]
            if not logs:
                raise RunError(f"no command.log or run.log in {d}")
            self._logs[d] = parse_log(logs[0])
        return self._logs[d]

    def failed(self, bench, corner, temp=None, sample=None, rname=None):
        """A run whose log says that it failed: its figures are void, whatever it printed first."""
        d = self.run_dir(bench, corner, temp, sample, rname)
        for name in ("command.log", "run.log"):
            path = os.path.join(d, name)
            if os.path.isfile(path) and any(FAILED.search(line.strip()) for line in open(path, errors="replace")):
                return True
        return False

    def first_line(self, bench, corner, temp=None, rname=None):
        d = self.run_dir(bench, corner, temp, rname=rname)
        for name in ("command.log", "run.log"):
            path = os.path.join(d, name)
            if os.path.isfile(path):
                lines = [ln.strip() for ln in open(path, errors="replace") if ln.strip()]
                if lines:
                    return lines[0]
        raise RunError(f"empty log in {d}")

    def getter(self, bench, corner, temp=None, rname=None):
        """The figures of one run by name."""
        return lambda name: self.get(bench, name, corner, temp, rname=rname)

    def has(self, bench, name, corner, temp=None, sample=None):
        values = self.log(bench, corner, temp, sample).get(name)
        return bool(values) and all(v is not None for v in values)

    def get(self, bench, name, corner, temp=None, sample=None, rname=None):
        values = self.log(bench, corner, temp, sample, rname).get(name)
        where = rname or run_name(corner, temp, sample)
        if not values or any(v is None for v in values):
            raise RunError(f"{bench}.{name} not read at {where} in {self.out}")
        if any(not close(v, values[0]) for v in values):
            raise RunError(f"{bench}.{name} printed with different values at {where}: {values}")
        return values[-1]


class Run(Folder):
    """A `signoff run` folder: report.json, spec/table.md, spec/values.csv and the bench runs."""

    def __init__(self, out):
        super().__init__(out)
        self.report = json.load(open(need_file(os.path.join(out, "report.json"))))
        self.stamp = utc_stamp(os.path.join(out, "report.json"))
        self.repo = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(out))))
        git = subprocess.run(["git", "-C", self.repo, "rev-parse", "--short", "HEAD"],
                             capture_output=True, text=True)
        self.commit = git.stdout.strip()
        if git.returncode != 0 or not self.commit:
            raise RunError(f"no commit for the checkout {self.repo}: {git.stderr.strip()}")
        self.specs = self._read_specs()
        self.corner_vdd = self._read_corner_vdd()
        self.table = self._read_table()
        self.values = self._read_values()
        self.items = {item["name"]: item for item in self.report["checks"]["spec"]["items"]}

    # configuration of the checkout that made the run

    def _read_specs(self):
        specs = {}
        locked_path = os.path.join(self.repo, "signoff", "namib.limits.toml")
        for path, locked in ((locked_path, True), (os.path.join(self.repo, "signoff", "namib.toml"), False)):
            with open(need_file(path), "rb") as f:
                for raw in tomllib.load(f).get("spec", []):
                    specs[raw["name"]] = Spec(raw, locked)
        return specs

    def _read_corner_vdd(self):
        with open(need_file(os.path.join(self.repo, "signoff", "namib.limits.toml")), "rb") as f:
            return {c["name"]: c["vdd"] for c in tomllib.load(f).get("corner", [])}

    def _read_table(self):
        rows = {}
        for line in open(need_file(os.path.join(self.out, "spec", "table.md"))):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if len(cells) == 8 and cells[0] not in ("Row", "---"):
                about, limit, worst, unit, where, least, greatest, status = cells
                rows[about] = dict(worst=worst, unit=unit, where=where, least=least, greatest=greatest,
                                   status=status)
        return rows

    def _read_values(self):
        values = {}
        with open(need_file(os.path.join(self.out, "spec", "values.csv"))) as f:
            for rec in csv.DictReader(f):
                values.setdefault(rec["row"], []).append((rec["where"], float(rec["value"]), rec["netlist"]))
        return values

    def samples(self, bench, name, corner, temp):
        return [self.get(bench, name, corner, temp, s) for s in range(1, SAMPLES + 1)]

    # rows

    def row(self, name):
        spec = self.specs.get(name)
        if spec is None:
            raise RunError(f"no row {name} in the configuration")
        cells = self.table.get(spec.about)
        if cells is None:
            raise RunError(f"row {name} is not in the run's table.md")
        return spec, cells

    def failed_points(self, name):
        """Number of runs of a row that gave no value, from the report's text."""
        item = self.items.get(name)
        if item is None:
            raise RunError(f"row {name} is not in report.json")
        m = re.match(r"^(\d+) of (\d+) runs gave no value", item["text"])
        return int(m.group(1)) if m else 0

    def failed_runs(self, bench, row):
        """Names of the bench's failed runs; their count must be the one that the report gives for row."""
        failed = [r for r in self.runs(bench) if self.failed(bench, None, rname=r)]
        if len(failed) != self.failed_points(row):
            raise RunError(f"{bench}: {len(failed)} runs say they failed, the report counts "
                           f"{self.failed_points(row)} for {row}")
        return failed

    def core_source(self, bench):
        """'extracted core' or 'schematic' from the netlist that the bench's runs simulated."""
        kinds = set()
        for name in self.runs(bench):
            path = os.path.join(self.out, "spec", bench, name, "cells.spice")
            text = open(path).read() if os.path.isfile(path) else ""
            if ".subckt core " not in text:
                kinds.add("no core")
            elif "* core, extracted by the project" in text:
                kinds.add("extracted core")
            else:
                kinds.add("schematic core")
        if len(kinds) != 1:
            raise RunError(f"bench {bench} ran on mixed netlists: {sorted(kinds)}")
        return kinds.pop()

    def source(self, bench):
        kind = MODEL_BENCHES.get(bench, "transistors")
        core = self.core_source(bench)
        return kind if core == "no core" else f"{kind}, {core}"


# =============================================================================
# Cross-check against values.csv
# =============================================================================

def close(a, b, rel=1e-6):
    return abs(a - b) <= rel * max(abs(a), abs(b)) + 1e-12


def mean_3sigma(values):
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    return mean, 3 * sigma


def check_values(run):
    """Every value in values.csv read again from its own run's log (a sampled row: mean +- 3 sigma)."""
    for row, entries in run.values.items():
        spec = run.specs.get(row)
        if spec is None:
            raise RunError(f"values.csv row {row} is not in the configuration")
        by_where = {}
        for where, value, _ in entries:
            by_where.setdefault(where, []).append(value)
        for where, vals in by_where.items():
            corner, temp = parse_where(where)
            if spec.samples:
                mean, s3 = mean_3sigma(run.samples(spec.bench, spec.value_name, corner, temp))
                expect = sorted([mean - s3, mean + s3])
            else:
                expect = [run.get(spec.bench, spec.value_name, corner, temp, rname=where_run(where))]
            if len(vals) != len(expect) or not all(close(a, b, 1e-5) for a, b in zip(sorted(vals), expect)):
                raise RunError(f"{row} at {where}: values.csv has {vals}, the run's logs give {expect}")


# =============================================================================
# Formatting
# =============================================================================

def fmt(v, digits=4):
    if isinstance(v, int):
        return str(v)
    if v == 0:
        return "0"
    text = f"{v:.{digits}g}"
    if "e" in text:
        text = f"{v:.{digits}f}".rstrip("0").rstrip(".")
    return text.replace("-", "−")


def fixed(v, places):
    if round(v, places) == 0:
        v = 0.0
    return f"{v:.{places}f}".replace("-", "−")


def deg(temp):
    return f"{temp:g}".replace("-", "−")


def unit(text):
    return UNITS.get(text, text)


def place(where):
    corner, temp = parse_where(where)
    text = corner if temp is None else f"{corner}, {deg(temp)} °C"
    vdd = supply_of(where)
    return text if vdd is None else f"{text}, {vdd:.2f} V"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return lines


# =============================================================================
# Generated blocks
# =============================================================================

def block_run(run):
    checks = run.report["checks"]
    faults = checks["faults"]["items"]
    caught, missed = [], []
    for fault in faults:
        m = CAUGHT.match(fault["text"])
        if fault["status"] == "pass" and m:
            caught.append(f"{fault['name']} (by {m.group(1)})")
        else:
            missed.append(fault["name"])
    caught = ", ".join(caught) or "none"
    lines = [f"The figures of sections 4 to 8 come from `signoff run signoff/namib.toml` of {run.stamp} UTC "
             f"at commit {run.commit} (verdict **SIGNOFF {run.report['verdict']}**), unless a table names "
             f"another run. In that run the lock check gave {checks['lock']['status']}, and the planted "
             f"faults were caught: {caught}."]
    if missed:
        lines.append(f"Faults not caught: {', '.join(missed)}.")
    return lines


def row_lines(run, names):
    rows = []
    for name in names:
        spec, cells = run.row(name)
        status = cells["status"]
        if cells["worst"]:
            worst = float(cells["worst"])
            margin = spec.margin(float(cells["least"]), float(cells["greatest"]))
            worst_text, where, margin_text = fmt(worst), place(cells["where"]), fmt(margin)
        elif status == "not measured":
            worst_text = where = margin_text = "none"
        else:
            raise RunError(f"row {name} has no worst value and status {status!r}")
        try:
            source = run.source(spec.bench)
        except RunError:
            if status != "not measured":
                raise
            source = "no run"
        label = f"{name} (stretch)" if spec.stretch else name
        rows.append([label, f"`{spec.figure}`", spec.limit_text(), worst_text, unit(spec.unit) or "–", where,
                     margin_text, source, status])
    return table(["Row", "Figure", "Limit", "Worst", "Unit", "Where (worst)", "Margin", "Source", "Status"], rows)


def block_locked(run):
    return row_lines(run, [n for n, s in run.specs.items() if s.locked])


def block_own(run):
    return row_lines(run, [n for n, s in run.specs.items() if not s.locked])


def block_trimmed(run):
    rows = []
    for temp in MODEL_TEMPS:
        cells = [deg(temp)]
        for corner in CORNERS:
            mean, s3 = mean_3sigma(run.samples("model", "trimmed_err_c", corner, temp))
            cells += [fixed(mean, 3), fixed(s3, 3)]
        rows.append(cells)
    header = ["T (°C)"] + [f"{c} {w}" for c in CORNERS for w in ("mean", "3σ")]
    return table(header, rows)


BUDGET_TERMS = (
    ("err_frontend_c", "Front end: ΔVBE, VBE0 and the measured capacitors, ideal loop"),
    ("term_caps_c", "of which the capacitor ratios"),
    ("term_loop_quant_c", "Loop and quantisation"),
    ("term_gain_c", "of which the OTAs' finite gain"),
    ("term_offset_c", "of which OTA1's offset"),
    ("trimmed_err_c", "Trimmed error"),
)


def block_budget(run):
    spec, cells = run.row("inaccuracy_trimmed")
    worst_corner, worst_temp = parse_where(cells["where"])
    stats = {}
    for key, _ in BUDGET_TERMS:
        for corner in CORNERS:
            for temp in MODEL_TEMPS:
                stats[key, corner, temp] = mean_3sigma(run.samples("model", key, corner, temp))
    rows = []
    for key, label in BUDGET_TERMS:
        mean, s3 = stats[key, worst_corner, worst_temp]
        big_mean = max(((abs(stats[key, c, t][0]), c, t) for c in CORNERS for t in MODEL_TEMPS))
        big_s3 = max(((stats[key, c, t][1], c, t) for c in CORNERS for t in MODEL_TEMPS))
        rows.append([label, fixed(mean, 3), fixed(s3, 3),
                     f"{fixed(stats[key, big_mean[1], big_mean[2]][0], 3)} ({big_mean[1]}, {deg(big_mean[2])} °C)",
                     f"{fixed(big_s3[0], 3)} ({big_s3[1]}, {deg(big_s3[2])} °C)"])
    at = f"{worst_corner}, {deg(worst_temp)} °C"
    header = ["Term (°C)", f"Mean at {at}", f"3σ at {at}",
              "Largest mean (where)", "Largest 3σ (where)"]
    return table(header, rows)


def block_untrimmed(run):
    rows = []
    for corner in CORNERS:
        for temp in (-40, 27, 125):
            k2 = run.get("tb", "krange", corner, temp)
            rows.append([corner, deg(temp), "k2" if k2 else "k1", fixed(run.get("tb", "x", corner, temp), 6),
                         fixed(run.get("tb", "temp_err_c", corner, temp), 3),
                         fixed(run.get("tb", "mu_model_err", corner, temp), 6)])
    return table(["Corner", "T (°C)", "Range", "X", "Error (°C)", "Model μ error"], rows)


def block_inserted(run):
    rows = []
    for bench in ("tb", "tb_err"):
        rows.append([bench, fixed(run.get(bench, "x", "tt", 27), 6), fixed(run.get(bench, "temp_err_c", "tt", 27), 3),
                     fixed(run.get(bench, "mu_model_err", "tt", 27), 6)])
    return table(["Bench", "X", "Error (°C)", "Model μ error"], rows)


def block_supply(run):
    rows = []
    for corner in CORNERS:
        temp = run.get("supply", "temp_120_c", corner)
        rows.append([corner, fixed(temp, 2), fixed(run.get("supply", "temp_108_c", corner) - temp, 4),
                     fixed(run.get("supply", "temp_132_c", corner) - temp, 4),
                     fixed(run.get("supply", "vbe0_132_mv", corner) - run.get("supply", "vbe0_108_mv", corner), 3),
                     fixed(run.get("supply", "supply_c_per_v", corner), 4)])
    return table(["Corner", "Decoded T at 1.20 V (°C)", "Change at 1.08 V (°C)", "Change at 1.32 V (°C)",
                  "VBE0 change 1.08 → 1.32 V (mV)", "Sensitivity (°C/V)"], rows)


def block_resolution(run):
    rows = []
    for corner in CORNERS:
        for temp in (-40, 27, 125):
            g = run.getter("resolution", corner, temp)
            rows.append([corner, deg(temp), "k2" if g("k2") else "k1"] +
                        [fixed(g(n), 1) for n in ("ktc_mk", "core_mk", "ota1_mk", "ota2_mk", "res_noise_mk",
                                                  "quant_mk", "res_est_mk")])
    return table(["Corner", "T (°C)", "Range", "kT/C", "Core", "OTA1", "OTA2", "Noise", "Quantisation",
                  "Estimate"], rows)


IACT_FIGURES = ("i_vdda_ua", "i_vddd_ua", "i_active_ua", "vddl_min_v")


def iact_row(folder, rname, supply, label, notes):
    corner, cond = run_conditions(rname)
    head = [corner, deg(cond["temp"]), f"{supply:.2f}"]
    if folder.failed("iact", None, rname=rname):
        reason = short_reason(folder.first_line("iact", None, rname=rname))
        notes.append(f"The run at {place(where_of(rname))} ({label}) gave no figure: \"{reason}\".")
        return head + ["run failed"] * len(IACT_FIGURES) + [label]
    g = folder.getter("iact", None, rname=rname)
    return head + [fixed(g("i_vdda_ua"), 3), fixed(g("i_vddd_ua"), 3), fixed(g("i_active_ua"), 3),
                   fixed(g("vddl_min_v"), 4), label]


def log_stamp(folder, bench, rname):
    return utc_stamp(need_file(os.path.join(folder.run_dir(bench, None, rname=rname), "command.log")))


def block_current(run, extra):
    """Every iact run of the sign-off and of the extra signoff sim folder, by corner, supply and
    temperature."""
    notes, rows = [], {}
    folders = [(run, lambda _: f"signoff run, {run.stamp}, {run.commit}")]
    if extra is not None:
        sim, commit = extra
        folders.append((sim, lambda r: f"signoff sim, {log_stamp(sim, 'iact', r)}, {commit}"))
    for folder, label in folders:
        for rname in folder.runs("iact"):
            corner, cond = run_conditions(rname)
            if "temp" not in cond or "sample" in cond:
                raise RunError(f"iact run {rname} in {folder.out} has no temperature, or is a sample")
            supply = cond.get("vdd", run.corner_vdd[corner])
            rows[(CORNERS.index(corner), supply, cond["temp"])] = iact_row(folder, rname, supply, label(rname), notes)
    lines = table(["Corner", "T (°C)", "Supply (V)", "vdda (µA)", "vddd (µA)", "Both pins (µA)",
                   "Logic rail minimum (V)", "Run"], [rows[k] for k in sorted(rows)])
    for note in notes:
        lines += ["", note]
    return lines


def block_powerdown(run):
    rows = []
    for corner in CORNERS:
        g = run.getter("ipd", corner, 125)
        rows.append([corner, "125", fixed(g("i_pd_vdda_ua"), 4), fixed(g("i_pd_vddd_ua"), 4), fixed(g("i_pd_ua"), 4)])
    return table(["Corner", "T (°C)", "vdda (µA)", "vddd (µA)", "Both pins (µA)"], rows)


WAKE_FIGURES = {"t_wake_us": 2, "dvbe_err_uv": 1, "vbe0_err_mv": 3, "cm1_err_mv": 3, "cm2_err_mv": 3,
                "vcm_err_mv": 3}


def block_wake(run):
    failed = set(run.failed_runs("wake", "wakeup"))
    rows, notes = [], []
    for corner in CORNERS:
        for temp in (-40, 125):
            if os.path.basename(run.run_dir("wake", corner, temp)) in failed:
                rows.append([corner, deg(temp)] + ["run failed"] * len(WAKE_FIGURES))
                notes.append(f"The run at {corner}, {deg(temp)} °C gave no figure: "
                             f"\"{short_reason(run.first_line('wake', corner, temp))}\".")
            else:
                rows.append([corner, deg(temp)] + [fixed(run.get("wake", n, corner, temp), places)
                                                   for n, places in WAKE_FIGURES.items()])
    lines = table(["Corner", "T (°C)", "Wake-up (µs)", "ΔVBE (µV)", "VBE0 (mV)", "OTA1 CM (mV)", "OTA2 CM (mV)",
                   "vcm (mV)"], rows)
    for note in notes:
        lines += ["", note]
    return lines


def block_startup(run):
    rows = []
    for corner in CORNERS:
        for temp in (-40, 125):
            g = run.getter("startup", corner, temp)
            rows.append([corner, deg(temp), fixed(g("t_settle_us"), 2), fixed(g("t_settle_pd_us"), 2),
                         fixed(g("i_u_na"), 1), fixed(g("vcm_v"), 3), fixed(g("z_mv"), 2)])
    return table(["Corner", "T (°C)", "From zero (µs)", "From power-down (µs)", "I_u (nA)", "vcm (V)",
                  "Start-up node (mV)"], rows)


def block_ota(run):
    rows = []
    for corner in CORNERS:
        a = run.getter("ota1_pm", corner)
        b = run.getter("ota2_pm", corner)
        rows.append([corner, fixed(a("pm_k1_deg"), 1), fixed(a("pm_k2_deg"), 1), fixed(a("gbw_k1_khz"), 0),
                     fixed(a("a0_db"), 1), fixed(a("i_ota1_ua"), 3), fixed(b("pm_deg"), 1), fixed(b("gbw_khz"), 0),
                     fixed(b("a0_db"), 1), fixed(b("i_ota2_ua"), 3)])
    return table(["Corner", "OTA1 PM k1 (°)", "OTA1 PM k2 (°)", "OTA1 GBW k1 (kHz)", "OTA1 A0 (dB)", "OTA1 I (µA)",
                  "OTA2 PM (°)", "OTA2 GBW (kHz)", "OTA2 A0 (dB)", "OTA2 I (µA)"], rows)


def short_reason(text):
    """A report's or log's reason without its tool's time points and repeated parts."""
    text = re.sub(r"\s*\([^()]*->[^()]*\)", "", text.split("; see ")[0])
    parts = []
    for part in text.split("; "):
        if not any(part in earlier for earlier in parts):
            parts.append(part)
    return "; ".join(parts)


def block_pending(run):
    rows, seen = [], {}
    for name, spec in run.specs.items():
        if spec.stretch:
            _, cells = run.row(name)
            if cells["status"].startswith("missed"):
                rows.append([name, cells["status"],
                             f"{fmt(float(cells['worst']))} {unit(spec.unit)} at {place(cells['where'])}",
                             "a stretch row, printed and gating nothing"])
            continue
        item = run.items.get(name)
        if item is None:
            raise RunError(f"row {name} is not in report.json")
        if item["status"] == "pass":
            continue
        reason = item.get("pending") or short_reason(item["text"])
        if reason in seen:
            shown = f"as {seen[reason]}"
        else:
            seen[reason] = name
            shown = reason

        # worst figure of the runs that finished
        measured, total = [], 0
        if os.path.isdir(os.path.join(run.out, "spec", spec.bench)):
            failed = set(run.failed_runs(spec.bench, name))
            total = len(run.runs(spec.bench))
            for rname in run.runs(spec.bench):
                if rname not in failed:
                    measured.append((run.get(spec.bench, spec.value_name, None, rname=rname), rname))
        if measured:
            pick = max if spec.max is not None else min
            value, rname = pick(measured)
            best = (f"{fmt(value)} {unit(spec.unit)} at {place(where_of(rname))} "
                    f"({len(measured)} of {total} runs)").replace("  ", " ")
        else:
            best = "none"
        rows.append([name, item["status"], best, shown])
    return table(["Row", "Status", "Worst figure where measured", "Reason"], rows)


def run_conditions(rname):
    """'tt_temp_125_vdd_1.32_sample_3' -> ('tt', {'temp': 125.0, 'vdd': 1.32, 'sample': 3.0})."""
    m = re.match(r"^([a-z]+)((?:_[a-z]+_-?[0-9.]+)*)$", rname)
    if not m:
        raise RunError(f"cannot read the run name {rname}")
    return m.group(1), {k: float(v) for k, v in re.findall(r"_([a-z]+)_(-?[0-9.]+)", m.group(2))}


def split_run(rname):
    """(corner, temperature, sample) of a run with no condition but those."""
    corner, cond = run_conditions(rname)
    other = set(cond) - {"temp", "sample"}
    if other:
        raise RunError(f"run {rname} has conditions besides temperature and sample: {sorted(other)}")
    sample = cond.get("sample")
    return corner, cond.get("temp"), (None if sample is None else int(sample))


def where_of(rname):
    corner, cond = run_conditions(rname)
    return " ".join([corner] + [f"{k}={v:g}" for k, v in cond.items() if k != "sample"])


def block_pending_other(run):
    rows = []
    for line in open(need_file(os.path.join(run.repo, "signoff", "pending"))):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if ":" not in key:
            rows.append([key, reason.strip()])
    return table(["Item", "Reason"], rows)


def block_constants(run):
    c = json.load(open(need_file(os.path.join(run.repo, "model", "namib", "constants.json"))))
    rows = [["α0", fmt(c["alpha0"], 8)], ["A (°C)", fmt(c["a"], 8)], ["B (°C)", fmt(c["b"], 8)],
            ["μ_ref", fmt(c["mu_ref"], 8)]]
    rows += [[f"c{i} (°C)", fmt(v, 6)] for i, v in enumerate(c["corr"])]
    rows.append(["Largest fit residual (°C)", fmt(c["fit_residual_max_c"], 3)])
    return table(["Constant", "Value"], rows)


# =============================================================================
# Filling the datasheet
# =============================================================================

def fill(text, name, lines):
    begin, end = f"<!-- gen:{name}:begin -->", f"<!-- gen:{name}:end -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise RunError(f"{DATASHEET} needs exactly one pair of markers {begin} ... {end}")
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    return pattern.sub(lambda _: begin + "\n" + "\n".join(lines) + "\n" + end, text)


def main():
    parser = argparse.ArgumentParser(description="Fill the datasheet's result tables from a signoff run.")
    parser.add_argument("run", nargs="?", default="build/signoff/namib")
    parser.add_argument("--iact-temps", help="--out folder of a signoff sim of iact at other temperatures")
    parser.add_argument("--iact-commit", help="the commit that the --iact-temps run was made at")
    args = parser.parse_args()
    if bool(args.iact_temps) != bool(args.iact_commit):
        parser.error("--iact-temps and --iact-commit go together")

    try:
        run = Run(args.run)
        check_values(run)
        extra = None
        if args.iact_temps:
            extra = (Folder(args.iact_temps), args.iact_commit)
        blocks = {
            "run": block_run(run),
            "locked": block_locked(run),
            "own": block_own(run),
            "constants": block_constants(run),
            "trimmed": block_trimmed(run),
            "budget": block_budget(run),
            "untrimmed": block_untrimmed(run),
            "inserted": block_inserted(run),
            "supply": block_supply(run),
            "resolution": block_resolution(run),
            "current": block_current(run, extra),
            "powerdown": block_powerdown(run),
            "wake": block_wake(run),
            "startup": block_startup(run),
            "ota": block_ota(run),
            "pending": block_pending(run),
            "pending_other": block_pending_other(run),
        }
        text = open(need_file(DATASHEET)).read()
        for name, lines in blocks.items():
            text = fill(text, name, lines)
    except RunError as e:
        sys.exit(f"gen_datasheet: {e}")
    open(DATASHEET, "w").write(text)
    print(f"gen_datasheet: {DATASHEET} filled from {args.run} ({run.stamp} UTC, commit {run.commit})")


if __name__ == "__main__":
    main()
