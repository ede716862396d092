# =============================================================================
# test_decoder.py  decoder, trim, sequences and behavioural loop
# =============================================================================
import json

import numpy as np
import pytest

from namib import decoder, modulator, sequences as seq, trim


def _bits_for_d(d_target):
    """A weighted bitstream (first bit 0) whose D is d_target: greedy over the weights, largest first."""
    bits = np.zeros(seq.N_CONV, dtype=int)
    rest = d_target
    for n in range(1, seq.N_CONV):          # bit 0 stays 0 (the first-bit rule)
        if seq.WEIGHTS[n] <= rest:
            bits[n] = 1
            rest -= seq.WEIGHTS[n]
    assert rest == 0
    return bits


def _fit_points():
    """The constants' fit's own recorded core points: (temperature, dVBE, VBE0)."""
    with open(decoder._CONST_PATH) as f:
        js = json.load(f)
    return list(zip(js["temps_c"], js["dvbe_v"], js["vbe0_v"])), js["fit_residual_max_c"]


FIT_POINTS, FIT_RESIDUAL_C = _fit_points()


@pytest.mark.parametrize("t_true,dvbe,vbe0", FIT_POINTS)
def test_known_mu_decodes_to_known_temperature(t_true, dvbe, vbe0):
    """A synthetic weighted bitstream with a known mu must decode to its known temperature. mu comes
    from a recorded core point, never from the decoder, and the known temperature is that point's."""
    c = decoder.load_constants()
    mu = c.alpha0 * dvbe / (c.alpha0 * dvbe + vbe0)
    k2 = 6.0 * dvbe / vbe0 > 0.75                   # the range DECIDE would choose
    k = 3.0 if k2 else 6.0
    x = k * mu / (c.alpha0 * (1.0 - mu))            # = k dVBE / VBE0
    d = int(round(x * seq.SUM_W))
    bits = _bits_for_d(d)
    assert decoder.bits_to_d(bits) == d
    # the fit's residual, and half an LSB of X (below 0.02 C: dT/dX stays under 460 C)
    assert abs(decoder.decode_bits(bits, k2) - t_true) <= FIT_RESIDUAL_C + 0.02


# T = 700 mu - 270 + 0.5 u^2 + 10 u^3, u = mu - 0.44, computed from this formula apart from the decoder
HAND = decoder.Constants(alpha0=8.0, a=700.0, b=-270.0, corr=(0.5, 10.0), mu_ref=0.44)


@pytest.mark.parametrize("mu,t_hand", [(0.30, -60.01764), (0.44, 38.0), (0.60, 150.05376)])
def test_mu_to_t_against_hand_values(mu, t_hand):
    assert decoder.mu_to_t(mu, HAND) == pytest.approx(t_hand, abs=1e-9)


def test_worst_point_found_in_both_orders():
    """The error curve's worst point is found with unequal errors given in both orders."""
    temps = [-40, -20, 0, 15, 50, 75, 100, 125]
    errs = [0.3, -0.1, 0.2, -1.7, 0.9, 1.2, -0.4, 0.6]
    assert trim.worst_point(temps, errs) == (15.0, -1.7)
    assert trim.worst_point(temps[::-1], errs[::-1]) == (15.0, -1.7)
    errs2 = [0.3, -0.1, 0.2, -0.7, 0.9, 1.2, -0.4, 1.6]
    assert trim.worst_point(temps, errs2) == (125.0, 1.6)
    assert trim.worst_point(temps[::-1], errs2[::-1]) == (125.0, 1.6)


@pytest.mark.parametrize("bad", [
    np.zeros(161, dtype=int),                      # truncated
    np.zeros(163, dtype=int),                      # too long
    "01" * 80 + "0",                               # 161 characters
    "0" + "1x" * 80 + "1",                         # a stray character
    np.array([0] + [2] * 161),                     # values other than 0/1
    np.array([1] + [0] * 161),                     # first bit 1: not a conversion
    np.zeros((2, 81), dtype=int),                  # wrong shape
])
def test_truncated_or_garbled_bitstream_fails(bad):
    with pytest.raises(decoder.DecodeError):
        decoder.decode_bits(bad, False)


@pytest.mark.parametrize("d", [-1, seq.SUM_W + 1, 1.5])
def test_bad_data_word_fails(d):
    with pytest.raises(decoder.DecodeError):
        decoder.decode_word(d, False)


def test_weights_and_sequences():
    assert seq.SUM_W == 13203 and seq.WEIGHTS.sum() == 13203
    w = seq.WEIGHTS
    # every DEM pointer carries the same weight; swap and chop have the least first moment 162 cycles allow
    per_ptr = [w[seq.PTR == p].sum() for p in range(9)]
    assert len(set(per_ptr)) == 1
    assert abs(np.dot(w, 2 * seq.SWP - 1)) == 1
    assert abs(np.dot(w, 2 * seq.CHOP - 1)) <= 3
    # zero mean for swap; chop's last two cycles (after 20 balanced blocks of 8) leave a sum of 2
    assert (2 * seq.SWP - 1).sum() == 0 and abs((2 * seq.CHOP - 1).sum()) <= 2


def test_trim_cancels_a_ptat_vbe0_error():
    """A PTAT error of VBE0 (a constant added to VBE0/dVBE) is cancelled by the denominator-only trim at
    30 C at every temperature."""
    c = decoder.load_constants()
    for t_true in (-40.0, 30.0, 125.0):
        mu = trim.mu_for_t(t_true, c)
        k2 = t_true > 75
        k = decoder.K_RANGE[k2]
        r = c.alpha0 * (1 - mu) / mu                # VBE0/dVBE of the nominal part at t_true
        x_bad = k / (r + 0.13)                      # the same part with VBE0/dVBE raised by 0.13
        mu30 = trim.mu_for_t(30.0, c)
        r30 = c.alpha0 * (1 - mu30) / mu30
        alpha = trim.trim_alpha(decoder.K_RANGE[False] / (r30 + 0.13), False, 30.0, c)
        assert abs(decoder.decode_x(x_bad, k2, alpha, c) - t_true) < 1e-6


@pytest.mark.parametrize("x", [0.25, 0.4, 0.55, 0.7, 0.85])
def test_modulator_converges_to_x(x):
    """The behavioural loop, ideal blocks: D/sum(w) within 3 LSB of the input X, swings bounded."""
    vbe0 = 0.6
    dvbe = x * vbe0 / 6.0
    conv = modulator.run([dvbe] * 18, [vbe0] * 18, force_k2=False)
    assert abs(conv.x - x) <= 3 / seq.SUM_W
    assert conv.bits[0] == 0
    assert max(abs(v) for v in conv.y1_swing) < 0.35
    assert max(abs(v) for v in conv.y2_swing) < 0.35


def test_decide_chooses_the_range():
    vbe0 = 0.6
    low = modulator.run([0.7 * vbe0 / 6] * 18, [vbe0] * 18)      # X(k1) = 0.70 < 0.75
    high = modulator.run([0.8 * vbe0 / 6] * 18, [vbe0] * 18)     # X(k1) = 0.80 > 0.75
    assert not low.k2 and high.k2


def test_finite_gain_moves_x_and_offset_is_chopped():
    vbe0 = 0.6
    dv = 0.61 * vbe0 / 6
    ideal = modulator.run([dv] * 18, [vbe0] * 18, force_k2=False)
    leaky = modulator.run([dv] * 18, [vbe0] * 18, modulator.LoopParams(a1_gain=100.0), force_k2=False)
    assert leaky.d != ideal.d                       # the model carries OTA gain
    off = modulator.run([dv] * 18, [vbe0] * 18, modulator.LoopParams(v_os1=5e-3), force_k2=False)
    assert abs(off.x - ideal.x) < 5 / seq.SUM_W      # a 5 mV chopped offset moves X by a few LSB at most
