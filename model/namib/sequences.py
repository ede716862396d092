# =============================================================================
# sequences.py  DEM, swap and chop sequences of the controller
# =============================================================================
"""As rtl/namib_core.sv makes them. The CONVERT pointer is mirrored about the middle, so that every
pointer value carries the same weight.
"""
import numpy as np

N_CONV = 162
N_DEC = 4
SUM_W = N_CONV * (N_CONV + 1) // 2          # 13203
WEIGHTS = np.arange(N_CONV, 0, -1)          # w_1 = 162 ... w_162 = 1

# DECIDE
DEC_PTR = np.array([0, 1, 2, 3])
DEC_SWP = np.array([0, 1, 1, 0])
DEC_CHOP = np.array([0, 1, 0, 1])
DEC_FB = np.array([1, 0, 1, 1])


def conv_pointer() -> np.ndarray:
    half = N_CONV // 2
    first = np.arange(half) % 9
    return np.concatenate([first, first[::-1]])


def conv_swap() -> np.ndarray:
    i = np.arange(N_CONV)
    return (i & 1) ^ ((i >> 1) & 1)


def conv_chop() -> np.ndarray:
    i = np.arange(N_CONV)
    return ((i >> 1) & 1) ^ ((i >> 2) & 1)


PTR = conv_pointer()
SWP = conv_swap()
CHOP = conv_chop()
