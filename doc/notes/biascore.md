# Design notes: bias and core (first cut)

Later change: the four sense gates of the core are now 1/2 um (NMOS/PMOS) instead of 0.3/0.3 um, so that the
sampled dVBE settles at ss 1.08 V (doc/design-notes.md, note 11). The figures below were made with the
0.3/0.3 um gates and were not re-run.

Blocks: `spice/bias.sp`, `spice/core.sp`. Benches: `benches/bias.sp`, `benches/core.sp`.
Every figure below was simulated with `signoff sim` (schematic, nominal models, no mismatch sample).

## Failures met, with cause and fix

1. **I_u and the ideal copy disagreed by 30 %, shown as the bench's mirror current.** Cause: the bench read I_u
   from a unit mirror with its drain at a fixed 0.5 V, and the l = 4 µm devices in weak inversion have
   strong DIBL. Fix: the bench holds each mirror's drain at the diode's own voltage (ideal buffer), and
   the bias compares each gate voltage with the ideal copy (dvb*_mv).
2. **vbpc was 26 mV off the ideal copy (vbpc diode over-fed).** Cause: the unit NMOS mirror feeding it
   had VDS = 0.52 V against its diode's 0.25 V (DIBL). Fix: a cascode (w=4u l=0.5u, gate vbnc) holds the
   mirror's VDS near that of the vbn diode. Remaining error -3 mV at tt 27 °C.
3. **vcm = vbnc + I_u·Rcm went to 0.565 V at ff 125 °C.** Cause: I_u is super-PTAT (rhigh TC, moderate
   inversion), and the vbnc diode (w/l = 1/32) is in moderate inversion, so its VGS *rises* with current.
   Fix: vcm gets its own branch, a unit NMOS diode in weak inversion at I_u/2 plus Rcm; Rcm set so that
   ss −40 and ff 125 °C land symmetric about 0.45 V (Rcm = 2.5 × V(R1) / (I_u/2)).
4. **One-shot start-up failed at ss −40 °C from a zero state.** Cause: with uic, vbp starts at 0, so
   every mirror is on at t = 0 and the sense node x charged at once; the loop then fell back into its
   near-zero state (vbn = 60 mV, 58 pA) where growth is extremely slow at −40 °C, and the one-shot had
   already ended. Fix: a level detector that stays active while the loop is stalled.
5. **Level detector with a long NMOS (gate on vbp) cost 10 nA in pd at tt and 95 nA at ff 125 °C.**
   Cause: gate tunnelling: an lv NMOS with its gate at vdd leaks ≈ 0.9 nA/µm² at tt 27 °C and
   ≈ 10 nA/µm² at ff 125 °C (4 × 0.15 × 20 µm² here); a PMOS leaks about 1000× less.
   Fix: detector on vbn with a weak PMOS pull-up (gate on vcm) against a unit NMOS mirror; the
   start-up NMOS Mst is a two-device stack behind its own pd switch.
6. **Parallel `signoff sim` runs of the same bench lost a corner.** Cause: each run empties the bench's
   folder. Fix: runs of one bench one after the other.

## Measured figures

Bias (`benches/bias.sp`); voltages of the real block, gate voltages as VSG for PMOS.

| corner, temp | I_u nA | vcm V | i_bias µA | t_start µs | t_restart µs | i_pd nA |
|---|---|---|---|---|---|---|
| tt 27 | 152.7 | 0.419 | 0.749 | 4.9 | 5.0 | 0.15 |
| ss −40 (1.08 V) | 73.0 | 0.423 | 0.321 | 15.3 | 15.5 | 0.004 |
| ff 125 (1.32 V) | 411 | 0.476 | 1.97 | 1.0 | 1.1 | 40.2 |
| tt −40 | 98.7 | 0.403 | 0.520 | 19.0 | – | 0.02 |
| tt 125 | 279 | 0.464 | 1.32 | 1.1 | – | 8.0 |
| ss 125 | 206 | 0.464 | 0.865 | 1.1 | – | 1.5 |
| ff −40 | 167 | 0.420 | 0.913 | 15.2 | – | 0.11 |

At tt 27 °C against the ideal copy (same I_u): vbp +1.3 mV, vbn +1.3 mV, vbpc −3.2 mV, vbnc +2.5 mV
(mostly I_u = 152.7 vs 150 nA). In pd: vbp, vbpc = vdd, vbn, vbnc, vcm → vss (< 1 mV).
vcm was not swept over vdd apart from each corner's own supply.

Core (`benches/core.sp`, real bias, 18 DEM states, no mismatch sample):

| corner, temp | ΔVBE mV (all 18 states) | VBE0 V | i_core µA | unit VDS mV | margin over 0.15 V |
|---|---|---|---|---|---|
| tt 27 | 55.00 | 0.616 | 1.38 | 582 | 432 |
| ss −40 (1.08 V) | 42.24 | 0.710 | 0.654 | 368 | 218 |
| ff 125 (1.32 V) | 74.18 | 0.482 | 3.74 | 836 | 686 |
| tt −40 | 42.24 | 0.710 | 0.890 | – | 339 |
| tt 125 | 74.20 | 0.477 | 2.53 | – | 571 |

ΔVBE > 0 in every state at every corner run (R1); spread 0 because no mismatch was sampled.
ΔVBE is 1.2 mV above (kT/q)·ln 8 at 27 °C (53.8 mV): the card's non-ideality, carried by the model.

## Open points

- Bias current 0.75 µA at tt 27 °C against the 0.4–0.5 µA budget: four diodes that each carry I_u
  already need 4 × 150 nA; vcm adds I_u/2, the start-up pull-up ~60 nA. See the hand-back.
- I_u moves 0.48× (ss −40) to 2.7× (ff 125) of its tt value: the OTAs' bandwidth and the active
  current follow it.
- Mismatch samples (`--samples`) of the core's 18 states not yet run.
