# =============================================================================
# modulator.py  behavioural incremental modulator, cycle by cycle
# =============================================================================
"""Per cycle n, in the phases of spice/modulator.sp:
    p1: y2 <- y2 * l2 + c * y1[n-1]           (int2 integrates what its input caps sampled)
    p2: y1 <- y1 * l1 + 2 (Cs dVBE_n - fb_n Cfb VBE0_n + Cs_p q_os) / Cint1
    slot 15: fb[n+1] = 1 if a1 y1 + a2 y2 + v_cmp > 0
with the state (pointer, swap, chop) of each cycle from namib.sequences, dVBE_n and VBE0_n the core's values
in that state, and l1, l2 the integrators' leak per cycle from the OTAs' finite gain A:
    l = 1 - (Cin_total / Cint) / A   (charge left behind on the virtual ground each transfer)
OTA1's input offset enters int1 chopped, as chop_n * v_os. DECIDE runs the same int1 with int2 held
at zero and fb forced to 1,0,1,1, and y1 > 0 chooses k2.
"""
from dataclasses import dataclass, field
import numpy as np

from . import sequences as seq


@dataclass
class LoopParams:
    cs: float = 12.0            # Cs in units Cu
    cfb_k1: float = 2.0         # Cfb, range k1
    cfb_k2: float = 4.0         # Cfb, range k2
    cint1_k1: float = 16.0
    cint1_k2: float = 32.0
    c2in: float = 1.0
    cint2: float = 4.0
    ca1: float = 1.0
    ca2: float = 2.0
    a1_gain: float = 1e5        # OTA1 DC gain (V/V)
    a2_gain: float = 1e3        # OTA2 DC gain (V/V)
    v_os1: float = 0.0          # OTA1 input offset (V), chopped
    v_cmp: float = 0.0          # comparator offset (V)
    y1_clip: float = 0.7        # differential clip of int1 (V)
    y2_clip: float = 0.7


@dataclass
class Conversion:
    k2: bool
    bits: np.ndarray
    d: int
    x: float
    y1_swing: tuple = field(default=(0.0, 0.0))
    y2_swing: tuple = field(default=(0.0, 0.0))
    y1_decide: float = 0.0


def _state_index(p, s):
    return 9 * int(s) + int(p)


def run(dvbe: np.ndarray, vbe0: np.ndarray, prm: LoopParams = LoopParams(), force_k2=None) -> Conversion:
    """One DECIDE and one CONVERT. dvbe, vbe0: arrays of 18 values indexed 9*swap + pointer (volts)."""
    dvbe = np.asarray(dvbe, float)
    vbe0 = np.asarray(vbe0, float)
    # DECIDE, k1 caps, int2 held
    cin1 = prm.cs + prm.cfb_k1 + prm.cfb_k1  # Cs, Cfb and the idle k2 part hang on the virtual ground
    l1 = 1.0 - (cin1 / prm.cint1_k1) / prm.a1_gain
    y1 = 0.0
    for i in range(seq.N_DEC):
        j = _state_index(seq.DEC_PTR[i], seq.DEC_SWP[i])
        chop = 1 if seq.DEC_CHOP[i] else -1
        q = prm.cs * dvbe[j] - seq.DEC_FB[i] * prm.cfb_k1 * vbe0[j] + cin1 * chop * prm.v_os1
        y1 = y1 * l1 + 2.0 * q / prm.cint1_k1
    y1_dec = y1

    # CONVERT in the chosen range
    k2 = (prm.ca1 * y1 + prm.v_cmp > 0) if force_k2 is None else bool(force_k2)
    cfb = prm.cfb_k2 if k2 else prm.cfb_k1
    cint1 = prm.cint1_k2 if k2 else prm.cint1_k1
    l1 = 1.0 - (cin1 / cint1) / prm.a1_gain
    l2 = 1.0 - ((prm.c2in) / prm.cint2) / prm.a2_gain
    c = prm.c2in / prm.cint2
    y1 = y2 = 0.0
    y1_prev = 0.0
    fb = 0
    bits = np.zeros(seq.N_CONV, dtype=int)
    y1s = np.zeros(seq.N_CONV)
    y2s = np.zeros(seq.N_CONV)
    for n in range(seq.N_CONV):
        j = _state_index(seq.PTR[n], seq.SWP[n])
        chop = 1 if seq.CHOP[n] else -1
        bits[n] = fb
        y2 = np.clip(y2 * l2 + c * y1_prev, -prm.y2_clip, prm.y2_clip)
        q = prm.cs * dvbe[j] - fb * cfb * vbe0[j] + cin1 * chop * prm.v_os1
        y1 = np.clip(y1 * l1 + 2.0 * q / cint1, -prm.y1_clip, prm.y1_clip)
        y1s[n], y2s[n] = y1, y2
        v = prm.ca1 * y1 + prm.ca2 * y2 + prm.v_cmp
        y1_prev = y1
        fb = 1 if v > 0 else 0
    d = int(np.dot(seq.WEIGHTS, bits))
    return Conversion(k2=bool(k2), bits=bits, d=d, x=d / seq.SUM_W,
                      y1_swing=(float(y1s.min()), float(y1s.max())),
                      y2_swing=(float(y2s.min()), float(y2s.max())), y1_decide=float(y1_dec))


def ideal_x(dvbe, vbe0, k2: bool, prm: LoopParams = LoopParams()) -> float:
    """The mean input the loop balances: k * mean(dVBE) / mean(VBE0), weighted as the sequences weight them."""
    dvbe = np.asarray(dvbe, float)
    vbe0 = np.asarray(vbe0, float)
    cfb = prm.cfb_k2 if k2 else prm.cfb_k1
    j = 9 * seq.SWP + seq.PTR
    return float(prm.cs * np.dot(seq.WEIGHTS, dvbe[j]) / (cfb * np.dot(seq.WEIGHTS, vbe0[j])))
