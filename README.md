# namib-sense

namib-sense is a BJT temperature-sensor hard macro for industrial and automotive SoCs on IHP SG13G2.
It reads out X = k·ΔVBE/VBE0 from a core of npn13G2 transistors with dynamic element matching, through
a second-order switched-capacitor incremental delta-sigma modulator (fs = 40 kHz, 162 cycles a
conversion, sub-ranging k1 = 6 below about 75 °C and k2 = 3 above), and decodes it in software to a
temperature. Target: ±2.0 °C (3σ) after a one-point trim from −40 to 125 °C, at most 10 µA from
1.08–1.32 V, with a power-down pin and a specified wake-up.

This is the first cut (issue 2): every block is on transistors, the controller is co-simulated,
and the macro converts end to end. Corners, mismatch, the drawn core, its extraction, the
controller's OpenROAD flow and the datasheet come next; what is not met or not built yet is listed
in `signoff/pending`.

## Block diagram

```
              vbp vbn vbpc vbnc vcm          vbe0, vbe1 (sensed)        y1              y2
 pda ─► [bias] ─────────────► [core] ───────────────────► [int1: OTA1] ──► [int2: OTA2] ──► Σ ──► [cmp] ─► bs
          beta multiplier     9 PMOS units, 18 DEM TGs     Cs 12 Cu            C2in 1 Cu      Ca1 1 Cu  StrongARM
          rhigh, start-up     QA, QB: 8 + 8 npn13G2        Cfb 2 | 4 Cu        Cint2 4 Cu     Ca2 2 Cu  + SR latch
                              + dummies, 4 sense TGs       Cint1 16 | 32 Cu                               │
                                                           chopped                                          │
          ┌─────────── phases, cf1/cf2, fb, dem, swp, chop, ksel, dec, rst_int, cmpclk (all with complements)┘
          │
 clk ─► [namib_ctrl]  namib_aon (vddd, always on): pd synchroniser, clock gate, output isolation
 pd  ─►               namib_core (switched rail behind a long-L PMOS header): states, DEM/swap/chop,
                      decision, CoI² accumulator  ──► data[13:0], krange, valid, busy
 software: X = D/13203 → μ = α0·X/(α·X + k) → T = A·μ + B + c0·u² + c1·u³;  one-point trim of α at 30 °C
```

## Results

<!-- results:begin -->
(filled by docs/gen_results.py from the last `signoff run signoff/namib.toml`)
<!-- results:end -->

The power-down current at ff 125 °C (review R3) is the powerdown_current row's worst point above; the
`tb` run time (about 13 minutes a run of the whole macro through one conversion) is in the bench table.

## Use

    make tb CORNER=ss TEMP=-40      # the whole macro, controller co-simulated: one decision, one conversion;
                                    # prints mu, the decoded temperature and its error
    make test                       # what CI runs: pytest, the RTL bench, the controller netlist check,
                                    # and signoff run signoff/namib.toml

Other targets: `make wake|iact|ipd|resolution|ota1_pm CORNER=.. TEMP=..`, `make sim BENCH=core`,
`make model CORNER=.. TEMP=a:b:c` (the model's error curve), `make ctrl` (synthesis and the
controller's transistor netlist), `make constants` (the decoder constants, fitted at tt).

### Tools the project needs

- **`signoff`**, the sign-off command of this machine: `signoff run signoff/namib.toml` judges every
  row of the specification (`signoff/namib.limits.toml`, an exact copy of the locked limits) and the
  project's own rows (`signoff/namib.toml`). Its last line is the verdict: only **SIGNOFF PASS** is
  signed off. SIGNOFF OPEN means that everything that failed is on the pending list
  (`signoff/pending`), which CI prints.
- ngspice 45 (with XSPICE `d_cosim` and Icarus's `ivlng`), Icarus Verilog, Yosys with `read_slang`,
  the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest (`requirements.txt`;
  `.ci/run` installs them).

## Pins and interface

| Pin | Dir | Meaning |
|---|---|---|
| vdda | supply | analog supply, 1.08–1.32 V |
| vddd | supply | logic supply, equal to vdda |
| vss | ground | |
| clk | in | 640 kHz (16 slots of the 40 kHz modulator cycle) |
| pd | in | power-down, active high. **Must be high while the supplies come up** (there is no power-on reset). Asynchronous: pda follows at once, clock or no clock |
| data[13:0] | out | D = Σ wₙ·bₙ of the last conversion, X = D/13203 |
| krange | out | range of the last conversion: 0 = k1 (k = 6), 1 = k2 (k = 3) |
| valid | out | level: high from the end of the first conversion after pd falls, low in power-down |
| busy | out | high during DECIDE and CONVERT |

Handshake: conversions repeat without a request (DECIDE 4 cycles, CONVERT 162, DONE 1: 4.175 ms).
data and krange are loaded together at the clock edge where busy falls, and hold until the same edge
one conversion later. A reader on another clock synchronises busy's falling edge and reads within the
next 4.1 ms. The last result is lost in power-down.

## Architecture notes (departures from the plan, with reasons)

- The controller gives every switch control with its complement (p1/p1b … rst_int/rst_intb), so the
  analog blocks need no inverters; in power-down all outputs and complements are low.
- The bias block has a fifth output, vcm (0.40–0.48 V), the common mode of both integrators and the
  comparator; OTA1 and OTA2 take their CMFB phases on cf1/cf2, which run at the slot rate in WAKE.
- OTA2 makes its own cascode bias from one extra unit current (no vbnc port), and uses NMOS-only
  CMFB switches (cf1b/cf2b unused): full transmission gates leaked into its floating CMFB node at
  125 °C (docs/notes/ota2cmp.md).
- ksel doubles only Cfb and Cint1, not int2's input or the feedforward capacitors (second review,
  case 4; doc/design_review.rst).
- α is trimmed in the denominator only, μ = α0·X/(α·X + k), which cancels a PTAT VBE0 error exactly
  (second review, case 1).
- The controller is synthesised in two parts: namib_aon (always on: synchroniser, clock gate,
  isolation) and namib_core (on the switched rail); `spice/namib_ctrl.sp` is generated from them.
- The first bit of a conversion is 0 by rule (the comparator is reset at CONVERT entry); the DECIDE
  phase forces fb = 1, 0, 1, 1, which is 48 Cu·ΔVBE − 6 Cu·VBE0 over its 4 cycles.
- Benches: `wake` and `iact` run the analog macro on transistors with the controller co-simulated, not
  on transistors as the plan has it: the controller on transistors (about 6,000 PSP devices) stops with
  "timestep too small" after reset and runs about 1 µs of circuit a minute (docs/design-notes.md). So
  `iact` prints the analog current only, and the active-current row is open. `ipd` runs the whole
  macro with the controller on transistors, from the power-down operating point.
- Zero first moment under the weights is impossible for a ±1 sequence over 162 cycles (Σw = 13203
  is odd): swap leaves |Σw·s| = 1, chop 3 (docs/design-notes.md).

## Repository

`spice/` blocks (leaves bias, core, ota1, ota2, cmp; parents modulator, namib_sense; namib_ctrl,
generated) · `rtl/` controller · `flow/` synthesis and netlist generator · `benches/` decks and bench
scripts · `model/namib/` Python model, decoder, trim · `tests/` pytest and the RTL bench · `signoff/`
configuration, locked limits, pending list · `docs/` design notes, review table, block notes ·
`doc/design_review.rst` the second review's cases · `Makefile` · `.ci/run`.
