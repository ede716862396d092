# =============================================================================
# test_ctrl_tran.py  controller transistor run: state mapping and RTL check
# =============================================================================
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))

import ctrl_tran  # noqa: E402
from cosim import TCLK, BenchError  # noqa: E402
from gen_ctrl_cosim import NAMES  # noqa: E402

NETLIST = os.path.join(ROOT, "spice", "namib_ctrl.sp")


@pytest.fixture(scope="module")
def window(tmp_path_factory):
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        return ctrl_tran.rtl_window(str(tmp_path_factory.mktemp("window")), 10, 4)
    finally:
        os.chdir(cwd)


def test_every_flip_flop_has_an_rtl_register(window):
    state, _, _ = window
    ffs = ctrl_tran.flops(NETLIST)
    assert len(ffs) == 83
    assert sum(1 for f in ffs if f[3] == "fall") == 3          # q_cut1, q_cut2, sync2
    for n in range(ctrl_tran.N_EDGES):
        lines = ctrl_tran.ic_lines(NETLIST, state[n], "xlog", 1.2)
        assert len(lines) == 83


def test_window_starts_in_convert_at_slot_zero(window):
    state, bs, outs = window
    assert state[0]["st"] == 3 and state[0]["sl"] == 0 and state[0]["cyc"] == 10
    assert state[15]["sl"] == 15
    assert sorted(outs) == list(range(1, ctrl_tran.N_EDGES + 1))
    assert all(len(bits) == len(NAMES) for bits in outs.values())
    assert bs[0][0] == 0.0


def test_unknown_register_is_refused():
    with pytest.raises(BenchError):
        ctrl_tran.q_value("n_nowhere_3", {"st": 3})


def _waves(outs, first, vdd, flip=None):
    t = np.linspace(0, (ctrl_tran.N_EDGES - first) * TCLK, 4001)
    data = np.zeros((len(t), 3 + len(NAMES)))
    data[:, 0] = t
    for m in range(first + 1, ctrl_tran.N_EDGES + 1):
        lo, hi = (m - 1 - first) * TCLK + TCLK / 4, (m - first) * TCLK + TCLK / 4
        sel = (t >= lo) & (t < hi)
        for k in range(len(NAMES)):
            bit = outs[m][k] == "1"
            if flip == (m, k):
                bit = not bit
            data[sel, 3 + k] = vdd if bit else 0.0
    return data


def test_compare_passes_the_rtl_and_catches_one_wrong_output(window):
    _, _, outs = window
    assert ctrl_tran.compare(_waves(outs, 4, 1.2), 1.2, outs, 4, 12) == []
    misses = ctrl_tran.compare(_waves(outs, 4, 1.2, flip=(9, NAMES.index("fb"))), 1.2, outs, 4, 12)
    assert misses == [f"fb@9={1.2 if outs[9][NAMES.index('fb')] == '0' else 0.0:.3f}V"]


def test_charge_ends_exactly_at_the_quiet_point():
    t = np.array([0.0, 1e-6, 3e-6, 7e-6])
    i_src = np.array([-2e-6, -2e-6, -1e-6, -1e-6])           # ngspice: current into the supply pin < 0
    q = ctrl_tran.charge_into(t, i_src, 5e-6)
    assert abs(q - (2e-6 * 1e-6 + 1.5e-6 * 2e-6 + 1e-6 * 2e-6)) < 1e-18
