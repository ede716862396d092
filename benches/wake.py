"""wake: power-down released from a zero state; time to the start of the first conversion (busy rises),
and how far the front end and both OTAs' common modes are from settled at that instant (review R4).

The analog macro on transistors (namib_analog), the controller co-simulated (benches/lib/cosim.py), every
node from zero (uic) with pd high, pd released at 5 us. "Settled" values are read one DECIDE later, at the
first CONVERT cycle, which has the same DEM state (pointer 0, swap 0) and the same slot: slot 0, where no
sampling switch touches the core and both integrators are held in reset (rst_int), 0.7 us after the edge.
The controller on transistors (the plan's wake deck) took over an hour a run here (doc/design-notes.md);
its timing is the RTL's (spice/namib_ctrl.sp is synthesised from it, make ctrl-check).
Prints t_wake_us, dvbe_err_uv, vbe0_err_mv, cm1_err_mv, cm2_err_mv; exits 1 on a failed run or measure.
"""
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import cosim  # noqa: E402
from cosim import T_PD, BenchError  # noqa: E402


def control(vddd):
    return f"""save v(busy) v(xa.vbe0) v(xa.vbe1) v(xa.xmod.aoutp) v(xa.xmod.aoutn) v(xa.xmod.boutp) v(xa.xmod.boutn)
tran 0.1u 160u uic
let half = {vddd / 2}
meas tran tb when v(busy)=half rise=1
let t1 = tb + 0.7u
let t2 = tb + 100.7u
let dv = v(xa.vbe0) - v(xa.vbe1)
let cm1 = (v(xa.xmod.aoutp) + v(xa.xmod.aoutn))/2
let cm2 = (v(xa.xmod.boutp) + v(xa.xmod.boutn))/2
meas tran dv1 find dv at=$&t1
meas tran dv2 find dv at=$&t2
meas tran vb1 find v(xa.vbe0) at=$&t1
meas tran vb2 find v(xa.vbe0) at=$&t2
meas tran c11 find cm1 at=$&t1
meas tran c12 find cm1 at=$&t2
meas tran c21 find cm2 at=$&t1
meas tran c22 find cm2 at=$&t2
echo "w_tb = $&tb"
echo "w_dv1 = $&dv1"
echo "w_dv2 = $&dv2"
echo "w_vb1 = $&vb1"
echo "w_vb2 = $&vb2"
echo "w_c11 = $&c11"
echo "w_c12 = $&c12"
echo "w_c21 = $&c21"
echo "w_c22 = $&c22"
"""


def main():
    try:
        need = ["w_tb", "w_dv1", "w_dv2", "w_vb1", "w_vb2", "w_c11", "w_c12", "w_c21", "w_c22"]
        v = cosim.run_macro("wake", "wake: pd released from a zero state, controller co-simulated", control, need)
    except BenchError as e:
        print(f"wake: {e}", file=sys.stderr)
        print("wake_failed = 1")
        sys.exit(1)
    if v["w_tb"] + 100.7e-6 > 159e-6:
        print("wake: busy rose too late to read the settled values", file=sys.stderr)
        print("wake_failed = 1")
        sys.exit(1)
    print(f"t_wake_us = {(v['w_tb'] - T_PD) * 1e6:.3f}")
    print(f"dvbe_err_uv = {abs(v['w_dv1'] - v['w_dv2']) * 1e6:.3f}")
    print(f"vbe0_err_mv = {abs(v['w_vb1'] - v['w_vb2']) * 1e3:.4f}")
    print(f"cm1_err_mv = {abs(v['w_c11'] - v['w_c12']) * 1e3:.3f}")
    print(f"cm2_err_mv = {abs(v['w_c21'] - v['w_c22']) * 1e3:.3f}")
    print(f"dvbe_final_mv = {v['w_dv2'] * 1e3:.4f}")


if __name__ == "__main__":
    main()
