# =============================================================================
# cosim.py  analog macro with the controller co-simulated
# =============================================================================
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
from namib import blocks  # noqa: E402

RTL = ["rtl/namib_ctrl_cosim.sv", "rtl/namib_ctrl.sv", "rtl/namib_aon.sv", "rtl/namib_core.sv",
       "rtl/namib_icg.sv"]
TCLK = 1.5625e-6          # 640 kHz slot clock
T_PD = 5e-6               # pd falls here

ANALOG_PORTS = ("p1 p1b p1d p1db p2 p2b p2d p2db cf1 cf1b cf2 cf2b cmpclk fb fbb "
                + " ".join(f"dem{i}" for i in range(9)) + " " + " ".join(f"dem{i}b" for i in range(9))
                + " swp swpb chop chopb ksel kselb dec decb rst_int rst_intb bs")


class BenchError(RuntimeError):
    pass


def env(name):
    v = os.environ.get(name)
    if v is None:
        raise BenchError(f"{name} is not set (run through signoff)")
    return v


def compile_ctrl(run_dir):
    # d_cosim loads namib_ctrl.vvp from the run folder
    r = subprocess.run(["iverilog", "-g2012", "-o", os.path.join(run_dir, "namib_ctrl.vvp")] + RTL,
                       capture_output=True, text=True, cwd=ROOT)
    if r.returncode != 0:
        raise BenchError("iverilog failed:\n" + r.stderr)


def drop_inert(net, run_dir):
    # the inert dummies cost simulation time and carry no current (model/namib/blocks.py)
    path = os.path.join(run_dir, "cells_cosim.spice")
    return path, blocks.drop_inert(net, path)


def clock_source(kind):
    """The slot clock. "pulse": 5 ns edges, each corner a breakpoint, so every edge restarts the
    time step at a tenth of the last one. "sine": no breakpoints; the controller sees an edge at the
    first time point past vddd/2, so its edges come up to one largest step (0.2 us in tb) late,
    with every output of one edge moving together."""
    if kind == "pulse":
        return f"vclk clk 0 pulse(0 {{vddd}} {TCLK / 2} 5n 5n {TCLK / 2 - 5e-9} {TCLK})"
    if kind == "sine":
        return f"vclk clk 0 sin({{vddd/2}} {{vddd/2}} {1 / TCLK:g} 0 0 180)"
    raise BenchError(f"unknown clock kind {kind!r}")


def macro_deck(title, hdr, net, names, control, extra="", reltol=1e-4, t_pd=T_PD, clock="pulse"):
    """names: the controller's outputs (gen_ctrl_cosim.NAMES); control: the lines inside .control."""
    return f"""* {title}
.include {hdr}
.include {net}
.include {ROOT}/spice/modulator.sp
.include {ROOT}/spice/namib_sense.sp
.include {ROOT}/benches/lib/ctrl_cosim.inc
.options klu method=gear reltol={reltol:g}
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
{clock_source(clock)}
vpd pd 0 pwl(0 {{vddd}} {t_pd} {{vddd}} {t_pd + 5e-9} 0)
xctl vddd 0 clk pd bs {' '.join(names)} ctrl_cosim
xa vdda 0 pda {ANALOG_PORTS} namib_analog
{extra}
.control
{control}
.endc
.end
"""


def run_deck(run_dir, name, deck, need=()):
    with open(os.path.join(run_dir, name + ".sp"), "w") as f:
        f.write(deck)
    r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=run_dir, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(run_dir, name + ".log"), "w") as f:
        f.write(log)
    bad = [ln.strip() for ln in log.splitlines() if re.search(r"(?i)error|failed|too small|aborted", ln)]
    if r.returncode != 0 or bad:
        raise BenchError(f"ngspice run {name} failed: " + "; ".join(bad[:5]))
    vals = dict((m.group(1), float(m.group(2)))
                for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M))
    miss = [n for n in need if n not in vals]
    if miss:
        raise BenchError(f"measures missing from run {name}: {miss}")
    return log, vals


def run_macro(name, title, control, need, t_pd=T_PD, clock="pulse"):
    """One co-simulated macro run in the signoff run folder; control(vddd) gives the .control lines."""
    d = env("SIGNOFF_DIR")
    hdr, net = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vddd = float(os.environ.get("SIGNOFF_VDDD", env("SIGNOFF_VDD")))
    compile_ctrl(d)
    net_c, _ = drop_inert(net, d)
    sys.path.insert(0, os.path.dirname(__file__))
    from gen_ctrl_cosim import NAMES
    deck = macro_deck(title, hdr, net_c, NAMES, control(vddd), t_pd=t_pd, clock=clock)
    _, vals = run_deck(d, name, deck, need)
    return vals
