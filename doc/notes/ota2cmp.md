# OTA2 and comparator: design notes

Blocks: `spice/ota2.sp` (second-integrator OTA), `spice/cmp.sp` (loop comparator).
Benches: `benches/ota2_pm.sp`, `benches/ota2_settle.sp`, `benches/ota_steps.sp` (real bias) and
`benches/cmp.sp` (ideal bias).

## OTA2

Fully differential single stage. PMOS input pair (w=16u l=4u, bulk to its source), tail of two unit
PMOS from vbp, NMOS unit sinks (w=1u l=4u) under NMOS cascodes (w=1u l=1u) whose gate vnc is an
internal copy of the contract's vbnc (one unit PMOS from vbp into a w=0.5u l=16u diode).
Switched-capacitor CMFB: sense caps 96 fF from each output to cmc, refresh caps 100 fF taking
(vcm, vbn) on cf1 and put across (output, cmc) on cf2; NMOS-only switches. In steady state
cmc − Vocm = vbn − vcm. 0.43 µA at tt.

The input pair runs at a gm/Id of about 20 to 28 per volt, and its 64 µm² of gate a side still
leaves a feedback factor of about 0.6 at the summing node. With the cascoded sinks the pair's gds
sets A0: w=8u l=2u gave 42 dB at ff and w=4u l=4u 48 dB. The vnc cascode leaves each sink a VDS of
about n·UT·ln 32, 90 mV at −40 °C to 155 mV at 125 °C, so the outputs can fall to about 0.22 V (tt)
and 0.32 V (ff 125 °C) before the cascode leaves saturation. With 48 fF refresh caps the leakage of
the off switches would raise the static CM error by (1 + G_leak/G_sc) = 1.3, and the 96 fF sense
caps add about 0.1 pF to each output against the 0.5 pF and integrator load.

Benches (all on the real bias, `spice/bias.sp`, with the modulator's 1 Cu input caps, 4 Cu
integrating caps and gates): `ota2_pm` freezes int2 in its integrating phase (p1, cf1) and breaks
the loop at the OTA pins, with a second copy held at 0.2 V differential (int2's full swing) for
a0_swing_db; `ota2_settle` switches int2 at slot timing with its own SC CMFB and reads a 0.2 V
input step 8 µs after the p2 edge against a line fitted on the held settled value, and gives the
power-down current of a second copy; `ota_steps` steps the CMFB reference by 10 mV.

The following figures are from `signoff sim` of 2026-12-21 on the schematic, without mismatch.

| Figure | tt 1.20 V 27 °C | ss 1.08 V −40 °C | ff 1.32 V 125 °C | Limit |
|---|---|---|---|---|
| ota2_pm.pm_deg | 126.2° | 123.5° | 142.4° | ≥ 60° |
| ota2_pm.gbw_khz (loop crossover) | 2007 | 1079 | 5351 | |
| ota2_pm.a0_db | 52.5 | 47.4 | 48.4 | ≥ 40 dB |
| ota2_pm.a0_swing_db (0.2 V differential) | 51.8 | 47.1 | **38.8** | (≥ 40 dB) |
| ota2_pm.i_ota2_ua | 0.445 | 0.203 | 1.29 | |
| ota2_settle.step_mv (0.2 V × 1 Cu / 4 Cu) | −49.5 | | | |
| ota2_settle.settle_err_rel at 8 µs | 7.0e-8 | | | ≤ 1e-3 |
| ota2_settle.cm_err_mv | +5.7 | | | |
| ota2_settle.i_pd_na | 0.002 | | | |
| ota_steps.cmfb2_overshoot_pct | 0.41 | 0.27 | 0 | ≤ 10 % |
| ota_steps.cmfb2_settle_us | 113 | 113 | 138 | ≤ 250 µs |

The phase margin is above 90° because the on-resistance of the input gates puts a zero in the
feedback factor near the crossover. The settle bench was run at tt only.

Start-up of the CM from a zero state (scratch run, not a bench: CMFB phases toggling once per slot
as in WAKE, integrator in reset, everything from 0 V with `uic`): the output CM is within 10 mV of
its final value after about 10 µs (tt, ss) and 15 µs (ff).

Not met / open:
- At ff 125 °C the gain at the full ±0.35 V differential swing is 39.4 dB (at the CM point 49.8 dB).
  The low output (0.275 V) needs the sink and its cascode each saturated, ~0.15 V apiece at 125 °C
  in weak inversion: 0.30 V > 0.275 V, so the cascode is in triode there. Not fixable with this
  topology at a 0.45 V common mode; the step gain error at ff (2.8 % for a 0.1 V step) shows it.
  int2's errors are shaped by int1's gain, so the model (R9) should take OTA2's gain as a function of
  its output swing at ff rather than one number.
- Output CM sits 4–7 mV off vcm: the tail (Vds ≈ 0.4–0.7 V) and the cascoded sinks don't carry
  exactly the unit current at cmc = vbn; the SC loop turns that into a CM offset of the same size
  as the gate-voltage difference. Within the wake budget's 10 mV but not zero.

### Failures met

1. **A0 = 35 dB with plain NMOS sinks.** Cause: the lv NMOS unit (w=1u l=4u) has gds 65–80 nS at
   150 nA (VA ≈ 2 V, from the halo implants; w=2.5u l=10u was worse, 82 nS). Fix: cascode the
   sinks. A0 became 54 dB.
2. **Output CM 57–95 mV low at ff 125 °C.** Cause: the CMFB switches were transmission gates; the
   PMOS halves' drain-to-n-well leakage (1.2 V reverse bias at 125 °C) put ≈ 160 pA into the floating
   cmc node, while 48 fF refresh caps at 40 kHz correct only ≈ 4 nS worth (2 C_r f_s): the outputs walked down
   until the loop balanced far from vcm. The refresh cap's top plate, left floating between phases,
   rose 75 mV in 3.5 µs the same way. Fix: NMOS-only switches (every node is 0.1–0.65 V; with the
   gate at vdd they pass it, weakly at ss, but only 100 fF in a 9 µs phase) and refresh caps doubled
   to 100 fF (SC conductance 8 nS against 0.6 nS of channel leakage per off switch). ff CM error
   −57 → −4 mV. cf1b/cf2b are now unused.
3. **AC operating point wrong at ss.** Cause: 1 TΩ across Cint to fix the DC point let the input
   pair's gate leakage (≈ 0.3 pA) lift the input CM by 0.2 V, the tail went into triode and the
   unity-gain frequency halved. Fix: 10 GΩ (corner 10 Hz, two decades below anything measured).
4. **Settling error 1.4e-3 at ff.** Cause: not settling; the reference (the value at the end of
   the 46 µs hold) included a slow linear CM-driven drift, since the CMFB gets no refresh in that
   artificial hold. Fix: fit the settled line on 130–159.5 µs and extrapolate it back. 1.9e-5.
5. **Cascode at vcm lost the gain below 0.43 V at ff.** Cause: with its gate at vcm = 0.45 V the
   cascode source sat at 0.29 V at 125 °C (vbn is only 0.14 V there), so the cascode left saturation
   for outputs under ~0.43 V: a0_swing 39 dB, and cm errors. Fix: cascode gate at an internal vbnc
   copy (tracks vbn over temperature); costs one unit current (+150 nA).

## Comparator

PMOS-input StrongARM (inputs at 0.35–0.55 V: an NMOS pair would be sub-threshold at ss −40 °C),
tail w=1u l=0.5u, input pair w=2u l=0.2u, latch nodes precharged to vss while clk is low; two
identical clk-gated NAND2s on the latch outputs; NAND SR latch; rst pulls both latch outputs low
and, through rstb, forces qb = 1 → q = 0. The PMOS pair sees Vsg = vdd − Vcm ≥ 0.53 V at 1.08 V.
No static current flows, because in precharge the tail is off and every latch node is at vss, and
the clk gating adds no standby leakage (each NAND2 output is high with two off NMOS in series).

Bench: clk high in slot 15 of every 25 µs cycle; inputs through 0.5 pF (10 MΩ to the source for DC,
so each input floats during a decision); eight decisions: CM 0.45/0.35/0.35/0.45/0.45/0.55/0.55/0.45 V
with vid = +,−,+,−,+,−,+,+ 0.5 mV, so q must change at every decision; q read 0.9 µs after clk has
fallen (the hold is checked too); rst at the start and before the last decision (q = 0, qb = 1 read
with clk low); mean current over six decisions (25–175 µs); standby current over 30–45 µs (clk and
rst low = power-down state); kickback on the floating inputs around a decision.

| Figure | tt 1.20 V 27 °C | ss 1.08 V −40 °C | ff 1.32 V 125 °C | Target |
|---|---|---|---|---|
| pass_count / fail_count (8 decisions + rst + delay) | 8 / 0 | 8 / 0 | 8 / 0 | all pass |
| t_dec_ns (clk 50 % to q 50 %, worst of 8) | 3.0 | 8.0 | 1.8 | < 1562 |
| i_cmp_na (mean, one decision per 25 µs) | 2.4 | 1.5 | 16.0 | ≤ 100 |
| i_idle_na (clk, rst low = power-down) | 0.15 | 0.02 | 10.4 | small |
| kick_diff_mv (input difference disturbed) | 0.66 | 0.57 | 0.71 | small |
| kick_cm_mv | 5.3 | 3.5 | 7.0 | small |

The differential kick appears after the latch has resolved (no mismatch is simulated, so before it
the kick is common mode). No mismatch or noise is simulated; offset is suppressed by the loop gain.

Crossings, run once outside CI (cmp bench, 2026-12-21): at ss −40 °C with 1.32 V, ff 125 °C with
1.08 V, ss −40 °C with res and cap bcs, and ff 125 °C at 1.32 V with res and cap wcs, every one of
the eight decisions was right and rst forced q low (decision times 3, 2.9, 8 and 1.8 ns; mean
current 2.2, 12.8, 1.5 and 16.0 nA).

### Failures met

1. **Every decision gave q = 1.** Cause: the NOR SR latch hung directly on the StrongARM outputs
   loaded them unequally (one drove a NOR3, the other a NOR2) and with a state-dependent Miller
   load: far more than 0.5 mV of offset. Fix: two identical gates on the latch outputs, both in the
   same state at the start of each decision; SR latch behind them.
2. **'Timestep too small' at the input node (ss, then ff).** Cause: B sources driving the floating
   input capacitors during regeneration. Fix: plain independent sources in series (CM + ±vid/2).
   (A 1 kΩ series resistor first tried did not cure it at ff and was removed.)
3. **q flipped at the falling clk edge (ff with the NOR latch, tt with the NAND latch).** Cause:
   numerical — the latch was fully resolved (rails) and flipped within one solver step; with a 2 ns
   maximum step it never happens (checked at tt; the ff case with the old NOR latch was not re-run).
   Fix: the bench uses a 2 ns maximum step, and reads q after clk has fallen, which the first bench
   (reading q before the fall) did not, so it had passed a wrong hold. The NAND2s are also gated
   by clk, so a precharge glitch could not reach the SR latch anyway.
4. **30 nA standby at ff 125 °C.** Cause: minimum-L lv PMOS leak ≈ 18 nA/µm off (the NAND SR latch
   has two in parallel off), plus unstacked inverter NMOS and a w=2u l=0.3u tail. Fix: L = 0.5u on
   logic PMOS and tail (w=1u), stacked NMOS in the clock and rst inverters: 10 nA.
5. **13–18 mV common-mode kickback.** Cause: input pair w=4u l=0.3u; the tail node jumps ~0.6 V at
   each clk edge into Cgs. Fix: w=2u l=0.2u: 3.5–7 mV; delay still ≤ 8 ns.

## Interface notes

- ota2 uses vcm only as the CMFB reference; vbnc is not in its port list, so it builds its own
  (+150 nA). If vbnc is routed to ota2, xmb/xmd go and the current falls to 0.28 µA.
- ota2 ignores cf1b/cf2b (NMOS-only switches; see failure 2). In power-down (all controls low)
  cmc floats and is pulled toward vss by junction leakage; the tail is off, so nothing conducts.
- cmp: rst must come with clk low for the bench's guarantee (it also wins if it overlaps clk: both
  latch outputs are then pulled low, at the cost of a brief fight with the tail).
- The modulator's own switches touching floating nodes (summing nodes, sampling caps) will see the
  same ff 125 °C PMOS junction leakage as OTA2's CMFB did: ≈ 0.1 nA per small PMOS junction.
