# =============================================================================
# iact.py  active supply current, both pins, logic on transistors
# =============================================================================
"""The two pins come from two runs, because the controller on transistors cannot be run through a
whole conversion: vdda from the macro with the controller co-simulated, vddd from the controller alone
over one CONVERT cycle (benches/lib/ctrl_tran.py).
"""
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import cosim  # noqa: E402
import ctrl_tran  # noqa: E402
from cosim import TCLK, BenchError  # noqa: E402

T_STOP = 210e-6


# vdda: mean over the first two CONVERT cycles
def control_a(vddd):
    return f"""save v(busy) i(vdda)
tran 0.1u {T_STOP} uic
let half = {vddd / 2}
meas tran tb when v(busy)=half rise=1
let ta = tb + {4 * 16 * TCLK}
let tz = tb + {6 * 16 * TCLK}
let ia = -i(vdda)
meas tran ma avg ia from=$&ta to=$&tz
echo "a_tb = $&tb"
echo "a_ia = $&ma"
"""


def main():
    vddd = float(os.environ.get("SIGNOFF_VDDD", cosim.env("SIGNOFF_VDD")))
    try:
        # sine clock: no breakpoint at each clock edge (benches/lib/cosim.py)
        va = cosim.run_macro("iact_a", "iact: analog on transistors, controller co-simulated", control_a,
                             ["a_tb", "a_ia"], clock="sine")
        i_d, rail_min, runs, notes = ctrl_tran.run(cosim.env("SIGNOFF_DIR"), vddd)
    except BenchError as e:
        print(f"iact: {e}", file=sys.stderr)
        print("iact_failed = 1")
        sys.exit(1)
    i_a = va["a_ia"]
    print(f"i_vdda_ua = {i_a * 1e6:.4f}")
    print(f"i_vddd_ua = {i_d * 1e6:.4f}")
    print(f"i_active_ua = {(i_a + i_d) * 1e6:.4f}")
    print(f"vddl_min_v = {rail_min:.4f}")
    print(f"vddd_runs = {runs}")
    for note in notes:
        print(f"iact: vddd {note}", file=sys.stderr)
    print(f"t_busy_us = {va['a_tb'] * 1e6:.3f}")


if __name__ == "__main__":
    main()
