"""iact: active supply current, both supply pins together, with the logic running as transistors.

Mean current over the first two CONVERT cycles (from 4 DECIDE cycles after busy rises; review R11), in two
simulations of one run, at the same corner and temperature:
  (a) the analog macro on transistors (namib_analog) with the controller co-simulated: the mean current
      into vdda over the window, and the comparator's output bs as it was;
  (b) the controller on transistors with its rail header (namib_logic: spice/namib_ctrl.sp, the kit's
      sg13g2 cells), driven by the same clock and pd and by bs from (a): the mean current into vddd over
      the same window.
The whole macro in one simulation, logic on transistors, took over an hour for this window here
(docs/design-notes.md); the split is exact for the supply currents, since the two supplies are
separate pins and the blocks meet only through logic levels. (b) leaves out the load that the analog
switches' gates put on the logic's outputs (est. under 1 pF in all, most of it switching at 40 kHz).
Prints i_active_ua, i_vdda_ua, i_vddd_ua; exits 1 on any failed run or measure.
"""
import os
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
from gen_ctrl_cosim import NAMES  # noqa: E402
import cosim  # noqa: E402
from cosim import TCLK, T_PD, BenchError, env  # noqa: E402

T_STOP = 200e-6
STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def control_a(vddd):
    return f"""save v(busy) v(bs) i(vdda)
tran 0.1u {T_STOP} uic
let half = {vddd / 2}
meas tran tb when v(busy)=half rise=1
let ta = tb + {4 * 16 * TCLK}
let tz = tb + {6 * 16 * TCLK}
let ia = -i(vdda)
meas tran ma avg ia from=$&ta to=$&tz
echo "a_tb = $&tb"
echo "a_ia = $&ma"
linearize v(bs)
wrdata iact_bs.txt v(bs)"""


def pwl_from(t, v, vddd):
    """A PWL source that follows a logic waveform: its level at each sample where it crosses vddd/2."""
    lvl = (v > vddd / 2).astype(int)
    pts = [(0.0, lvl[0] * vddd)]
    for i in range(1, len(t)):
        if lvl[i] != lvl[i - 1]:
            pts.append((t[i] - 2e-9, lvl[i - 1] * vddd))
            pts.append((t[i], lvl[i] * vddd))
    return "pwl(" + " ".join(f"{a:.10g} {b:.6g}" for a, b in pts) + ")"


def deck_b(hdr, net, bs_pwl, ta, tz):
    return f"""* iact (b): the controller on transistors, driven by clk, pd and the comparator's bits from (a)
.include {hdr}
.include {STDCELL}
.include {net}
.include {ROOT}/spice/modulator.sp
.include {ROOT}/spice/namib_sense.sp
.include {ROOT}/spice/namib_ctrl.sp
.options method=trap reltol=1e-3
vddd vddd 0 {{vddd}}
vclk clk 0 pulse(0 {{vddd}} {TCLK / 2} 5n 5n {TCLK / 2 - 5e-9} {TCLK})
vpd pd 0 pwl(0 {{vddd}} {T_PD} {{vddd}} {T_PD + 5e-9} 0)
vbs bs 0 {bs_pwl}
xlog vddd 0 clk pd bs {' '.join(NAMES)} namib_logic
.control
save i(vddd) v(busy)
tran 0.1u {tz + 1e-6:.9g}
let id = -i(vddd)
meas tran md avg id from={ta:.9g} to={tz:.9g}
meas tran tbb when v(busy)=0.6 rise=1
echo "b_id = $&md"
echo "b_tb = $&tbb"
.endc
.end
"""


def main():
    try:
        d = env("SIGNOFF_DIR")
        hdr, net = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        vddd = float(os.environ.get("SIGNOFF_VDDD", env("SIGNOFF_VDD")))
        cosim.compile_ctrl(d)
        net_a, _ = cosim.drop_inert(net, d)
        deck = cosim.macro_deck("iact (a): analog on transistors, controller co-simulated",
                                hdr, net_a, NAMES, control_a(vddd))
        _, va = cosim.run_deck(d, "iact_a", deck, ["a_tb", "a_ia"])
        ta = va["a_tb"] + 4 * 16 * TCLK
        tz = va["a_tb"] + 6 * 16 * TCLK
        w = np.loadtxt(os.path.join(d, "iact_bs.txt"))
        _, vb = cosim.run_deck(d, "iact_b", deck_b(hdr, net, pwl_from(w[:, 0], w[:, 1], vddd), ta, tz),
                               ["b_id", "b_tb"])
        if abs(vb["b_tb"] - va["a_tb"]) > 0.2e-6:
            raise BenchError(f"the logic on transistors raised busy at {vb['b_tb'] * 1e6:.2f} us, "
                             f"the co-simulation at {va['a_tb'] * 1e6:.2f} us")
    except BenchError as e:
        print(f"iact: {e}", file=sys.stderr)
        print("iact_failed = 1")
        sys.exit(1)
    print(f"i_vdda_ua = {va['a_ia'] * 1e6:.4f}")
    print(f"i_vddd_ua = {vb['b_id'] * 1e6:.4f}")
    print(f"i_active_ua = {(va['a_ia'] + vb['b_id']) * 1e6:.4f}")
    print(f"t_busy_us = {va['a_tb'] * 1e6:.3f}")


if __name__ == "__main__":
    main()
