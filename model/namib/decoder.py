# =============================================================================
# decoder.py  bitstream or data word to temperature
# =============================================================================
"""
    X  = D / sum(w),  D = sum_n w_n b_n,  w_n = N - n + 1
    mu = alpha0 X / (alpha X + k),  k = 6 (k1) or 3 (k2)
    T  = A mu + B + sum_i c_i (mu - mu_ref)^(i+2)    [deg C]

alpha0, A, B and c_i are fitted once on the nominal typical model (model/fit_constants.py). Only
alpha is trimmed per part, and in the denominator only, so that a PTAT error c of VBE0/dVBE (the
emitter-area spread) cancels exactly with alpha = alpha0 - c.
"""
import json
import os
from dataclasses import dataclass

import numpy as np

from . import sequences as seq

K_RANGE = {False: 6.0, True: 3.0}
_CONST_PATH = os.path.join(os.path.dirname(__file__), "constants.json")


class DecodeError(ValueError):
    """A bitstream or data word that can't be a conversion of namib-sense."""


@dataclass
class Constants:
    alpha0: float
    a: float
    b: float
    corr: tuple
    mu_ref: float


def load_constants(path: str = _CONST_PATH) -> Constants:
    with open(path) as f:
        js = json.load(f)
    return Constants(alpha0=js["alpha0"], a=js["a"], b=js["b"], corr=tuple(js["corr"]), mu_ref=js["mu_ref"])


def bits_to_d(bits) -> int:
    """D from one conversion's 162 bits; refuses a truncated or garbled bitstream."""
    if isinstance(bits, str):
        if any(ch not in "01" for ch in bits):
            raise DecodeError(f"bitstream has characters other than 0 and 1: {sorted(set(bits) - set('01'))}")
        bits = [int(ch) for ch in bits]
    arr = np.asarray(bits)
    if arr.ndim != 1:
        raise DecodeError(f"bitstream must be one-dimensional, got shape {arr.shape}")
    if arr.size != seq.N_CONV:
        raise DecodeError(f"bitstream has {arr.size} bits; a conversion has exactly {seq.N_CONV}")
    if not np.all((arr == 0) | (arr == 1)):
        bad = arr[(arr != 0) & (arr != 1)][:3]
        raise DecodeError(f"bitstream holds values other than 0 and 1, e.g. {list(bad)}")
    if arr[0] != 0:
        raise DecodeError("bitstream's first bit is 1; the first bit of a conversion is 0 (the comparator is reset)")
    return int(np.dot(seq.WEIGHTS, arr.astype(int)))


def d_to_x(d: int) -> float:
    if not isinstance(d, (int, np.integer)) or d < 0 or d > seq.SUM_W:
        raise DecodeError(f"data word {d!r} is outside 0..{seq.SUM_W}")
    return int(d) / seq.SUM_W


def x_to_mu(x: float, k2: bool, alpha: float, alpha0: float) -> float:
    k = K_RANGE[bool(k2)]
    return alpha0 * x / (alpha * x + k)


def mu_to_t(mu: float, c: Constants) -> float:
    u = mu - c.mu_ref
    return c.a * mu + c.b + sum(ci * u ** (i + 2) for i, ci in enumerate(c.corr))


def decode_x(x: float, k2: bool, alpha=None, c: Constants = None) -> float:
    c = c or load_constants()
    alpha = c.alpha0 if alpha is None else alpha
    return mu_to_t(x_to_mu(x, k2, alpha, c.alpha0), c)


def decode_bits(bits, k2: bool, alpha=None, c: Constants = None) -> float:
    return decode_x(d_to_x(bits_to_d(bits)), k2, alpha, c)


def decode_word(d: int, k2: bool, alpha=None, c: Constants = None) -> float:
    return decode_x(d_to_x(d), k2, alpha, c)
