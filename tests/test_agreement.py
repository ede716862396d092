# =============================================================================
# test_agreement.py  model forced into the transistors' sub-range
# =============================================================================
import numpy as np

from namib import agreement, modulator

VBE0 = 0.6


def _core(x_k1):
    """18 equal DEM states whose X in range k1 is x_k1."""
    return np.full(18, x_k1 * VBE0 / 6.0), np.full(18, VBE0)


def test_model_converts_in_the_transistors_range():
    dvbe, vbe0 = _core(0.70)                        # the model decides k1
    prm = modulator.LoopParams()
    conv, k2_model = agreement.model_conversion(dvbe, vbe0, prm, True)
    assert not k2_model
    assert conv.k2
    assert conv.d == modulator.run(dvbe, vbe0, prm, force_k2=True).d
    assert abs(conv.x - 0.35) < 3 / 13203


def test_same_range_gives_the_models_own_conversion():
    dvbe, vbe0 = _core(0.80)                        # the model decides k2
    prm = modulator.LoopParams()
    conv, k2_model = agreement.model_conversion(dvbe, vbe0, prm, True)
    assert k2_model and conv.k2
    assert conv.d == modulator.run(dvbe, vbe0, prm).d
    assert agreement.range_mismatch(True, k2_model) is None


def test_range_mismatch_names_both_decisions():
    dvbe, vbe0 = _core(0.70)
    conv, k2_model = agreement.model_conversion(dvbe, vbe0, modulator.LoopParams(), True)
    msg = agreement.range_mismatch(True, k2_model, conv.y1_decide)
    assert msg is not None
    assert "transistors chose k2" in msg and "model k1" in msg
    msg = agreement.range_mismatch(False, True)
    assert "transistors chose k1" in msg and "model k2" in msg
