# =============================================================================
# wake.py  wake-up from power-down with the controller co-simulated
# =============================================================================
"""pd is released at 5 us from a zero state. The settle figures compare the front end at the start of
the first conversion (busy rises, read in slot 0) with the same slot of the first CONVERT cycle, one
DECIDE later, which has the same DEM state and the integrators in reset.
"""
import os
import sys
import tomllib

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import cosim  # noqa: E402
from cosim import T_PD, TCLK, BenchError  # noqa: E402

# ---- conversion timing -------------------------------------------------------
CYCLE = 16 * TCLK
CONVERSION = (4 + 162 + 1) * CYCLE
T_READ = 0.7e-6
T_FINAL = 4 * CYCLE + T_READ


def control(vddd):
    return f"""save v(busy) v(xa.vcm) v(xa.vbe0) v(xa.vbe1) v(xa.xmod.aoutp) v(xa.xmod.aoutn) v(xa.xmod.boutp) v(xa.xmod.boutn)
tran 0.1u 160u uic
let half = {vddd / 2}
meas tran tb when v(busy)=half rise=1
let t1 = tb + {T_READ}
let t2 = tb + {T_FINAL}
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
meas tran vc1 find v(xa.vcm) at=$&t1
meas tran vc2 find v(xa.vcm) at=$&t2
echo "w_tb = $&tb"
echo "w_dv1 = $&dv1"
echo "w_dv2 = $&dv2"
echo "w_vb1 = $&vb1"
echo "w_vb2 = $&vb2"
echo "w_c11 = $&c11"
echo "w_c12 = $&c12"
echo "w_c21 = $&c21"
echo "w_c22 = $&c22"
echo "w_vc1 = $&vc1"
echo "w_vc2 = $&vc2"
linearize v(busy) v(xa.vcm) dv cm1 cm2
wrdata wake_waves.txt v(busy) v(xa.vcm) dv cm1 cm2
"""


def settle_limits():
    """The wake_* rows of the project, figure name -> max."""
    with open(os.path.join(ROOT, "signoff", "namib.toml"), "rb") as f:
        rows = tomllib.load(f).get("spec", [])
    limits = {}
    for row in rows:
        bench, _, name = row.get("figure", "").partition(".")
        if bench == "wake" and name != "t_wake_us" and "max" in row:
            limits[name] = row["max"]
    return limits


def main():
    need = ["w_tb", "w_dv1", "w_dv2", "w_vb1", "w_vb2", "w_c11", "w_c12", "w_c21", "w_c22", "w_vc1", "w_vc2"]
    # A step that ngspice rejects after Icarus has moved past it ends in "time reversal in Icarus
    # Shim VPI". The run is then repeated with pd released at another point of the clock period
    # (five runs at most); the wake-up time is counted from each run's own release.
    releases = (T_PD, T_PD + 0.3 * TCLK, T_PD + 0.6 * TCLK, T_PD + 0.15 * TCLK, T_PD + 0.45 * TCLK)
    for runs, t_pd in enumerate(releases, 1):
        try:
            v = cosim.run_macro("wake", "wake: pd released from a zero state, controller co-simulated",
                                control, need, t_pd=t_pd)
            break
        except BenchError as e:
            if "time reversal" in str(e) and runs < len(releases):
                print(f"wake: run {runs} (pd released at {t_pd * 1e6:.3f} us) hit a time reversal; repeated",
                      file=sys.stderr)
                continue
            print(f"wake: {e}", file=sys.stderr)
            print("wake_failed = 1")
            sys.exit(1)
    print(f"wake_runs = {runs}")
    if v["w_tb"] + T_FINAL > 159e-6:
        print("wake: busy rose too late to read the settled values", file=sys.stderr)
        print("wake_failed = 1")
        sys.exit(1)

    figures = {
        "dvbe_err_uv": abs(v["w_dv1"] - v["w_dv2"]) * 1e6,
        "vbe0_err_mv": abs(v["w_vb1"] - v["w_vb2"]) * 1e3,
        "cm1_err_mv": abs(v["w_c11"] - v["w_c12"]) * 1e3,
        "cm2_err_mv": abs(v["w_c21"] - v["w_c22"]) * 1e3,
        "vcm_err_mv": abs(v["w_vc1"] - v["w_vc2"]) * 1e3,
    }
    limits = settle_limits()
    missing = [name for name in figures if name not in limits]
    if missing:
        print(f"wake: no row holds {missing}", file=sys.stderr)
        print("wake_failed = 1")
        sys.exit(1)

    # A first conversion that starts unsettled is not counted: the next one starts a conversion later.
    late = [name for name, value in figures.items() if value > limits[name]]
    t_wake = v["w_tb"] - t_pd + (CONVERSION if late else 0.0)
    if late:
        print(f"wake: outside their rows at busy: {', '.join(late)}", file=sys.stderr)

    print(f"t_wake_us = {t_wake * 1e6:.3f}")
    print(f"t_busy_us = {(v['w_tb'] - t_pd) * 1e6:.3f}")
    print(f"dvbe_err_uv = {figures['dvbe_err_uv']:.3f}")
    print(f"vbe0_err_mv = {figures['vbe0_err_mv']:.4f}")
    print(f"cm1_err_mv = {figures['cm1_err_mv']:.3f}")
    print(f"cm2_err_mv = {figures['cm2_err_mv']:.3f}")
    print(f"vcm_err_mv = {figures['vcm_err_mv']:.4f}")
    print(f"dvbe_final_mv = {v['w_dv2'] * 1e3:.4f}")


if __name__ == "__main__":
    main()
