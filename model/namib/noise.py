# =============================================================================
# noise.py  resolution estimate from noise spectra and kT/C
# =============================================================================
"""Every term is an equivalent dVBE error v_n of cycle n (int1) or an error dy2_n of int2's step,
carried through the decimation weights:

    dX = (k / VBE0) sum w_n v_n / sum w
    dX = sum dy2_n / (c g sum w),  c = C2in / Cint2,  g = 2 Cfb VBE0 / Cint1 = VBE0 / 4

A noise of one-sided density S(f) sampled at t_n with coefficients a_n has the variance
integral S(f) |sum a_n exp(j 2 pi f t_n)|^2 df.
"""
import math
from dataclasses import dataclass

import numpy as np

from . import decoder, modulator, sequences as seq

KB = 1.380649e-23
CU = 250e-15                      # unit MIM capacitor (nominal; the cap corner moves it by a few %)
CS = 12 * CU                      # sampling capacitor, a side
CFB = {False: 2 * CU, True: 4 * CU}
CTOP = 16 * CU                    # all of Cs, Cfb (k1 pair) and the k2 pair hang on the top-plate node
CINT1 = {False: 16 * CU, True: 32 * CU}
C2IN = 1 * CU
CINT2 = 4 * CU
T_SLOT = 1.5625e-6
T_CYC = 16 * T_SLOT               # 25 us, fs = 40 kHz
T_P1_END = 7 * T_SLOT             # p1 (top-plate switches of int1, int2 output caps) opens at the end of slot 6
T_P2_END = 15 * T_SLOT            # p2 opens at the end of slot 14
F_LO = 0.1                        # lowest frequency of the 1/f integrals (10 s of observation)
F_HI_FINE = 20 / T_CYC            # fine grid up to 20 fs
M_FFT = 10000                     # fine grid: fs / M_FFT = 4 Hz steps, evaluated by FFT (the sums are periodic in fs)

# the spectra estimate() needs, by name; core_groups holds the core's per-device groups
SPECTRA = ("core_dv", "core_v0", "ota1_vg_k1", "ota1_vg_k2", "ota1_out_k1", "ota1_out_k2", "ota2_vg",
           "core_groups")
CORE_GROUPS = ("su1", "su8", "sqa", "sqb", "srest")


# =============================================================================
# sampled noise
# =============================================================================
def _sums(times, coefs, f_log, m_fft):
    """sum_n a_n exp(j 2 pi f t_n) on the log grid f_log and on the FFT grid f = m fs / M_FFT (m in m_fft).
    The instants are t_n = cycle_n T_CYC + tau (a few phase offsets tau), so each offset's sum is a polynomial
    in exp(j 2 pi f T_CYC), periodic in f with period fs."""
    tau_all = np.round(np.mod(times, T_CYC), 12)
    out_log = np.zeros(f_log.size, complex)
    out_fft = np.zeros(m_fft.size, complex)
    f_fft = m_fft / (M_FFT * T_CYC)
    for tau in np.unique(tau_all):
        sel = tau_all == tau
        cyc = np.rint((times[sel] - tau) / T_CYC).astype(int)
        a = np.zeros(cyc.max() + 1)
        np.add.at(a, cyc, coefs[sel])
        nn = np.arange(a.size)
        p_log = np.exp(2j * np.pi * np.outer(f_log * T_CYC, nn)) @ a
        p_per = np.fft.ifft(a, M_FFT) * M_FFT              # sum_n a_n exp(+j 2 pi m n / M)
        out_log += np.exp(2j * np.pi * f_log * tau) * p_log
        out_fft += np.exp(2j * np.pi * f_fft * tau) * p_per[np.mod(m_fft, M_FFT)]
    return out_log, out_fft


def sampled_var(freq, psd, times, coefs, coefs_b=None, psd_b=None):
    """var(sum_n a_n v(t_n)) for a stationary noise of one-sided PSD psd(freq) (V^2/Hz), on a fine grid
    up to 20 fs, and above it with |.|^2 replaced by its mean sum(a_n^2). The chopped OTA1 gets
    a_n = w_n chop_n, whose sum and first moment vanish, so its 1/f noise drops out.

    With coefs_b and psd_b: one source that reaches the sampled node with the density psd in one role
    (coefficients coefs) and psd_b in the other (coefs_b), e.g. a unit current source steered by DEM
    between the 1-unit and the 8-unit BJT: a_n(f) = coefs_n + sqrt(psd_b / psd)(f) coefs_b_n."""
    times = np.asarray(times, float)
    coefs = np.asarray(coefs, float)
    lf, lp = np.log(freq), np.log(psd)

    def s_of(f):
        return np.exp(np.interp(np.log(f), lf, lp))

    def r_of(f):
        return np.exp(0.5 * (np.interp(np.log(f), lf, np.log(psd_b)) - np.interp(np.log(f), lf, lp)))

    f_lo = max(F_LO, freq[0])
    df = 1.0 / (M_FFT * T_CYC)
    m0 = int(math.ceil(200.0 / df))
    m_fft = np.arange(m0, int(F_HI_FINE / df) + 1)
    f_log = np.logspace(math.log10(f_lo), math.log10(m0 * df), 600)[:-1]
    f = np.concatenate([f_log, m_fft * df])
    a_log, a_fft = _sums(times, coefs, f_log, m_fft)
    amp = np.concatenate([a_log, a_fft])
    if coefs_b is not None:
        b_log, b_fft = _sums(times, np.asarray(coefs_b, float), f_log, m_fft)
        amp = amp + r_of(f) * np.concatenate([b_log, b_fft])
    var_fine = np.trapezoid(s_of(f) * np.abs(amp) ** 2, f)
    f_hi = f[-1]
    fh = np.concatenate([[f_hi], freq[freq > f_hi]])
    var_tail = np.sum(coefs ** 2) * np.trapezoid(s_of(fh), fh)
    if coefs_b is not None:
        var_tail += np.sum(np.asarray(coefs_b, float) ** 2) * np.trapezoid(s_of(fh) * r_of(fh) ** 2, fh)
    return var_fine + var_tail


# =============================================================================
# the conversion and its scale
# =============================================================================
@dataclass
class Scale:
    conv: modulator.Conversion
    k2: bool
    x: float                      # ideal X of the run
    k: float
    dtdx: float                   # decoder slope, C per unit of X
    to_x: float                   # X error per sum of w_n v_n
    to_mk: float                  # mK per unit of X


def scale_of(dvbe, vbe0, prm: modulator.LoopParams = None) -> Scale:
    """Range, bitstream and dT/dX of the conversion of one core operating point (nominal decoder)."""
    prm = prm or modulator.LoopParams()
    conv = modulator.run(np.full(18, dvbe), np.full(18, vbe0), prm)
    k2 = conv.k2
    x = modulator.ideal_x(np.full(18, dvbe), np.full(18, vbe0), k2, prm)
    k = decoder.K_RANGE[k2]
    h = 1e-5
    dtdx = (decoder.decode_x(x + h, k2) - decoder.decode_x(x - h, k2)) / (2 * h)
    if not (np.isfinite(dtdx) and dtdx > 0):
        raise ValueError(f"decoder slope dT/dX not positive: {dtdx}")
    return Scale(conv=conv, k2=k2, x=x, k=k, dtdx=dtdx, to_x=k / (vbe0 * seq.SUM_W), to_mk=dtdx * 1e3)


def _instants():
    n = np.arange(seq.N_CONV)
    return n * T_CYC + T_P1_END, n * T_CYC + T_P2_END


def _chop():
    return np.where(seq.CHOP == 1, 1.0, -1.0)


# =============================================================================
# terms, each in mK rms of one conversion
# =============================================================================
def ktc_terms(temp_c, sc: Scale):
    """Bottom-plate sampling freezes the top-plate charge (16 Cu, switched every cycle whatever fb) at
    the end of p1 and of p2, so v_n has the variance kT Ctop / Cs^2."""
    kt = KB * (temp_c + 273.15)
    w = seq.WEIGHTS.astype(float)
    sw2 = float(np.sum(w ** 2))

    def mk_of(c):
        return math.sqrt(kt * c / CS ** 2 * sw2) * sc.to_x * sc.to_mk
    cs, cfb = mk_of(CS), mk_of(CTOP - CS)
    return {"ktc_mk": math.hypot(cs, cfb), "ktc_cs_mk": cs, "ktc_cfb_mk": cfb,
            "ktc_v_uv": math.sqrt(kt * CTOP / CS ** 2) * 1e6}


def core_terms(sp, sc: Scale):
    """v_n = (dv(t1) + dv(t2)) / 2 in the cycle's DEM state. A unit source has the coefficient -1 while
    the pointer puts it into the 1-unit BJT and +sqrt(su8/su1) otherwise, QA and QB swap roles with swp,
    and the rest (gates, and the bias, which cancels in dVBE) is unmodulated. The DAC level vbe0 adds
    on the cycles whose bit is 1, unmodulated and independent of the dVBE noise."""
    t1, t2 = _instants()
    tt12 = np.concatenate([t1, t2])
    w = seq.WEIGHTS.astype(float)
    ww = np.concatenate([w, w]) / 2
    ptr2 = np.concatenate([seq.PTR, seq.PTR])
    swp2 = np.concatenate([seq.SWP, seq.SWP])
    fg, g = sp["core_groups"]

    # DEM and swap groups
    var_units = 0.0
    for unit in range(9):
        role1 = ptr2 == unit
        var_units += sampled_var(fg, g["su1"], tt12, -ww * role1, ww * ~role1, g["su8"])
    var_bjt = (sampled_var(fg, g["sqa"], tt12, -ww * (swp2 == 0), ww * (swp2 == 1), g["sqb"])
               + sampled_var(fg, g["sqa"], tt12, -ww * (swp2 == 1), ww * (swp2 == 0), g["sqb"]))
    var_rest = sampled_var(fg, g["srest"], tt12, ww)
    var_dv = var_units + var_bjt + var_rest

    # DAC level
    bits2 = np.concatenate([sc.conv.bits, sc.conv.bits]).astype(float)
    f, s = sp["core_v0"]
    var_v0 = sampled_var(f, s, tt12, ww * bits2 / sc.k)

    to = sc.to_x * sc.to_mk
    core_dv = math.sqrt(var_dv) * to
    core_dac = math.sqrt(var_v0) * to
    f, s = sp["core_dv"]
    return {"core_mk": math.hypot(core_dv, core_dac), "core_dvbe_mk": core_dv, "core_dac_mk": core_dac,
            "core_units_mk": math.sqrt(var_units) * to, "core_bjt_mk": math.sqrt(var_bjt) * to,
            "core_rest_mk": math.sqrt(var_rest) * to,
            "core_nodem_mk": math.sqrt(sampled_var(f, s, tt12, ww)) * to,
            "core_dv_rms_uv": math.sqrt(np.trapezoid(s, f)) * 1e6}


def ota1_terms(sp, sc: Scale):
    """OTA1's virtual-ground noise left on the top plate when p2 opens, v_n = Ctop / (2 Cs) v_vg(t2),
    chopped. v_vg is the .noise of the closed integrating loop, which band-limits it."""
    _, t2 = _instants()
    w = seq.WEIGHTS.astype(float)
    f, s = sp["ota1_vg_k2" if sc.k2 else "ota1_vg_k1"]
    gain = CTOP / (2 * CS)
    to = sc.to_x * sc.to_mk
    return {"ota1_mk": math.sqrt(sampled_var(f, s, t2, w * _chop() * gain)) * to,
            "ota1_nochop_mk": math.sqrt(sampled_var(f, s, t2, w * gain)) * to,
            "ota1_vg_rms_uv": math.sqrt(np.trapezoid(s, f)) * 1e6}


def ota2_terms(temp_c, vbe0, sp, sc: Scale):
    """Errors of int2's step, weight 1 every cycle:
    (a) OTA2's virtual ground when p1 opens, dy2 = c v_vg2
    (b) OTA1's output sampled by C2in when p2 opens, chopped
    (c) kT/C of C2in, both phases and sides, var dy2 = 4 kT C2in / Cint2^2"""
    kt = KB * (temp_c + 273.15)
    t1, t2 = _instants()
    c2 = C2IN / CINT2
    g1 = 2 * CFB[sc.k2] * vbe0 / CINT1[sc.k2]
    to = 1.0 / (c2 * g1 * seq.SUM_W) * sc.to_mk
    f, s = sp["ota2_vg"]
    var_a = sampled_var(f, s, t1, np.ones(seq.N_CONV) * c2)
    f, s = sp["ota1_out_k2" if sc.k2 else "ota1_out_k1"]
    var_b = sampled_var(f, s, t2, _chop() * c2)
    var_c = seq.N_CONV * 4 * kt * C2IN / CINT2 ** 2
    return {"ota2_mk": math.sqrt(var_a + var_b + var_c) * to, "ota2_own_mk": math.sqrt(var_a) * to}


def quant_terms(dvbe, vbe0, sc: Scale, prm: modulator.LoopParams = None):
    """Quantisation is deterministic: the rms and largest X error of the loop over 401 inputs, dVBE +-1 %
    about the run's (about +-50 LSB of X)."""
    prm = prm or modulator.LoopParams()
    errs = []
    for factor in np.linspace(0.99, 1.01, 401):
        dv = np.full(18, dvbe * factor)
        v0 = np.full(18, vbe0)
        cv = modulator.run(dv, v0, prm, force_k2=sc.k2)
        errs.append(cv.x - modulator.ideal_x(dv, v0, sc.k2, prm))
    errs = np.asarray(errs)
    return {"quant_mk": float(np.sqrt(np.mean(errs ** 2))) * sc.to_mk,
            "quant_max_mk": float(np.max(np.abs(errs))) * sc.to_mk}


# =============================================================================
# the estimate
# =============================================================================
ORDER = ("res_est_mk", "res_noise_mk", "ktc_mk", "core_mk", "ota1_mk", "ota2_mk", "quant_mk",
         "ktc_cs_mk", "ktc_cfb_mk", "core_dvbe_mk", "core_dac_mk", "core_units_mk", "core_bjt_mk",
         "core_rest_mk", "core_nodem_mk", "ota1_nochop_mk", "ota2_own_mk", "quant_max_mk",
         "x_run", "k2", "dtdx_c", "lsb_mk", "dvbe_mv", "vbe0_v",
         "ktc_v_uv", "core_dv_rms_uv", "ota1_vg_rms_uv")


def estimate(temp_c, dvbe, vbe0, sp):
    """Every figure of the estimate, in ORDER. sp: spectra by the names in SPECTRA, each (freq, V^2/Hz);
    core_groups is (freq, {group: V^2/Hz}). The noise terms are independent and add in power, and
    quantisation is added to them as the plan's budget adds it."""
    missing = [name for name in SPECTRA if name not in sp]
    if missing:
        raise ValueError(f"spectra missing: {missing}")
    sc = scale_of(dvbe, vbe0)
    figs = {}
    figs.update(ktc_terms(temp_c, sc))
    figs.update(core_terms(sp, sc))
    figs.update(ota1_terms(sp, sc))
    figs.update(ota2_terms(temp_c, vbe0, sp, sc))
    figs.update(quant_terms(dvbe, vbe0, sc))
    noise = math.sqrt(figs["ktc_mk"] ** 2 + figs["core_mk"] ** 2 + figs["ota1_mk"] ** 2 + figs["ota2_mk"] ** 2)
    figs.update({"res_est_mk": math.hypot(noise, figs["quant_mk"]), "res_noise_mk": noise,
                 "x_run": sc.x, "k2": int(sc.k2), "dtdx_c": sc.dtdx, "lsb_mk": sc.to_mk / seq.SUM_W,
                 "dvbe_mv": dvbe * 1e3, "vbe0_v": vbe0})
    return [(name, figs[name]) for name in ORDER]
