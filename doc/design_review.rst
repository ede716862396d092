namib-sense: design review table
================================

This is the review table of namib-sense. It holds every case found by the reviews of the plan
(R1-R12 and the project's own second review, S1-S5) and by the review of the first cut
(R13-R27), each with its failing case, its severity, the fix or the reason for none, the test or
run that covers it and its status. Severity follows the first-cut review's scale: A breaks a
locked row or its meaning, B hides a fault that a corner, a crossing or the layout will show, and
C is documentation. Figures without a named run come from the CI run that the README's results
table names. The block notes under ``doc/notes/`` and the numbered failures in
``doc/design-notes.md`` give the history of each fix.

1. Review of the plan
---------------------

The first review of the plan found R1-R12, and the project's own second review of the plan S1-S5.

.. list-table::
   :header-rows: 1
   :widths: 5 4 26 25 25 15

   * - Case
     - Sev.
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R1
     - A
     - swp drove only the sense gates, so ΔVBE = −54 mV in half the states and a balanced swap gave X ≈ 0
     - dem = onehot(p) XOR swp; the sense gates follow swp, so vbe0 is always the 8-unit BJT
     - RTL bench (exactly one unit feeds the BJT not sensed as vbe0, every cycle); the model bench
       refuses any of the 18 states with ΔVBE outside 20-120 mV; ``core_dvbe`` on the drawn core
       in both swap states
     - closed
   * - R2
     - A
     - pd reached the logic only through clocked flops; pd mid-conversion froze CONVERT; pda never
       rose with the clock stopped
     - pd resets every flop asynchronously; release synchronised; pda = pd OR synchronised pd
     - RTL bench cases (pd mid-CONVERT, clock stopped, release from OFF); ``wake`` from a zero state
     - closed in RTL; ``wake`` runs the controller co-simulated, not on transistors (pending:
       ``wake_logic_transistors``)
   * - R3
     - A
     - power-down current of logic and analog, about 7-9 µA of flop leakage at ff 125 °C
     - logic on a switched rail behind a long-L header; analog branches cut at their top
     - ``ipd`` (``powerdown_current``) at every corner, 125 °C
     - met
   * - R4
     - A
     - "first conversion starts" undefined; the CMFB loops had one update from zero
     - conversion = DECIDE + CONVERT, start at busy; WAKE runs the CMFB phases at the slot rate
     - ``wake`` prints t_wake_us and the settle figures at busy, each held by a project row
     - see R15, R16
   * - R5
     - A
     - the comparator's q drove the DAC while the accumulator read bs through its own flops
     - one registered bit drives fb and enters D; the comparator's latch is reset by rst_int
     - RTL bench (fb equals the accumulated bit); ``tb`` checks D against the DAC's bitstream
       (bits_match)
     - closed
   * - R6
     - B
     - npn13G2 self-heating stalls at zero current; a failed measure keeps its old value
     - selft = 0 on the core BJTs; benches exit non-zero on a failed measure they use
     - every bench; the drawn core's extraction carries selft = 0 again (design note 16)
     - closed
   * - R7
     - A
     - int1 clips in k2 at ss 100-125 °C
     - ksel scales Cfb and Cint1 together
     - ``model`` swing sweep over X = 0.25-0.85 in both ranges; ``tb`` prints y1, y2
     - closed
   * - R8
     - B
     - a one-shot range decision spreads with BJT area and offset
     - DECIDE over 4 cycles, swap and chop in ABBA, forced feedback 1, 0, 1, 1
     - ``model`` stability and swing sweep; the 40 samples of ``inaccuracy_trimmed``
     - closed
   * - R9
     - B
     - the model bench could pass without OTA gain or the capacitor ratio
     - the model bench simulates OTA1, OTA2 and the capacitor arrays at both temperatures
     - the bench's cell list; tests/test_blocks.py (the loop takes the measured gains and caps)
     - closed; the gain term is below one LSB (doc/notes/model.md)
   * - R10
     - A
     - 2 + 2 BJTs and a single-unit Cfb left too much VBE0 and ratio spread
     - QA, QB 8 + 8 in a 4 × 4 common centroid; Cs 12 Cu, Cfb 2 inside 4 Cu
     - ``inaccuracy_trimmed`` with its terms itemised; the drawn array (doc/notes/layout.md)
     - closed
   * - R11
     - B
     - CI time estimated at 100-180 minutes
     - per-bench time printed; DECIDE 4 cycles; one ngspice session a model run
     - ``.ci/run`` prints each bench's time and the CPU sum against 180 minutes
     - closed: 151 CPU minutes in the CI run of 208ddb9 (2026-12-22) against 180, make test 25 minutes on 8 cores; 108 in a signoff run of 5f44021 on the same machine after the block simulation left the core's inert dummies out and tb took xtrtol 2 (design notes 46, 47); 326 in the CI run of 48f496e on a slower machine
   * - R12
     - C
     - settle target and quantisation in the resolution budget
     - settle to 5 µV; quantisation itemised
     - ``ota1_settle``; ``resolution`` prints quant_mk
     - closed
   * - S1
     - A
     - the α-trim in numerator and denominator leaves a PTAT VBE0 error at 125 °C
     - trim α in the denominator only: μ = α0·X/(α·X + k)
     - tests/test_decoder.py::test_trim_cancels_a_ptat_vbe0_error
     - closed
   * - S2
     - B
     - no bench holds an amplifier offset, so broken chopping would pass
     - the model carries OTA1's offset per sample; a transistor run with inserted offsets
     - ``tb_err`` (rows ``tb_inserted_errors``, ``tb_inserted_agreement``); RTL bench checks the
       chop, swap and DEM sequences
     - see R23
   * - S3
     - B
     - powering up with pd low never resets the controller
     - pin rule (pd high while the supplies come up); unused state codes go to OFF
     - RTL bench forces an unused code
     - closed; no power-on reset circuit
   * - S4
     - A
     - doubling int2's input in k2 doubles its gain and swing
     - ksel doubles only Cfb and Cint1
     - ``model`` prints y1_swing_max_v and y2_swing_max_v in both ranges
     - closed
   * - S5
     - C
     - the result handshake was undefined
     - data and krange load at the edge where busy falls and hold one conversion
     - RTL bench (data change only at that edge); README pins
     - closed

2. Review of the first cut
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 4 26 25 25 15

   * - Case
     - Sev.
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R13
     - A
     - the bias start-up never released at ss −40 °C and 1.32 V
     - the start-up's pull-up Mu is one 0.15/200 µm device (about 0.28 I_u at 1.32 V and −40 °C) and the start-up pulls vbpc as well as vbp
     - ``startup`` (``bias_startup``, locked) and a project row holding the start-up node low;
       the crossings run once (doc/notes/biascore.md)
     - met: 7.0-9.9 µs and the node at 6.3 mV or less at tt, ss and ff (CI run of d035a9c), and at the four crossings run once (startup, 2026-12-21)
   * - R14
     - A
     - every OTA bench ran on an ideal 150 nA bias; OTA1's gain was 73.6 dB on the real one
     - block benches take bias and vcm from spice/bias.sp; OTA1's PMOS cascodes widened to 4u/0.5u
       (87.6 dB at ss −40 °C); the settle budget recomputed in doc/notes/ota1.md
     - ``ota1_pm``, ``ota2_pm`` (``ota2_phase_margin``, locked), ``ota1_settle`` at every corner
     - phase margins met (OTA1 110.2/119.4/108.7°, OTA2 126/124/142° at tt/ss/ff); OTA1's CMFB sinks moved off the floating node, which leaked 273 pA at ff 125 °C (design note 25); ota1_settle misses its 5 µV budget at ss −40 °C (215 µV in k1, 2567 µV in k2): open
   * - R15
     - A
     - vcm still rose by 0.1 V when busy rose at ss −40 °C
     - vcm comes from an I_u/2 replica copied by an NMOS follower; while converting, cf1 runs in the first half of slot 0, where vcm is quiet
     - ``wake`` prints vcm_err_mv at busy, held by a project row
     - met: vcm within 0.39 mV of settled at busy at every corner (wake, 2026-12-21)
   * - R16
     - A
     - the wakeup row read "met" while the front end was unsettled at busy
     - WAKE of 24 slots with the bottom-plate phases running; the wake bench adds a conversion to t_wake_us whenever a settle figure is outside its row at busy
     - ``wake``: t_wake_us and the settle rows together at every corner
     - met at all six points in the CI run of 48f496e (busy at 39.5 µs, 40.2 µs at tt −40 °C after two repeats on an Icarus time reversal with pd released at other points of the clock, design note 32; cm1 2.47 mV at ff 125 °C after design note 25, 34.5 mV before)
   * - R17
     - B
     - the block benches missed their neighbours (a fixed 1 pF on the core, ideal switches into
       OTA1, 2 Cu into OTA2)
     - the core bench samples the real core through the real gates at slot timing; ota1_settle
       drives from the core; the OTA2 benches have 1 Cu
     - ``core``, ``ota1_settle``, ``ota2_settle`` at every corner
     - built; the sampled ΔVBE error is 0, 17.0 and 5.3 µV at tt, ss and ff against the plan's 5 µV (core, schematic; 22.3 µV at ss on the drawn core): open, design note 19
   * - R18
     - B
     - supply sensitivity unseen (VBE0 +2.85 mV from 1.08 to 1.32 V at ss −40 °C)
     - NMOS cascode over M2 and PMOS cascode under the mirror into the vbn diode; I_u moves 0.27-0.89 % and a unit's VBE 0.28-0.46 mV over 1.08-1.32 V (bias bench, every corner)
     - ``supply`` (the model fed by block simulations at 1.08, 1.20 and 1.32 V, trimmed at 1.2 V)
     - met: −0.10 °C/V at tt 27 °C, −0.14 at ss −40 °C, −0.74 at ff 125 °C against ±1 °C/V (supply, 2026-12-21; from the model, not a transistor conversion)
   * - R19
     - A
     - no planted fault was a slip in the IP
     - two circuit slips, one layout slip, each a patch aimed at a short bench; the old entries went
     - ``signoff run``: faults ``r1_wrong_resistor`` (bias R1 in rppd, aimed at ``model_nominal``), ``startup_switch_pdb`` (start-up supply switch on pdb, aimed at ``bias_startup``), ``ctrl_dem_no_swap`` (swap left out of the DEM steering, aimed at ``ctrl_bench``) and, in ``signoff/core.toml``, ``array_slip`` (one array position wired to the other group, caught by LVS)
     - closed: the old entries (a cut-short transient, a model that drops the OTA gain, and their own test) are gone; in the CI runs of 07938fd and 48f496e the faults check passed in both configurations (3 of 3 in namib, 1 of 1 in core)
   * - R20
     - B
     - the known-μ decoder test was circular
     - test against values the decoder did not make
     - pytest with the mutation ``u = mu``
     - closed: the known-μ test takes μ from the twelve core points recorded with the constants, and three μ→T cases computed apart from the decoder are typed in; the mutation applied to a scratch copy failed 15 tests with the old and the refitted constants (design note 42)
   * - R21
     - B
     - ``make model TEMP=-40:125:5`` ran one temperature
     - read start:stop:step, refuse a one-point range, run its own simulations
     - ``make model TEMP=-40:125:5`` prints 34 points
     - closed: ``make model CORNER=tt TEMP=-40:125:5 SAMPLES=3`` printed 34 points, mean and 3σ at each, worst +0.75 °C at 115 °C, resolution 23.6-25.9 mK (2026-12-21, doc/notes/model.md); an empty, one-point or malformed range exits 1
   * - R22
     - B
     - sampling-gate leakage not in the model; no check that model and transistors took the same
       range
     - off sampling gates in the model's block simulation; tb forces the model's range
     - ``model_agreement`` at ff 125 °C; tb fails on a range mismatch
     - half closed: tb converts the model in the transistors' range and fails when the model's own decision differs (unit tests in tests/test_agreement.py); the model's block simulation does not yet carry the off sampling gates, so their leakage is still outside the model
   * - R23
     - B
     - comparator offset neither simulated nor modelled; no transistor run with inserted offsets
     - ``tb --inserted-errors``: 3 mV OTA1 and 10 mV comparator offsets, PMOS unit 0 1 % wide, one
       QB device 16 % large; the model gets the same netlist and the comparator offset referred to
       the summing node
     - ``tb_inserted_errors`` and ``tb_inserted_agreement`` at tt 27 °C
     - met: −0.005 °C, and the model within 0.000034 in μ (tb_err at tt 27 °C, 2026-12-21). The first run put OTA1's offset outside its chopper and read 6.27 °C high (design note 27)
   * - R24
     - B
     - stability of OTA1's gain-boost loops and both CMFB loops shown by no bench
     - step responses at every corner
     - ``ota_steps``: project rows on overshoot and settling
     - met at tt, ss and ff once the CM steps came after the start had settled (design note 38): boost overshoot at most 3.5 % and settling 1.27 µs, CMFB overshoot at most 1.6 % and settling 138 µs (ota_steps, signoff sim, 2026-12-21)
   * - R26
     - B
     - the controller's switched rail dipped 140-200 mV at each clock edge; unchecked at ss −40 °C
     - the rail's reservoir is 8 pF (two cu16) in place of 2 pF, sized from the 1-1.6 pC that each clock edge draws
     - ``rail`` (the controller alone on transistors through one CONVERT cycle) at ss −40 °C,
       held by a project row
     - met: 1.0036 V at ss −40 °C and 1.08 V, a 76 mV dip, outputs equal to the RTL at every clock period (rail, 2026-12-21); 0.947 V with 2 pF
   * - R27
     - B
     - the RTL bench never checked the range decision
     - check krange against the last DECIDE bit and the forced pattern
     - the mutation ``ksel_n = ~bs`` fails the RTL bench
     - closed: ``ctrl_rtl`` (rows ctrl_bench and ctrl_reset) compares every output with a reference model and checks krange against the last DECIDE bit and the forced pattern; the mutation failed 14 checks (doc/notes/ctrl.md). No comment in rtl/ or tests/rtl/ gives 164 for a mirror pair's weight; doc/notes/modulator.md gives 163
   * - R25
     - C
     - house style: no banners, summary headers, review numbers in circuit files, two document
       folders
     - one ruled banner a file, short labels, history in doc/; one folder doc/
     - read at the next review
     - done for the files listed in the README

3. Review of the built macro
----------------------------

The review of the built macro (commit 9f3f667) found R28-R38. The rows below are the ones closed or
started so far; the others stay open in the review itself until their work is built.

.. list-table::
   :header-rows: 1
   :widths: 5 4 26 25 25 15

   * - Case
     - Sev.
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R37
     - B
     - on a fresh clone ``make tb`` stopped at once (no extracted core) and ``make test`` at its first
       step (no pytest): only ``.ci/run`` made the venv and the core's extraction
     - the Makefile makes ``build/venv`` from ``requirements.txt`` and puts it first on every recipe's
       PATH, and the core's GDS and extraction are prerequisites of every target that simulates the
       core; ``.ci/run`` keeps only the installs that need root
     - ``make tb`` and ``make pytest`` on a fresh clone with the venv off the PATH; ``.ci/run`` on a
       clean clone
     - closed: ``make tb`` built the venv and the core and converted at tt 27 °C (X 0.536015, as
       before), and ``make pytest`` passed 65 tests (fresh clone, 2026-12-21)
   * - R28
     - A
     - the specification's 10 µA from 1.08 to 1.32 V is missed hot: I_u of the MOS beta multiplier on
       rhigh rose 3.2× from −40 to 125 °C, so the vdda current at tt 125 °C, 1.32 V was 10.09 µA, and
       the logic's leakage added 5.39 µA; only tt 27 °C was judged
     - analog part: I_u from an npn pair (Q1, eight Q2) on an rppd R1, PTAT within a few per cent,
       for every block; the core's units at 3 I_u, because at I_u the sampling network's leakage
       into the 1-unit side at 125 °C missed wake_dvbe_settled (doc/design-notes.md, notes 48-50 and
       53); logic part: the controller's rework (not built yet)
     - project row ``active_current_hot`` (iact at tt 125 °C with both supplies at 1.32 V), the
       current table of the datasheet, I_u at −40, 27 and 125 °C in doc/notes/biascore.md
     - open, analog part built: I_u rises 1.59-1.68× in place of 3.2×, and the vdda current at tt
       125 °C, 1.32 V is 6.71 µA (iact, 2026-12-22 01:26 UTC, the circuit of commit a003c03), above
       the about 5 µA aimed at; ``active_current_hot`` stays pending with its figure until the logic
       is cut
   * - R38
     - B
     - after the α-trim the 3σ error grew with temperature, because the VBE0 spread over the samples
       scaled 1.088× from 30 to 125 °C where a PTAT spread, which the trim cancels, scales 1.313×; the
       threshold mismatch in weak inversion of the devices that set the emitter current shifts VBE0
       by a temperature-independent ΔVT/n
     - the emitter current set by an npn pair's area ratio, whose mismatch scales as PTAT, in place of
       the MOS pair's threshold (an arrayed MOS loop, sixteen units a device, was tried first)
     - 40-sample ``model`` runs at ss, 30 and 125 °C, before and after; a bias and core deck with the
       mismatch switched on one device group at a time (doc/notes/biascore.md, section 5)
     - closed: with the npn pair the VBE0 spread scales 1.323× (PTAT 1.313), and the trimmed error at
       125 °C is +0.134 ± 0.320 °C (3σ) in place of +0.265 ± 0.669 °C (model at ss, 2026-12-22 01:21 UTC
       on the circuit of commit a003c03, against the signoff run of 2026-12-21 23:05 UTC at commit
       5f44021); the arrayed MOS loop reached 1.282× (doc/notes/biascore.md, section 5)
