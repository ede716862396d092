# =============================================================================
# model.py  trimmed error of one sample from the model
# =============================================================================
import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from namib import blocks, decoder, modulator, sequences as seq, trim  # noqa: E402

LSB = 1.0 / seq.SUM_W


def trimmed_error(res: blocks.BlockResult, t_run, c, **kw):
    """(trimmed error, untrimmed error, conversion at T, conversion at 30 C, alpha)."""
    p30 = blocks.loop_params(res.trim, **kw)
    pt = blocks.loop_params(res.run, **kw)
    c30 = modulator.run(res.trim.dvbe, res.trim.vbe0, p30)
    alpha = trim.trim_alpha(c30.x, c30.k2, blocks.T_TRIM, c)
    ct = modulator.run(res.run.dvbe, res.run.vbe0, pt)
    t_trim = decoder.decode_x(ct.x, ct.k2, alpha, c)
    t_untr = decoder.decode_x(ct.x, ct.k2, None, c)
    return t_trim - t_run, t_untr - t_run, ct, c30, alpha


def frontend_error(res, t_run, c, k2_30, k2_t):
    """The front end alone: ideal X (the weighted mean input, measured caps), no loop, no quantisation."""
    p30 = blocks.loop_params(res.trim)
    pt = blocks.loop_params(res.run)
    x30 = modulator.ideal_x(res.trim.dvbe, res.trim.vbe0, k2_30, p30)
    xt = modulator.ideal_x(res.run.dvbe, res.run.vbe0, k2_t, pt)
    alpha = trim.trim_alpha(x30, k2_30, blocks.T_TRIM, c)
    return decoder.decode_x(xt, k2_t, alpha, c) - t_run


def swing_sweep(vbe0_mean, prm):
    """X = 0.25..0.85 (step 0.01) in both ranges at one VBE0 (all 18 states alike)."""
    y1m = y2m = 0.0
    ok = True
    worst_lsb = 0.0
    vbe0 = np.full(18, vbe0_mean)
    for k2 in (False, True):
        k = decoder.K_RANGE[k2]
        for x in np.arange(0.25, 0.8501, 0.01):
            dvbe = np.full(18, x * vbe0_mean / k)
            conv = modulator.run(dvbe, vbe0, prm, force_k2=k2)
            x_in = modulator.ideal_x(dvbe, vbe0, k2, prm)
            y1 = max(abs(conv.y1_swing[0]), abs(conv.y1_swing[1]))
            y2 = max(abs(conv.y2_swing[0]), abs(conv.y2_swing[1]))
            y1m, y2m = max(y1m, y1), max(y2m, y2)
            err = abs(conv.x - x_in) / LSB
            worst_lsb = max(worst_lsb, err)
            if y1 >= prm.y1_clip or y2 >= prm.y2_clip or err > 2.0:
                ok = False
    return y1m, y2m, ok, worst_lsb


def main():
    t0 = time.time()
    run_dir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    t_run = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not os.path.isfile(netlist) or "subckt core" not in open(netlist).read():
        sys.exit("model: SIGNOFF_NETLIST does not hold the core")
    try:
        res = blocks.simulate(run_dir, header, netlist, ROOT, vdd, t_run, env=os.environ.copy())
    except blocks.BlockSimError as e:
        print(f"model: block simulation failed: {e}", file=sys.stderr)
        sys.exit(1)
    t_sim = time.time() - t0
    c = decoder.load_constants()

    # trimmed error and its terms

    err, err_u, ct, c30, alpha = trimmed_error(res, t_run, c)
    err_ic = trimmed_error(res, t_run, c, ideal_caps=True)[0]
    err_ig = trimmed_error(res, t_run, c, inf_gain=True)[0]
    err_no = trimmed_error(res, t_run, c, no_offset=True)[0]
    err_fe = frontend_error(res, t_run, c, c30.k2, ct.k2)

    # swing sweep
    cs, cf1, cf2, ci1, ci2, cu = blocks.loop_caps(res.run.caps)
    prm_t = blocks.loop_params(res.run)
    y1m, y2m, sweep_ok, sweep_lsb = swing_sweep(float(np.mean(res.run.vbe0)), prm_t)

    r = res.run
    figs = {
        "trimmed_err_c": err,
        "untrimmed_err_c": err_u,
        "x": ct.x,
        "k2": int(ct.k2),
        "x30": c30.x,
        "k2_30": int(c30.k2),
        "alpha": alpha,
        "alpha0": c.alpha0,
        "y1_swing_v": max(abs(ct.y1_swing[0]), abs(ct.y1_swing[1])),
        "y2_swing_v": max(abs(ct.y2_swing[0]), abs(ct.y2_swing[1])),
        "y1_decide_v": ct.y1_decide,
        # itemised: the trimmed error of a model without one non-ideality, and its share
        "err_ideal_caps_c": err_ic,
        "err_inf_gain_c": err_ig,
        "err_no_offset_c": err_no,
        "err_frontend_c": err_fe,
        "term_caps_c": err - err_ic,
        "term_gain_c": err - err_ig,
        "term_offset_c": err - err_no,
        "term_loop_quant_c": err - err_fe,
        # block figures at T
        "dvbe_mean_mv": 1e3 * float(np.mean(r.dvbe)),
        "dvbe_spread_uv": 1e6 * float(np.ptp(r.dvbe)),
        "vbe0_mean_v": float(np.mean(r.vbe0)),
        "vbe0_spread_mv": 1e3 * float(np.ptp(r.vbe0)),
        "dvbe30_mean_mv": 1e3 * float(np.mean(res.trim.dvbe)),
        "vbe0_30_mean_v": float(np.mean(res.trim.vbe0)),
        "a1_db": blocks.db(r.a1["z"]),
        "a2_db": blocks.db(r.a2["z"]),
        "a2_swing_db": blocks.db(min(r.a2["p"], r.a2["n"])),
        "a2_eff_db": blocks.db(blocks.effective_gain(r.a2)),
        "vos1_uv": 1e6 * r.vos1,
        "cu_ff": 1e15 * cu,
        "cs_cfb_k1": cs / cf1,
        "cs_cfb_k2": cs / cf2,
        "k2_k1_ratio_err_ppm": 1e6 * ((cs / cf2) / (cs / cf1) * 2.0 - 1.0),
        "cint1_k2_k1": ci2 / ci1,
        # swing sweep, model alone at this run's VBE0
        "y1_swing_max_v": y1m,
        "y2_swing_max_v": y2m,
        "sweep_ok": int(sweep_ok),
        "sweep_worst_lsb": sweep_lsb,
        "t_sim_s": t_sim,
        "t_total_s": time.time() - t0,
    }
    for k, v in figs.items():
        if isinstance(v, int):
            print(f"{k} = {v}")
        elif not np.isfinite(v):
            print(f"model: figure {k} is not finite", file=sys.stderr)
            sys.exit(1)
        else:
            print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
