# =============================================================================
# test_blocks.py  model's use of the block simulation results
# =============================================================================
import numpy as np

from namib import blocks, modulator


def _result(a1=300.0, a2=30.0, vos=1e-3, cu=250e-15, cfb_err=0.0):
    caps = {}
    for name, (_, units) in blocks.CAPS.items():
        c = units * cu
        if name.startswith("cx"):
            c *= 1.0 + cfb_err
        caps[name] = c
    dvbe = np.full(18, 0.061 * 0.6 / 6)
    return blocks.TempResult(temp=27.0, dvbe=dvbe, vbe0=np.full(18, 0.6), a1={"z": a1},
                             a2={k: a2 for k in blocks.SWINGS}, y1={"z": 0.0},
                             y2=dict(blocks.SWINGS), vos1=vos, caps=caps)


def test_loop_params_take_the_measured_gains_offset_and_caps():
    prm = blocks.loop_params(_result(cfb_err=0.01))
    assert abs(prm.a1_gain - 300.0) < 1e-9
    assert abs(prm.a2_gain - blocks.effective_gain({k: 30.0 for k in blocks.SWINGS})) < 1e-9
    assert prm.v_os1 == 1e-3
    assert prm.cfb_k2 != 2 * prm.cfb_k1            # the k2 part's own value is carried


def test_dropping_ota_gain_changes_the_model():
    r = _result(a1=100.0, a2=8.0)
    dv = np.full(18, 0.61 * 0.6 / 6)
    with_gain = modulator.run(dv, r.vbe0, blocks.loop_params(r), force_k2=False)
    no_gain = modulator.run(dv, r.vbe0, blocks.loop_params(r, inf_gain=True), force_k2=False)
    assert with_gain.d != no_gain.d
