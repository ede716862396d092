# OTA1: first-integrator OTA

## 1. Design

OTA1 (`spice/ota1.sp`) is a fully differential folded cascode with a PMOS input pair in weak
inversion, NMOS sinks and regulated NMOS cascodes. Each sink is seven unit fingers (1u/4u, the
vbn diode's size); four sit on vbn and three on the CMFB node cmc. One boost amplifier a side
holds each folding node at `vref`, the output of a follower from vbnc that rises with temperature as
the sinks' saturation voltage does, and 200 fF on each boost output compensates the boost loop. The input chopper sits before the pair and the output choppers
sit at the low-impedance nodes (folding nodes and PMOS cascode sources), so the outputs do not jump
when chop toggles. The common mode is held by a Choksi–Carley SC CMFB (cs = cc = 75 fF) on cf1/cf2
with NMOS-only switches (section 6).

Every current is a multiple of the bias unit I_u. The following table gives the branches.

| Branch | Current |
|---|---|
| tail | 7 I_u |
| each output branch | 3.5 I_u |
| each NMOS sink | 7 I_u |
| fold reference | I_u/2 |
| each boost amplifier | I_u/2 |

I_u follows the real bias: 73 nA at ss −40 °C, about 150 nA at tt 27 °C and 411 nA at ff 125 °C,
so the OTA draws 1.10, 2.43 and about 7 µA at those corners.

## 2. Benches

All benches run on the real bias (`spice/bias.sp`) at the corner, with the modulator's own
capacitor arrays and gates (`spice/modulator.sp`). The following table lists them.

| Bench | What it does |
|---|---|
| `ota1_pm` | int1 frozen in its integrating phase (fb = 1, both ranges), each copy with its own bias and core; loop broken at the OTA pins. pm_deg, gbw_khz, a0_db, i_ota1_ua |
| `ota1_settle` | int1 with its own core sampled at slot timing, cycles with fb = 0, 1, 0, 1; the fb = 1 step of cycle 3 is read at the end of p2 (9.3 µs) and at 8 µs against its value 30 µs on. settle_err_uv, cm_err_mv, and vbe0 at the end of p2 against its held value |
| `ota_steps` | int1 and int2 at slot timing after a 0.5 µs hold; boost-loop step (20 nA into vref in the p2 of cycle 3) and a 10 mV step of each CMFB reference (cycles 4 and 12). OTA1's CM and cmc − vbn are printed for cycles 0 to 3 |

Both transient benches hold the outputs at vcm and cmc at vbn for the first 0.5 µs. `ota1_settle`
then runs the CMFB phases at the slot rate up to 50 µs, as WAKE does, and one update a cycle from
there. Without this the output common mode was still far from its equilibrium at cycle 3, where
the steps are read (section 6). `ota_steps` starts from its hold alone, with one CMFB update a cycle; a version with the
controller's WAKE before the steps did not finish a run (doc/design-notes.md, note 31).

## 3. Figures

The following figures are from `signoff sim` of 2026-12-21 on the schematic, without mismatch,
at tt 27 °C, ss −40 °C and ff 125 °C, with the sinks, CMFB switches and boost capacitors of
sections 1 and 6. The gain is about 2 dB lower than with the old 12u sinks at tt and ff, where
those ran with the output CM 31 mV above vcm at ff.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| ota1_pm.pm_deg (worse range, k2) | 110.2° | 119.4° | 108.7° | ≥ 60° |
| ota1_pm.gbw_khz | 713 | 483 | 1417 | |
| ota1_pm.a0_db | 88.9 | 87.3 | 80.3 | ≥ 80 dB |
| ota1_pm.i_ota1_ua | 2.43 | 1.10 | 6.88 | |

The following `ota_steps` figures were taken with the start-up hold of section 2 and one CMFB
update a cycle from 0.5 µs.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| ota1_boost_overshoot_pct | 0.15 | 0 | 3.54 | ≤ 10 % |
| ota1_boost_settle_us | 0.64 | 1.27 | 0.30 | ≤ 2 µs |
| OTA1 output CM − vcm before the CMFB step | +43.2 mV | +90.7 mV | +10.0 mV | |
| cmfb1 response after 8 cycles (fraction of the step) | −2.03 | −6.60 | 1.58 | |
| cmfb1_overshoot_pct | **206** | **659** | 0 | ≤ 10 % |
| cmfb1_settle_us | 138 | 163 | 138 | ≤ 250 µs |
| cmfb2_overshoot_pct | 0.02 | 0 | 0 | ≤ 10 % |
| cmfb2_settle_us | 138 | 138 | 138 | ≤ 250 µs |

At tt and ss the bench exits with an error, because OTA1's CM moved against its reference step, so
a sign-off run reports the six rows there as not measured. OTA1's output CM at slot 8 of cycles 0
to 3 was 642, 607, 542 and 490 mV at tt 27 °C (vcm 416 mV) and 655, 645, 595 and 543 mV at ss
−40 °C (vcm 406 mV), with cmc within 12 mV of vbn, so the CM is still falling from a start-up
excursion when the reference steps. Where that excursion comes from is not traced.

The following `ota1_settle` figures are from the bench of section 2 on the present circuit
(2026-12-21). Its start-up runs the CMFB at the slot rate up to 50 µs.

| Figure | tt k1 | tt k2 | ss k1 | ss k2 | ff k1 | ff k2 |
|---|---|---|---|---|---|---|
| step (fb = 1, cycle 3), mV | −71.2 | −112.3 | −112.5 | −144.2 | −10.3 | −65.7 |
| error at the end of p2 (9.3 µs), µV | 0.01 | 1.2 | **215** | **2567** | 0.2 | 0 |
| error at 8 µs, µV | 0 | 6.3 | 527 | 5985 | 0.2 | 0 |
| output CM − vcm at the end of p2, mV | 8.3 | 11.0 | 18.0 | 28.7 | 1.6 | 1.8 |
| vbe0 at the end of p2 − held value, µV | 0 | −0.2 | 4.2 | 59.6 | 0 | 0 |

The following figures were taken with the old 12u sinks and transmission-gate CMFB switches.

| Figure | tt k1 | tt k2 | ss k1 | ss k2 | ff k1 | ff k2 |
|---|---|---|---|---|---|---|
| step (fb = 1, cycle 3), mV | −71.2 | −112.3 | −112.8 | −144.4 | −10.3 | −65.7 |
| error at the end of p2 (9.3 µs), µV | 1.1 | 13.5 | **389** | **3272** | 1.4 | 0.5 |
| error at 8 µs, µV | 4.0 | 37.4 | 836 | 6589 | 1.2 | 1.4 |
| output CM − vcm at the end of p2, mV | 6.9 | 9.5 | −11.1 | −1.9 | 74.8 | 74.7 |
| vbe0 at the end of p2 − held value, µV | −0.1 | −2.2 | −1.4 | −58.3 | 0.1 | 0.2 |

At 125 °C the fb = 1 step of k1 is small because k1 is not the range in use there.

## 4. Settle budget

The plan gives int1 5 µV at the end of p2, when int2 and the CIFF caps stop sampling it. The static
error of finite gain is not part of it. It acts as a leak of about (1 + (Cs + Cfb + Cp)/Cint1)/A0
per cycle, 2.4·10⁻⁴ at 80 dB, which the loop shapes and the model carries with the measured gain.

The figures in the rest of this section were taken with the old 12u sinks. k2 missed the budget
at tt 27 °C with 13.5 µV on a 112 mV step, and both ranges miss it by far at
ss −40 °C (389 µV and 3.3 mV). The core is not the cause: vbe0 is within 2.2 µV (tt) and 58 µV (ss)
of its held value at that instant, worth about a quarter of that at the output (Cs against
Cfb + Cx, over Cint1 of 32 Cu). Between 8 µs and 9.3 µs the error falls with a time constant of
1.3 µs (tt, k2) and 1.7–1.9 µs (ss), far slower than the 0.3–0.5 µs of the loop that `ota1_pm`
gives, so a slow mode of int1 is left after the main settling, and it grows as the supply and the
temperature fall. Its origin is not traced yet. The modulator's 0.3/0.6 µm gates at the virtual
ground and in the k2 half of Cint1 sit near threshold at vcm and ss 1.08 V, as the sampling gates
did in doc/design-notes.md, note 11; a run with 1/2 µm gates there stopped on its operating point
at ss −40 °C and gave no figure.

Part of the budget can be recomputed. A settling error that is the same fraction of every charge
packet of p2 scales the ΔVBE and the VBE0 charge alike and drops out of X, as the gain leak does, so
only the part of the error that changes with the packet (k1 against k2, fb = 0 against fb = 1, the
size of the step) belongs against 5 µV. At tt 27 °C the k2 error is 1.2·10⁻⁴ of its step and the
k1 error 1.6·10⁻⁵ of its own; at ss −40 °C they are 2.3·10⁻² and 3.4·10⁻³. How the fraction
changes with the step has not been measured, so the 5 µV budget stands and both figures are open.

## 5. Gain on the real bias

On the real bias at ss −40 °C the output branches' PMOS sources had only 0.09 V of V_SD, because
the 1u/0.5u PMOS cascode needs a large VSG at 3.5 I_u while the vbpc diode's VSG falls with I_u.
The gain was 74.4 dB. The cascodes are now 4u/0.5u (W/L = 8), which gives the sources 0.12 V at
ss −40 °C and 0.49 V at ff 125 °C, and the gain is 87.6 dB at ss −40 °C and 91.0 dB at tt 27 °C.
In operation int1 swings about ±0.08 V a side, so at ff 125 °C the cascode keeps about 0.2 V at
the top of the swing.

## 6. Output common mode

In the first runs of `ota1_settle` the output CM sat −80 mV (k1) and +98 mV (k2) from vcm at the end
of p2 at tt 27 °C, and a 10 mV step of the CMFB reference moved the output CM by 1.27 to 5.3 times
the step in `ota_steps`. Both came from the benches' start. The old hold tied cmc to a replica of
the CMFB equilibrium computed from the outputs as they were, which left the output CM where the
operating point put it, 0.56 V above vcm at tt 27 °C one µs after the hold. The SC CMFB at one
update a cycle took more than ten cycles to remove it, and every step is read at cycle 3 or 4.

The SC CMFB fixes only the charge on cc at each cf2. Between updates cmc floats, and any current
into it moves the output CM by I/(2 cc), with the CM loop holding cmc itself where the sinks balance
the output branches. The equilibrium then sits where one update a cycle removes what the leakage
added, so it depends on the update rate. At ff 125 °C the old sinks (four 6.6u/12u devices on cmc,
317 µm² of gate) drew 102 pA of gate tunnelling current each out of cmc, and the PMOS halves of the
CMFB transmission gates put about 20 pA per junction back in. The `ota1_pm` operating point needed
273 pA through its 10 MΩ helper, worth 1.8 mV/µs of output CM, or 30 to 45 mV over the 15.6 µs
between two cf2 phases. The earlier check with 300 fF caps had read the ramp with cmc held away
from its balance point, where the ramp is the sinks' imbalance and not leakage.

Two changes remove the leakage. The sinks are now unit fingers at the unit's L (4 µm), four on vbn
and three on cmc a side, which leaves 24 µm² of gate on cmc and also brings the balance point to
vbn at every corner, so the output CM at equilibrium is within 12 mV of vcm. The CMFB switches are
NMOS only, as in OTA2, 0.5 µm wide on vcm and the outputs (0.42 to 0.58 V) so that they conduct at
ss 1.08 V, and 0.2 µm on vbn and cmc. The following table gives the operating point in `ota1_pm`
(2026-12-21).

| Figure | tt 27 °C | ss −40 °C | ff 125 °C |
|---|---|---|---|
| ota1_pm.i_cmc_leak_pa (before) | | | 273 |
| ota1_pm.i_cmc_leak_pa | 2.1 | 0.68 | 8.4 |
| cmc − vbn, mV | 6.6 | 12.4 | −1.6 |
| ota1_pm.ocm1_mv | 6.6 | 12.4 | −1.5 |

## 7. Open points

- `ota_steps` fails cmfb1 at tt 27 °C and ss −40 °C (section 3): OTA1's output CM starts 0.2 V
  above vcm after the hold and is still falling at the step. It passed there with the old sinks
  and switches. `ota1_settle`, which starts with slot-rate updates, holds the CM within 11 mV of
  vcm at tt 27 °C. The bench now starts with the controller's WAKE and has not
  finished a run in that form (doc/design-notes.md, note 31).
- int1 settles to 2.6 mV (k2) and 215 µV (k1) at ss −40 °C at the end of p2 against 5 µV
  (section 4). At tt 27 °C k2 now settles to 1.2 µV.
- The output CM at ss −40 °C is 28.7 mV (k2) above vcm at the end of p2 in `ota1_settle`.
- The benches reach the CMFB node through the inner net `cmc` and the fold reference through
  `vref`; an extracted or renamed OTA must keep those names.
