# =============================================================================
# plots.py  datasheet plots from a signoff run
# =============================================================================
"""Run from the project root after `signoff run signoff/namib.toml`:

    python3 doc/plots.py [RUN] [--iact-temps DIR --iact-commit SHA] [--wake DIR --wake-commit SHA]

The arguments are those of doc/gen_datasheet.py. The PNG files are written into doc/.
"""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gen_datasheet import (CORNERS, MODEL_TEMPS, SAMPLES, Folder, Run, RunError,  # noqa: E402
                           run_conditions, utc_stamp, need_file)

OUT = "doc"
DPI = 100
COLOURS = {"tt": "#1f77b4", "ss": "#2ca02c", "ff": "#d62728"}


# =============================================================================
# Common parts
# =============================================================================

def run_label(run):
    return f"signoff run of {run.stamp} UTC, commit {run.commit}"


def save(fig, name, footer):
    fig.text(0.01, 0.01, footer, fontsize=7, color="0.35", ha="left", va="bottom")
    path = os.path.join(OUT, name)
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    size = os.path.getsize(path)
    print(f"plots: {path} ({size / 1024:.0f} kB)")
    return path


def limit_lines(ax, low, high, style="-", label=None):
    for value in (low, high):
        if value is not None:
            ax.axhline(value, color="0.2", lw=0.9, ls=style, label=label)
            label = None


# =============================================================================
# Trimmed error: 40 samples, mean and 3 sigma at each corner
# =============================================================================

def plot_trimmed(run):
    fig, axes = plt.subplots(1, 3, figsize=(9.0, 3.3), sharey=True)
    temps = np.array(MODEL_TEMPS, float)
    for ax, corner in zip(axes, CORNERS):
        samples = np.array([run.samples("model", "trimmed_err_c", corner, t) for t in MODEL_TEMPS])
        mean = samples.mean(axis=1)
        sigma3 = 3 * samples.std(axis=1, ddof=1)
        for k in range(SAMPLES):
            ax.plot(temps, samples[:, k], color="0.75", lw=0.5)
        ax.plot(temps, mean, color=COLOURS[corner], lw=1.6, marker="o", ms=3, label="mean")
        ax.plot(temps, mean + sigma3, color=COLOURS[corner], lw=1.0, ls="--", label="mean ± 3σ")
        ax.plot(temps, mean - sigma3, color=COLOURS[corner], lw=1.0, ls="--")
        limit_lines(ax, -2.0, 2.0, "-", "limit ±2 °C")
        limit_lines(ax, -1.0, 1.0, ":", "stretch ±1 °C")
        ax.set_title(f"{corner}", fontsize=10)
        ax.set_xlabel("Temperature (°C)")
        ax.set_xticks([-40, 0, 40, 80, 125])
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("Error after trim at 30 °C (°C)")
    axes[0].set_ylim(-2.5, 2.5)
    axes[0].legend(fontsize=7, loc="lower left")
    fig.suptitle(f"Inaccuracy after one-point trim, {SAMPLES} mismatch samples (grey)", fontsize=10)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    return save(fig, "trimmed_error.png", f"{run_label(run)}; bench model, model fed by the extracted core")


# =============================================================================
# Untrimmed error: transistor conversions and the model's mean
# =============================================================================

def plot_untrimmed(run):
    fig, ax = plt.subplots(figsize=(6.0, 3.4))
    temps = np.array(MODEL_TEMPS, float)
    for corner in CORNERS:
        mean = [np.mean(run.samples("model", "untrimmed_err_c", corner, t)) for t in MODEL_TEMPS]
        ax.plot(temps, mean, color=COLOURS[corner], lw=1.0, ls="--", label=f"{corner}, model mean")
        tb_temps = (-40, 27, 125)
        tb = [run.get("tb", "temp_err_c", corner, t) for t in tb_temps]
        ax.plot(tb_temps, tb, color=COLOURS[corner], lw=0, marker="o", ms=6, label=f"{corner}, transistors (tb)")
    limit_lines(ax, -5.0, 5.0, "-", "limit ±5 °C")
    ax.set_xlabel("Temperature (°C)")
    ax.set_ylabel("Decoded − true temperature (°C)")
    ax.set_ylim(-6, 6)
    ax.set_xticks([-40, 0, 27, 50, 75, 100, 125])
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2, loc="upper right")
    ax.set_title("Error before trim (nominal decoder constants)", fontsize=10)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    return save(fig, "untrimmed_error.png",
                f"{run_label(run)}; tb: whole macro, extracted core; model: mean of {SAMPLES} samples")


# =============================================================================
# Resolution estimate
# =============================================================================

def plot_resolution(run):
    fig, ax = plt.subplots(figsize=(6.0, 3.4))
    temps = (-40, 27, 125)
    for corner in CORNERS:
        est = [run.get("resolution", "res_est_mk", corner, t) for t in temps]
        noise = [run.get("resolution", "res_noise_mk", corner, t) for t in temps]
        ax.plot(temps, est, color=COLOURS[corner], marker="o", ms=4, lw=1.4, label=f"{corner}, estimate")
        ax.plot(temps, noise, color=COLOURS[corner], marker="s", ms=3, lw=0.8, ls="--", label=f"{corner}, noise only")
    ax.axhline(50, color="0.2", lw=0.9, label="limit 50 mK")
    ax.axhline(25, color="0.2", lw=0.9, ls=":", label="stretch 25 mK")
    ax.set_xlabel("Temperature (°C)")
    ax.set_ylabel("Resolution (mK rms)")
    ax.set_ylim(0, 55)
    ax.set_xticks(temps)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=3, loc="lower center")
    ax.set_title("Resolution of one 162-cycle conversion (.noise and kT/C estimate)", fontsize=10)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    return save(fig, "resolution.png", f"{run_label(run)}; bench resolution, extracted core")


# =============================================================================
# Supply current against temperature
# =============================================================================

def iact_points(run, extra):
    """[(temp, vdda, vddd, label)] of every iact run that finished, and the temperatures of failed runs."""
    folders = [(run, f"signoff run {run.stamp}, {run.commit}")]
    if extra is not None:
        sim, commit = extra
        stamps = {utc_stamp(need_file(os.path.join(sim.out, "spec", "iact", r, "command.log")))
                  for r in sim.runs("iact")}
        folders.append((sim, f"signoff sim {max(stamps)}, {commit}"))
    points, failed = [], []
    for folder, label in folders:
        for name in folder.runs("iact"):
            corner, cond = run_conditions(name)
            supply = cond.get("vdd", run.corner_vdd[corner])
            if corner != "tt":
                continue
            if folder.failed("iact", None, rname=name):
                reason = folder.first_line("iact", None, rname=name)
                print(f"plots: iact {name} left out, the run failed: {reason}")
                failed.append((cond["temp"], supply))
                continue
            points.append((cond["temp"], supply, folder.get("iact", "i_vdda_ua", None, rname=name),
                           folder.get("iact", "i_vddd_ua", None, rname=name), label))
    return sorted(points), sorted(failed)


def plot_current(run, extra):
    points, failed = iact_points(run, extra)
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(9.0, 3.4), gridspec_kw={"width_ratios": [3, 2]})
    top = 12.0
    nominal = run.corner_vdd["tt"]
    for supply, style, tag in ((nominal, "-", f"{nominal:.2f} V"), (1.32, ":", "1.32 V")):
        at = [p for p in points if abs(p[1] - supply) < 1e-6]
        if not at or (supply == 1.32 and abs(nominal - 1.32) < 1e-6):
            continue
        temps = [p[0] for p in at]
        vdda = np.array([p[2] for p in at])
        vddd = np.array([p[3] for p in at])
        ax.plot(temps, vdda + vddd, color="k", marker="o", ls=style, lw=1.4, label=f"both pins, {tag}")
        ax.plot(temps, vdda, color=COLOURS["tt"], marker="s", ls=style, lw=1.0, label=f"vdda, {tag}")
        ax.plot(temps, vddd, color=COLOURS["ff"], marker="^", ls=style, lw=1.0, label=f"vddd, {tag}")
        top = max(top, 1.15 * float(np.max(vdda + vddd)))
    ax.axhline(10, color="0.2", lw=0.9, label="limit 10 µA")
    ax.set_xlim(-50, 135)
    ax.set_ylim(0, top)
    ax.set_xlabel("Temperature (°C)")
    ax.set_ylabel("Active current (µA)")
    ax.set_title("Converting, tt", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper left")

    ipd = [run.get("ipd", "i_pd_ua", c, 125) for c in CORNERS]
    ipd_a = [run.get("ipd", "i_pd_vdda_ua", c, 125) for c in CORNERS]
    x = np.arange(len(CORNERS))
    bx.bar(x, ipd, color=[COLOURS[c] for c in CORNERS], alpha=0.5, label="both pins")
    bx.bar(x, ipd_a, color="0.3", width=0.4, label="vdda")
    bx.axhline(2, color="0.2", lw=0.9, label="limit 2 µA")
    bx.set_xticks(x, CORNERS)
    bx.set_ylim(0, 2.4)
    bx.set_ylabel("Power-down current (µA)")
    bx.set_title("Power-down, 125 °C", fontsize=10)
    bx.grid(alpha=0.3, axis="y")
    bx.legend(fontsize=7, loc="upper left")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    runs = "; ".join(sorted({p[4] for p in points}))
    gone = "".join(f"; tt {t:g} °C {v:.2f} V run failed" for t, v in failed)
    return save(fig, "supply_current.png", f"iact: {runs}{gone}; ipd: {run_label(run)}; extracted core")


# =============================================================================
# Wake-up waveform
# =============================================================================

WAKE_TEMPS = (-40, 125)


def plot_wake(folder, label):
    """vcm, dVBE and both integrators' output common modes from pd release, at each corner and
    temperature of the wake row; busy's rise marks the first conversion's start."""
    fig, axes = plt.subplots(2, 2, figsize=(9.0, 5.2), sharex=True)
    panels = [("vcm (V)", 2, 1.0), ("ΔVBE (mV)", 3, 1e3), ("OTA1 output CM (V)", 4, 1.0),
              ("OTA2 output CM (V)", 5, 1.0)]
    busy_at = []
    for corner in CORNERS:
        for temp, style in zip(WAKE_TEMPS, ("-", "--")):
            path = os.path.join(folder.run_dir("wake", corner, temp), "wake_waves.txt")
            need_file(path)
            data = np.loadtxt(path)
            if data.ndim != 2 or data.shape[1] != 10:
                raise RunError(f"{path}: expected 5 waveforms, found {data.shape}")
            t_busy = folder.get("wake", "t_busy_us", corner, temp)
            busy_at.append(t_busy)
            t = data[:, 0] * 1e6
            busy = data[:, 1]
            t_pd = t[np.argmax(busy > busy.max() / 2)] - t_busy
            for ax, (name, col, scale) in zip(axes.flat, panels):
                ax.plot(t - t_pd, data[:, 2 * col - 1] * scale, color=COLOURS[corner], ls=style, lw=1.0,
                        label=f"{corner} {temp:g} °C")
    for ax, (name, _, _) in zip(axes.flat, panels):
        ax.set_ylabel(name)
        ax.grid(alpha=0.3)
    for ax in axes[1]:
        ax.set_xlabel("Time from pd release (µs)")
    axes[0][0].legend(fontsize=7, ncol=2)
    fig.suptitle(f"Wake-up from a zero state; busy rises {min(busy_at):.1f} to {max(busy_at):.1f} µs after "
                 "pd release", fontsize=10)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    return save(fig, "wakeup.png", f"{label}; bench wake, whole macro on transistors, extracted core")


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's plots from a signoff run.")
    parser.add_argument("run", nargs="?", default="build/signoff/namib")
    parser.add_argument("--iact-temps", help="--out folder of a signoff sim of iact at other temperatures")
    parser.add_argument("--iact-commit", help="the commit that the --iact-temps run was made at")
    parser.add_argument("--wake", help="--out folder of a signoff sim of wake that kept its waveforms")
    parser.add_argument("--wake-commit", help="the commit that the --wake run was made at")
    args = parser.parse_args()
    if bool(args.iact_temps) != bool(args.iact_commit):
        parser.error("--iact-temps and --iact-commit go together")
    if bool(args.wake) != bool(args.wake_commit):
        parser.error("--wake and --wake-commit go together")
    try:
        run = Run(args.run)
        extra = (Folder(args.iact_temps), args.iact_commit) if args.iact_temps else None
        plot_trimmed(run)
        plot_untrimmed(run)
        plot_resolution(run)
        plot_current(run, extra)
        if args.wake:
            plot_wake(Folder(args.wake), f"signoff sim of wake, commit {args.wake_commit}")
        else:
            plot_wake(run, run_label(run))
    except RunError as e:
        sys.exit(f"plots: {e}")


if __name__ == "__main__":
    main()
