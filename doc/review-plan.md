# namib-sense: review table

The first design review of the plan found R1–R12. Each row names the test or run that covers it and
its status. "Bench" rows are figures printed by a bench that `signoff run` runs; the
figures themselves, with the run that made them, are in the README's results table and in
`doc/notes/`. The second review's cases are in `doc/design_review.rst`.

| # | Finding | Test or run | Status |
|---|---|---|---|
| R1 | swap must steer the units, not only the sense gates | RTL bench (`tests/rtl/tb_namib_ctrl.sv`): in every running cycle exactly one unit feeds the BJT not sensed as vbe0; on transistors, the `model` bench's block simulation refuses a run in which ΔVBE of any of the 18 states lies outside 20–120 mV (960 runs in CI, every corner), and the `core` bench prints dvbe_min_mv (run by hand at tt, ss, ff before the sense gates were widened) | closed: RTL bench and the model bench's runs pass |
| R2 | pd must reach every flop asynchronously; pda with the clock stopped | RTL bench: pd mid-CONVERT, pd with the clock stopped, release from OFF; `wake` bench from a zero state | RTL cases pass; `wake` (analog on transistors, controller co-simulated) completes from a zero state at every corner; with the controller on transistors it is not built (signoff/pending: wake_logic_transistors) |
| R3 | power-down leakage of logic and analog | `ipd` at every corner at 125 °C, logic on transistors behind its header | met at every corner: 1.62 µA at ff, 0.33 at tt, 0.09 at ss (125 °C; CI run of 743dc04) |
| R4 | "first conversion starts" defined at busy; settle figures at busy | `wake` prints t_wake_us, dvbe_err_uv, vbe0_err_mv, cm1_err_mv, cm2_err_mv, each held by a row of signoff/namib.toml | t_wake 27.0 µs at every corner (≤ 50); ΔVBE and VBE0 settled at every corner (ΔVBE was 29.5 µV off at ff 125 °C before the sense gates were widened); the two common-mode rows missed everywhere (signoff/pending) |
| R5 | one registered comparator bit drives the DAC and enters D | RTL bench: fb(n) equals the comparator's bit at the end of cycle n − 1, the first bit is 0, D equals the weighted sum of the fb seen by the DAC; `tb` checks D against the DAC's bitstream on transistors (r5_bits_match) and the model uses the same first-bit rule | closed in RTL and in `tb` |
| R6 | self-heating stalls; failed measures must fail the bench | `selft = 0` on the core BJTs with the estimate beside them (`spice/core.sp`); every bench exits non-zero on a failed measure it uses | done; the planted fault `wake_cut_short` (tests/faults/wake_cut_short.patch) is caught by `tests/faults/bench_prints.sh` |
| R7 | int1 clips in k2 | ksel doubles Cfb and Cint1 (case 4 of the second review); `model` prints y1/y2 swings over X = 0.25–0.85 in both ranges; `tb` prints y1/y2 on transistors | model swings inside ±0.35 V; on transistors (tb) y1 peaks at 0.35 V at ss/tt −40 °C (k1) and 0.30 V at ss 125 °C (k2), y2 at 0.09 V |
| R8 | one-shot decision spread | DECIDE over 4 cycles with swap and chop balanced; `model`: stability and swing sweep (sweep_ok, sweep_worst_lsb) | built; the decision spread over 40 samples comes with the full `inaccuracy_trimmed` run |
| R9 | the model must carry OTA gain and the capacitor arrays | `model` bench lists bias, core, ota1, ota2 and simulates the cu arrays; itemised terms (term_gain_c, term_caps_c); `tests/test_blocks.py` checks that the loop takes the measured gains | built; the planted fault `model_drops_ota_gain` is caught by tests/test_blocks.py |
| R10 | 8 + 8 BJTs; Cs 12 Cu, Cfb 2 ⊂ 4 Cu | `spice/core.sp`, `spice/modulator.sp`; `model` prints k2_k1_ratio_err_ppm per sample | done |
| R11 | CI time | `.ci/run` prints each bench's time and the sum of all runs against the 180-minute budget | printed by CI; the CI run of 743dc04 adds up to 274 CPU minutes (model 127, tb 118), over the budget (signoff/pending: ci_bench_time) |
| R12 | settle to 5 µV; quantisation in the resolution | `ota1_settle` (settle_err_uv), `resolution` itemises quant_mk | done |
