# Resolution bench: design notes

Bench: `benches/resolution.py` (command bench, cells bias, core, ota1, ota2), figure `resolution.res_est_mk`
(rows `resolution` ≤ 50 mK, `resolution_stretch` ≤ 25 mK, every corner at −40, 27, 125 °C).
It is an **estimate**: ngspice devices are silent in transient, so no noisy conversion is simulated.
The bench writes the deck, runs ngspice and checks the operating point; the equations below (kT/C,
the sampled `.noise` terms, quantisation, the decimation weights) are in `model/namib/noise.py`,
which the bench calls with the spectra, and which `tests/test_noise.py` checks on synthetic spectra.
Run: `signoff sim build/dev/resolution.toml resolution --corner C --at temp=T` (private configuration
`dev-resolution`: the four cells and this bench); the same bench is declared in `signoff/namib.toml`.
One ngspice session per run (op + 7 `.noise` analyses, sparse solver): about 15 s a run (ngspice ~13 s,
Python ~2 s, one thread).

## What it computes

One deck, written into `$SIGNOFF_DIR`: the real bias (so I_u, and every gm, is that of the run's corner
and temperature), the core in one DEM state (pointer 0, swap 0), OTA1 twice in its integrating phase (k1:
Cint1 4 pF, k2: 8 pF; 16 Cu = 4 pF of Cs + Cfb + k2 pair on each virtual ground; 1 pF load; chop straight;
cf2 = 1), OTA2 in its integrating phase (C2in 1 Cu, Cint2 4 Cu, 0.5 pF; cf1 = 1). DC paths and the CMFB
operating points are held as in `benches/ota1_pm.sp` (100 MΩ to a buffered copy of the output, 10 MΩ from
cmc to the SC loop's equilibrium), all with `noisy=0`, so only circuit devices make noise.
`.noise` spectra (0.1 Hz – 1 GHz, 20 points a decade) of: vbe0 − vbe1 (with per-device contributions),
vbe0, both OTA1 virtual grounds and outputs, OTA2's virtual ground.

Every term is an error per cycle carried through the decimation weights w_n = N − n + 1:

- int1 (an equivalent dVBE error v_n): dX = (k / VBE0) · Σ w_n v_n / Σ w_n.
- int2 (an error dy2_n of int2's step): dX = Σ dy2_n / (c · g · Σ w_n), c = C2in/Cint2 = 1/4,
  g = 2 Cfb VBE0 / Cint1 = VBE0/4 (int2 sums y1 and its final state is bounded, so int2's errors all have
  weight 1 instead of w_n: shaped by int1's gain, ~94× less in amplitude than the same error at int1).
- A noise of one-sided density S(f) sampled at instants t_n with coefficients a_n has the variance
  ∫ S(f) |Σ a_n e^{j2πf t_n}|² df; the bench integrates this on a fine grid (log below 200 Hz, 4 Hz steps up
  to 20 fs = 800 kHz) and above 20 fs replaces |·|² by its mean Σ a_n² (checked: doubling that limit moves
  OTA1's term by 0.04 %).
- T: dT/dX of the decoder (`namib.decoder`, nominal constants) at the run's X; the range (k1/k2) and the
  bitstream come from `namib.modulator.run` fed with the core's dVBE and VBE0 of this run.

Checked on the behavioural loop (a scratch copy of the loop with iid errors injected per cycle, 3000
conversions): int1 injection, simulated σ_X 1.80e-4 against 1.77e-4 from the formula; int2 injection,
1.30e-4 against 1.25e-4 (the differences are the quantisation error, which moves with the dither).

### Terms

| Figure | What | How it is sampled and band-limited |
|---|---|---|
| `ktc_mk` | kT/C of int1's switched capacitors | Bottom-plate sampling: the top-plate node (Cs + Cfb + the k2 pair, 16 Cu, all switched every cycle whatever fb) is frozen with charge variance kT·Ctop at the end of p1 and again at the end of p2: 2 kT Ctop a side a cycle, so v_n variance kT·Ctop/Cs² (43 µV rms at 27 °C). Itemised as `ktc_cs_mk` (Cs) and `ktc_cfb_mk` (Cfb + k2 pair). Nominal Cu = 250 fF (the cap corner is not applied). |
| `core_mk` | the core's own noise as the Cs bottom plates take it | The P-side Cs takes vbe1 at the end of p1 and vbe0 at the end of p2, the N side the reverse: v_n = (dv(t1) + dv(t2))/2, t1 = 7 slots, t2 = 15 slots into the cycle. Band-limited by the sensed node's own resistance with the 3 pF it charges (3.5 pF on vbe0); the sampling TGs are left out, which widens the band (upper case). |
| | DEM and swap | The single-state spectrum is split by device: each unit source adds density su1 with sign − while the pointer puts it into the 1-unit BJT and su8 (≈ su1/64) with sign + otherwise: zero mean over the 9 pointer values, so DEM removes the units' 1/f noise (`core_units_mk`). QA/QB each alternate between the 1-unit role (into vbe1, −) and the 8-unit role (into vbe0, +) with swap (`core_bjt_mk`). Everything else (sense and DEM gates; the bias, whose noise is common to all nine units and cancels in dVBE) unmodulated (`core_rest_mk`). Without this split (all core noise unmodulated) the term is `core_nodem_mk`, 32–52 mK. |
| | DAC level | The DAC level is vbe0: a 1 bit adds −Cfb(v0(t1) + v0(t2)), i.e. v_n −= (v0(t1)+v0(t2))/(2k), on the cycles the model's bitstream has a 1; unmodulated (the bias moves vbe0 in every state), independent of the dVBE noise (`core_dac_mk`). |
| `ota1_mk` | OTA1's noise left on the top-plate node when p2 opens | Charge Ctop · v_vg: v_n = Ctop/(2Cs) · v_vg(t2), sign chop_n. v_vg is the .noise of the closed integrating loop itself (its bandwidth is the loop's). 1/f under chopping: the chopper is an ideal sign flip of all OTA1 noise (ABBA chop, period 8 cycles); Σ w_n chop_n and its first moment vanish, so the 1/f part drops out. Unchopped for comparison: `ota1_nochop_mk` (43–54 mK). |
| `ota2_mk` | everything entering at int2 | (a) OTA2's virtual-ground noise when p1 opens, dy2 = c · v_vg2; (b) OTA1's output noise sampled by C2in when p2 opens, dy2 = c · y1_noise, chopped; (c) kT/C of C2in, both phases, both sides: var dy2 = 4 kT C2in / Cint2². (a) alone: `ota2_own_mk`. |
| `quant_mk` | quantisation | Deterministic, not noise: rms of X_decoded − X from `namib.modulator.run` over 401 points, dVBE ± 1 % around the run's (X ± ~0.004, ± ~50 LSB), × dT/dX. `quant_max_mk` is the largest error of the sweep. |

`res_noise_mk` = rms sum of ktc, core, ota1, ota2 (independent); `res_est_mk` = rms sum of that and
quant_mk (as the plan's budget adds them).

Lower end of the 1/f integrals: F_LO = 0.1 Hz (the first .noise point; 10 s of observation). Only the
unmodulated DAC-level term depends on it: +15 % a decade lower (checked on the ff 27 °C run with the spectra
extended as 1/f; OTA1's chopped term and the core's modulated terms move < 0.01 %).

Left out, each second-order shaped or below 0.1 mK: the CIFF summing capacitors' kT/C and the comparator's
noise (both enter before the quantiser); the cap corner's change of Cu is not applied.

## Figures

Run by `signoff sim build/dev/resolution.toml resolution --corner C --at temp=T`, schematic, no mismatch
sample, one run at a time. mK rms.

| corner, temp | res_est | ktc | core | ota1 | ota2 | quant | noise only | core units / bjt / rest / dac | core no DEM | ota1 no chop | quant max | X | k2 | dT/dX °C |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt −40 | 26.0 | 12.6 | 13.3 | 12.9 | 0.9 | 13.2 | 22.4 | 6.8 / 6.1 / 8.6 / 4.5 | 46.4 | 51.0 | 35.5 | 0.357 | 0 | 435 |
| tt 27 | **23.2** | 12.2 | 13.1 | 12.6 | 0.9 | 7.6 | 21.9 | 6.6 / 6.0 / 7.1 / 6.4 | 43.5 | 50.2 | 18.7 | 0.536 | 0 | 322 |
| tt 125 | 22.5 | 10.6 | 13.4 | 11.5 | 1.5 | 8.8 | 20.7 | 5.8 / 5.6 / 4.6 / 9.6 | 35.7 | 44.4 | 22.7 | 0.467 | 1 | 377 |
| ss −40 | **26.7** | 12.6 | 14.0 | 13.3 | 0.9 | 13.4 | 23.0 | 6.9 / 5.8 / 9.5 / 5.0 | 52.2 | 54.1 | 38.2 | 0.357 | 0 | 435 |
| ss 27 | 24.4 | 12.2 | 14.8 | 12.9 | 0.9 | 7.6 | 23.2 | 5.2 / 4.3 / 11.1 / 7.2 | 49.0 | 52.5 | 19.0 | 0.536 | 0 | 322 |
| ss 125 | 23.2 | 10.6 | 14.2 | 12.0 | 1.5 | 8.9 | 21.5 | 5.6 / 5.1 / 5.8 / 10.6 | 39.6 | 46.2 | 22.4 | 0.467 | 1 | 377 |
| ff −40 | 25.8 | 12.5 | 12.6 | 12.6 | 0.9 | 13.8 | 21.8 | 6.6 / 6.4 / 8.3 / 2.3 | 38.5 | 48.2 | 39.0 | 0.354 | 0 | 437 |
| ff 27 | 22.5 | 12.2 | 12.0 | 12.4 | 0.9 | 7.6 | 21.2 | 6.7 / 6.5 / 5.3 / 5.5 | 37.9 | 48.0 | 18.6 | 0.533 | 0 | 324 |
| ff 125 | **22.0** | 10.6 | 12.4 | 11.4 | 1.4 | 9.1 | 20.0 | 5.6 / 5.8 / 4.2 / 8.5 | 31.5 | 42.8 | 26.5 | 0.461 | 1 | 382 |

The row (≤ 50 mK) is met at all nine points. The stretch row (≤ 25 mK) is missed at −40 °C on every
corner (25.8–26.7 mK), where quantisation is largest (X ≈ 0.357, 13–14 mK rms, 38 mK at worst): the noise
alone is 20–23 mK everywhere. Per-cycle equivalents at tt 27 °C: kT/C 43 µV, core dVBE node 58 µV rms
(0.1 Hz – 1 GHz), OTA1 virtual ground 71 µV rms; 1 LSB of X = 24 mK.

After the equations moved into `model/namib/noise.py`, `signoff sim signoff/namib.toml resolution
--corner tt` (−40, 27 and 125 °C, 2026-12-21) printed every figure with the same digits as the same
command before the move: res_est_mk 25.850 / 23.479 / 23.049 mK at −40 / 27 / 125 °C (quant_mk 12.91 /
7.54 / 8.94 mK). The table above comes from earlier runs, and gives 23.2 mK at tt 27 °C. The error
curve (`make model`, `doc/notes/model.md`) runs this bench at every temperature of the curve.

## Failures met, with cause and fix

1. **`.noise` aborted: "Noise input source has no AC value".** Cause: `.noise` needs an input source with an
   AC value, and none of the circuit's sources has one. Fix: a dedicated `vnin` (ac 1) into a silent 1 kΩ,
   connected to nothing else: only output spectra are used.
2. **A deck started outside signoff did not know the kit's MOS models** (psp103va unknown). Cause:
   the OSDI models are loaded by the run's `.spiceinit`, found through SPICE_USERINIT_DIR. Fix: the bench
   keeps the environment signoff gives it; scratch runs set SPICE_USERINIT_DIR to the run's `spice/` folder.
3. **First estimate 42–52 mK, core term 38–47 mK.** Cause: the core's spectrum, taken in one DEM state, was
   treated as one unmodulated noise; its 1/f is almost all the unit PMOS sources' (5 µV/√Hz at 1 Hz on dVBE,
   corner ~10 kHz), and DEM moves each unit between the two BJTs with zero mean over 9 cycles. Fix: per-device
   contributions (`.noise ... 1`), grouped into units, QA, QB and the rest, each with its DEM or swap
   sequence: core term 12–15 mK.
4. **`signoff sim ... --corner tt` without `--at` ran the row's three temperatures at once** (three ngspice
   runs, over the two-at-a-time limit here). Fix: one `--at temp=T` at a time while designing; runs of this
   bench one after the other (each run empties the bench's folder).

## Open points

- The estimate rests on the DEM pointer having zero mean over every 9 cycles and on the chop sequence's
  zero first moment: without DEM the core alone would be 32–52 mK, without chopping OTA1 43–54 mK.
- OTA1's chopper is taken as an ideal sign flip of all its noise; in `spice/ota1.sp` the NMOS and PMOS
  cascodes and the boost amplifiers sit outside the choppers, so their 1/f is not chopped (degenerated,
  expected small; not separated here).
- The `.noise` is taken in one DEM state of nominal devices; by symmetry every state has the same spectrum.
- With the real bias, OTA1's output common mode in this bench's operating point is +30 mV at ff 125 °C
  (+14 mV in `doc/notes/ota1.md` with the ideal bias); the bench refuses more than 50 mV.
