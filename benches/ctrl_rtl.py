# =============================================================================
# ctrl_rtl.py  controller RTL bench and reset test in Icarus
# =============================================================================
"""A line of the simulation's output that the script does not know, a tool error or a missing
figure ends the bench with a non-zero status and no figure.
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SOURCES = [
    "tests/rtl/namib_ctrl_ref.sv",
    "tests/rtl/tb_namib_ctrl.sv",
    "rtl/namib_ctrl.sv",
    "rtl/namib_aon.sv",
    "rtl/namib_core.sv",
    "rtl/namib_icg.sv",
]
SEED = 12345

# ---- lines of the bench -----------------------------------------------------
SUMMARY = ("conversions", "checks", "failed_checks", "compares", "mismatches", "failures",
           "reset_unknowns")
KNOWN = [
    re.compile(r"^conversion \S.*$"),
    re.compile(r"^FAIL: .*$"),
    re.compile(r"^MISMATCH t=\d+ \w+ \w+ dut [01xz]+ ref [01xz]+$"),
    re.compile(r"^UNKNOWN t=\d+ \w+ \w+ [01xz]+$"),
    re.compile(r"^data change: .*$"),
    re.compile(r"^port \w+: \d+ mismatches, \d+ unknowns$"),
    re.compile(r"^\S+\.sv:\d+: \$finish called at \d+ \(1ps\)$"),
]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def fail(msg):
    print(f"ctrl_rtl: {msg}", file=sys.stderr)
    sys.exit(1)


def run(cmd, log):
    """Runs one tool from the project's root and copies its output to the log."""
    try:
        p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    except OSError as e:
        fail(f"{cmd[0]} could not be started: {e}")
    log.write(f"$ {' '.join(cmd)}\n{p.stdout}{p.stderr}(exit {p.returncode})\n")
    if p.returncode != 0:
        fail(f"{cmd[0]} exited with {p.returncode}: {p.stderr.strip() or p.stdout.strip()[-400:]}")
    # Icarus reports unsupported constructs as warnings and carries on
    if p.stderr.strip():
        fail(f"{cmd[0]} wrote to stderr: {p.stderr.strip()[:400]}")
    return p.stdout


def read_figures(text):
    figures = {}
    finished = False
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        m = FIGURE.match(line)
        if m and m.group(1) in SUMMARY:
            name, value = m.groups()
            if not re.fullmatch(r"\d+", value):
                fail(f"unreadable figure: {line!r}")
            if name in figures:
                fail(f"figure {name} printed twice")
            figures[name] = int(value)
            continue
        if not any(k.match(line) for k in KNOWN):
            fail(f"unread line from the bench: {line!r}")
        if "$finish called" in line:
            finished = True
    missing = [name for name in SUMMARY if name not in figures]
    if missing:
        fail(f"the bench printed no {', '.join(missing)}")
    if not finished:
        fail("the bench did not reach $finish")
    if figures["compares"] == 0:
        fail("the bench compared no outputs")
    return figures


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--strict", action="store_true",
                    help="exit non-zero when a check failed or an output was unknown")
    args = ap.parse_args()

    run_dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "ctrl_rtl")
    os.makedirs(run_dir, exist_ok=True)
    image = os.path.join(os.path.abspath(run_dir), "tb_namib_ctrl.vvp")

    with open(os.path.join(run_dir, "ctrl_rtl.log"), "w") as log:
        run(["iverilog", "-g2012", "-o", image] + SOURCES, log)
        out = run(["vvp", "-n", image, f"+seed={SEED}"], log)
    figures = read_figures(out)

    # what failed, in words that never read as "name = number"
    for line in out.splitlines():
        if line.startswith(("FAIL:", "MISMATCH", "UNKNOWN", "data change", "port ")):
            print(line.replace("=", ":"), file=sys.stderr)
    for name in SUMMARY:
        print(f"{name} = {figures[name]}")

    if args.strict and (figures["failures"] or figures["reset_unknowns"]):
        sys.exit(1)


if __name__ == "__main__":
    main()
