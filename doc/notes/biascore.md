# Bias and core: design notes

Blocks: `spice/bias.sp`, `spice/core.sp`. Benches: `benches/bias.sp`, `benches/startup.sp`,
`benches/core.sp`, and `benches/wake.py` for the wake-up of the whole macro. Every figure below was
simulated with `signoff sim`, nominal models and no mismatch sample apart from section 5, on the
schematics apart from the core in the start-up, wake, ipd and model runs, which signoff took from
its drawing (section 3).

## 1. Bias design

The reference is a ΔVBE loop of npn13G2 transistors. Q1, one npn13G2 as a diode, sits under one PMOS
mirror, and Q2, eight npn13G2 in parallel with their emitters on R1 (rppd, 1175 µm), sits under the
vbp diode, with Q2's base on Q1. The loop holds both branches at I_u, so R1 carries UT·ln 8 and
I_u = UT·ln 8/R1. rppd moves by +170 ppm/K, so I_u is PTAT within a few per cent and rises 1.59 to
1.68 times from −40 to 125 °C (1.71 for an ideal PTAT current). Every other block is a multiple of
I_u. The area mismatch of the pair moves I_u by a temperature-independent ratio, which moves the
core's VBE0 by a PTAT amount that the α-trim removes (section 5).

The vbp diode and the mirror into Q1 are w = 4 µm, l = 16 µm PMOS with cascodes on vbpc, so that both
see the same VSD and the loop moves by less than 0.5 % from 1.08 to 1.32 V. vbp is taken at the
cascode's drain. vbn is a unit NMOS diode fed by a cascoded unit mirror, and vbnc and vbpc are the
cascode diodes (w = 0.5 µm, l = 16 µm), each fed by one unit mirror, the vbpc branch through a
cascoded NMOS mirror. The core's unit sources are three times the bias's unit (section 7).

vcm comes from a replica branch at I_u/2: the gate-source voltage of a follower replica over that of
one long NMOS diode (w = 0.5 µm, l = 128 µm), which sits above its zero-temperature-coefficient point,
so vcm rises about 0.1 V from −40 to 125 °C. An NMOS follower of the same size and current, with a
sink of I_u/2, copies the replica onto vcm. The follower charges the 4 pF on vcm (2 pF in the bias,
2 pF in the modulator) with microamperes at wake-up. A 0.3 pF MIM capacitor on the follower's gate
keeps vcm from following the overshoot of I_u just after start-up.

The start-up senses vbn. A weak PMOS pull-up Mu (gate on vcm, 0.15/200 µm) fights a unit NMOS
mirror Md (gate vbn) on node z. While the loop is dead, vcm and vbn are at vss, z rises, and two
stacked long NMOS pull vbp and vbpc down, each behind its own pd switch. Once the loop runs, Md holds
z at a few millivolts, which puts Mu's current at about a third of I_u or less (section 2).

In power-down (pd = 1) a PMOS switch under the top device of every branch opens it, the PMOS clamps
hold vbp and vbpc at vdd, and narrow NMOS clamps pull vbn, vbnc, vcm, Q1's node and the replica to
vss. The clamp on Q1's node is 8 µm long, because a short one leaked out of Q1 at ff 125 °C and took
I_u off PTAT (doc/design-notes.md, note 55). The start-up is cut by its own pd switches, so it never
fights the clamps.

The following table gives the branches and their currents.

| Branch | Current |
|---|---|
| vbp diode, Q2, R1 | I_u |
| mirror into Q1 | I_u |
| unit mirror into the vbn diode | I_u |
| vbnc diode | I_u |
| vbpc diode | I_u |
| vcm replica | I_u/2 |
| vcm follower and sink | I_u/2 |
| start-up pull-up Mu | about I_u/3 at 1.32 V and −40 °C, less elsewhere |

## 2. Bias figures

The following table gives the bias bench (`benches/bias.sp`) at each corner's own supply: the
reference current, vcm, the start-up node once settled, the supply current of the block, the
start-up time from a zero state and after power-down (to within 10 %, with pd edges of 1 µs), and
the current in power-down. The tt rows are the `signoff sim` of 2026-12-22 01:27 UTC and the ss and
ff rows that of 01:39 UTC, both on the circuit of commit a003c03.

| Corner, temp | I_u nA | vcm V | z mV | i_bias µA | t_start µs | t_restart µs | i_pd nA |
|---|---|---|---|---|---|---|---|
| tt −40 | 81.6 | 0.416 | 3.99 | 0.490 | 3.8 | 4.4 | 0.0683 |
| tt 27 | 103.6 | 0.449 | 2.64 | 0.624 | 3.4 | 4.1 | 0.203 |
| tt 125 | 135.0 | 0.511 | 1.76 | 0.825 | 3.4 | 1.7 | 7.81 |
| ss −40 | 71.4 | 0.428 | 1.18 | 0.413 | 3.7 | 4.2 | 0.0346 |
| ss 27 | 91.2 | 0.458 | 0.82 | 0.538 | 3.8 | 4.5 | 0.0483 |
| ss 125 | 119.7 | 0.518 | 0.57 | 0.732 | 3.8 | 3.0 | 2.65 |
| ff −40 | 96.4 | 0.405 | 7.80 | 0.578 | 3.4 | 4.0 | 0.176 |
| ff 27 | 121.0 | 0.442 | 5.21 | 0.725 | 3.0 | 3.8 | 1.37 |
| ff 125 | 153.7 | 0.469 | 4.12 | 0.940 | 3.3 | 1.5 | 31.5 |

I_u rises 1.65 (tt), 1.68 (ss) and 1.59 (ff) times from −40 to 125 °C. With the MOS beta multiplier
on rhigh of commit 5f44021 it rose 3.2 times (94.7, 154.9 and 306.1 nA at tt), and the vdda current
of the running macro at tt 125 °C and 1.32 V was 10.09 µA. The drop on R1 is 42.2, 54.9 and
74.0 mV at −40, 27 and 125 °C (UT·ln 8 is 41.8, 53.8 and 71.3 mV). The drains sit clear of the
supply: at ss −40 °C Q2 has 567 mV of VCE, the mirror into Q1 373 mV of VSD and the mirror into the
vbn diode 152 mV. The follower copies the replica within 12 mV (vcm − vcmr from −4.4 mV at ss −40 °C
to +11.4 mV at ff 125 °C).

A second bias in the same bench runs from a supply held at 1.08 V and then ramped to 1.32 V, with
a unit PMOS into one npn13G2 standing for one device of the core's eight-unit side. The following
table gives the change of I_u, of that VBE and of vcm from 1.08 to 1.32 V, and the start-up node at
1.32 V (same runs).

| Corner, temp | I_u at 1.08 V nA | ΔI_u % | ΔVBE mV | Δvcm mV | z at 1.32 V mV |
|---|---|---|---|---|---|
| tt −40 | 81.5 | 0.08 | 0.23 | 4.4 | 6.81 |
| tt 27 | 103.6 | 0.08 | 0.21 | 5.4 | 4.42 |
| tt 125 | 134.8 | 0.20 | 0.23 | 7.7 | 2.89 |
| ss −40 | 71.4 | −0.13 | 0.19 | 4.3 | 5.50 |
| ss 27 | 91.2 | 0.00 | 0.18 | 5.5 | 3.56 |
| ss 125 | 119.7 | 0.14 | 0.21 | 7.8 | 2.27 |
| ff −40 | 96.3 | 0.10 | 0.24 | 4.2 | 7.80 |
| ff 27 | 120.9 | 0.14 | 0.22 | 5.3 | 5.21 |
| ff 125 | 153.0 | 0.47 | 0.32 | 7.8 | 4.12 |

The ΔVBE above is that of one unit into one BJT, so the core's own supply sensitivity, through the
drain voltage of its unit sources, is not in it. Mu's current can be read from z: Md is a unit
mirror of vbn in weak inversion, so I_Mu/I_u = 1 − exp(−z/UT). The largest z is 7.8 mV at 1.32 V
and −40 °C (UT = 20.1 mV), a ratio of 0.32.

## 3. Start-up

The `startup` bench (`benches/startup.sp`) runs the bias inside the analog macro (`namib_analog`),
so vbp, vbn, vbpc, vbnc and vcm carry the core, both OTAs, the comparator and the modulator's
switches and capacitors. The controls are held as in WAKE (integrators in reset, DEM pointer 0,
every phase open). Every node starts at zero with the supply up and pd low, then pd is raised at
60 µs and released at 80 µs with 1 µs edges. t_settle_us is the later of the two times at which the
reference current last leaves 1 % of its final value (locked row bias_startup, at most 20 µs), and
z_mv the start-up node once settled (startup_node_low, at most 50 mV). The following table gives the
`signoff sim` of 2026-12-22 01:21 UTC on the circuit of commit a003c03 at each corner's own supply.
The four crossings of supply and corner were not re-run on this bias.

| Corner, temp, supply | t_settle µs | from zero µs | from pd µs | z mV | I_u nA | vcm V | vcm overshoot mV |
|---|---|---|---|---|---|---|---|
| tt −40, 1.2 V | 14.5 | 14.4 | 14.5 | 4.00 | 81.5 | 0.416 | 24.5 |
| tt 125, 1.2 V | 11.9 | 11.9 | 9.0 | 1.76 | 134.8 | 0.511 | 0.0 |
| ss −40, 1.08 V | 14.5 | 14.5 | 14.1 | 1.18 | 71.3 | 0.428 | 0.4 |
| ss 125, 1.08 V | 12.7 | 12.7 | 11.5 | 0.57 | 119.7 | 0.519 | 0.0 |
| ff −40, 1.32 V | 13.9 | 13.6 | 13.9 | 7.82 | 96.2 | 0.405 | 55.8 |
| ff 125, 1.32 V | 12.3 | 12.3 | 9.8 | 4.13 | 153.3 | 0.469 | 0.0 |

The 1 % settling is set by the loop's tail, not by the start-up, which lets go within a few µs of
the pd edge. vcm overshoots at −40 °C, most at ff, because I_u overshoots while vbp recovers from
the start-up's pull and the follower sinks only I_u/2. In these runs, and in the wake runs below,
signoff took the core from its drawing (its extracted netlist), since the core has a layout in
`signoff/namib.toml`.

## 4. Wake-up

The `wake` bench (`benches/wake.py`) runs the analog macro with the controller co-simulated and
compares the front end in slot 0 of the first DECIDE cycle (busy rises) with the same slot one
DECIDE later. WAKE lasts 24 slots. In it the integrators are held in reset, only the bottom-plate
phases p1d and p2d run, and cf1 and cf2 alternate at the slot rate. While running, cf1 takes the
first half of slot 0, when vcm has recovered from the kick of p1. t_wake_us is the time from pd
release to busy, or one conversion (4.175 ms) more when any settle figure at busy is outside its
row (wake_dvbe_settled 20 µV, wake_vbe0_settled 1 mV, wake_cm1_settled and wake_cm2_settled 10 mV,
wake_vcm_settled 2 mV). The following table gives the `signoff sim` of 2026-12-22 01:18-01:21 UTC
on the circuit of commit a003c03.

| Corner, temp | t_wake µs | busy µs | ΔVBE µV | VBE0 mV | cm1 mV | cm2 mV | vcm mV |
|---|---|---|---|---|---|---|---|
| tt −40 | 39.5 | 39.5 | 0.1 | 0.014 | 0.32 | 0.14 | 0.07 |
| tt 125 | 39.5 | 39.5 | 4.4 | 0.006 | 0.83 | 0.61 | 0.18 |
| ss −40 | 40.2 | 40.2 | 0.1 | 0.009 | 0.41 | 0.58 | 0.03 |
| ss 125 | 39.5 | 39.5 | 5.2 | 0.016 | 1.33 | 1.27 | 0.01 |
| ff −40 | 39.5 | 39.5 | 0.2 | 0.015 | 0.51 | 0.88 | 0.18 |
| ff 125 | 39.5 | 39.5 | 15.6 | 0.002 | 0.69 | 2.53 | 0.56 |

Every settle row is met at the six points. ΔVBE at ff 125 °C is the closest, 15.6 µV against 20 µV:
at 125 °C the leakage of the modulator's sampling network into the 1-unit side leaves a residue of
the slot before, which the core's units at 3 I_u keep within the row (section 7 and
doc/design-notes.md, note 53).

## 5. Mismatch of VBE0

After the one-point α-trim at 30 °C, a spread of VBE0 that scales as the absolute temperature is
removed exactly, and a spread that does not scale is left as an error that grows away from 30 °C
(R38). In the MOS beta multiplier of commit 5f44021 the threshold mismatch in weak inversion of the
loop's NMOS pair and PMOS mirror set the emitter current, and so shifted VBE0 by a
temperature-independent ΔVT/n. A bias and core deck at ss, DC at 30 and 125 °C, 12 fixed-seed
samples, with the mismatch switched on in one device group at a time (`signoff sim --samples 12`,
mm_ok set per instance in a copy of the two cells, a deck that is not in the repository, runs of
2026-12-22 00:10 UTC), gave the following 3σ spreads of VBE0 on that bias.

| Group with mismatch | 30 °C mV | 125 °C mV | ratio |
|---|---|---|---|
| vbp diode and mirror into M1 | 2.158 | 2.076 | 0.96 |
| M1 and M2 | 3.215 | 2.929 | 0.91 |
| R1 | 0.439 | 0.625 | 1.42 |
| core unit sources | 0.361 | 0.324 | 0.90 |
| core npn13G2 | 2.108 | 2.814 | 1.33 |

The npn pair of the present bias sets I_u by an area ratio, and its mismatch scales as PTAT. The
following table gives the model bench at ss (`signoff sim signoff/namib.toml model --corner ss`,
40 samples of the whole front end's mismatch, model fed by the extracted core): the spread of
vbe0_mean_v over the samples at 30 and 125 °C (both from the 125 °C runs, which simulate 30 °C for
the trim), its ratio against the PTAT ratio 1.313, and the trimmed error at 125 °C. Before is the
run of 2026-12-21 23:05 UTC at commit 5f44021 with its own constants. An intermediate design, the
MOS loop with its devices as arrays of sixteen units, is given as run at 2026-12-22 00:38 UTC on
commit 01bbf29 (doc/design-notes.md, notes 51 and 52, not kept). After is the run of 2026-12-22
01:21 UTC on the circuit of commit a003c03 with the constants of 4415d7b.

| Run | VBE0 3σ at 30 °C mV | VBE0 3σ at 125 °C mV | ratio | trimmed error at 125 °C, mean °C | 3σ °C | mean ± 3σ °C |
|---|---|---|---|---|---|---|
| before, MOS loop, 5f44021 | 3.675 | 3.877 | 1.055 | +0.265 | 0.669 | −0.404 … +0.935 |
| arrayed MOS loop, 01bbf29 | 2.157 | 2.766 | 1.282 | +0.353 | 0.412 | −0.059 … +0.766 |
| after, npn pair, a003c03 | 5.045 | 6.673 | 1.323 | +0.134 | 0.320 | −0.186 … +0.454 |

With the npn pair the spread is larger but scales as PTAT within 1 %, and the 3σ of the trimmed
error at 125 °C falls from 0.669 to 0.320 °C. The same run gives −0.130 … +0.085 °C at ss −40 °C,
and the run of 01:19 UTC at ff 125 °C gives −0.151 … +0.748 °C (VBE0 3σ 5.005 and 6.984 mV at 30 and
125 °C, ratio 1.395).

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
(`signoff sim signoff/namib.toml core`, 2026-12-22): tt and ss at commit d4cb86c, ff at commit
a003c03 with the longer vq clamp of doc/design-notes.md note 55. The sample error is the bench's ΔVBE
error at the bottom-plate edges.

| corner, temp | ΔVBE mV (all 18 states) | VBE0 V | i_core µA | unit VSD mV | margin over 0.15 V | sample error µV |
|---|---|---|---|---|---|---|
| tt 27 (1.2 V) | 55.00 | 0.632 | 2.52 | 564 | 414 | 0.0 |
| ss −40 (1.08 V) | 42.23 | 0.730 | 1.76 | 346 | 196 | 0.0 |
| ff 125 (1.32 V) | 73.99 | 0.482 | 3.69 | 837 | 687 | 6.1 |

With units of I_u alone (commit fe600bd) the same bench gave at ff 125 °C
a sample error of 16.5 µV, i_core 1.35 µA and VBE0 0.446 V. The cause, the leakage of the
modulator's sampling network into the 1-unit side at 125 °C, is in doc/design-notes.md note 53.

The three-fold unit current draws 18 I_u more in the core. On the circuit of commit a003c03 the
vdda current at tt 125 °C and 1.32 V is 6.71 µA (`iact`, 2026-12-22 01:26 UTC), against 4.58 µA
with units of I_u and 10.09 µA with the MOS loop of commit 5f44021. The wake bench's ΔVBE error at
busy is at most 15.6 µV (ff 125 °C, section 4), within the 20 µV of wake_dvbe_settled.

ΔVBE > 0 in every state at every corner run (R1); spread 0 because no mismatch was sampled.
ΔVBE is 1.2 mV above (kT/q)·ln 8 at 27 °C (53.8 mV): the card's non-ideality, carried by the model.
The core's npn13G2 run with self-heating off (selft = 0). By hand estimate the eight-unit side
dissipates at most 8 × 0.45 µA × 0.5 V = 1.8 µW at ff 125 °C, about 0.2 µW a device, which at a few 10⁴ K/W is
a few mK, the same on both sides within a swap.

## 8. Open points

- The vdda current at tt 125 °C and 1.32 V is 6.71 µA, above the about 5 µA aimed at, because the
  core's units carry 3 I_u (section 7). A core whose 1-unit side settles against the sampling
  network's leakage at I_u, or a network that leaks less at 125 °C, would give back about 2 µA.
- vcm spans 0.405 V (ff −40 °C) to 0.518 V (ss 125 °C), and overshoots by up to 56 mV at ff −40 °C
  after pd release (section 3).
- The start-up crossings of supply and corner were not re-run on the present bias.
- Mismatch samples (`--samples`) of the core's 18 states not yet run.
