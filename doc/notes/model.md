# The `model` bench: design notes

Files: `benches/model.py` (command bench), `model/namib/blocks.py` (the block simulations: deck,
ngspice, parse). `model/namib/modulator.py` is used unchanged. Row: `inaccuracy_trimmed`
(`model.trimmed_err_c`), review R7, R8, R9, R10.

## What one run does (one corner, one temperature T, one mismatch sample)

One ngspice session (`ngspice -b model_blocks.sp` in `$SIGNOFF_DIR`) with two circuits, the second
loaded by `source` in the same session:

1. **Circuit 1: real bias + core.** The 18 DEM states (j = 9 swp + p, dem = onehot(p) XOR swp) are
   one DC sweep of a state source `vsel` = 0..17 (B sources decode it into dem0..8, their
   complements, swp, swpb), at 30 °C and at T (`option temp`). Each point is a DC operating point,
   i.e. the fully settled dVBE and VBE0 of that state; each point starts from the previous one's
   solution, so the 18 states cost 0.2–0.4 s. The model needs the settled value; whether the circuit
   settles within a phase is held by the wake and tb benches.
2. **Circuit 2: real bias + OTA tests + capacitor arrays**, at 30 °C and at T:
   - OTA1 in its integrating-phase loop (14 Cu on each virtual ground, Cint1 16 Cu, 1 pF load, chop = 1,
     cf2 = 1), OTA2 in its integrating phase (C2in 1 Cu, Cint2 4 Cu, 0.5 pF, cf1 = 1). DC loop through
     100 MΩ to a buffered copy of the opposite output; the SC CMFB node held through 10 MΩ at its
     equilibrium (as `benches/ota1_pm.sp`). Gain = |v(out)/v(pins)| at 10 mHz from a voltage
     injection at the OTA's pins. OTA2 is also run with its output held at ±0.2 V differential; the
     model gets its secant gain, 1/A_eff = 1/(2 A(0)) + 1/(4 A(+Y)) + 1/(4 A(−Y)). OTA1 at 0 only
     (see failure 5). OTA1's virtual-ground offset (chop = 1) from the operating point, which the ac
     analysis solves: each operating-point value is read through a B source equal to it times a 1 V ac
     reference, so no separate `op` runs (a separate `op` doubled circuit 2's Newton iterations).
   - int1's arrays from `spice/modulator.sp` (cu12, cu2, cu2, cu16, cu16 a side, every unit its own
     instance): C = |Im I|/(2π·1 MHz) with 1 V AC across each.
3. **Python:** the measured arrays become the model's cs, cfb_k1, cfb_k2, cint1_k1, cint1_k2 so that
   each range has exactly the measured differential step gains (mean of Cs/Cint and Cfb/Cint over
   the two sides). Then `modulator.run` at 30 °C → X30 → `trim_alpha` → `modulator.run` at T →
   `decode_x` with that alpha: `trimmed_err_c`; with alpha0: `untrimmed_err_c`.

The figures also include itemised terms: the trimmed error again with ideal capacitors
(`err_ideal_caps_c`), with infinite OTA gain (`err_inf_gain_c`), and without OTA1's offset
(`err_no_offset_c`); the front end alone (`err_frontend_c`: ideal X, the weighted mean
k·dVBE/VBE0 with the measured caps, no loop and no quantisation); and the differences `term_*_c`.
Then the R7/R8 sweep from the model alone, X = 0.25…0.85 in steps of 0.01, both ranges forced, at
this run's mean VBE0 and loop parameters: `y1_swing_max_v`, `y2_swing_max_v`, `sweep_worst_lsb`
(the worst |X_decoded − X_in| in LSB) and `sweep_ok` (1 if no conversion reached the model's clip,
0.7 V, and all were within 2 LSB).

A run exits 1, printing no figure, when ngspice exits non-zero or prints an error, when any of the
four analyses is missing or reused a plot (a failed analysis leaves the previous plot current), when
the AC frequencies are not the expected ones, or when a result is implausible (dVBE outside
20–120 mV, VBE0 outside 0.25–0.95 V, an OTA test output not at its level, a unit capacitor outside
150–350 fF). Checked once outside CI with a broken OTA1 (pair source on an open node: exit 1, "OTA1 test not
at its point") and with OTA2 missing from the netlist (exit 1).

## Figures (first cut, schematic)

`signoff sim build/dev/model.toml model --corner C --at temp=T --samples N`, private configuration
with the same cells and `[spice]` settings as `signoff/namib.toml`.

| Run | trimmed_err_c °C | untrimmed_err_c °C | X (range) | y1 / y2 swing V | A1 / A2(eff) dB | k2/k1 ratio err ppm | sweep worst LSB (ok) | t_sim s |
|---|---|---|---|---|---|---|---|---|
| tt 27, nominal | −0.005 | −0.005 | 0.5360 (k1) | 0.114 / 0.030 | 87.6 / 52.1 | 0 | 1.52 (1) | 4.2–4.4 |
| tt 27, sample 1 | +0.040 | −0.054 | 0.5359 (k1) | 0.133 / 0.036 | 87.7 / 52.1 | −625 | 1.24 (1) | 4.7 |
| tt 27, sample 2 | +0.007 | −0.347 | 0.5350 (k1) | 0.129 / 0.034 | 87.7 / 52.3 | −364 | 1.60 (1) | 4.1 |
| tt 27, sample 3 | −0.005 | −0.005 | 0.5360 (k1) | 0.127 / 0.026 | 87.9 / 51.8 | +90 | 1.91 (1) | 3.9 |
| ss −40, nominal | +0.017 | +0.045 | 0.3571 (k1) | 0.140 / 0.049 | 73.6 / 47.7 | 0 | – | 4.2 |
| ss −40, sample 1 | +0.059 | +0.045 | 0.3571 (k1) | 0.138 / 0.049 | 71.1 / 47.6 | −625 | 1.66 (1) | 4.6 |
| ss −40, sample 2 | −0.021 | −0.218 | 0.3565 (k1) | 0.134 / 0.046 | 70.8 / 48.3 | −364 | 1.60 (1) | 5.0 |
| ss −40, sample 3 | +0.017 | +0.045 | 0.3571 (k1) | 0.130 / 0.041 | 72.5 / 46.9 | +90 | 1.91 (1) | 4.1 |
| ff 125, sample 1 | −0.366 | −2.290 | 0.4608 (k2) | 0.089 / 0.024 | 84.8 / 36.1 | −625 | 2.16 (**0**) | 5.3 |
| ff 125, sample 2 | −0.049 | −2.522 | 0.4602 (k2) | 0.104 / 0.028 | 84.7 / 35.9 | −364 | 2.25 (**0**) | 4.2 |
| ff 125, sample 3 | −0.207 | −2.174 | 0.4611 (k2) | 0.091 / 0.020 | 84.8 / 35.7 | +90 | 1.87 (1) | 4.1 |

signoff's summary over the 3 samples (mean ± 3σ, the row's statistic): tt 27 +0.085 °C, ss −40
+0.138 °C, ff 125 −0.683 °C: within ±2 °C (and ±1 °C) at these three points; 40 samples at 8
temperatures not run yet. Sweep swings over X = 0.25…0.85: y1 ≤ 0.167 V, y2 ≤ 0.127 V (ss −40, the
largest VBE0), far inside the 0.7 V clip and the ±0.35 V budget.

Terms at ff 125 (the only range-k2 point run): the capacitor term (k2/k1 ratio, not trimmed at
30 °C in k1) is the largest, −0.28 / −0.07 / +0.09 °C for −625 / −364 / +90 ppm; the front end
alone −0.39 / −0.06 / −0.22 °C (this includes the cap ratio). At tt and ss the terms are within one
LSB of X (≈ 0.03 °C).

**Time per run:** 4–5 s of ngspice (t_sim_s) and 4.2–5.4 s in all when three samples ran at once
(signoff's own parallelism) on a shared machine; ~5.6 s of wall time per `signoff sim` call with
one run. Under the 10 s budget with about 2× margin.

## The error curve (`make model`)

`make model CORNER=C TEMP=start:stop:step SAMPLES=N OUT=folder` runs `benches/model_curve.py`. The
range is read as the specification writes it, so −40:125:5 gives 34 points (the stop is included
when the steps land on it, and a list a,b,c is also accepted). An empty, one-point or malformed range,
and fewer than two samples, are refused with exit 1 (`model/namib/curve.py`, `tests/test_curve.py`).
For this target TEMP is −40:125:5 and SAMPLES is 40, as in the row, unless they are given. The script
empties OUT (default `build/model_curve/CORNER`) and makes two `signoff sim` calls into it, one per
bench, because one call runs every bench it names once for every sample:

- `model --samples N` at every temperature. Each run is one mismatch sample, with its own α-trim
  at 30 °C. The model_nominal row adds one nominal run a temperature, which is printed beside.
- `resolution --samples 0` at every temperature (res_est_mk, nominal circuit).

Each temperature gets one line with the mean and 3σ of the trimmed error, mean ± 3σ, the mean
untrimmed error, the nominal trimmed error, the range the samples took, and res_est_mk. σ is the
sample standard deviation (n − 1), as in signoff's 3sigma statistic: two ff 125 °C samples of an
earlier run give exactly the bounds signoff printed for them (`tests/test_curve.py`). Then come the
worst point (the bound farthest from zero, found by `trim.worst_point`) and the worst resolution. If a
run gives no figure, or a signoff call exits non-zero, the target fails after printing the table.

The following figures come from `make model CORNER=tt TEMP=-40:125:5 SAMPLES=3 OUT=build/h7d/curve_tt3`
(2026-12-21, decoder constants of 2026-12-21 16:07 UTC, 136 model runs in 5 min 47 s and 34
resolution runs in 7 min 26 s, two at a time). The table gives the row's temperatures and 30 °C, and
all 34 points are in the run's output. Errors are in °C.

| T °C | mean | 3σ | mean − 3σ | mean + 3σ | nominal | range | res_est mK |
|---|---|---|---|---|---|---|---|
| −40 | +0.094 | 0.182 | −0.088 | +0.276 | +0.100 | k1 | 25.85 |
| −20 | +0.010 | 0.127 | −0.117 | +0.137 | −0.010 | k1 | 24.91 |
| 0 | −0.029 | 0.090 | −0.119 | +0.061 | −0.037 | k1 | 24.24 |
| 15 | +0.017 | 0.300 | −0.284 | +0.317 | −0.028 | k1 | 23.88 |
| 30 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | k1 | 23.63 |
| 50 | +0.026 | 0.083 | −0.058 | +0.109 | +0.063 | k1 | 23.68 |
| 75 | +0.091 | 0.039 | +0.052 | +0.131 | +0.158 | k1 | 23.96 |
| 100 | +0.133 | 0.368 | −0.235 | +0.501 | +0.234 | k2 | 25.12 |
| 125 | +0.111 | 0.500 | −0.388 | +0.611 | +0.219 | k2 | 23.55 |

The worst point is +0.750 °C (mean + 3σ) at 115 °C. signoff's own printout of the same call gave
the same 0.7497 °C there for inaccuracy_trimmed. Every sample took k1 up to 85 °C and k2 from 90 °C.
3σ is larger in k2 (0.26–0.59 °C from 90 to 125 °C) than in k1 (0.01–0.30 °C), which fits the
untrimmed k2/k1 capacitor ratio found above. res_est_mk is 23.55–25.86 mK and is worst at 95 °C.
It is above the stretch row's 25 mK from −40 to −25 °C and from 90 to 100 °C. With three samples, 3σ
is only a rough figure. The row's 40 samples were not run here. An earlier run of the same command
(`build/h7d/curve_tt`) is not used, because the constants were refitted while it ran.

## Decoder tests and the sub-range in tb

- Known μ (`tests/test_decoder.py`). μ = α0·dVBE/(α0·dVBE + VBE0) is computed in the test from each of
  the twelve core points recorded in `constants.json` by the fit, and X = k·dVBE/VBE0 is turned into a
  bitstream. The test then decodes it and compares the result with the point's temperature, with a
  tolerance of the fit's residual plus 0.02 °C for half an LSB. Both versions of `constants.json`
  seen on 2026-12-21 pass (largest error 0.040 and 0.095 °C, fit residual 0.030 and 0.091 °C).
  Three μ → T values of a made-up set of constants, computed from the formula apart from the
  decoder, are typed in as well. On a scratch copy with `u = mu - c.mu_ref` changed to `u = mu`,
  15 tests failed (all twelve fit points and the three typed-in values), with either version of the
  constants.
- The sub-range in tb. The model converts in the range that the transistors chose
  (`namib.agreement.model_conversion`, with `force_k2`), so mu_model_err compares like with like.
  `krange_model` is the model's own DECIDE, and `y1_decide_model_v` its int1 residue after DECIDE.
  When the model's own decision differs, tb prints every figure and then fails with both ranges named
  (`agreement.range_mismatch`). The logic is checked by `tests/test_agreement.py`, not by a tb run.
  The model's block simulation does not yet carry the off sampling gates on vbe0/vbe1 (the other half
  of R22).

## Failures met, with cause and fix

1. **The first `signoff sim` call ran the whole row (3 corners × 8 temperatures × 40 samples would
   follow), dozens of runs at once.** Cause: without `--at` and `--samples` the designer command
   runs every condition of the rows that name the bench. Fix: always `--at temp=T --samples N`.
2. **One operating point a DEM state: 3 s each (108 s a run).** Cause: every `op` starts from
   nothing and needed gmin stepping. Fix: the 18 states as one DC sweep of a state source (each point
   starts from the last); bias + core alone in circuit 1: 0.2–0.4 s for 36 states.
3. **dVBE moved by 0.4 µV when the OTA copies shared the circuit with the core.** Cause: the OTA test
   copies' gate leakage on vbp (three times the macro's real OTA load) and a gmin-stepped operating
   point. Fix: OTA tests in their own circuit with their own bias instance (so their bias has
   another mismatch draw than the core's bias: it moves the gains by a fraction of a dB only).
4. **`option reltol=1e-6 abstol=1e-15` made the operating point fail (2.5 min, no result).** Fix:
   reltol 1e-5 (dVBE equal to 1e-5 µV with 1e-4 and 1e-5 on bias + core).
5. **OTA1's operating point: 0.7–1 s of gmin stepping a copy at ss −40 °C; three copies took a run to
   16 s.** Causes: `.nodeset v(x)={vdd-0.45}` expressions (dropping the vdd-relative nodesets gave
   direct Newton in one ss sample, not in another); OTA1's boosted cascodes with a high-gain DC loop
   are hard for Newton. Fix: nodesets at tt values for the low nodes only, OTA1 measured at its
   quiescent point only (one copy). Its gain at ±0.2 V differential (measured before the cut) is
   within 0.3 dB of A1(0) at tt and ss −40 (87.5 vs 87.6 dB; 71.4 vs 71.1 dB) and 5–8 dB lower at
   ff 125 (77–80 vs 84.7 dB).
   Because the term of OTA1's gain is below one LSB at all three points, the model uses A1(0).
6. **`singular matrix: check nodes xo2p.cmc` at ss −40 °C.** Cause: OTA2's CMFB node tied straight to
   a B source (as the OTA2 bench of the time did) during gmin stepping. Fix: 10 MΩ to a clamped replica, as
   for OTA1.
7. **`ac lin 2 0.01 1e6` gave one point.** Fix: `ac dec 1 0.01 1e6`; the deck checks that
   frequency[0] = 10 mHz and frequency[8] = 1 MHz.
8. **A model run took 8 to 13 s with every core busy, 960 runs a CI run.** Cause: circuit 2 solved
   each operating point twice, once in `op` and again in the `ac` analysis that followed (1,183 and
   963 Newton iterations each at tt 125 °C, with dynamic gmin stepping). Fix: no `op`; the values it
   gave are read in the ac analysis through B sources (the operating-point value times a 1 V ac
   reference). At tt 125 °C the run's iterations fell from 5,920 to 3,820 with every printed value
   the same to the operating point's tolerance (yo1z 0.1 µV apart, gains 1e-6 apart), and
   model_nominal at ff 125 °C read −1.28363 °C both ways (signoff sim, 2026-12-21). Tried and not
   kept: source stepping in place of gmin stepping (`option gminsteps=0`), about half the
   iterations of circuit 2, but at ss −40 °C OTA2's swing test settled at y2 = 0.27 V in place of
   0.20 V and the run refused it.

## Open points and limits of this first cut

- **sweep_ok = 0 at ff 125 in samples 1 and 2 (2.16 and 2.25 LSB).** The clip is never near; the
  excess is the loop's quantisation error of a single conversion (the nominal loop with ideal OTAs
  already reaches 1.43 LSB over the 122 conversions). The same sweep with ideal capacitors passes
  (tt sample 2: 1.52 LSB with ideal caps, 2.09 LSB with its measured caps, in an earlier cut). No error bound for a second-order CoI² loop of 162 cycles is set yet, and
  2 LSB is at its edge.
- **Itemised terms are quantised.** One conversion's D is an integer, so a term below ~1 LSB of X
  (≈ 0.03 °C) shows as 0 or ±1 LSB (term_gain_c is 0 at tt and ss). An unquantised X (D plus the
  final integrator residue) would need `modulator.run` to return y1 and y2 at the end; not added.
  The R9 fault "drop OTA gain from the model" therefore changes trimmed_err_c only where OTA2's gain
  is low (ff 125: −0.029 °C in sample 2) or for a much lower planted gain.
- **OTA2 at ff 125 with the real bias (411 nA): 46.7 dB at the output common mode, 31 dB at
  ±0.2 V differential**, 36 dB effective: below the 40 dB of the plan. The ota2 notes give 39.4 dB at
  ±0.35 V with the ideal 150 nA bias, so the real bias's higher current costs headroom there.
- Not modelled: switch junction leakage at 125 °C (the architecture's bench list names it), the
  comparator's offset (cmp is not a cell of this bench), OTA1's gain at swing, int2/CIFF capacitor
  mismatch (they shape noise, not the mean), the extracted core (schematic only).
- OTA1's offset enters the model as chop × v_os1 with v_os1 = v(a1p) − v(a1n) in the chop = 1
  state; the sign convention is the model's (`modulator.py`), and its term is 0 or ±1 LSB.
- The trim uses one conversion's X30, so the ±0.5 LSB quantisation of X30 is part of every
  trimmed error.
- The capacitors' mismatch draws depend on the order of the devices in circuit 2, so the same
  sample number gives other capacitor values if that circuit changes (it did between cuts 1 and 2).
