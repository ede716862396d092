# =============================================================================
# test_noise.py  resolution estimate's equations
# =============================================================================
import math

import numpy as np
import pytest

from namib import noise, sequences as seq

FREQ = np.logspace(-1, 9, 201)
W = seq.WEIGHTS.astype(float)
T2 = np.arange(seq.N_CONV) * noise.T_CYC + noise.T_P2_END
CHOP = np.where(seq.CHOP == 1, 1.0, -1.0)


def test_white_noise_keeps_the_sum_of_squares():
    """Sampled white noise: the variance is S0 sum(a_n^2) over the band, whatever the instants."""
    s0 = 1e-14
    var = noise.sampled_var(FREQ, np.full(FREQ.size, s0), T2, W)
    assert var == pytest.approx(s0 * np.sum(W ** 2) * (FREQ[-1] - FREQ[0]), rel=1e-3)


def test_chopping_removes_flicker_noise():
    psd = 1e-12 / FREQ
    plain = noise.sampled_var(FREQ, psd, T2, W)
    chopped = noise.sampled_var(FREQ, psd, T2, W * CHOP)
    assert chopped < 0.05 * plain


def test_ktc_of_the_top_plate_at_27c():
    """sqrt(kT Ctop) / Cs with Ctop = 4 pF and Cs = 3 pF at 300.15 K: 42.92 uV, computed apart from the model."""
    sc = noise.scale_of(0.055, 0.616)
    terms = noise.ktc_terms(27.0, sc)
    assert terms["ktc_v_uv"] == pytest.approx(42.92, abs=0.01)
    assert terms["ktc_mk"] == pytest.approx(math.hypot(terms["ktc_cs_mk"], terms["ktc_cfb_mk"]))
    # Cfb and the k2 pair are a third of Cs
    assert terms["ktc_cfb_mk"] / terms["ktc_cs_mk"] == pytest.approx(math.sqrt(1 / 3))


def test_estimate_refuses_missing_spectra():
    with pytest.raises(ValueError, match="spectra missing"):
        noise.estimate(27.0, 0.055, 0.616, {"core_dv": (FREQ, np.ones(FREQ.size))})
