# =============================================================================
# iact.py  active supply current, both pins, logic on transistors
# =============================================================================
"""The active current is taken per supply pin, in two runs:
  vdda  the analog macro on transistors with the controller co-simulated, from pd release through WAKE
        and DECIDE, mean over the first two CONVERT cycles (benches/lib/cosim.py);
  vddd  the controller alone on transistors (benches/lib/ctrl_tran.py), started inside CONVERT from the
        RTL's register state, mean over one CONVERT cycle of 16 clock periods, its outputs checked
        against the RTL at every period.
Prints i_vdda_ua, i_vddd_ua, i_active_ua (their sum), vddl_min_v (the switched rail's lowest point)
and vddd_runs (how many runs the vddd part took, benches/lib/ctrl_tran.py); exits 1 on any failed run
or measure.
"""
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import cosim  # noqa: E402
import ctrl_tran  # noqa: E402
from cosim import TCLK, BenchError  # noqa: E402

T_STOP = 200e-6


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
        va = cosim.run_macro("iact_a", "iact: analog on transistors, controller co-simulated", control_a,
                             ["a_tb", "a_ia"])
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
