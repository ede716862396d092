# Bias and core: design notes

Blocks: `spice/bias.sp`, `spice/core.sp`. Benches: `benches/bias.sp`, `benches/startup.sp`,
`benches/core.sp`, and `benches/wake.py` for the wake-up of the whole macro. Every figure below was
simulated with `signoff sim`, nominal models and no mismatch sample, on the schematics apart from
the core in the start-up, wake and ipd runs, which signoff took from its drawing (section 3).

## 1. Bias design

The reference is a beta multiplier in weak inversion. M1, a unit NMOS diode, gives vbn. M2 is eight
units with R1 (rhigh, 138 µm) under its source, and a unit PMOS diode gives vbp, so
I_u = ΔVGS/R1 with ΔVGS near n·UT·ln 8. Both devices that would otherwise see the supply are
cascoded: an NMOS cascode on vbnc holds the drain of M2, and a PMOS cascode on vbpc holds the drain
of the unit PMOS mirror that feeds the vbn diode. The reference current then moves by less than
1 % from 1.08 to 1.32 V. vbnc and vbpc are the contract's cascode diodes (w = 0.5 µm, l = 16 µm),
each fed by one unit mirror, the vbpc branch through a cascoded NMOS mirror.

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

The following table gives the bias bench (`benches/bias.sp`, 2026-12-21) at each corner's own
supply: the reference current, vcm, the start-up node once settled, the supply current of the
block, the start-up time from a zero state and after power-down (to within 10 %, with pd edges of
1 µs), and the current in power-down.

| Corner, temp | I_u nA | vcm V | z mV | i_bias µA | t_start µs | t_restart µs | i_pd nA |
|---|---|---|---|---|---|---|---|
| tt −40 | 94.7 | 0.389 | 3.99 | 0.496 | 1.9 | 2.5 | 0.0384 |
| tt 27 | 154.9 | 0.416 | 2.24 | 0.805 | 1.6 | 2.3 | 0.216 |
| tt 125 | 306.1 | 0.488 | 1.07 | 1.577 | 2.1 | 2.0 | 9.37 |
| ss −40 | 70.5 | 0.406 | 1.46 | 0.351 | 2.3 | 3.0 | 0.00732 |
| ss 27 | 115.6 | 0.426 | 0.88 | 0.564 | 2.1 | 2.7 | 0.0229 |
| ss 125 | 227.0 | 0.483 | 0.47 | 1.077 | 2.4 | 2.4 | 2.13 |
| ff −40 | 136.0 | 0.376 | 6.27 | 0.717 | 1.5 | 2.1 | 0.158 |
| ff 27 | 223.9 | 0.413 | 3.47 | 1.167 | 1.2 | 1.9 | 1.82 |
| ff 125 | 440.6 | 0.497 | 1.72 | 2.293 | 2.0 | 1.9 | 45.1 |

The drains of the loop's devices sit well clear of the supply. At ss −40 °C M2 has 73 mV of VDS
(3.6 UT, enough for weak-inversion saturation) and the mirror into the vbn diode 152 mV of VSD;
at ff 125 °C they have 283 and 548 mV. The follower copies the replica within 13 mV (vcm − vcmr
from −3.7 mV at ss −40 °C to +12.5 mV at ff 125 °C). The whole macro in power-down (`ipd`, ff 125 °C,
2026-12-21) draws 1.622 µA, 0.085 µA of it from vdda, against 1.615 µA before this cut.

A second bias in the same bench runs from a supply held at 1.08 V and then ramped to 1.32 V, with
a unit PMOS into one npn13G2 standing for one device of the core's eight-unit side. The following
table gives the change of I_u, of that VBE and of vcm from 1.08 to 1.32 V, and the start-up node at
1.32 V.

| Corner, temp | I_u at 1.08 V nA | ΔI_u % | ΔVBE mV | Δvcm mV | z at 1.32 V mV |
|---|---|---|---|---|---|
| tt −40 | 94.5 | 0.34 | 0.29 | 5.1 | 6.57 |
| tt 27 | 154.6 | 0.36 | 0.28 | 6.4 | 3.59 |
| tt 125 | 304.7 | 0.70 | 0.41 | 10.1 | 1.70 |
| ss −40 | 70.5 | 0.89 | 0.40 | 6.0 | 6.08 |
| ss 27 | 115.6 | 0.66 | 0.36 | 7.0 | 3.32 |
| ss 125 | 227.0 | 0.83 | 0.46 | 10.5 | 1.60 |
| ff −40 | 135.6 | 0.27 | 0.28 | 4.8 | 6.27 |
| ff 27 | 223.2 | 0.33 | 0.28 | 6.3 | 3.47 |
| ff 125 | 437.5 | 0.71 | 0.41 | 10.4 | 1.72 |

Before the cascodes, I_u went from 73.0 to 83.1 nA and VBE0 moved +2.85 mV from 1.08 to 1.32 V at
ss −40 °C (first-cut review, R18), part of it from the start-up that did not release (R13). The
ΔVBE above is that of one unit into one BJT, so the core's own supply sensitivity, through the
drain voltage of its unit sources, is not in it. vcm still moves about 6 mV (cold) to 10 mV (hot)
over the range, through the follower's drain voltage.

Mu's current can be read from z: Md is a unit mirror of vbn in weak inversion, so
I_Mu/I_u = 1 − exp(−z/UT). The largest z is 6.6 mV at 1.32 V and −40 °C (UT = 20.1 mV), a ratio
of 0.28; before the change z was 310 mV there and the ratio about 1 (R13).

## 3. Start-up

The `startup` bench (`benches/startup.sp`) runs the bias inside the analog macro (`namib_analog`),
so vbp, vbn, vbpc, vbnc and vcm carry the core, both OTAs, the comparator and the modulator's
switches and capacitors. The controls are held as in WAKE (integrators in reset, DEM pointer 0,
every phase open). Every node starts at zero with the supply up and pd low, then pd is raised at
60 µs and released at 80 µs with 1 µs edges. t_settle_us is the later of the two times at which the
reference current last leaves 1 % of its final value (locked row bias_startup, at most 20 µs), and
z_mv the start-up node once settled (startup_node_low, at most 50 mV). The following table gives the
runs of 2026-12-21 at each corner's own supply and at the four crossings of supply and corner.

| Corner, temp, supply | t_settle µs | from zero µs | from pd µs | z mV | I_u nA | vcm V | vcm overshoot mV |
|---|---|---|---|---|---|---|---|
| tt −40, 1.2 V | 10.4 | 9.9 | 10.4 | 4.00 | 94.6 | 0.389 | 28.2 |
| tt 125, 1.2 V | 9.1 | 9.1 | 8.8 | 1.07 | 305.7 | 0.488 | 0.0 |
| ss −40, 1.08 V | 11.2 | 10.5 | 11.2 | 1.46 | 70.4 | 0.406 | 0.3 |
| ss 125, 1.08 V | 10.1 | 10.1 | 9.9 | 0.47 | 226.9 | 0.483 | 0.0 |
| ff −40, 1.32 V | 9.1 | 8.3 | 9.1 | 6.29 | 135.7 | 0.376 | 79.9 |
| ff 125, 1.32 V | 8.4 | 8.4 | 8.1 | 1.72 | 439.2 | 0.497 | 0.1 |
| ss −40, 1.32 V | 10.9 | 10.3 | 10.9 | 6.08 | 71.1 | 0.412 | 32.2 |
| ss 125, 1.32 V | 8.1 | 8.1 | 7.0 | 1.60 | 228.8 | 0.494 | 0.0 |
| ff −40, 1.08 V | 8.3 | 7.7 | 8.3 | 2.57 | 135.3 | 0.371 | 22.5 |
| ff 125, 1.08 V | 9.6 | 9.6 | 9.2 | 0.71 | 436.0 | 0.486 | 0.1 |

The 1 % settling is set by the loop's tail, not by the start-up, which lets go within about 2 µs
of the pd edge. vcm overshoots at −40 °C, most from power-down at ff, because I_u overshoots while
vbp recovers from the start-up's pull and the follower sinks only I_u/2; the excess decays in about
10 µs. In these runs, and in the wake runs below, signoff took the core from its drawing (its
extracted netlist), since the core has a layout in `signoff/namib.toml`.

## 4. Wake-up

The `wake` bench (`benches/wake.py`) runs the analog macro with the controller co-simulated and
compares the front end in slot 0 of the first DECIDE cycle (busy rises) with the same slot one
DECIDE later. WAKE lasts 24 slots. In it the integrators are held in reset, only the bottom-plate
phases p1d and p2d run, and cf1 and cf2 alternate at the slot rate. While running, cf1 takes the
first half of slot 0, when vcm has recovered from the kick of p1. t_wake_us is the time from pd
release to busy, or one conversion (4.175 ms) more when any settle figure at busy is outside its
row (wake_dvbe_settled 20 µV, wake_vbe0_settled 1 mV, wake_cm1_settled and wake_cm2_settled 10 mV,
wake_vcm_settled 2 mV). The following table gives the runs of 2026-12-21.

| Corner, temp | t_wake µs | busy µs | ΔVBE µV | VBE0 mV | cm1 mV | cm2 mV | vcm mV |
|---|---|---|---|---|---|---|---|
| tt −40 | 39.5 | 39.5 | 0.4 | 0.028 | 0.94 | 0.02 | 0.06 |
| tt 125 | 39.5 | 39.5 | 4.9 | 0.010 | 1.97 | 0.21 | 0.17 |
| ss −40 | 39.5 | 39.5 | 0.6 | 0.017 | 0.13 | 0.14 | 0.11 |
| ss 125 | 39.5 | 39.5 | 7.1 | 0.050 | 6.47 | 0.35 | 0.39 |
| ff −40 | 39.5 | 39.5 | 0.7 | 0.065 | 6.39 | 0.86 | 0.15 |
| ff 125 | 4214.5 | 39.5 | 14.9 | 0.214 | 34.51 | 1.32 | 0.24 |

At ff 125 °C OTA1's output common mode in slot 0 moves over the DECIDE cycles to a point about
36 mV above where WAKE leaves it, closing about 0.6 of the gap each cycle, so the first conversion
there is not counted and t_wake_us reads one conversion more. The gap is 2 mV at tt 125 °C and
6.5 mV at ss 125 °C (doc/design-notes.md, notes 18 and 24).

## 5. Failures met, with cause and fix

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

## 6. Core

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

## 7. Open points

- OTA1's output common mode at ff 125 °C is 35 mV from settled at busy (section 4), so wakeup and
  wake_cm1_settled are missed there.
- vcm overshoots by up to 80 mV at −40 °C for about 10 µs after pd release (section 3); the sink
  of the follower is I_u/2, and p1 kicks vcm by tens of millivolts in every running cycle.
- vcm spans 0.376 V (ff −40 °C) to 0.497 V (ff 125 °C), a little wider than the 0.40–0.48 V of the
  earlier bias.
- The bias draws 0.81 µA at tt 27 °C (0.75 µA before): the follower's I_u/2 added to the branches,
  less in Mu.
- Mismatch samples (`--samples`) of the core's 18 states not yet run.
