# =============================================================================
# trim.py  one-point alpha trim and worst point of a curve
# =============================================================================
import numpy as np

from .decoder import Constants, K_RANGE, load_constants, mu_to_t


def mu_for_t(t: float, c: Constants) -> float:
    """T^-1(t) by bisection on 0.01..0.99, over which T(mu) rises; the ends must bracket t. Bisection, not
    scipy: importing scipy.optimize took over a second of each model run."""
    lo, hi = 0.01, 0.99
    f_lo, f_hi = mu_to_t(lo, c) - t, mu_to_t(hi, c) - t
    if not (f_lo < 0 < f_hi):
        raise ValueError(f"{t} C lies outside the decoder's range on mu = {lo}..{hi}")
    while hi - lo > 1e-12:
        mid = 0.5 * (lo + hi)
        if mu_to_t(mid, c) - t < 0:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def trim_alpha(x_at_trim: float, k2: bool, t_trim: float = 30.0, c: Constants = None) -> float:
    """mu* = T^-1(t_trim) = alpha0 X / (alpha X + k)  =>  alpha = alpha0 / mu* - k / X"""
    c = c or load_constants()
    mu = mu_for_t(t_trim, c)
    return c.alpha0 / mu - K_RANGE[bool(k2)] / x_at_trim


def worst_point(temps, errors):
    """The (temperature, error) of largest |error|, whatever the order of the points; ties go to the first."""
    t = np.asarray(temps, float)
    e = np.asarray(errors, float)
    if t.shape != e.shape or t.size == 0:
        raise ValueError("temps and errors must be non-empty and of one length")
    if not np.all(np.isfinite(e)):
        raise ValueError("error curve holds a non-finite value")
    i = int(np.argmax(np.abs(e)))
    return float(t[i]), float(e[i])
