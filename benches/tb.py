# =============================================================================
# tb.py  whole macro, one decision and one conversion
# =============================================================================
import argparse
import os
import re
import sys
import time
from dataclasses import replace

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
from namib import sequences as seq  # noqa: E402
from namib import agreement, blocks, decoder  # noqa: E402
from gen_ctrl_cosim import NAMES  # noqa: E402
import cosim  # noqa: E402
from cosim import TCLK, T_PD, BenchError, env  # noqa: E402

T_STOP = 4.26e-3

# ---- inserted errors (--inserted-errors) -------------------------------------
# OTA1 and comparator offsets, unit 0 1 % wide, one QB device 16 % large (QB 2 % larger than QA in
# all). The model gets the same netlist and the comparator offset referred to the sum. OTA1's offset
# sits at one gate of its input pair, inside the chopper, where a pair mismatch would be.
OS_OTA1 = 3e-3
OS_CMP = 10e-3
UNIT_W = 3.03e-6        # the 3 um unit source, 1 % wide
QB_NX = 1.16
C_SUM_CU = 3.0          # Ca1 + Ca2 on each summing node, in Cu: refers the comparator offset to the sum


def fail(msg):
    print(f"tb: {msg}", file=sys.stderr)
    print("tb_failed = 1")
    sys.exit(1)


def insert_errors(net, run_dir):
    """A copy of the cells' netlist with the inserted errors; each edit must find its device."""
    text = open(net).read()
    edits = [
        (r"^(xm1\s+d1\s+)gp(\s+tail\s+tail\s+sg13_lv_pmos\b.*)$", rf"\1gp_os\2\nvins_os1 gp_os gp dc {OS_OTA1}"),
        (r"^(\.subckt cmp \S+ \S+ )inp\b(.*)$", rf"\1inp_pin\2\nvins_cmp inp inp_pin dc {OS_CMP}"),
        (r"^(x\S+\s+(?:u0\s+vbp\s+vdd|vdd\s+vbp\s+u0)\s+vdd\s+sg13_lv_pmos\b.*?\s)w=3u\b", rf"\1w={UNIT_W:.4g}"),
        (r"^(x\S+\s+qb\s+qb\s+vss\s+vss\s+npn13G2\s+)Nx=1\b", rf"\1Nx={QB_NX}"),
    ]
    # device names differ between the schematic and the extraction: the patterns go by nets, and
    # each acts on its first match only
    for pattern, repl in edits:
        text, n = re.subn(pattern, repl, text, count=1, flags=re.M | re.I)
        if n != 1:
            fail(f"inserted error '{pattern}' applied {n} times to the cells' netlist")
    path = os.path.join(run_dir, "cells_inserted.spice")
    with open(path, "w") as f:
        f.write(text)
    return path


def control(vddd, xtrtol):
    bits = "\n".join(f"meas tran bit_d{i} find v(d{i}) at=$&tq" for i in range(14))
    echo = "\n".join(f'echo "bit_d{i} = $&bit_d{i}"' for i in range(14))
    waves = "v(fb) v(busy) v(dec) v(xa.xmod.aoutp) v(xa.xmod.aoutn) v(xa.xmod.boutp) v(xa.xmod.boutn)"
    # ngspice cuts trtol from 7 to 1 for a circuit with XSPICE devices; 2 takes 11 % fewer Newton
    # iterations with the same D word at tt 27 C (doc/design-notes.md)
    return f"""set xtrtol={xtrtol}
save {waves} v(valid) v(krange) {' '.join(f'v(d{i})' for i in range(14))}
tran 0.2u {T_STOP} uic
let half = {vddd / 2}
meas tran t_busy when v(busy)=half rise=1
meas tran t_valid when v(valid)=half rise=1
let tq = t_valid + 2u
{bits}
meas tran bit_k find v(krange) at=$&tq
echo "t_busy_s = $&t_busy"
echo "t_valid_s = $&t_valid"
{echo}
echo "bit_k = $&bit_k"
linearize {waves}
wrdata tb_waves.txt {waves}"""


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--inserted-errors", action="store_true")
    inserted = ap.parse_args().inserted_errors
    try:
        d = env("SIGNOFF_DIR")
        hdr, net = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        if inserted:
            net = insert_errors(net, d)
        temp = float(env("SIGNOFF_TEMP"))
        vddd = float(os.environ.get("SIGNOFF_VDDD", env("SIGNOFF_VDD")))
        t0 = time.time()
        cosim.compile_ctrl(d)
        net_tb, n_inert = cosim.drop_inert(net, d)
        need = ["t_busy_s", "t_valid_s", "bit_k"] + [f"bit_d{i}" for i in range(14)]
        # reltol 1e-3: the same D word as 1e-4 at tt 27, ss -40 and ff 125 C in 30 % less time.
        # Sine clock: no breakpoint at each clock edge (benches/lib/cosim.py). A run that meets
        # "time reversal in Icarus Shim VPI" or a stalled step is repeated once with the pulse clock
        # and ngspice's own trtol for XSPICE circuits, another sequence of steps.
        for runs, (clock, xtrtol) in enumerate((("sine", 2), ("pulse", 1)), 1):
            deck = cosim.macro_deck("tb: namib-sense, one DECIDE and one CONVERT, controller co-simulated",
                                    hdr, net_tb, NAMES, control(vddd, xtrtol), reltol=1e-3, clock=clock)
            try:
                log, vals = cosim.run_deck(d, "tb", deck, need)
                break
            except BenchError as e:
                # the run's whole log, since the error names only its first failed lines
                path = os.path.join(d, "tb.log")
                log = open(path).read() if os.path.isfile(path) else ""
                stalled = "too small" in str(e) or "Timestep too small" in log
                if ("time reversal" in str(e) + log or stalled) and runs == 1:
                    what = "a stalled time step" if stalled else "a time reversal"
                    print(f"tb: the {clock} clock's run hit {what}; repeated", file=sys.stderr)
                    continue
                raise
    except BenchError as e:
        fail(str(e))
    t_sim = time.time() - t0

    def logic(v):
        if abs(v - vddd) < 0.1 * vddd:
            return 1
        if abs(v) < 0.1 * vddd:
            return 0
        fail(f"a controller output sat at {v:.3f} V, not a logic level")

    # data word and range at valid
    dword = sum(logic(vals[f"bit_d{i}"]) << i for i in range(14))
    k2 = bool(logic(vals["bit_k"]))
    # the bitstream as the DAC saw it: fb in the middle of each CONVERT cycle
    w = np.loadtxt(os.path.join(d, "tb_waves.txt"))
    t = w[:, 0]
    fbv, busy, dec = w[:, 1], w[:, 3], w[:, 5]
    y1 = w[:, 7] - w[:, 9]
    y2 = w[:, 11] - w[:, 13]
    t_conv = vals["t_busy_s"] + seq.N_DEC * 16 * TCLK      # first CONVERT cycle starts here
    bits = []
    for n in range(seq.N_CONV):
        tm = t_conv + (n * 16 + 8) * TCLK
        i = int(np.searchsorted(t, tm))
        if i >= len(t) or busy[i] < vddd / 2 or dec[i] > vddd / 2:
            fail(f"CONVERT cycle {n} is not where the timing says (t = {tm * 1e6:.2f} us)")
        bits.append(1 if fbv[i] > vddd / 2 else 0)
    bits = np.array(bits)
    d_bits = int(np.dot(seq.WEIGHTS, bits))
    conv = (t > t_conv) & (t < vals["t_valid_s"])

    # decoded with the nominal constants
    c = decoder.load_constants()
    x = dword / seq.SUM_W
    mu = decoder.x_to_mu(x, k2, c.alpha0, c.alpha0)
    temp_c = decoder.mu_to_t(mu, c)

    # the model on the same 162 cycles, fed by a block simulation at this corner and temperature
    t1 = time.time()
    try:
        res = blocks.simulate(d, hdr, net, ROOT, float(env("SIGNOFF_VDD")), temp, env=os.environ.copy())
    except blocks.BlockSimError as e:
        fail(f"block simulation for the model failed: {e}")
    prm = blocks.loop_params(res.run)
    if inserted:
        prm = replace(prm, v_cmp=prm.v_cmp + C_SUM_CU * OS_CMP)
    # the model converts in the transistors' range; its own decision is checked at the end
    conv_m, k2_model = agreement.model_conversion(res.run.dvbe, res.run.vbe0, prm, k2)
    mu_m = decoder.x_to_mu(conv_m.x, conv_m.k2, c.alpha0, c.alpha0)
    t_model = time.time() - t1

    # figures, then the checks: D against the DAC's bitstream, and the model's own sub-range
    print(f"tb_inert_dropped = {n_inert}")
    print(f"tb_runs = {runs}")
    print(f"d_word = {dword}")
    print(f"d_bitstream = {d_bits}")
    print(f"bits_match = {1 if d_bits == dword else 0}")
    print(f"krange = {int(k2)}")
    print(f"x = {x:.6f}")
    print(f"mu = {mu:.6f}")
    print(f"temp_c = {temp_c:.3f}")
    print(f"temp_err_c = {temp_c - temp:.3f}")
    print(f"krange_model = {int(k2_model)}")
    print(f"y1_decide_model_v = {conv_m.y1_decide:.6f}")
    print(f"x_model = {conv_m.x:.6f}")
    print(f"mu_model = {mu_m:.6f}")
    print(f"mu_model_err = {abs(mu_m - mu):.6f}")
    print(f"y1_min_v = {y1[conv].min():.4f}")
    print(f"y1_max_v = {y1[conv].max():.4f}")
    print(f"y2_min_v = {y2[conv].min():.4f}")
    print(f"y2_max_v = {y2[conv].max():.4f}")
    print(f"t_wake_us = {(vals['t_busy_s'] - T_PD) * 1e6:.2f}")
    print(f"tb_sim_s = {t_sim:.1f}")
    print(f"tb_model_s = {t_model:.1f}")
    if d_bits != dword:
        fail(f"D = {dword} but the DAC's bitstream weighs {d_bits}")
    mismatch = agreement.range_mismatch(k2, k2_model, conv_m.y1_decide)
    if mismatch:
        fail(mismatch)


if __name__ == "__main__":
    main()
