# OTA1 — first-integrator OTA: design notes

Block: `spice/ota1.sp` (`.subckt ota1 vdd vss inp inn outp outn vcm vbp vbn vbpc vbnc chop chopb cf1 cf1b cf2 cf2b`).
Benches: `benches/ota1_pm.sp` (loop phase margin, A0, current), `benches/ota1_settle.sp`
(one integrator step on the real OTA). Biases from `benches/lib/ideal_bias.inc` (I_u = 150 nA
at every corner). All figures are from `signoff sim build/dev/ota1.toml <bench> --corner C`,
schematic, no mismatch.

## Circuit

- Fully differential folded cascode, PMOS input pair (W/L = 16, weak inversion, its own
  n-well tied to the common source), tail 7 I_u = 1.05 µA, output branches 3.5 I_u = 0.525 µA
  (half the tail: symmetric slewing, no cascode starved on a full step), NMOS sinks 1.05 µA a
  side, all on the CMFB node.
- NMOS cascodes regulated: one boost amplifier a side (PMOS pair, NMOS mirror, 75 nA) holds
  each folding node at `vref` = vbnc − VGS of a follower (75 nA branch), 0.13 / 0.17 / 0.23 V at
  ss / tt / ff, which rises with temperature as the sinks' saturation voltage does.
- Input chopper: four transmission gates before the pair. Output choppers at the
  low-impedance nodes: NMOS switches between the folding nodes and the NMOS cascode sources,
  PMOS switches between the PMOS sources and the PMOS cascode sources. `chop = 1` is straight.
- SC CMFB (Choksi–Carley): cc = cs = 75 fF MIM a side; on cf1 cs holds vcm − vbn, on cf2 it is
  put across output − cmc. Equilibrium: out_cm − vcm = cmc − vbn; the sinks are sized so that
  this is small.
- Power-down: every branch has a PMOS at its top on vbp or vbpc (tail, both output branches,
  vref branch, both boost tails).

## Figures

| Figure | tt 27 °C 1.20 V | ss −40 °C 1.08 V | ff 125 °C 1.32 V | Target |
|---|---|---|---|---|
| pm_deg (worse range) | 88.9° | 88.4° | 88.8° | ≥ 60° |
| pm_k1_deg / pm_k2_deg | 88.9 / 88.9° | 88.5 / 88.4° | 88.9 / 88.8° | ≥ 60° |
| gbw_khz, loop unity gain (worse range, k2) | 410 | 513 | 312 | — |
| a0_db, OTA at its quiescent point | 87.8 | 87.8 | 82.6 | ≥ 80 dB |
| A0 at ±0.175 V a side (±0.35 V diff.) | 86.7 | 86.8 | 74.7 | (see below) |
| i_ota1_ua | 2.35 | 2.33 | 2.36 | about 2.0 µA |
| output CM − vcm (op) | +1.1 mV | −12.4 mV | +13.6 mV | — |
| settle_err_uv, 0.3 V diff. step, 8 µs after the edge (worse range) | 0.1 | 0.1 | 0.9 | ≤ 5 µV |
| settling error 6 µs after the edge (k2) | 7.9 µV | 0.6 µV | 79.5 µV | — |
| cm_err_mv at 8 µs | +1.0 | −12.8 | +12.5 | — |
| power-down current (bias pins at pd levels, controls low) | — | — | 10 nA | analog total ≤ 0.3 µA |
| chop toggle with the output held at −0.3 V: step / peak | 0.8 µV / 15 µV | 0.8 µV / 34 µV | 1.7 µV / 23 µV | no jump |
| start-up from zero, CMFB toggled each slot: CM − vcm at 20 / 40 µs (final: +2 / −12 / +16 mV) | +30 / +2 mV | +34 / −12 mV | +33 / +17 mV | ≤ 10 mV from final by end of WAKE |

Figures below ~1 µV of `settle_err_uv` are at the simulator's floor (reltol 1e-6; identical to
0.1 µV with 1e-5). Settling is a single pole (τ ≈ 0.4 µs tt, 0.5 µs ff) after ~3 µs of slewing.
The A0-at-swing, power-down, chop-toggle and start-up rows come from scratch decks under
`build/dev/scratch/` (not committed); the pm and settle rows from the two committed benches.

### Headroom at ss −40 °C, 1.08 V (operating point, V_DS vs the model's V_DSsat)

| Device | V_DS | V_DSsat | Margin |
|---|---|---|---|
| tail (xmt) | 0.236 V | 0.120 V | 116 mV |
| NMOS sinks (xmn*) | 0.123 V | 0.105 V | 18 mV (tight; the boost keeps it fixed) |
| NMOS cascode, quiescent / at the low swing end (out = 0.263 V) | 0.314 / 0.14 V | 0.087 V | 227 / 53 mV |
| PMOS source (xmp*) | 0.175 V | 0.121 V | 54 mV |
| PMOS cascode at the high swing end (out = 0.613 V) | ~0.29 V | 0.105 V | ~190 mV |
| input pair | 0.72 V | 0.084 V | wide |

At ff 125 °C the NMOS stack is the limit: the sinks need ~4 U_T = 0.14 V and the folding node
sits at 0.21 V, so at the low swing end (out = 0.29 V) the cascode has 0.08 V against 0.145 V of
V_DSsat and A0 drops to 74.7 dB. At tt and ss A0 stays above 86 dB over the whole ±0.175 V swing.

## Failures met, with cause and fix

1. **Output common mode 28 mV low, 1.6 µA instead of 1.8 µA** (first cut, half the sink on
   the CMFB). Cause: multi-finger mirrors (ng=2, 3 µm fingers) against the 1 µm unit, and the
   CMFB reference vbn does not match the sink's VGS at its own V_DS. Fix: every mirror is made
   of fingers of the unit's width (ng = number of units); the whole sink is under the CMFB; the
   sink W is trimmed so that out_cm − vcm stays within ±14 mV over the corners.
2. **ff bench collapse (output CM −400 mV) in the phase-margin bench.** Cause: 1 GΩ/10 GΩ
   bias resistors in the bench carried 0.1–1 nA of junction leakage at 125 °C. Fix: 10 MΩ on
   the CMFB replica, 100 MΩ to a VCVS copy of the output for the DC loop.
3. **a0_db = 54.7 dB with plain cascodes.** Two causes: (a) the bench's 100 MΩ DC-feedback
   resistor across Cint1 loaded the output (fixed: it now hangs from a VCVS copy of the
   output); (b) with 0.45 V of output common mode the sink and NMOS cascode each get
   0.12–0.3 V, where the kit's lv NMOS gives gm/gds of 20–60 even at L = 16 µm
   (V_A ≈ 1.5–3 V, simulated at tt and ff). Fix: regulated NMOS cascodes with a PMOS-input boost
   amplifier a side and a PTAT-like fold reference; 87.8 dB at tt.
4. **A0 78.5 dB at ff after the boost.** Cause: output conductance at 125 °C from the drain
   junctions on the output (wide PMOS cascode, CMFB switches: removing the CMFB switches alone
   raised A0 by 27 %). Fix: PMOS cascode 1u/0.5u, CMFB switches 0.2 µm wide, PMOS sources L = 8 µm,
   sinks L = 12 µm: 82.6 dB at ff.
5. **Settling at ff 125 °C: 10–17 µV at 8 µs with a 6 I_u tail (2.0 µA).** Cause: with the
   ideal bias I_u stays 150 nA at 125 °C, while gm = I/(n·U_T) falls with T: loop unity gain
   266 kHz, τ ≈ 0.6 µs. Fix: tail 7 I_u and branches 3.5 I_u (2.35 µA): 0.9 µV. (With the
   6-unit design, I_u = 175 nA gave 1.2 µV and 200 nA 0.6 µV at ff, so a PTAT I_u from the real
   bias would also close it.) Smaller CMFB capacitors took off ~0.1 pF a side on the way.
6. **Settle bench at ff found a spurious operating point** (outputs at vdd, cmc and vbn above
   vdd). Cause: the unbounded VCVS replica of the CMFB equilibrium in the bench forms a loop
   with forward-biased switch junctions. Fix: replica clamped to 0–0.6 V and `.nodeset` at the
   intended bias; the bench's step check (|step| ≥ 250 mV) caught it and printed FAIL.
7. **CMFB start-up from zero took ~40 µs** to come within 10 mV with cs = cc/2. Fix: cs = cc
   (the error halves every cf1/cf2 cycle): within 10 mV of final after about 25 µs at the slot rate (interpolated between the 20 µs and 40 µs samples).

## Open points for the lead

- Current 2.35 µA against the 2.0 µA budget (see failure 5). Going back to a 6-unit tail gives
  2.0 µA and fails the 5 µV settling at ff with the ideal 150 nA bias (10 µV).
- A0 at the low end of the int1 swing at ff 125 °C is 74.7 dB (quiescent 82.6 dB).
- The benches reach the CMFB node through the inner net `x1.cmc` / `x2.cmc`; an extracted or
  renamed OTA must keep that net name.
- Both chop states give the same figures (checked with chop = 0 in a scratch copy); the benches
  use chop = 1.
