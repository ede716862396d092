# =============================================================================
# agreement.py  the model beside a transistor conversion
# =============================================================================
from . import modulator


def model_conversion(dvbe, vbe0, prm: modulator.LoopParams, k2_transistors: bool):
    """(the model's conversion in the transistors' sub-range, the sub-range the model chose itself).
    The conversion is forced so that both convert with the same Cfb and Cint1; a different own
    decision is reported by range_mismatch, not hidden."""
    own = modulator.run(dvbe, vbe0, prm)
    if own.k2 == bool(k2_transistors):
        return own, own.k2
    return modulator.run(dvbe, vbe0, prm, force_k2=bool(k2_transistors)), own.k2


def range_mismatch(k2_transistors: bool, k2_model: bool, y1_decide_model: float = None):
    """A message when the model's own DECIDE differs from the transistors', else None."""
    if bool(k2_transistors) == bool(k2_model):
        return None
    name = {False: "k1", True: "k2"}
    extra = "" if y1_decide_model is None else f" (the model's y1 after DECIDE {y1_decide_model * 1e3:+.2f} mV)"
    return (f"sub-range mismatch: the transistors chose {name[bool(k2_transistors)]}, the model "
            f"{name[bool(k2_model)]}{extra}; mu_model is the model forced into the transistors' range")
