# =============================================================================
# rail.py  switched logic rail through one CONVERT cycle
# =============================================================================
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import cosim  # noqa: E402
import ctrl_tran  # noqa: E402
from cosim import BenchError  # noqa: E402


def main():
    vddd = float(os.environ.get("SIGNOFF_VDDD", cosim.env("SIGNOFF_VDD")))
    try:
        cells = cosim.env("SIGNOFF_NETLIST")
        i_d, rail_min, runs, notes = ctrl_tran.run(cosim.env("SIGNOFF_DIR"), vddd, cells=cells)
    except BenchError as e:
        print(f"rail: {e}", file=sys.stderr)
        print("rail_failed = 1")
        sys.exit(1)
    for note in notes:
        print(f"rail: {note}", file=sys.stderr)
    print(f"vddl_min_v = {rail_min:.4f}")
    print(f"vddl_dip_mv = {(vddd - rail_min) * 1e3:.1f}")
    print(f"i_vddd_ua = {i_d * 1e6:.4f}")
    print(f"vddd_runs = {runs}")


if __name__ == "__main__":
    main()
