# =============================================================================
# blocks.py  block simulations that feed the model
# =============================================================================
"""Both circuits run at the trim temperature and at the run's, changed with `option temp`, so that
the mismatch draw is the same at both.
"""
import math
import os
import re
import subprocess
from dataclasses import dataclass, field, replace

import numpy as np

from . import modulator

N_STATES = 18
Y_SWING = 0.2          # differential output level (V) of the gain-at-swing points (loop peaks ~0.16-0.2 V)
F_CAP = 1e6            # AC frequency of the capacitor measurement (the kit's 55 mOhm series R: w R C ~ 1e-7)
F_GAIN = 0.01          # AC frequency of the OTA gain (dominant poles are at several Hz or more)
T_TRIM = 30.0

# capacitor arrays of int1 (names as in spice/modulator.sp): name -> (subckt, units)
CAPS = {
    "csp": ("cu12", 12), "csn": ("cu12", 12),      # Cs, 12 Cu a side
    "cfp": ("cu2", 2), "cfn": ("cu2", 2),          # Cfb, k1 part, 2 Cu a side
    "cxp": ("cu2", 2), "cxn": ("cu2", 2),          # Cfb, k2 part, 2 more Cu a side
    "iap": ("cu16", 16), "ian": ("cu16", 16),      # Cint1, k1: 16 Cu a side
    "ibp": ("cu16", 16), "ibn": ("cu16", 16),      # Cint1, k2 adds 16 Cu a side
}
SWINGS = {"z": 0.0, "p": +Y_SWING, "n": -Y_SWING}

# A dummy npn13G2 with all four terminals on one net carries no current, but its inner nodes float,
# so an operating point with dummies in it needs gmin stepping. Simulations leave them out of their
# copy of the netlist.
INERT = re.compile(r"^x\S+\s+(\S+)\s+\1\s+\1\s+\1\s+npn13G2\b.*$", re.I | re.M)


def drop_inert(netlist, out):
    """Write a copy of netlist without the inert dummies to out; returns how many were left out."""
    text = open(netlist).read()
    n = len(INERT.findall(text))
    with open(out, "w") as f:
        f.write(INERT.sub("* (inert dummy left out of this copy: model/namib/blocks.py)", text))
    return n


def dem_state(j):
    """Logic levels (0/1) of dem0..dem8 and swp in DEM state j = 9 swp + p."""
    p, s = j % 9, j // 9
    dem = [(1 if i == p else 0) ^ s for i in range(9)]
    return dem, s


def _head(a, title, header, netlist):
    a(title)
    a(f'.include "{header}"')
    a(f'.include "{netlist}"')
    a("vdd vdd 0 {vdd}")
    a("vpd pd 0 0")
    a("vpdb pdb 0 {vdd}")
    a("xb vdd 0 pd pdb vbp vbn vbpc vbnc vcm bias")


def write_decks(path, path2, header, netlist, modulator_sp, vdd, t_run, nodeset=None, dump=None):
    """path: circuit 1 (bias and core) and the control; path2: circuit 2 (its own bias, the OTA tests
    and the capacitor arrays), loaded with `source`. The OTA copies sit apart from the core, because
    their gate leakage on vbp moves dVBE.
    nodeset: a file of .nodeset lines (nodeset_file), sections c1 and c2 for the two circuits, the
    starting point of every operating point. dump: (file 1, file 2), in place of the analyses one
    operating point of each circuit at t_run in DEM state 0, written with wrnodev (gen_nodesets.py)."""
    L2 = []
    b = L2.append
    _head(b, "* model bench, circuit 2: real bias, OTA1/OTA2 gain tests, int1 capacitor arrays", header, netlist)
    b(f'.include "{modulator_sp}"')
    L = []
    a = L.append
    _head(a, "* model bench, circuit 1: real bias + core, 18 DEM states (model/namib/blocks.py)", header, netlist)
    dem = " ".join(f"dem{i}" for i in range(9))
    demb = " ".join(f"dem{i}b" for i in range(9))
    a(f"xc vdd 0 vbp {dem}")
    a(f"+ {demb} swp swpb vbe0 vbe1 core")
    a("* the sensed nodes see the modulator's sampling caps (static here; no effect at DC)")
    a("cv0 vbe0 0 1p")
    a("cv1 vbe1 0 1p")
    a("* DEM state j = v(sel), swept 0..17 so that each state starts from the last one's solution")
    a("* swp = (j > 8.5), dem_i = onehot(j - 9 swp)_i XOR swp")
    a("vsel sel 0 dc 0")
    a("bsw swp 0 v = {vdd} * (v(sel) > 8.5)")
    a("bswb swpb 0 v = {vdd} * (v(sel) < 8.5)")
    for i in range(9):
        m = f"((abs(v(sel) - {i}) < 0.5) + (abs(v(sel) - {i + 9}) < 0.5))"
        s = "(v(sel) > 8.5)"
        a(f"bd{i} dem{i} 0 v = {{vdd}} * ({m} + {s} - 2 * {m} * {s})")
        a(f"bd{i}b dem{i}b 0 v = {{vdd}} * (1 - ({m} + {s} - 2 * {m} * {s}))")
    b("* controls of the OTA tests: chop = 1 (straight); OTA1 in its integrating phase (cf2 = 1),")
    b("* OTA2 in its integrating phase p1 (cf1 = 1)")
    b("vchop chop 0 {vdd}")
    b("vchopb chopb 0 0")
    b("vhi hi 0 {vdd}")
    b("vlo lo 0 0")
    for k, y in SWINGS.items():
        d = y / 2
        # OTA1: 14 Cu on each virtual ground, Cint1 16 Cu, 1 pF load
        # One copy at zero swing only, because OTA1's operating point needs gmin stepping at ss and
        # each copy adds about a second. The DC path to the opposite output is offset by d, so the
        # outputs settle 2 d apart; cmc is held at the SC CMFB's clamped equilibrium.
        if k == "z":
            b(f"xo1{k} vdd 0 a1p{k} a1n{k} o1p{k} o1n{k} vcm vbp vbn vbpc vbnc chop chopb lo hi hi lo ota1")
            b(f"vj1p{k} a1p{k} g1p{k} dc 0 ac 0.5")
            b(f"vj1n{k} a1n{k} g1n{k} dc 0 ac 0.5 180")
            b(f"cs1p{k} g1p{k} vcm 3.5p")
            b(f"cs1n{k} g1n{k} vcm 3.5p")
            b(f"ci1p{k} o1n{k} g1p{k} 4p")
            b(f"ci1n{k} o1p{k} g1n{k} 4p")
            b(f"cl1p{k} o1p{k} 0 1p")
            b(f"cl1n{k} o1n{k} 0 1p")
            b(f"rd1p{k} g1p{k} sv1p{k} 100Meg")
            b(f"rd1n{k} g1n{k} sv1n{k} 100Meg")
            b(f"bsv1p{k} sv1p{k} 0 v = v(o1n{k}) + {d}")
            b(f"bsv1n{k} sv1n{k} 0 v = v(o1p{k}) - {d}")
            b(f"rcm1{k} xo1{k}.cmc cmr1{k} 10Meg")
            b(f"bcm1{k} cmr1{k} 0 v = max(0, min(0.6, v(vbn) + (v(o1p{k}) + v(o1n{k}))/2 - v(vcm)))")
        # OTA2: C2in 1 Cu on each virtual ground, Cint2 4 Cu, 0.5 pF load (Ca2 and wiring)
        # cmc is held through 10 MOhm, because a source tied straight to it left the matrix singular
        # during gmin stepping at ss -40 C.
        b(f"xo2{k} vdd 0 a2p{k} a2n{k} o2p{k} o2n{k} vcm vbp vbn hi lo lo hi ota2")
        b(f"vj2p{k} a2p{k} g2p{k} dc 0 ac 0.5")
        b(f"vj2n{k} a2n{k} g2n{k} dc 0 ac 0.5 180")
        b(f"cs2p{k} g2p{k} vcm 0.25p")
        b(f"cs2n{k} g2n{k} vcm 0.25p")
        b(f"ci2p{k} o2n{k} g2p{k} 1p")
        b(f"ci2n{k} o2p{k} g2n{k} 1p")
        b(f"cl2p{k} o2p{k} 0 0.5p")
        b(f"cl2n{k} o2n{k} 0 0.5p")
        b(f"rd2p{k} g2p{k} sv2p{k} 100Meg")
        b(f"rd2n{k} g2n{k} sv2n{k} 100Meg")
        b(f"bsv2p{k} sv2p{k} 0 v = v(o2n{k}) + {d}")
        b(f"bsv2n{k} sv2n{k} 0 v = v(o2p{k}) - {d}")
        b(f"rcm2{k} xo2{k}.cmc cmr2{k} 10Meg")
        b(f"bcm2{k} cmr2{k} 0 v = max(0, min(0.6, v(vbn) + (v(o2p{k}) + v(o2n{k}))/2 - v(vcm)))")
    # Each readout is f(operating point) * v(dcref), so its ac value is exactly f: the ac analysis
    # reads the operating point it solves anyway.
    b("* operating-point readouts")
    b("vdcref dcref 0 dc 0 ac 1")
    dc = {"vos1": "v(a1pz) - v(a1nz)", "vbn": "v(vbn)", "yo1z": "v(o1pz) - v(o1nz)"}
    dc.update({f"yo2{k}": f"v(o2p{k}) - v(o2n{k})" for k in SWINGS})
    for name, expr in dc.items():
        b(f"bdc_{name} dc_{name} 0 v = ({expr}) * v(dcref)")
    b("* int1 capacitor arrays: 1 V AC on the top plate, current read in the bottom plate's 0 V source")
    for name, (sub, _) in CAPS.items():
        b(f"vct{name} ct{name} 0 dc 0 ac 1")
        b(f"xk{name} ct{name} cb{name} {sub}")
        b(f"vcb{name} cb{name} 0 dc 0")
    # operating-point start: the generated nodesets of the corner (nodeset_file), or else these tt
    # values
    if not nodeset:
        # Nodes near vdd are left out, because a {vdd-...} expression in .nodeset brought gmin stepping
        # back at ss.
        ns1 = {"d1": 0.166, "d2": 0.166, "s1": 0.166, "s2": 0.166, "gb1": 0.357, "gb2": 0.357, "gp": 0.437,
               "gn": 0.437, "ap": 0.437, "an": 0.437, "bp": 0.248, "bn": 0.248, "cmc": 0.248, "ob1": 0.171,
               "ob2": 0.171, "tb1": 0.548, "tb2": 0.548, "vref": 0.17}
        b(".nodeset " + " ".join(f"v(xo1z.{n})={v}" for n, v in ns1.items()))
        for k, y in SWINGS.items():
            b(f".nodeset v(o2p{k})={0.437 + y / 2} v(o2n{k})={0.437 - y / 2} v(a2p{k})=0.437 v(a2n{k})=0.437")
        b(".nodeset v(o1pz)=0.437 v(o1nz)=0.437 v(a1pz)=0.437 v(a1nz)=0.437")
        b(".nodeset v(vbn)=0.248 v(vbnc)=0.362 v(vcm)=0.437")
    else:
        b(f'.lib "{nodeset}" c2')
    b(".end")
    with open(path2, "w") as f:
        f.write("\n".join(L2) + "\n")
    if nodeset:
        a(f'.lib "{nodeset}" c1')
    a(".control")
    a("set noaskquit")
    a("* reltol 1e-5, because 1e-6 with abstol 1e-15 made the operating point fail")
    a("option reltol=1e-5")
    if dump:
        a(f"option temp={t_run}")
        a("op")
        a(f"wrnodev {dump[0]}")
    else:
        for tag, temp in (("a", T_TRIM), ("b", t_run)):
            a(f"option temp={temp}")
            a(f"dc vsel 0 {N_STATES - 1} 1")
            a(f'echo "plot_{tag}_dc = $curplot"')
            a("let vb0 = v(vbe0)")
            a("let dvu = (v(vbe0) - v(vbe1)) * 1e6")
            for j in range(N_STATES):
                a(f"let vb0_{tag}_{j} = vb0[{j}]")
                a(f"let dvu_{tag}_{j} = dvu[{j}]")
                a(f"print vb0_{tag}_{j} dvu_{tag}_{j}")
    a("* circuit 2, loaded with source: OTA tests and capacitor arrays")
    a(f"source {path2}")
    a("option reltol=1e-5")
    if dump:
        a(f"option temp={t_run}")
        a("op")
        a(f"wrnodev {dump[1]}")
        temps = ()
    else:
        temps = (("a", T_TRIM), ("b", t_run))
    for tag, temp in temps:
        a(f"option temp={temp}")
        a(f"ac dec 1 {F_GAIN} {F_CAP}")     # points 0.01 Hz ... 1 MHz: [0] gain, [8] caps
        a(f'echo "plot_{tag}_ac = $curplot"')
        a(f"let fg_{tag} = real(frequency[0])")
        a(f"let fc_{tag} = real(frequency[8])")
        a(f"print fg_{tag} fc_{tag}")
        a(f"let vos1_{tag} = real(v(dc_vos1)[0])")
        a(f"let vbn_{tag} = real(v(dc_vbn)[0])")
        a(f"let yo1z_{tag} = real(v(dc_yo1z)[0])")
        a(f"print vos1_{tag} vbn_{tag} yo1z_{tag}")
        for k in SWINGS:
            a(f"let yo2{k}_{tag} = real(v(dc_yo2{k})[0])")
            a(f"print yo2{k}_{tag}")
        a(f"let ga1z_{tag} = mag((v(o1pz) - v(o1nz)) / (v(a1pz) - v(a1nz)))")
        a(f"let a1z_{tag} = ga1z_{tag}[0]")
        a(f"print a1z_{tag}")
        for k in SWINGS:
            a(f"let ga2{k}_{tag} = mag((v(o2p{k}) - v(o2n{k})) / (v(a2p{k}) - v(a2n{k})))")
            a(f"let a2{k}_{tag} = ga2{k}_{tag}[0]")
            a(f"print a2{k}_{tag}")
        for name in CAPS:
            a(f"let cc{name}_{tag} = abs(imag(i(vcb{name})[8])) / (2 * pi * {F_CAP})")
            a(f"print cc{name}_{tag}")
    a('echo "deck_done = 1"')
    a("quit 0")
    a(".endc")
    a(".end")
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")


_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def parse_log(text):
    """name = value pairs of the deck's print/echo lines (numbers only; plot names kept apart)."""
    vals, plots = {}, {}
    for line in text.splitlines():
        m = re.match(r"^\s*(plot_\w+)\s*=\s*(\S+)\s*$", line)
        if m:
            plots[m.group(1)] = m.group(2)
            continue
        m = re.match(r"^\s*(\w+)\s*=\s*" + _NUM + r"\s*$", line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    return vals, plots


class BlockSimError(RuntimeError):
    """A block simulation failed or gave a result that can't be used."""


@dataclass
class TempResult:
    temp: float
    dvbe: np.ndarray            # 18 states, V
    vbe0: np.ndarray            # 18 states, V
    a1: dict                    # OTA1 gain (V/V) at differential outputs 'z' 0, 'p' +Y, 'n' -Y
    a2: dict
    y1: dict                    # the outputs' actual differential levels at those points (V)
    y2: dict
    vos1: float                 # OTA1 virtual-ground offset, chop = 1 (V)
    caps: dict                  # name -> F


@dataclass
class BlockResult:
    trim: TempResult
    run: TempResult
    log: str = field(repr=False, default="")


def _temp_result(tag, temp, v):
    dvbe = np.array([v[f"dvu_{tag}_{j}"] * 1e-6 for j in range(N_STATES)])
    vbe0 = np.array([v[f"vb0_{tag}_{j}"] for j in range(N_STATES)])
    a1 = {"z": v[f"a1z_{tag}"]}
    a2 = {k: v[f"a2{k}_{tag}"] for k in SWINGS}
    y1 = {"z": v[f"yo1z_{tag}"]}
    y2 = {k: v[f"yo2{k}_{tag}"] for k in SWINGS}
    caps = {n: v[f"cc{n}_{tag}"] for n in CAPS}
    return TempResult(temp, dvbe, vbe0, a1, a2, y1, y2, v[f"vos1_{tag}"], caps)


def _check(r: TempResult, vdd):
    """Plausibility of one temperature's results: refuse a wrong bias state or a failed analysis."""
    bad = []
    if not np.all((r.dvbe > 0.02) & (r.dvbe < 0.12)):
        bad.append(f"dVBE outside 20..120 mV at {r.temp} C: {r.dvbe.min():.4g}..{r.dvbe.max():.4g} V")
    if not np.all((r.vbe0 > 0.25) & (r.vbe0 < 0.95)):
        bad.append(f"VBE0 outside 0.25..0.95 V at {r.temp} C")
    if abs(r.y1["z"]) > 0.02 or not r.a1["z"] > 10:
        bad.append(f"OTA1 test not at its point at {r.temp} C: y1 {r.y1['z']:.4f} V, A1 {r.a1['z']:.4g}")
    for k, y in SWINGS.items():
        if abs(r.y2[k] - y) > 0.05 or not r.a2[k] > 3:
            bad.append(f"OTA2 test point {k} wrong at {r.temp} C: y2 {r.y2[k]:.4f} V, A2 {r.a2[k]:.4g}")
    for n, (_, units) in CAPS.items():
        c = r.caps[n] / units
        if not 150e-15 < c < 350e-15:
            bad.append(f"capacitor {n}: {c * 1e15:.2f} fF a unit")
    return bad


NODESET_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "nodesets")
NODESET_VDD = (1.08, 1.2, 1.32)


def nodeset_path(process, vdd):
    return os.path.join(NODESET_DIR, f"{process}_{vdd:g}.lib")


def nodeset_file(process, vdd):
    """The generated nodesets of a process at the nearest of NODESET_VDD (gen_nodesets.py). They
    only start Newton: without them the same operating points take 700-1,400 iterations of gmin
    stepping each, with them 4-11."""
    v = min(NODESET_VDD, key=lambda x: abs(x - vdd))
    path = nodeset_path(process, v)
    if not os.path.isfile(path):
        raise BlockSimError(f"no nodesets for process {process!r} at {v:g} V ({path}); "
                            "model/gen_nodesets.py writes them")
    return path


def simulate(run_dir, header, netlist, root, vdd, t_run, env=None, timeout=120, process=None):
    """Write the deck in run_dir, run ngspice there once, parse and check. Returns BlockResult.
    process: the kit's process corner (default SIGNOFF_PROCESS), which picks the nodesets."""
    deck = os.path.join(run_dir, "model_blocks.sp")
    deck2 = os.path.join(run_dir, "model_otas.sp")
    logp = os.path.join(run_dir, "model_blocks.log")
    process = process or (env or os.environ).get("SIGNOFF_PROCESS")
    if not process:
        raise BlockSimError("the process corner is not known (SIGNOFF_PROCESS is not set)")
    cells = os.path.join(run_dir, "model_cells.spice")
    drop_inert(netlist, cells)
    write_decks(deck, deck2, header, cells, os.path.join(root, "spice", "modulator.sp"), vdd, t_run,
                nodeset=nodeset_file(process, vdd))

    try:
        p = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, capture_output=True, text=True,
                           timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        raise BlockSimError(f"ngspice did not finish within {timeout} s")
    text = p.stdout + "\n" + p.stderr
    with open(logp, "w") as f:
        f.write(text)
    if p.returncode != 0:
        raise BlockSimError(f"ngspice exited {p.returncode}; see {logp}")

    # ngspice also prints "Dynamic gmin stepping failed" and "singular matrix" on its way to a
    # converged operating point, so only these count as failures
    for pat in (r"^\s*Error\b", r"[Tt]imestep too small", r"could not be simulated", r"doAnalyses",
                r"[Nn]o convergence"):
        m = re.search(pat + r".*", text, re.M)
        if m:
            raise BlockSimError(f"ngspice reported '{m.group(0).strip()}'; see {logp}")
    vals, plots = parse_log(text)
    if vals.get("deck_done") != 1:
        raise BlockSimError(f"the deck did not reach its end; see {logp}")

    # every analysis must open its own plot: a failed one leaves the last plot current
    expected = ["plot_a_dc", "plot_b_dc", "plot_a_ac", "plot_b_ac"]
    missing = [e for e in expected if e not in plots]
    if missing:
        raise BlockSimError(f"analyses missing: {missing[:4]}; see {logp}")
    names = [plots[e] for e in expected]
    if len(set(names)) != len(names):
        raise BlockSimError(f"an analysis failed (a plot was reused: {names}); see {logp}")

    for t in "ab":
        if abs(vals.get(f"fg_{t}", 0) / F_GAIN - 1) > 1e-6 or abs(vals.get(f"fc_{t}", 0) / F_CAP - 1) > 1e-6:
            raise BlockSimError(f"AC frequencies not as expected; see {logp}")

    # results and plausibility
    try:
        res = BlockResult(trim=_temp_result("a", T_TRIM, vals), run=_temp_result("b", t_run, vals), log=logp)
    except KeyError as e:
        raise BlockSimError(f"figure {e} missing from the log; see {logp}")
    bad = _check(res.trim, vdd) + _check(res.run, vdd)
    if bad:
        raise BlockSimError("; ".join(bad) + f"; see {logp}")
    return res


def effective_gain(a: dict) -> float:
    """The secant gain over the swing: 1/A_eff = (1/A(0))/2 + (1/A(+Y) + 1/A(-Y))/4
    (the trapezoid rule on the input-referred error y/A over 0..|Y|, averaged over both signs).
    With the gain at 0 alone (OTA1), that gain."""
    if set(a) == {"z"}:
        return a["z"]
    return 1.0 / (0.5 / a["z"] + 0.25 / a["p"] + 0.25 / a["n"])


def loop_caps(caps: dict):
    """Model capacitors (units of the measured mean Cu) that give each range exactly the measured
    differential step gains: y1 += dVBE (Csp/Cintp + Csn/Cintn) - fb VBE0 (Cfbp/Cintp + Cfbn/Cintn)
    equals the model's 2 (cs dVBE - fb cfb VBE0) / cint1 when
        cs / cint1_k = mean(Cs/Cint)_k,  cfb_k / cint1_k = mean(Cfb/Cint)_k.
    Returns (cs, cfb_k1, cfb_k2, cint1_k1, cint1_k2, cu_mean)."""
    units = sum(u for _, u in CAPS.values())
    cu = sum(caps.values()) / units
    c = {n: v / cu for n, v in caps.items()}
    ip1, in1 = c["iap"], c["ian"]
    ip2, in2 = c["iap"] + c["ibp"], c["ian"] + c["ibn"]
    gs1 = 0.5 * (c["csp"] / ip1 + c["csn"] / in1)
    gs2 = 0.5 * (c["csp"] / ip2 + c["csn"] / in2)
    gf1 = 0.5 * (c["cfp"] / ip1 + c["cfn"] / in1)
    gf2 = 0.5 * ((c["cfp"] + c["cxp"]) / ip2 + (c["cfn"] + c["cxn"]) / in2)
    cint1_k1 = 0.5 * (ip1 + in1)
    cs = gs1 * cint1_k1
    cint1_k2 = cs / gs2
    return cs, gf1 * cint1_k1, gf2 * cint1_k2, cint1_k1, cint1_k2, cu


def db(x):
    return 20.0 * math.log10(x)


def loop_params(br: "TempResult", ideal_caps=False, inf_gain=False, no_offset=False):
    """The behavioural loop's parameters from one temperature's block results (used by the model and tb benches)."""
    prm = modulator.LoopParams()
    if not ideal_caps:
        cs, cf1, cf2, ci1, ci2, _ = loop_caps(br.caps)
        prm = replace(prm, cs=cs, cfb_k1=cf1, cfb_k2=cf2, cint1_k1=ci1, cint1_k2=ci2)
    if inf_gain:
        prm = replace(prm, a1_gain=1e15, a2_gain=1e15)
    else:
        prm = replace(prm, a1_gain=effective_gain(br.a1), a2_gain=effective_gain(br.a2))
    if not no_offset:
        prm = replace(prm, v_os1=br.vos1)
    return prm
