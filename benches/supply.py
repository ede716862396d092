# =============================================================================
# supply.py  decoded temperature against supply, trimmed at 1.2 V
# =============================================================================
"""The figure comes from the model fed by block simulations at each supply, because a transistor
conversion (tb) takes over ten minutes a supply.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from namib import blocks, decoder, modulator, trim  # noqa: E402

SUPPLIES = (1.08, 1.20, 1.32)
V_TRIM = 1.20


def fail(msg):
    print(f"supply: {msg}", file=sys.stderr)
    sys.exit(1)


def header_at(header, run_dir, vdd):
    """A copy of the corner header with both supply parameters set to vdd."""
    text = open(header).read()
    out, n = re.subn(r"^\.param\s+(vdd|vddd)\s*=\s*\S+", lambda m: f".param {m.group(1)}={vdd}", text,
                     flags=re.M)
    if n != 2:
        fail(f"the header sets {n} of the two supply parameters; expected vdd and vddd")
    path = os.path.join(run_dir, f"header_{vdd:.2f}.spice")
    with open(path, "w") as f:
        f.write(out)
    return path


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    t_run = float(os.environ["SIGNOFF_TEMP"])
    c = decoder.load_constants()

    # block simulations, one ngspice run a supply
    results = {}
    for vdd in SUPPLIES:
        sub = os.path.join(run_dir, f"vdd_{vdd:.2f}")
        os.makedirs(sub, exist_ok=True)
        try:
            results[vdd] = blocks.simulate(sub, header_at(header, sub, vdd), netlist, ROOT, vdd, t_run,
                                           env=os.environ.copy())
        except blocks.BlockSimError as e:
            fail(f"block simulation at {vdd} V failed: {e}")

    # trim at 30 C on the nominal supply
    ref = results[V_TRIM]
    c30 = modulator.run(ref.trim.dvbe, ref.trim.vbe0, blocks.loop_params(ref.trim))
    alpha = trim.trim_alpha(c30.x, c30.k2, blocks.T_TRIM, c)

    # decode at each supply with that alpha
    temps = {}
    for vdd in SUPPLIES:
        r = results[vdd].run
        conv = modulator.run(r.dvbe, r.vbe0, blocks.loop_params(r))
        temps[vdd] = decoder.decode_x(conv.x, conv.k2, alpha, c)
        print(f"temp_{int(round(vdd * 100))}_c = {temps[vdd]:.4f}")
        print(f"vbe0_{int(round(vdd * 100))}_mv = {1e3 * sum(r.vbe0) / len(r.vbe0):.4f}")
        print(f"dvbe_{int(round(vdd * 100))}_uv = {1e6 * sum(r.dvbe) / len(r.dvbe):.3f}")

    lo, hi = SUPPLIES[0], SUPPLIES[-1]
    print(f"supply_c_per_v = {(temps[hi] - temps[lo]) / (hi - lo):.4f}")
    print(f"supply_span_c = {max(temps.values()) - min(temps.values()):.4f}")


if __name__ == "__main__":
    main()
