# =============================================================================
# ctrl_tran.py  controller alone on transistors over one CONVERT cycle
# =============================================================================
import os
import re
import subprocess

import numpy as np

import cosim
from cosim import ROOT, TCLK, BenchError
from gen_ctrl_cosim import NAMES

RTL = ["benches/lib/ctrl_window.sv", "rtl/namib_ctrl.sv", "rtl/namib_aon.sv", "rtl/namib_core.sv",
       "rtl/namib_icg.sv"]
N_EDGES = 16
T_EDGE = 1e-9
C_LOAD = "20f"
T_MAX = 100e-9            # largest step between edges

# ---- register state from the RTL ---------------------------------------------


def rtl_window(run_dir, cycle, seed):
    vvp = os.path.join(run_dir, "ctrl_window.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + RTL, capture_output=True, text=True, cwd=ROOT)
    if r.returncode != 0:
        raise BenchError("iverilog failed on the window bench:\n" + r.stderr)
    r = subprocess.run(["vvp", "-n", vvp, f"+cycle={cycle}", f"+lfsr={seed}"], capture_output=True,
                       text=True, cwd=run_dir)
    if r.returncode != 0:
        raise BenchError("the window bench failed:\n" + r.stdout[-2000:] + r.stderr[-2000:])
    state, bs, outs = {}, [], {}
    for line in r.stdout.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == "state" and len(f) == 4:
            if not f[3].isdigit():
                raise BenchError(f"register {f[2]} is unknown in the RTL at quiet point {f[1]}: {f[3]}")
            state.setdefault(int(f[1]), {})[f[2]] = int(f[3])
        elif f[0] == "bs" and len(f) == 3:
            bs.append((float(f[1]) * 1e-9, int(f[2])))
        elif f[0] == "out" and len(f) == 3:
            outs[int(f[1])] = f[2]
        elif not line.startswith(("VCD", "benches/lib/ctrl_window.sv")):
            raise BenchError(f"window bench: unread line '{line}'")
    if len(outs) != N_EDGES or len(state) != N_EDGES or not bs:
        raise BenchError("window bench printed too little")
    return state, bs, outs


# ---- flip-flops of the netlist -----------------------------------------------


def flops(netlist):
    """(subckt, instance, Q net, edge) of every flip-flop in the generated controller netlist."""
    found, inverted = [], {}
    sub = None
    for line in open(netlist):
        f = line.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            sub = f[1]
        elif f[-1] == "sg13g2_inv_1" and len(f) == 6:
            inverted[(sub, f[1])] = f[2]
        elif f[-1] == "sg13g2_dfrbpq_1":
            found.append((sub, f[0], f[1], f[2]))
        elif f[-1].startswith(("sg13g2_df", "sg13g2_dl", "sg13g2_sdf")):
            raise BenchError(f"window start: storage cell {f[-1]} ({f[0]}) is not handled")
    out = []
    for sub, inst, q, clk in found:
        if clk == "clk":
            edge = "rise"
        elif inverted.get((sub, clk)) == "clk":
            edge = "fall"
        else:
            raise BenchError(f"flip-flop {inst} of {sub} is clocked by {clk}, neither clk nor its inverse")
        out.append((sub, inst, q, edge))
    return out


def q_value(q, state):
    """The RTL's value of the register bit that drives net q."""
    if q in state:
        return state[q] & 1
    m = re.fullmatch(r"(res|o)_(\d+)", q) or re.fullmatch(r"n_(\w+?)_(\d+)", q)
    if m and m.group(1) in state:
        return (state[m.group(1)] >> int(m.group(2))) & 1
    m = re.fullmatch(r"n_(\w+)", q)
    if m and m.group(1) in state:
        return state[m.group(1)] & 1
    raise BenchError(f"no RTL register for flip-flop output {q}")


def ic_lines(netlist, state, top, vdd):
    # Latch nodes of sg13g2_dfrbpq_1: slave net5 (Q) and net2, master net4 and net6 (not D). The clock
    # is low at t = 0, so rising-edge flops hold Q in the slave and falling-edge flops in the master.
    path = {"namib_core": f"{top}.xctrl.xcore", "namib_aon": f"{top}.xctrl.xaon"}
    lines = []
    for sub, inst, q, edge in flops(netlist):
        if sub not in path:
            raise BenchError(f"flip-flop {inst} sits in {sub}, outside the controller's two parts")
        hi, lo = (vdd, 0.0) if q_value(q, state) else (0.0, vdd)
        node = f"{path[sub]}.{inst}".lower()
        line = f".ic v({node}.net5)={hi} v({node}.net2)={lo}"
        if edge == "fall":
            line += f" v({node}.net4)={hi} v({node}.net6)={lo}"
        lines.append(line)
    return lines


# ---- deck --------------------------------------------------------------------


def clock_pwl(vdd, t_stop, step):
    # Low at t = 0, first rise at TCLK/4. A corner every `step` through each edge and for 2 ns after
    # it, so that ngspice takes no large step across an edge.
    pts, level, t = [(0.0, 0.0)], 0.0, TCLK / 4
    while t < t_stop:
        new = vdd - level
        pts.append((t, level))
        k = 1
        while k * step <= T_EDGE + 2e-9 + 1e-15:
            pts.append((t + k * step, level + (new - level) * min(1.0, k * step / T_EDGE)))
            k += 1
        level, t = new, t + TCLK / 2
    pts.append((t_stop, level))
    return " ".join(f"{a * 1e9:.4f}n {b:.4g}" for a, b in pts)


def bs_pwl(bs, vdd, start, t_stop):
    # bs changes a quarter period after the edge that made it, well clear of the edges that sample it
    moves = [(t + TCLK / 4 - start, b) for t, b in bs[1:]]
    level = bs[0][1]
    for t, b in moves:
        if t <= 0:
            level = b
    pts = [(0.0, vdd * level)]
    for t, b in moves:
        if 0 < t < t_stop:
            pts += [(t, vdd * level), (t + T_EDGE, vdd * b)]
            level = b
    pts.append((t_stop, vdd * level))
    return " ".join(f"{a * 1e9:.4f}n {b:.4g}" for a, b in pts)


def deck(hdr, bs, vdd, first, step, ic, cells=None):
    start = first * TCLK + TCLK / 4
    t_stop = (N_EDGES - first) * TCLK
    stdcell = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    outs = " ".join(NAMES)
    loads = "\n".join(f"cl_{n} {n} 0 {C_LOAD}" for n in NAMES)
    saves = " ".join(f"v({n})" for n in NAMES)
    return f"""* controller alone on transistors, CONVERT from quiet point {first}, the RTL's state
.include {hdr}
.include {stdcell}
{f".include {cells}" if cells else ""}
.include {ROOT}/spice/modulator.sp
.include {ROOT}/spice/namib_sense.sp
.include {ROOT}/spice/namib_ctrl.sp
.options klu method=trap reltol=1e-3
vddd vddd 0 {vdd}
vclk clk 0 pwl({clock_pwl(vdd, t_stop, step)})
vbs bs 0 pwl({bs_pwl(bs, vdd, start, t_stop)})
vpd pd 0 0
xlog vddd 0 clk pd bs {outs} namib_logic
* estimated load on every output: analog switch gates, or the SoC's inputs for data and flags
{loads}
{chr(10).join(ic)}
.control
save i(vddd) v(xlog.vddl) {saves}
tran {T_MAX * 1e9:g}n {t_stop}
set wr_singlescale
set wr_vecnames
wrdata ctrl_tran.txt i(vddd) v(xlog.vddl) {saves}
.endc
.end
"""


# ---- run ---------------------------------------------------------------------


def spice_run(run_dir, name, text):
    """(data, died): the run's waveforms, and whether ngspice ended it with 'timestep too small'."""
    with open(os.path.join(run_dir, name + ".sp"), "w") as f:
        f.write(text)
    out = os.path.join(run_dir, "ctrl_tran.txt")
    if os.path.exists(out):
        os.remove(out)
    r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=run_dir, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(run_dir, name + ".log"), "w") as f:
        f.write(log)
    died = "Timestep too small" in log
    bad = [ln.strip() for ln in log.splitlines() if re.search(r"(?i)error|failed|aborted", ln)
           and not (died and re.search(r"aborted|incomplete or empty netlist", ln))]
    if bad or (r.returncode != 0 and not died):
        raise BenchError(f"ngspice run {name} failed: " + "; ".join(bad[:5]))
    if not os.path.exists(out):
        raise BenchError(f"ngspice run {name} wrote no waveforms")
    data = np.loadtxt(out, skiprows=1, ndmin=2)
    return data, died


def charge_into(t, i_src, t_end):
    """Charge drawn through a source of current i_src (ngspice sign) from t = 0 to exactly t_end."""
    keep = t < t_end
    tt = np.append(t[keep], t_end)
    ii = np.append(i_src[keep], np.interp(t_end, t, i_src))
    return -np.trapezoid(ii, tt)


def compare(data, vdd, outs, first, periods):
    t = data[:, 0]
    misses = []
    for m in range(first + 1, first + periods + 1):
        ts = (m - 1 - first) * TCLK + 0.65 * TCLK
        for k, name in enumerate(NAMES):
            v = np.interp(ts, t, data[:, 3 + k])
            want = vdd if outs[m][k] == "1" else 0.0
            if abs(v - want) > 0.1 * vdd:
                misses.append(f"{name}@{m}={v:.3f}V")
    return misses


def run(run_dir, vdd, cycle=10, seed=4, steps=(0.5e-9, 0.25e-9, 0.4e-9, 0.1e-9, 0.05e-9), max_runs=10, cells=None):
    """Mean vddd current (A) over one CONVERT cycle, the rail's minimum (V) and the number of runs."""
    hdr = cosim.env("SIGNOFF_HEADER")
    state, bs, outs = rtl_window(run_dir, cycle, seed)
    netlist = os.path.join(ROOT, "spice/namib_ctrl.sp")
    charge, rail_min, first, runs, notes = 0.0, vdd, 0, 0, []

    # ngspice ends some runs with "timestep too small" after a clock edge (the Newton solution turns
    # NaN, at an edge that depends on the step sequence). Such a run is kept up to its last quiet
    # point, and the next one starts there from the RTL's state with another breakpoint spacing.
    while first < N_EDGES:
        if runs == max_runs:
            raise BenchError(f"{max_runs} runs reached quiet point {first} of {N_EDGES}: " + "; ".join(notes))
        step = steps[runs % len(steps)]
        runs += 1
        ic = ic_lines(netlist, state[first], "xlog", vdd)
        data, died = spice_run(run_dir, f"ctrl_tran_{runs}", deck(hdr, bs, vdd, first, step, ic, cells))
        t = data[:, 0]
        periods = int(np.floor(t[-1] / TCLK + 1e-9)) if died else N_EDGES - first
        periods = min(periods, N_EDGES - first)
        notes.append(f"run {runs} from quiet point {first}, breakpoints every {step * 1e9:g} ns: "
                     + (f"ended at {t[-1] * 1e6:.3f} us, {periods} periods kept" if died else "finished"))
        if periods == 0:
            continue
        misses = compare(data, vdd, outs, first, periods)
        if misses:
            raise BenchError(f"controller on transistors departs from the RTL: {len(misses)} output samples, "
                             + ", ".join(misses[:8]))
        charge += charge_into(t, data[:, 1], periods * TCLK)
        rail_min = min(rail_min, float(data[t <= periods * TCLK, 2].min()))
        first += periods
    return charge / (N_EDGES * TCLK), rail_min, runs, notes
