# =============================================================================
# trim.py  one-point alpha trim and worst point of a curve
# =============================================================================
import numpy as np
from scipy.optimize import brentq

from .decoder import Constants, K_RANGE, load_constants, mu_to_t


def mu_for_t(t: float, c: Constants) -> float:
    return brentq(lambda mu: mu_to_t(mu, c) - t, 0.01, 0.99, xtol=1e-12)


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
