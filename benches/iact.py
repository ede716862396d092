"""iact: active supply current with the logic running, over the first two CONVERT cycles (review R11).

What this bench measures now: the analog macro on transistors (namib_analog) with the controller
co-simulated (benches/lib/cosim.py), from pd release through WAKE and DECIDE; the mean current into vdda
over the first two CONVERT cycles (from 4 DECIDE cycles after busy rises): i_vdda_ua.
What it does not: the controller on transistors (spice/namib_ctrl.sp, about 6,000 PSP devices) could not be
run through that window here: ngspice stopped with 'timestep too small' at the first clock edges after
reset, with every integration setting tried, and ran about 1 us of circuit a minute where it ran
(docs/design-notes.md). So the row's figure i_active_ua (both pins, logic as transistors) is not printed,
and the row stands in signoff/pending with the analog part and the reason.
Exits 1 on any failed run or measure.
"""
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import cosim  # noqa: E402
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
    try:
        va = cosim.run_macro("iact_a", "iact: analog on transistors, controller co-simulated", control_a,
                             ["a_tb", "a_ia"])
    except BenchError as e:
        print(f"iact: {e}", file=sys.stderr)
        print("iact_failed = 1")
        sys.exit(1)
    print(f"i_vdda_ua = {va['a_ia'] * 1e6:.4f}")
    print(f"t_busy_us = {va['a_tb'] * 1e6:.3f}")


if __name__ == "__main__":
    main()
