# =============================================================================
# tb.py  whole macro, one decision and one conversion
# =============================================================================
"""tb: the whole macro in ngspice with the controller co-simulated, one DECIDE and one CONVERT.

Run by signoff (command bench, cells bias core ota1 ota2 cmp), once per corner and temperature:
  1. compiles rtl/ for Icarus into the run folder (d_cosim, "ivlng");
  2. simulates namib_analog (spice/namib_sense.sp) on transistors with the controller as a co-simulation,
     from a zero state (uic) with pd high, through pd release, WAKE, DECIDE (4 cycles), CONVERT
     (162 cycles) and the DONE edge; the dummy npn13G2 with all four terminals on one net are left out
     of this bench's copy of the netlist (they carry no current; see drop_inert);
  3. reads the data word D and krange from the controller's outputs at valid, and the bitstream fb as the
     DAC saw it in each CONVERT cycle; checks that D is the weighted sum of that bitstream (review R5);
  4. decodes with the untrimmed (nominal) constants: mu, temp_c, temp_err_c;
  5. runs the model on the same 162 cycles, fed as the model bench feeds it (model/namib/blocks.py: bias +
     core through the 18 DEM states, OTA gains and offset, capacitor arrays, one ngspice session at the
     same corner and temperature), then namib.modulator.run with the same sequences and first-bit rule:
     mu_model, mu_model_err.
Prints name = number lines; exits non-zero on any failed simulation, measure or check it uses.
"""
import os
import sys
import time

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
from namib import sequences as seq  # noqa: E402
from namib import blocks, decoder, modulator  # noqa: E402
from gen_ctrl_cosim import NAMES  # noqa: E402
import cosim  # noqa: E402
from cosim import TCLK, T_PD, BenchError, env  # noqa: E402

T_STOP = 4.26e-3


def fail(msg):
    print(f"tb: {msg}", file=sys.stderr)
    print("tb_failed = 1")
    sys.exit(1)


def control(vddd):
    bits = "\n".join(f"meas tran bit_d{i} find v(d{i}) at=$&tq" for i in range(14))
    echo = "\n".join(f'echo "bit_d{i} = $&bit_d{i}"' for i in range(14))
    waves = "v(fb) v(busy) v(dec) v(xa.xmod.aoutp) v(xa.xmod.aoutn) v(xa.xmod.boutp) v(xa.xmod.boutn)"
    return f"""save {waves} v(valid) v(krange) {' '.join(f'v(d{i})' for i in range(14))}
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
    try:
        d = env("SIGNOFF_DIR")
        hdr, net = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        temp = float(env("SIGNOFF_TEMP"))
        vddd = float(os.environ.get("SIGNOFF_VDDD", env("SIGNOFF_VDD")))
        t0 = time.time()
        cosim.compile_ctrl(d)
        net_tb, n_inert = cosim.drop_inert(net, d)
        # reltol 1e-3: the same D word as 1e-4 at tt 27, ss -40 and ff 125 C in 30 % less time
        deck = cosim.macro_deck("tb: namib-sense, one DECIDE and one CONVERT, controller co-simulated",
                                hdr, net_tb, NAMES, control(vddd), reltol=1e-3)
        need = ["t_busy_s", "t_valid_s", "bit_k"] + [f"bit_d{i}" for i in range(14)]
        log, vals = cosim.run_deck(d, "tb", deck, need)
    except BenchError as e:
        fail(str(e))
    t_sim = time.time() - t0

    def logic(v):
        if abs(v - vddd) < 0.1 * vddd:
            return 1
        if abs(v) < 0.1 * vddd:
            return 0
        fail(f"a controller output sat at {v:.3f} V, not a logic level")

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
    conv_m = modulator.run(res.run.dvbe, res.run.vbe0, blocks.loop_params(res.run))
    mu_m = decoder.x_to_mu(conv_m.x, conv_m.k2, c.alpha0, c.alpha0)
    t_model = time.time() - t1

    print(f"tb_inert_dropped = {n_inert}")
    print(f"d_word = {dword}")
    print(f"d_bitstream = {d_bits}")
    print(f"r5_bits_match = {1 if d_bits == dword else 0}")
    print(f"krange = {int(k2)}")
    print(f"x = {x:.6f}")
    print(f"mu = {mu:.6f}")
    print(f"temp_c = {temp_c:.3f}")
    print(f"temp_err_c = {temp_c - temp:.3f}")
    print(f"krange_model = {int(conv_m.k2)}")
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
        fail(f"review R5: D = {dword} but the DAC's bitstream weighs {d_bits}")


if __name__ == "__main__":
    main()
