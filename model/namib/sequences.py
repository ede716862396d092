"""The controller's sequences, as rtl/namib_core.sv makes them (the RTL bench checks the same rules).

DECIDE (4 cycles): pointer 0..3, swap 0,1,1,0, chop 0,1,0,1, fb forced 1,0,1,1.
CONVERT (N = 162 cycles, i = 0..161): pointer 0..8 upward for i = 0..80, then mirrored (p[i] = p[161-i]);
swap = i[0] ^ i[1]; chop = i[1] ^ i[2]; fb[0] = 0 (the comparator was just reset), then the comparator's bit.
Weights: w_n = N - n + 1 for n = 1..N, sum 13203; D = sum w_n fb_n.
"""
import numpy as np

N_CONV = 162
N_DEC = 4
SUM_W = N_CONV * (N_CONV + 1) // 2          # 13203
WEIGHTS = np.arange(N_CONV, 0, -1)          # w_1 = 162 ... w_162 = 1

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
