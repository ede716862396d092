# Bias and core: design notes

Blocks: `spice/bias.sp`, `spice/core.sp`. Benches: `benches/bias.sp`, `benches/startup.sp`,
`benches/core.sp`, and `benches/wake.py` for the wake-up of the whole macro. Every figure below was
simulated with `signoff sim`, nominal models and no mismatch sample apart from section 5, on the
schematics apart from the core in the start-up, wake, ipd and model runs, which signoff took from
its drawing (section 3).

## 1. Bias design

The reference is a beta multiplier in weak inversion. M1, the vbn diode, has the unit W/L. M2 has
eight times that W/L with R1 (rhigh, 138 µm) under its source, and the vbp diode has the unit W/L,
so I_u = ΔVGS/R1 with ΔVGS near n·UT·ln 8. Both devices that would otherwise see the supply are
cascoded: an NMOS cascode on vbnc holds the drain of M2, and a PMOS cascode on vbpc holds the drain
of the PMOS mirror that feeds the vbn diode. The reference current then moves by less than
1 % from 1.08 to 1.32 V. vbnc and vbpc are the contract's cascode diodes (w = 0.5 µm, l = 16 µm),
each fed by one unit mirror, the vbpc branch through a cascoded NMOS mirror.

M1, M2, the vbp diode and the mirror into M1 are arrays of unit devices (w = 1 µm, l = 4 µm), four
in series and four in parallel (M2 32 in parallel). A threshold mismatch between the devices that
set the emitter current moves VBE0 by ΔVT/n (the vbp diode against the core's unit sources) or
ΔVT/(n·ln 8) (M1 against M2, and the two PMOS), which does not scale with temperature and is
therefore not removed by the α-trim (R38). Sixteen units cut the threshold spread of each device to
a quarter (section 5). A single w = 4 µm, l = 16 µm device has the same W/L but not the unit's
threshold, so unit mirrors on its gate carry a different current (doc/design-notes.md, note 51).

vcm comes from a replica branch at I_u/2: the gate-source voltage of a follower replica, the drop on
Rcm (rhigh, 5.5 × R1) and the gate-source voltage of a unit NMOS diode. An NMOS follower of the same
size and current, with a sink of I_u/2, copies the replica onto vcm. The follower charges the
4 pF on vcm (2 pF in the bias, 2 pF in the modulator) with microamperes at wake-up, where the branch
current alone needed about 50 µs at ss −40 °C. A 0.3 pF MIM capacitor on the follower's gate keeps
vcm from following the overshoot of I_u just after start-up.

The start-up senses vbn. A weak PMOS pull-up Mu (gate on vcm, 0.15/200 µm) fights a unit NMOS
mirror Md (gate vbn) on node z. While the loop is dead, vcm and vbn are at vss,
z rises and two stacked long NMOS pull vbp and vbpc down, each behind its own pd switch. Once the
loop runs, Md holds z at a few millivolts, which puts Mu's current at about a quarter of I_u or less
(section 3). Without
the pull-down on vbpc the PMOS cascode would stay off after power-down, where vbpc is clamped to
vdd, and the loop would grow from leakage alone.

In power-down (pd = 1) a PMOS switch under the top device of every branch opens it, the PMOS clamps
hold vbp and vbpc at vdd, and narrow NMOS clamps pull vbn, vbnc, vcm and the replica to vss. The
start-up is cut by its own pd switches, so it never fights the clamps.

The following table gives the branches and their currents.

| Branch | Current |
|---|---|
| vbp diode, M2, R1 | I_u |
| unit mirror into the vbn diode | I_u |
| vbnc diode | I_u |
| vbpc diode | I_u |
| vcm replica | I_u/2 |
| vcm follower and sink | I_u/2 |
| start-up pull-up Mu | about I_u/4 at 1.32 V and −40 °C, less elsewhere |

## 2. Bias figures

The following table gives the bias bench (`benches/bias.sp`, `signoff sim` of 2026-12-22 00:29 UTC
at commit 91181ec) at each corner's own supply: the reference current, vcm, the start-up node once
settled, the supply current of the block, the start-up time from a zero state and after power-down
(to within 10 %, with pd edges of 1 µs), and the current in power-down.

| Corner, temp | I_u nA | vcm V | z mV | i_bias µA | t_start µs | t_restart µs | i_pd nA |
|---|---|---|---|---|---|---|---|
| tt −40 | 101.7 | 0.399 | 3.28 | 0.547 | 4.9 | 5.4 | 0.0400 |
| tt 27 | 158.2 | 0.419 | 2.06 | 0.840 | 4.6 | 5.2 | 0.218 |
| tt 125 | 294.9 | 0.474 | 1.14 | 1.543 | 4.1 | 2.6 | 9.41 |
| ss −40 | 77.6 | 0.418 | 1.08 | 0.388 | 6.5 | 7.1 | 0.00871 |
| ss 27 | 120.8 | 0.433 | 0.75 | 0.595 | 5.0 | 5.7 | 0.0252 |
| ss 125 | 222.9 | 0.475 | 0.48 | 1.073 | 4.0 | 3.4 | 2.15 |
| ff −40 | 142.8 | 0.384 | 5.52 | 0.768 | 4.2 | 4.7 | 0.164 |
| ff 27 | 223.8 | 0.412 | 3.37 | 1.185 | 3.8 | 4.4 | 1.82 |
| ff 125 | 418.3 | 0.477 | 1.86 | 2.203 | 5.1 | 3.4 | 45.2 |

The arrays moved I_u at tt by +7 % at −40 °C and −4 % at 125 °C against the single unit devices (94.7,
154.9 and 306.1 nA at tt, 70.5 and 227.0 nA at ss −40 and 125 °C, 136.0 and 440.6 nA at ff −40 and
125 °C, commit 5f44021). I_u still rises 2.9 times from −40 to 125 °C at tt, against 1.71 for a
PTAT current (R28, doc/design-notes.md, notes 48 to 50). The larger gates on vbp and vbn slow the
start-up from about 2 µs to 4-7 µs.

The drains of the loop's devices sit well clear of the supply. At ss −40 °C M2 has 72 mV of VDS
(3.6 UT, enough for weak-inversion saturation) and the mirror into the vbn diode 151 mV of VSD,
and at ff 125 °C they have 281 and 541 mV. The follower copies the replica within 13 mV (vcm − vcmr
from −6.6 mV at ss −40 °C to +12.2 mV at ff 125 °C). A unit NMOS mirror on vbn carries 3 to 11 %
more than I_u cold (86.0 nA for 77.6 nA at ss −40 °C) and within 3 % hot. The whole macro in
power-down (`ipd`, ff 125 °C, 2026-12-22 00:18 UTC, the same circuit at commit 37f038e) draws
1.627 µA, 0.085 µA of it from vdda. The running macro (`iact`, commit 91181ec) draws 5.21 µA from
vdda and 6.97 µA in all at tt 27 °C (run of 2026-12-22 00:22-00:30 UTC), and 9.74 µA from vdda at
tt 125 °C with both supplies at 1.32 V (00:30-00:36 UTC), against 10.09 µA before the arrays.

A second bias in the same bench runs from a supply held at 1.08 V and then ramped to 1.32 V, with
a unit PMOS into one npn13G2 standing for one device of the core's eight-unit side. The following
table gives the change of I_u, of that VBE and of vcm from 1.08 to 1.32 V, and the start-up node at
1.32 V.

| Corner, temp | I_u at 1.08 V nA | ΔI_u % | ΔVBE mV | Δvcm mV | z at 1.32 V mV |
|---|---|---|---|---|---|
| tt −40 | 101.5 | 0.25 | 0.27 | 5.1 | 5.42 |
| tt 27 | 158.0 | 0.15 | 0.23 | 6.0 | 3.31 |
| tt 125 | 294.4 | 0.25 | 0.25 | 8.4 | 1.80 |
| ss −40 | 77.6 | 0.64 | 0.35 | 6.0 | 4.68 |
| ss 27 | 120.8 | 0.33 | 0.28 | 6.6 | 2.90 |
| ss 125 | 222.9 | 0.31 | 0.27 | 8.8 | 1.63 |
| ff −40 | 142.6 | 0.14 | 0.25 | 4.7 | 5.52 |
| ff 27 | 223.6 | 0.11 | 0.22 | 5.7 | 3.37 |
| ff 125 | 417.1 | 0.29 | 0.26 | 8.5 | 1.86 |

Before the cascodes, I_u went from 73.0 to 83.1 nA and VBE0 moved +2.85 mV from 1.08 to 1.32 V at
ss −40 °C (first-cut review, R18), part of it from the start-up that did not release (R13). The
ΔVBE above is that of one unit into one BJT, so the core's own supply sensitivity, through the
drain voltage of its unit sources, is not in it. vcm still moves about 6 mV (cold) to 10 mV (hot)
over the range, through the follower's drain voltage.

Mu's current can be read from z: Md is a unit mirror of vbn in weak inversion, so
I_Mu/I_u = 1 − exp(−z/UT). The largest z is 5.5 mV at 1.32 V and −40 °C (UT = 20.1 mV), a ratio
of 0.24. Before the start-up was reworked z was 310 mV there and the ratio about 1 (R13).

## 3. Start-up

The `startup` bench (`benches/startup.sp`) runs the bias inside the analog macro (`namib_analog`),
so vbp, vbn, vbpc, vbnc and vcm carry the core, both OTAs, the comparator and the modulator's
switches and capacitors. The controls are held as in WAKE (integrators in reset, DEM pointer 0,
every phase open). Every node starts at zero with the supply up and pd low, then pd is raised at
60 µs and released at 80 µs with 1 µs edges. t_settle_us is the later of the two times at which the
reference current last leaves 1 % of its final value (locked row bias_startup, at most 20 µs), and
z_mv the start-up node once settled (startup_node_low, at most 50 mV). The following table gives the
runs of 2026-12-22 00:14-00:16 UTC (commit 37f038e, the circuit of 91181ec) at each corner's own
supply. The four crossings of supply and corner were not re-run.

| Corner, temp, supply | t_settle µs | from zero µs | from pd µs | z mV | I_u nA | vcm V | vcm overshoot mV |
|---|---|---|---|---|---|---|---|
| tt −40, 1.2 V | 13.6 | 13.2 | 13.6 | 3.29 | 101.6 | 0.399 | 316.3 |
| tt 125, 1.2 V | 9.2 | 9.2 | 7.1 | 1.14 | 294.6 | 0.474 | 2.3 |
| ss −40, 1.08 V | 15.8 | 15.3 | 15.8 | 1.08 | 77.5 | 0.418 | 35.7 |
| ss 125, 1.08 V | 10.1 | 5.3 | 10.1 | 0.48 | 222.8 | 0.475 | 3.6 |
| ff −40, 1.32 V | 11.8 | 11.5 | 11.8 | 5.53 | 142.7 | 0.383 | 490.9 |
| ff 125, 1.32 V | 11.3 | 11.3 | 9.0 | 1.87 | 417.4 | 0.477 | 0.0 |

The 1 % settling is set by the loop's tail, not by the start-up, which lets go within a few µs of
the pd edge. The tail is longer than before the arrays (ss −40 °C 15.8 µs against 11.2 µs), since
vbp and vbn now carry 64 µm² of gate each. vcm overshoots at −40 °C, most at ff, because I_u
overshoots while vbp recovers from the start-up's pull and the follower sinks only I_u/2. With the
slower vbn diode the overshoot reaches 491 mV at ff −40 °C (80 mV before). It has decayed by busy,
since every wake row is met (section 4, doc/design-notes.md, note 52). In these runs, and in the wake runs below, signoff took
the core from its drawing (its extracted netlist), since the core has a layout in
`signoff/namib.toml`.

## 4. Wake-up

The `wake` bench (`benches/wake.py`) runs the analog macro with the controller co-simulated and
compares the front end in slot 0 of the first DECIDE cycle (busy rises) with the same slot one
DECIDE later. WAKE lasts 24 slots. In it the integrators are held in reset, only the bottom-plate
phases p1d and p2d run, and cf1 and cf2 alternate at the slot rate. While running, cf1 takes the
first half of slot 0, when vcm has recovered from the kick of p1. t_wake_us is the time from pd
release to busy, or one conversion (4.175 ms) more when any settle figure at busy is outside its
row (wake_dvbe_settled 20 µV, wake_vbe0_settled 1 mV, wake_cm1_settled and wake_cm2_settled 10 mV,
wake_vcm_settled 2 mV). The following table gives the runs of 2026-12-22 00:29-00:31 UTC at commit
91181ec.

| Corner, temp | t_wake µs | busy µs | ΔVBE µV | VBE0 mV | cm1 mV | cm2 mV | vcm mV |
|---|---|---|---|---|---|---|---|
| tt −40 | 39.5 | 39.5 | 0.1 | 0.007 | 0.23 | 0.03 | 0.19 |
| tt 125 | 39.5 | 39.5 | 5.1 | 0.010 | 0.04 | 0.44 | 0.20 |
| ss −40 | 39.5 | 39.5 | 0.2 | 0.008 | 0.67 | 0.39 | 0.01 |
| ss 125 | 39.5 | 39.5 | 6.8 | 0.004 | 0.55 | 0.47 | 0.15 |
| ff −40 | 39.5 | 39.5 | 0.2 | 0.014 | 0.95 | 1.32 | 0.09 |
| ff 125 | 39.5 | 39.5 | 15.4 | 0.018 | 1.95 | 1.55 | 0.23 |

Every settle row is met at the six points. ΔVBE at ff 125 °C is the closest, 15.4 µV against 20 µV:
at 125 °C the ΔVBE of slot 0 still carries a residue of the slot before it, which the 1-unit side
works off with a gm of I_u/UT (doc/design-notes.md, note 50).

## 5. Mismatch of VBE0

After the one-point α-trim at 30 °C, a spread of VBE0 that scales as the absolute temperature is
removed exactly, and a spread that does not scale is left as an error that grows away from 30 °C
(R38). The following table gives the 3σ spread of VBE0 (the mean over the nine DEM states) of the
bias and the core alone, DC at ss, 12 fixed-seed mismatch samples, with the mismatch switched on in
one device group at a time (a review deck through `signoff sim --samples 12`, mm_ok set per
instance in a copy of the two cells, a deck that is not in the repository). The runs are of
2026-12-22 00:10 UTC at commit 5f44021 and 00:13 UTC on the arrays of commit 37f038e.

| Group with mismatch | 5f44021, 30 °C mV | 5f44021, 125 °C mV | ratio | arrays, 30 °C mV | arrays, 125 °C mV | ratio |
|---|---|---|---|---|---|---|
| vbp diode and mirror into M1 | 2.158 | 2.076 | 0.96 | 0.500 | 0.526 | 1.05 |
| M1 and M2 | 3.215 | 2.929 | 0.91 | 0.519 | 0.554 | 1.07 |
| R1 | 0.439 | 0.625 | 1.42 | 0.438 | 0.620 | 1.42 |
| core unit sources | 0.361 | 0.324 | 0.90 | 0.356 | 0.326 | 0.92 |
| core npn13G2 | 2.108 | 2.814 | 1.33 | 2.108 | 2.814 | 1.33 |

The PMOS and NMOS of the loop carried the temperature-independent part. With sixteen units each it
falls to about a quarter, and together with the core's unit sources it comes to about 0.8 mV (3σ,
root sum of squares) against 2.8 mV from the core's npn13G2 at 125 °C, which scales as PTAT.

The following table gives the model bench at ss (`signoff sim signoff/namib.toml model --corner ss
--at temp=30,125 --samples 40`, 40 samples of the full front-end mismatch, model fed by the extracted
core): the spread of vbe0_mean_v, its scaling from 30 to 125 °C against the PTAT ratio 1.313, and
the trimmed error at 125 °C. Before is the run of 2026-12-21 23:36-23:40 UTC at commit 5f44021 with
its own constants, after the run of 2026-12-22 00:21-00:23 UTC at commit 91181ec (also at −40 °C),
whose constants were refitted on this bias (`make constants`).

| Run | VBE0 3σ at 30 °C mV | VBE0 3σ at 125 °C mV | ratio | trimmed error at 125 °C, mean °C | 3σ °C | mean ± 3σ °C |
|---|---|---|---|---|---|---|
| before, 5f44021 | 3.675 | 3.877 | 1.055 | +0.265 | 0.669 | −0.404 … +0.935 |
| after, 91181ec | 2.157 | 2.766 | 1.282 | +0.353 | 0.412 | −0.059 … +0.766 |

The spread now scales within 2.4 % of PTAT, and the 3σ of the trimmed error at 125 °C falls by
38 %. The mean at 125 °C is the nominal circuit's own error against its fitted constants
(model_nominal 0.33 °C, 0.32 °C before). The same run gives −0.049 … +0.170 °C at ss −40 °C,
and the run of 2026-12-22 00:28 UTC at ff 125 °C gives −0.357 … +0.733 °C (mean +0.188, 3σ 0.545,
VBE0 3σ 3.10 mV).

## 6. Failures met, with cause and fix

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
7. **The bias and startup benches stopped now and then on "timestep too small"** at the release of
   pd (node vbp, or a core BJT at −40 °C), and once in a stack of eight series PMOS that formed Mu.
   Fix: pd edges of 1 µs in both benches, KLU in both, a largest step of 0.1 µs in the bias bench,
   and Mu as one 0.15/200 µm device. The bias's own failures of this cut (start-up, vcm, supply
   sensitivity, the wake common modes) are notes 20 to 24 of doc/design-notes.md.

## 7. Core

Each unit source of the core is three times the bias's unit (w = 3 µm, l = 4 µm), so the core's
emitter current is 3 I_u a unit and stays PTAT. The following table gives the core bench
(`benches/core.sp`, 18 DEM states, no mismatch sample) on the drawn core with the PTAT bias
(`signoff sim signoff/namib.toml core`, 2026-12-22): tt and ss at commit d4cb86c (runs
build/sim/core_tt_27 and core_ss_-40), ff at commit a003c03 with the longer vq clamp of
doc/design-notes.md note 55 (run build/sim/core3_ff_125). The sample error is the bench's ΔVBE
error at the bottom-plate edges.

| corner, temp | ΔVBE mV (all 18 states) | VBE0 V | i_core µA | unit VSD mV | margin over 0.15 V | sample error µV |
|---|---|---|---|---|---|---|
| tt 27 (1.2 V) | 55.00 | 0.632 | 2.52 | 564 | 414 | 0.0 |
| ss −40 (1.08 V) | 42.23 | 0.730 | 1.76 | 346 | 196 | 0.0 |
| ff 125 (1.32 V) | 73.99 | 0.482 | 3.69 | 837 | 687 | 6.1 |

With units of I_u alone (commit fe600bd, run build/sim/core_ff0) the same bench gave at ff 125 °C
a sample error of 16.5 µV, i_core 1.35 µA and VBE0 0.446 V. The cause, the leakage of the
modulator's sampling network into the 1-unit side at 125 °C, is in doc/design-notes.md note 53.

The three-fold unit current draws 18 I_u more in the core. At commit 4415d7b the
vdda current at tt 125 °C and 1.32 V is 6.71 µA (iact, run build/sim/iact3_125), against 4.58 µA
with units of I_u. The wake bench's ΔVBE error at busy is at most 15.6 µV (ff 125 °C, every corner
at −40 and 125 °C, run build/sim/wake3 on the same circuit), within the 20 µV of wake_dvbe_settled.

ΔVBE > 0 in every state at every corner run (R1); spread 0 because no mismatch was sampled.
ΔVBE is 1.2 mV above (kT/q)·ln 8 at 27 °C (53.8 mV): the card's non-ideality, carried by the model.
The core's npn13G2 run with self-heating off (selft = 0). By hand estimate the eight-unit side
dissipates at most 8 × 0.45 µA × 0.5 V = 1.8 µW at ff 125 °C, about 0.2 µW a device, which at a few 10⁴ K/W is
a few mK, the same on both sides within a swap.

## 8. Open points

- I_u still rises 2.9 times from −40 to 125 °C at tt (section 2), so the vdda current at 125 °C is
  about twice that at 27 °C (9.74 µA at tt 125 °C and 1.32 V, section 2, R28). A PTAT bias from an npn pair on an rppd R1 halves it (4.58 µA
  from vdda at tt 125 °C and 1.32 V), but with it ΔVBE at ff 125 °C is 39.8 µV from settled at busy
  (wake_dvbe_settled, 20 µV). The 1-unit side of the core has to settle faster at 125 °C before
  I_u can fall there (doc/design-notes.md, notes 48 to 50).
- vcm overshoots by up to 491 mV at ff −40 °C after pd release (section 3), since the arrayed vbn
  diode is slower. A larger capacitor on the follower's gate removes it but leaves vcm unsettled at
  busy at ss (note 52).
- vcm spans 0.383 V (ff −40 °C) to 0.477 V (ff 125 °C).
- The bias draws 0.84 µA at tt 27 °C.
- Mismatch samples (`--samples`) of the core's 18 states not yet run.
