# =============================================================================
# ctrl2spice.py  controller on transistors from the synthesised netlists
# =============================================================================
import json
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "lib"))
from gen_ctrl_cosim import NAMES  # noqa: E402  (the output order shared with the co-simulation)

KIT_SPICE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def cell_pins(path):
    pins = {}
    with open(path) as f:
        for line in f:
            if line.lower().startswith(".subckt"):
                parts = line.split()
                pins[parts[1]] = parts[2:]
    return pins


def net_name(name, i, width):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    return base if width == 1 else f"{base}_{i}"


def module_to_spice(js, modname, pins):
    mod = js["modules"][modname]
    bitname = {}
    ports = []
    for pname, p in mod["ports"].items():
        w = len(p["bits"])
        for i, b in enumerate(p["bits"]):
            n = net_name(pname, i, w)
            bitname[b] = n
            ports.append(n)
    for nname, n in mod["netnames"].items():
        w = len(n["bits"])
        for i, b in enumerate(n["bits"]):
            if isinstance(b, int) and b not in bitname:
                bitname[b] = "n_" + net_name(nname, i, w)
    lines = [f".subckt {modname} {' '.join(ports)} VDD VSS"]
    for k, (cname, c) in enumerate(sorted(mod["cells"].items())):
        ctype = c["type"]
        if ctype not in pins:
            raise SystemExit(f"ctrl2spice: cell {ctype} of {modname} has no SPICE subcircuit in the kit")
        conn = []
        for pin in pins[ctype]:
            if pin in ("VDD", "VSS"):
                conn.append(pin)
                continue
            if pin not in c["connections"]:
                raise SystemExit(f"ctrl2spice: pin {pin} of {cname} ({ctype}) is not connected")
            b = c["connections"][pin][0]
            if b == "0":
                conn.append("VSS")
            elif b == "1":
                conn.append("VDD")
            elif b in bitname:
                conn.append(bitname[b])
            else:
                raise SystemExit(f"ctrl2spice: net {b} of {cname} has no name")
        lines.append(f"x{k} {' '.join(conn)} {ctype}")
    lines.append(f".ends {modname}")
    return lines, ports


def main():
    pins = cell_pins(KIT_SPICE)
    core = json.load(open("build/ctrl/namib_core.json"))
    aon = json.load(open("build/ctrl/namib_aon.json"))
    core_lines, core_ports = module_to_spice(core, "namib_core", pins)
    aon_lines, aon_ports = module_to_spice(aon, "namib_aon", pins)


    # top: wire the two parts as rtl/namib_ctrl.sv does
    t_order = ["rst_int", "dec", "ksel", "chop", "swp"] + [f"dem{i}" for i in range(9)] + \
              ["fb", "cf2", "cf1", "p2d", "p2", "p1d", "p1", "cmpclk"]          # o_t[0..21]
    c_order = [n + "b" for n in t_order[:21]]                                     # o_c[0..20]
    c_order = [("dem%db" % int(n[3:-1])) if n.startswith("dem") else n for n in c_order]
    res_order = ["valid", "krange"] + [f"d{i}" for i in range(14)]                # res_t[0..15]
    core_map = {"clk": "gclk", "rst_n": "rst_core_n", "bs": "bs", "busy_o": "core_busy"}
    for i in range(22):
        core_map[f"o_{i}"] = f"core_o_{i}"
    for i in range(16):
        core_map[f"res_{i}"] = f"core_res_{i}"
    aon_map = {"clk": "clk", "pd": "pd", "core_busy": "core_busy", "gclk": "gclk",
               "rst_core_n": "rst_core_n", "pda": "pda", "busy": "busy"}
    for i in range(22):
        aon_map[f"core_o_{i}"] = f"core_o_{i}"
        aon_map[f"o_t_{i}"] = t_order[i]
    for i in range(21):
        aon_map[f"o_c_{i}"] = c_order[i]
    for i in range(16):
        aon_map[f"core_res_{i}"] = f"core_res_{i}"
        aon_map[f"res_t_{i}"] = res_order[i]
    for p in core_ports:
        if p not in core_map:
            raise SystemExit(f"ctrl2spice: core port {p} not wired")
    for p in aon_ports:
        if p not in aon_map:
            raise SystemExit(f"ctrl2spice: always-on port {p} not wired")
    outs = set(aon_map[p] for p in aon_ports)
    missing = [n for n in NAMES if n not in outs]
    if missing:
        raise SystemExit(f"ctrl2spice: outputs not driven: {missing}")

    # rails vdd_aon (the macro's vddd pin) and vdd_sw (switched)
    # Not "vddd", because a port named like signoff's corner .param came out floating in ngspice 45.
    top = [f".subckt namib_ctrl clk pd bs {' '.join(NAMES)} vdd_aon vdd_sw vss",
           "xcore " + " ".join(core_map[p] for p in core_ports) + " vdd_sw vss namib_core",
           "xaon " + " ".join(aon_map[p] for p in aon_ports) + " vdd_aon vss namib_aon",
           ".ends namib_ctrl"]

    with open("build/ctrl/namib_ctrl.sp", "w") as f:
        rule = "*" + "=" * 69 + "\n"
        f.write(rule + "* namib_ctrl.sp  controller on transistors, generated\n" + rule)
        f.write("* Written by flow/ctrl2spice.py from flow/synth.tcl's netlists; do not edit.\n")
        f.write("* Cells: the kit's sg13g2_stdcell SPICE netlists (included by the bench).\n")
        for line in core_lines + [""] + aon_lines + [""] + top:
            f.write(line + "\n")
    print(f"ctrl2spice: {len(core['modules']['namib_core']['cells'])} core cells, "
          f"{len(aon['modules']['namib_aon']['cells'])} always-on cells -> build/ctrl/namib_ctrl.sp")


if __name__ == "__main__":
    main()
