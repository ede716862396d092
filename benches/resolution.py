#!/usr/bin/env python3
# =============================================================================
# resolution.py  estimated rms temperature noise of one conversion
# =============================================================================
"""ngspice devices are silent in transient, so no noisy conversion is simulated. The bench takes the
.noise spectra of the nodes the loop samples, and namib.noise carries them through the sampling
instants and the decimation weights.
"""
import os
import re
import subprocess
import sys

# one thread, because the cores are shared and the noise sums are FFTs
for _v in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")

import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
from namib import noise  # noqa: E402

DECK = r"""* resolution: noise spectra of what the modulator samples (written by benches/resolution.py)
.include {header}
.include {netlist}

vdd  vdd  0 {{vdd}}
vpd  pd   0 0
vpdb pdb  0 {{vdd}}
* the one AC source .noise needs as its input; not connected to the circuit's noise paths
vnin nin  0 dc 0 ac 1
rnin nin  0 1k noisy=0

* real bias: I_u at this corner and temperature sets every gm below
xb vdd 0 pd pdb vbp vbn vbpc vbnc vcm bias

* ---- core, DEM state pointer 0, swap 0: unit 0 -> QA, units 1..8 -> QB, vbe0 = QB (8 units)
vd0  dem0  0 {{vdd}}
vd0b dem0b 0 0
{demlines}
vsw  swp  0 0
vswb swpb 0 {{vdd}}
xc vdd 0 vbp dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8
+ dem0b dem1b dem2b dem3b dem4b dem5b dem6b dem7b dem8b swp swpb vbe0 vbe1 core
* each sensed node charges one Cs (3 pF) at every sampling instant; vbe0 also the DAC's Cfb when fb = 1.
* The sampling TGs' resistance is left out: it would narrow the band, so this is the wider (upper) case.
cv0 vbe0 0 3.5p
cv1 vbe1 0 3p

* ---- OTA1 in its integrating phase (p2: cf2 = 1, cf1 = 0), chop straight; copy 1 = range k1, copy 2 = k2.
* Virtual grounds g*: Cs + Cfb + the k2 pair = 16 Cu = 4 pF a side to a low-impedance node (vcm here),
* Cint1 from each output to the opposite virtual ground, 1 pF load. DC: 100 Mohm (silent) to a buffered
* copy of the opposite output; CMFB node held through 10 Mohm (silent) by the SC loop's equilibrium.
vchop  chop  0 {{vdd}}
vchopb chopb 0 0
va1 a1 0 0
va1b a1b 0 {{vdd}}
va2 a2 0 {{vdd}}
va2b a2b 0 0
x1 vdd 0 g1p g1n o1p o1n vcm vbp vbn vbpc vbnc chop chopb a1 a1b a2 a2b ota1
ct1p g1p vcm 4p
ct1n g1n vcm 4p
ci1p o1n g1p 4p
ci1n o1p g1n 4p
cl1p o1p 0 1p
cl1n o1n 0 1p
rd1p g1p sv1p 100Meg noisy=0
rd1n g1n sv1n 100Meg noisy=0
esv1p sv1p 0 o1n 0 1
esv1n sv1n 0 o1p 0 1
rcm1 x1.cmc cmr1 10Meg noisy=0
ecm1 cmr1 0 vol='max(0, min(0.6, v(vbn) + (v(o1p) + v(o1n))/2 - v(vcm)))'

x2 vdd 0 g2p g2n o2p o2n vcm vbp vbn vbpc vbnc chop chopb a1 a1b a2 a2b ota1
ct2p g2p vcm 4p
ct2n g2n vcm 4p
ci2p o2n g2p 8p
ci2n o2p g2n 8p
cl2p o2p 0 1p
cl2n o2n 0 1p
rd2p g2p sv2p 100Meg noisy=0
rd2n g2n sv2n 100Meg noisy=0
esv2p sv2p 0 o2n 0 1
esv2n sv2n 0 o2p 0 1
rcm2 x2.cmc cmr2 10Meg noisy=0
ecm2 cmr2 0 vol='max(0, min(0.6, v(vbn) + (v(o2p) + v(o2n))/2 - v(vcm)))'

* ---- OTA2 in its integrating phase (p1: cf1 = 1, cf2 = 0): C2in = 1 Cu to vcm from each virtual ground,
* Cint2 = 4 Cu, 0.5 pF load; DC and CMFB held as for OTA1.
x3 vdd 0 h3p h3n o3p o3n vcm vbp vbn a2 a2b a1 a1b ota2
ct3p h3p vcm 250f
ct3n h3n vcm 250f
ci3p o3n h3p 1p
ci3n o3p h3n 1p
cl3p o3p 0 0.5p
cl3n o3n 0 0.5p
rd3p h3p sv3p 100Meg noisy=0
rd3n h3n sv3n 100Meg noisy=0
esv3p sv3p 0 o3n 0 1
esv3n sv3n 0 o3p 0 1
rcm3 x3.cmc cmr3 10Meg noisy=0
ecm3 cmr3 0 vol='max(0, min(0.6, v(vbn) + (v(o3p) + v(o3n))/2 - v(vcm)))'

.nodeset v(o1p)=0.45 v(o1n)=0.45 v(o2p)=0.45 v(o2n)=0.45 v(o3p)=0.45 v(o3n)=0.45
.control
set noaskquit
* KLU breaks .noise: the sparse solver for the whole session
option sparse
op
let op_vbe0 = v(vbe0)
let op_vbe1 = v(vbe1)
let op_vcm = v(vcm)
let op_ocm1 = (v(o1p) + v(o1n))/2 - v(vcm)
let op_ocm2 = (v(o2p) + v(o2n))/2 - v(vcm)
let op_ocm3 = (v(o3p) + v(o3n))/2 - v(vcm)
let op_od1 = v(o1p) - v(o1n)
let op_od3 = v(o3p) - v(o3n)
print op_vbe0 op_vbe1 op_vcm op_ocm1 op_ocm2 op_ocm3 op_od1 op_od3
{noises}
echo resolution_deck_done
.endc
.end
"""

# per-device noise vectors of the core, by the instance names that the core's netlist gives them
GROUP_UNIT = "onoise_n.xc.{}.nsg13_lv_pmos"
GROUP_NPN = "onoise_q.xc.{}.qnpn13g2"


def core_devices(netlist):
    """Instance names of the unit sources u0..u8 and of the QA and QB devices, found by their nets:
    the schematic and the extraction name them differently."""
    text = open(netlist).read()
    m = re.search(r"^\.subckt\s+core\b.*?^\.ends", text, flags=re.M | re.S | re.I)
    if not m:
        fail("the netlist holds no core")
    units, qa, qb = {}, [], []
    for line in m.group(0).splitlines():
        tok = line.lower().split()
        if len(tok) < 6 or not tok[0].startswith("x"):
            continue
        name, nets, model = tok[0], tok[1:5], tok[5]
        if model == "sg13_lv_pmos" and nets[1] == "vbp" and nets[3] == "vdd":
            ends = {nets[0], nets[2]}
            unit = [n for n in ends if re.fullmatch(r"u\d", n)]
            if len(unit) == 1 and "vdd" in ends:
                units[int(unit[0][1])] = name
        elif model == "npn13g2" and nets[0] == nets[1] and nets[2] == "vss":
            {"qa": qa, "qb": qb}.get(nets[0], []).append(name)
    if sorted(units) != list(range(9)) or len(qa) != 8 or len(qb) != 8:
        fail(f"core devices not found by their nets: {len(units)} units, {len(qa)} QA, {len(qb)} QB")
    return [units[i] for i in range(9)], qa, qb

NOISES = [  # (file stem, output node pair)
    ("core_dv", "v(vbe0,vbe1)"),
    ("core_v0", "v(vbe0)"),
    ("ota1_vg_k1", "v(g1p,g1n)"),
    ("ota1_vg_k2", "v(g2p,g2n)"),
    ("ota1_out_k1", "v(o1p,o1n)"),
    ("ota1_out_k2", "v(o2p,o2n)"),
    ("ota2_vg", "v(h3p,h3n)"),
]


def fail(msg):
    print(f"resolution: FAILED: {msg}", file=sys.stderr)
    print("resolution_failed = 1")
    sys.exit(1)


def write_deck(run_dir):
    dem = []
    for i in range(1, 9):
        dem.append(f"vd{i}  dem{i}  0 0")
        dem.append(f"vd{i}b dem{i}b 0 {{vdd}}")
    noises = []
    for k, (stem, node) in enumerate(NOISES):
        spec_plot = f"noise{2 * k + 1}"
        if stem == "core_dv":
            # per-device contributions (the trailing 1 asks for them), grouped by how DEM and swap move them
            noises.append(f"noise {node} vnin dec 20 {noise.F_LO} 1g 1")
            noises.append(f"setplot {spec_plot}")
            units, qa, qb = core_devices(os.environ["SIGNOFF_NETLIST"])
            noises.append("let su1 = " + GROUP_UNIT.format(units[0]) + "^2")
            noises.append("let su8 = (" + " + ".join(GROUP_UNIT.format(u) + "^2" for u in units[1:]) + ") / 8")
            noises.append("let sqa = " + " + ".join(GROUP_NPN.format(q) + "^2" for q in qa))
            noises.append("let sqb = " + " + ".join(GROUP_NPN.format(q) + "^2" for q in qb))
            noises.append("let srest = onoise_spectrum^2 - su1 - 8 * su8 - sqa - sqb")
            noises.append("wrdata core_groups.txt su1 su8 sqa sqb srest")
        else:
            noises.append(f"noise {node} vnin dec 20 {noise.F_LO} 1g")
        noises.append(f"wrdata {stem}.txt {spec_plot}.onoise_spectrum")
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       demlines="\n".join(dem), noises="\n".join(noises))
    path = os.path.join(run_dir, "resolution_noise.sp")
    with open(path, "w") as f:
        f.write(deck)
    return path


def run_ngspice(run_dir, deck):
    log = os.path.join(run_dir, "resolution_noise.log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=run_dir, stdout=f,
                           stderr=subprocess.STDOUT, timeout=600)
    text = open(log).read()
    if r.returncode != 0:
        fail(f"ngspice exited {r.returncode} (see {log})")
    if "resolution_deck_done" not in text:
        fail(f"the deck did not reach its end (see {log})")
    for bad in ("simulation(s) aborted", "Error:", "singular"):
        if bad in text:
            fail(f"ngspice reported '{bad}' (see {log})")
    op = {}
    for line in text.splitlines():
        s = line.strip()
        if s.startswith("op_") and "=" in s:
            name, val = s.split("=", 1)
            op[name.strip()] = float(val)
    need = ["op_vbe0", "op_vbe1", "op_vcm", "op_ocm1", "op_ocm2", "op_ocm3", "op_od1", "op_od3"]
    missing = [n for n in need if n not in op]
    if missing:
        fail(f"operating point values missing: {missing}")
    spectra = {}
    for stem, _ in NOISES:
        p = os.path.join(run_dir, f"{stem}.txt")
        if not os.path.exists(p):
            fail(f"no spectrum written for {stem}")
        d = np.loadtxt(p)
        if d.ndim != 2 or d.shape[0] < 100 or not np.all(np.isfinite(d[:, 1])) or np.any(d[:, 1] <= 0):
            fail(f"spectrum {stem} is empty, short or not finite")
        spectra[stem] = (d[:, 0], d[:, 1] ** 2)        # V^2/Hz, one-sided
    p = os.path.join(run_dir, "core_groups.txt")
    if not os.path.exists(p):
        fail("no per-device core noise written (core_groups.txt): device names in spice/core.sp changed?")
    d = np.loadtxt(p)
    if d.ndim != 2 or d.shape[1] != 10 or not np.all(np.isfinite(d)):
        fail("core_groups.txt is not five finite spectra")
    f = d[:, 0]
    g = {name: d[:, 2 * i + 1] for i, name in enumerate(["su1", "su8", "sqa", "sqb", "srest"])}
    for name in ("su1", "su8", "sqa", "sqb"):
        if np.any(g[name] <= 0):
            fail(f"core noise group {name} is not positive")
    tot = spectra["core_dv"][1]
    if np.max(np.abs(g["su1"] + 8 * g["su8"] + g["sqa"] + g["sqb"] + g["srest"] - tot) / tot) > 1e-6:
        fail("core noise groups do not add up to the total")
    g["srest"] = np.maximum(g["srest"], 1e-6 * tot)      # numerical floor (it is a difference)
    spectra["core_groups"] = (f, g)
    return op, spectra


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir or not os.path.isdir(run_dir):
        fail("SIGNOFF_DIR is not set or not a folder")
    for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.exists(os.environ.get(v, "")):
            fail(f"{v} is not set or missing")
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))

    deck = write_deck(run_dir)
    op, sp = run_ngspice(run_dir, deck)
    for n in ("op_ocm1", "op_ocm2", "op_ocm3"):
        if abs(op[n]) > 0.05:
            fail(f"{n} = {op[n]:.4f} V: an OTA's output common mode is more than 50 mV from vcm")
    for n in ("op_od1", "op_od3"):
        if abs(op[n]) > 0.05:
            fail(f"{n} = {op[n]:.4f} V: an OTA loop's differential output is not near zero")
    dvbe = op["op_vbe0"] - op["op_vbe1"]
    vbe0 = op["op_vbe0"]
    if not (0.02 < dvbe < 0.12 and 0.3 < vbe0 < 0.9):
        fail(f"core operating point out of range: dVBE = {dvbe}, VBE0 = {vbe0}")

    # estimate and figures
    try:
        figs = noise.estimate(temp_c, dvbe, vbe0, sp)
    except ValueError as e:
        fail(str(e))
    figs += [("ocm1_mv", op["op_ocm1"] * 1e3), ("ocm3_mv", op["op_ocm3"] * 1e3)]
    for name, val in figs:
        if not np.isfinite(val):
            fail(f"{name} is not finite")
    for name, val in figs:
        print(f"{name} = {val:.6g}")


if __name__ == "__main__":
    main()
