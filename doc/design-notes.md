# namib-sense: design notes

Each design failure met, with its cause and fix. The blocks' own notes, with their figures and the
runs that made them, are in `doc/notes/`: `biascore.md` (bias, core), `ota1.md`, `ota2cmp.md`
(OTA2, comparator), `model.md` (model bench), `resolution.md` (resolution bench). This page holds
the failures met at the level of the macro, the controller and the benches.

## Controller and co-simulation

1. **d_cosim gave no output at all (every output stayed low, pda too).** Cause: with Icarus
   (`ivlng`), a Verilog port wider than 32 bits passes nothing (seen with ngspice 45: a 33-bit
   port gave no output; a 64-bit one all zeros; 32 bits worked). Fix: the co-simulation wrapper
   (`rtl/namib_ctrl_cosim.sv`) gives the 61 outputs in two ports of 32 and 29 bits.
2. **d_cosim's pins were in the wrong order (the clock reached the `bs` input).** Cause: d_cosim
   maps a vector port most significant bit first. Fix: `benches/lib/gen_ctrl_cosim.py` writes the
   pin lists high to low, port by port; the co-simulated controller then woke at pd release and
   raised busy 27 µs later, as the RTL bench does.
3. **Yosys kept no hierarchy: the always-on part and the core came out as one netlist**, so the
   core could not be put on the switched rail. Cause: `read_slang` elaborates the whole design
   flat; `blackbox` after it had nothing left to act on. Fix: the always-on part is its own module
   (`rtl/namib_aon.sv`), and `flow/synth.tcl` synthesises `namib_core` and `namib_aon` in two
   passes; `flow/ctrl2spice.py` joins them in `spice/namib_ctrl.sp`, each on its own rail.
4. **The RTL bench saw the result port change while the macro sat in power-down at time 0.**
   Cause: the bench held pd high from time 0 with no edge, so the asynchronous resets (edge
   triggered in Verilog) never fired until a clock edge; the outputs were X. Fix: the bench raises
   pd just after time 0, as the supply-up pin rule says (pd high while the supplies come up).
5. **Zero first moment for swap and chop is impossible over 162 cycles.** Cause: the sum of the
   weights, 13203, is odd, so a ±1 sequence's weighted sum is odd, never 0. Fix: ABBA over 4
   cycles (swap) and over 8 (chop), leaving |Σ w·s| = 1 for swap and 3 for chop (a 5 mV chopped
   offset moves X by about 1e-5, a tenth of an LSB); the DEM pointer runs up for 81 cycles and
   mirrors for the next 81, so every pointer value carries exactly the same weight.

## Benches

6. **The `tb` bench took about 27 CPU minutes a run.** Cause: device evaluation is 90 % of the
   time (PSP through OSDI, and HICUM for the npn13G2: about 26 µs an iteration for each of the
   core's 36 devices); the 20 dummies of the common-centroid ring alone were 27 % of it. Fix: the
   bench leaves out of its copy of the netlist the dummies whose four terminals are one net (they
   carry no current) and starts from a zero state (`uic`) instead of an operating point that took
   3,800 iterations. The schematic keeps its dummies.
7. **The controller on transistors had no supply: pda stayed at 0 V with pd high, and the analog
   drew 13 µA in power-down at ff 125 °C.** Cause: the generated `namib_ctrl` had a port named
   `vddd`, the name of the corner `.param` that signoff defines; on that long instance line the node
   came out floating in ngspice 45 (a short test case of the same shape did not show it). Fix: the
   controller's rails are `vdd_aon` and `vdd_sw` (`flow/ctrl2spice.py`), `namib_logic`'s supply port is
   `vdd_log`, and the co-simulation wrapper's is `vdd_log`; ipd at ff 125 °C then read 1.61 µA.
8. **The transistor-level decks stopped at their first time point from a zero state** ("timestep too
   small" at an npn13G2 of the core), with the supplies at full value at t = 0, and again at 0.2 µs
   with them ramped. Fix for `ipd`: it starts from the power-down operating point (pd high, every flop
   reset, the core rail cut), which ngspice finds with gmin stepping, and averages over 20 µs of
   transient with the clock running (2.4 minutes a run at ff 125 °C instead of over 15).
9. **The controller on transistors could not be run through a conversion.** After reset it stopped
   with "timestep too small" at the first clock edges (at a slot-counter net of the core) with gear
   at reltol 1e-4 and 1e-3, trapezoidal at 1e-3, and with gmin and itl4 raised, with and without the
   clock gate; and where it ran it did about 1 µs of circuit a minute (about 6,000 PSP devices, 30 ms
   an iteration). Fix, in two parts. The controller's current is taken alone, per supply pin
   (`benches/lib/ctrl_tran.py`): the run starts inside CONVERT from the RTL's register state
   (`benches/lib/ctrl_window.sv` prints it; each flip-flop's holding latch is set by `.ic`, so
   ngspice finds the operating point at once), so neither reset nor the rail's power-up is crossed,
   and its 61 outputs are compared with the RTL at every clock period. The runs still end now and
   then with "timestep too small" 1.8 ns after a falling clock edge (the Newton solution turns NaN;
   which edge depends on the step sequence: breakpoints every 0.5 ns through each edge ended a run
   at 7.42 µs whether the largest step was 20 or 100 ns, and a run with breakpoints every 0.25 ns
   from the next quiet point finished the cycle). Such a run is
   kept up to its last quiet point (a quarter period after a falling edge), and the next run starts
   there from the RTL's state with another breakpoint spacing; the bench prints how many runs it
   took. `wake` and the vdda part of `iact` still run the controller co-simulated.
10. **OTA2's output common mode was 58 mV from settled when the first conversion started (wake, ss
    −40 °C).** Cause: WAKE ran the CMFB phases once every 4 slots, four updates in all, and OTA2's
    SC CMFB takes about 0.4 of the error an update. Fix (partial): WAKE now runs cf1 and cf2 in every
    slot, each for the slot's first half (the core's falling-edge flops end them), eight updates:
    23 mV at ss −40 °C. OTA1's common mode then moved from 8 to 24 mV, since its CMFB equilibrium
    depends on the update rate. Still open: both exceed the 10 mV row at every corner run
    (signoff/pending).
11. **model_agreement missed at ss 27 °C: |Δμ| = 0.00217 against 0.002** (the other eight points
    0 to 0.00037), and that point also has the largest untrimmed error, −1.5 °C. The transistor
    conversion gave X = 0.53139, the model 0.53617. Attempt 1: the block simulation and the `core`
    bench agree on the static values there (VBE0 = 0.6155 V, ΔVBE = 55.00 mV), so the core is not the
    cause. Attempt 2 (from the tb waveforms of the CI run): int1's output step per cycle is
    0.08129 V with fb = 0 at ss 27 °C against 0.08240 V at tt and ff 27 °C, and the VBE0 part is 0.7 %
    low too, with no dependence on the integrator's level (so not OTA gain): the sampled voltages have
    not settled. Cause: the transmission gates in the sampling path (0.3/0.6 µm in the modulator,
    0.3/0.3 µm sense gates in the core) are both near threshold at 1.08 V for VBE of 0.56–0.62 V; at
    −40 °C VBE is higher (the PMOS halves conduct) and at 125 °C lower (the NMOS halves do).
    Fix (attempt 3): the gates on the core's nodes are 1/2 µm (`mod_tgs` in spice/modulator.sp, the
    sense gates in spice/core.sp). Off, each half sees a negative VGS (its source at VBE), so the width
    adds only junction leakage. tb after the fix (signoff sim, one run each): ss 27 °C −0.005 °C and
    |Δμ| = 0.00007; tt 27 °C unchanged (−0.054 °C); ss −40 °C unchanged (+0.144 °C); ff 125 °C −2.55 °C
    (was −2.26) with |Δμ| = 0.0004. The figures at every point are in the README's table.
12. **The planted fault "tb transient cut short" was not counted as caught.** Cause: a bench that
    exits non-zero is an error to signoff, and a fault must turn a passing item into a failing one
    (a crash is no catch). Fix: the R6 fault cuts the `wake` transient short and is caught by an own
    test (`tests/faults/bench_prints.sh`) that fails when the bench prints no figure; it costs two
    45-second runs instead of a 15-minute one.
13. **The `tb` bench took 1,037 s of simulation at tt 27 °C here (887 s at ff 125 °C and 952 s at
    ss −40 °C with KLU), with other runs beside it, and a slower machine of this kind passes the
    bench's 30-minute limit.** What was tried, each against the same deck:
    KLU in place of the sparse solver, the same D word at tt 27 °C in about 9 % less time (kept, in
    every co-simulated deck); reltol 1e-3 in place of 1e-4, the same D word at tt 27 °C, ss −40 °C
    and ff 125 °C (4718 and 6075) in about 30 % less time (kept, in `tb` only: `wake` resolves
    settle figures of a few µV); a largest step of 0.5 µs in place of 0.2 µs, 2 % fewer time points
    (not kept); the trapezoidal rule, slower (not kept); the 640 kHz clock made inside the
    co-simulation instead of an analog pulse through the ADC bridge, a quarter fewer time points
    (3,410 accepted in the first 200 µs instead of 5,747), and an XSPICE digital source in place of
    the pulse, no gain. Neither clock could be kept: Icarus then ran ahead of ngspice, every rejected
    step after a clock edge gave "time reversal in Icarus Shim VPI", and the Verilog cannot step back.
    The clock stays an analog source.
    A second round, each on the first 300 µs of the same deck at tt 27 °C (WAKE, DECIDE and six
    CONVERT cycles: 8,382 accepted time points, 665 rejected, 26,439 Newton iterations, 60 s on an
    idle core). A profile of that run puts 76 % of the time in PSP evaluation (`psp103.osdi` and
    its `pow`, `log` and `exp` calls), so the time follows the iteration count. A quiet slot takes
    22 to 32 time points and a slot with switching 42 to 66: every breakpoint (the clock's four
    corners, each bridge edge) restarts the step at a tenth of the last one, and the step can at
    most double from there. Tried: clock edges of 50 ns in place of 5 ns, 6.5 % fewer time points
    but 0.8 % fewer iterations; bridge edges of 0.2, 5 and 20 ns in place of 2 ns, no change; trtol
    20, 50 and 1,000, exactly the same steps (the local truncation error never sets the step here);
    itl4 6 and 30 and itl3 2, the same; reltol 5e-3, 15 % fewer time points and 4 % fewer
    iterations (not kept: the D word was not checked against it); abstol 1e-10, vntol 1e-5 and
    chgtol 1e-13 together, "timestep too small" at 132 µs. None of these reaches the factor of
    about 2.5 a run still needs on the slower machine, so the bench's run time stays on the
    pending list with its figures.
14. **OTA1's gain was 74.4 dB at ss −40 °C on the real bias (ota1_pm, 2026-12-21).** Cause: the
    1u/0.5u PMOS cascodes need a large VSG at 3.5 I_u while the vbpc diode's VSG falls with the
    real I_u (73 nA), so the PMOS sources were left 0.09 V of V_SD. Fix: cascodes 4u/0.5u, 87.6 dB at
    ss −40 °C and 91.0 dB at tt 27 °C (doc/notes/ota1.md).
15. **ota1_boost_overshoot missed at ff 125 °C: 14.6 % against 10 % (ota_steps, 2026-12-21).** The
    boost loop was taken to be faster at 411 nA while the folding node's pole is not. Each attempt
    below was run on a scratch copy of `spice/ota1.sp` in `ota_steps` at ff 125 °C, with the bench's
    first start-up hold (note 18). Attempt 1: 38 fF from each boost output to vss; the folding node
    started at 87 mV and the bench stopped on its own check, no figure. Attempt 2: 54 fF there,
    27.4 %, with OTA1's output CM 0.84 V at the step (vcm 0.504 V). Attempt 3: 100 fF there, 13.9 %,
    CM 0.73 V. Attempt 4: both boost tails halved (1u/16u, I_u/4), 3.7 % at ss −40 °C, while the
    ff run stopped at 12.5 µs with "timestep too small" at vbp. With CMFB switches at l = 0.5 µm
    (a check, not a fix) the figure was 14.7 % at a CM of 0.58 V. Cause found so far: the figure
    follows OTA1's output CM at the step, which the bench left 0.07–0.34 V above vcm and still
    moving (note 18), so none of these runs measures the boost loop at its operating point. The
    circuit is unchanged and the row stays unmet. On the bench with the new start-up hold the
    figure is 17.2 % at ff 125 °C (9.7 % at tt 27 °C, 6.0 % at ss −40 °C); doc/notes/ota1.md.
16. **The extracted core stopped at ff 125 °C ("timestep too small" in a QB npn13G2 at the first DEM
    switch, core bench, 2026-12-21).** Cause: the netlist that signoff writes from Magic's extraction
    gives each npn13G2 only nx, so the kit's default selft = 1 came back and self-heating stalled the
    diode, as in review R6. Fix: `layout/pex_selft.py` puts selft = 0 back on every npn13G2, and the
    core's `extracted` key names that netlist, which signoff checks against the schematic and Magic's
    capacitance (doc/notes/layout.md).
17. **The first drawing added 106 fF to qa and 61 fF between qa and qb, and the sampled dVBE error at
    ss −40 °C rose from 17.0 µV (schematic) to 25.1 µV (core bench, 2026-12-21).** Cause: the qa and qb
    tracks ran the whole array 0.3 µm wide and 0.3 µm apart. Fix: tracks 0.2 µm wide and 0.6 µm apart,
    channel lines 0.3 µm: qa 78 fF, 34 fF between qa and qb, 22.3 µV.
18. **OTA1's output CM sat −80 mV (k1) and +98 mV (k2) from vcm in `ota1_settle`, and a 10 mV step of
    its CMFB reference moved it by 1.27 to 5.3 times the step in `ota_steps` (2026-12-21).** Cause:
    both benches started by tying cmc to a replica of the CMFB equilibrium computed from the outputs
    as they were, which left the outputs where the operating point had put them (0.56 V above vcm
    at tt 27 °C one µs after the hold), and the SC CMFB, one update a cycle, then took more than ten
    cycles to remove it. At ff 125 °C the output branches balance with cmc 29 mV above vbn, so while
    cf2 is off the output CM ramps at about 30 mV/µs, and it was still 0.1–0.2 V above vcm at
    cycle 3, where every step of both benches is read. With CMFB caps of 300 fF (scratch copy) the
    ramp was the same and the CM at the step 117 mV above vcm, and longer CMFB switches (l = 0.5 µm)
    left the ramp unchanged too, so the ramp is not leakage on cmc. Fix (partial): both benches hold the outputs at vcm and cmc at vbn for the
    first 0.5 µs, and `ota1_settle` then updates the CMFB at the slot rate up to 50 µs, as in WAKE.
    It gives 6.9 mV (k1) and 9.5 mV (k2) at the end of p2 at tt 27 °C, but 75 mV in both ranges at
    ff 125 °C. `ota_steps` did not finish with the slot-rate updates and keeps the hold alone, with
    OTA1's CM 193 mV above vcm at the step at ff 125 °C. Open.
19. **The sampled ΔVBE error is 17.0 µV at ss −40 °C and 5.3 µV at ff 125 °C against the plan's 5 µV
    (`core` bench, 2026-12-21; 0 at tt 27 °C).** Each p1d puts the bottom plates of Cfb and Cx
    (4 Cu, at 0 V) on vbe0 in k2 with fb = 1, and vbe0 dips by 0.48 V (ss), 0.40 V (tt) and
    0.35 V (ff), about twice the estimate of review R17. At ss −40 °C vbe1 is still 3.1 mV from its
    settled value 3.5 µs before the gate opens and 15.1 µV off when it opens, while vbp moves by
    1 µV, so the slow part is in the core and its sampling network, not in the bias line. Not fixed:
    the core and the modulator's gates are outside this block. Open.
20. **The bias start-up never released at ss −40 °C and 1.32 V (review R13).** Cause: the pull-up
    Mu of the start-up detector (gate on vcm, 0.15/25 µm) carried 84 nA against I_u = 83 nA, so the
    start-up node stayed at 0.31 V and kept pulling vbp. Fix: Mu is 0.15/200 µm, which leaves the
    node at 6.6 mV or less at 1.32 V and −40 °C (about 0.28 I_u in Mu), and the start-up pulls vbpc
    as well as vbp, because the new PMOS cascode in the loop (note 23) stays off while vbpc sits at
    vdd. Eight 0.15/25 µm devices in series, as first drawn, stopped a bias run on "timestep too
    small" at one of their inner nodes; one device of 200 µm, with KLU in the bench, ran every point. The `startup` bench runs the bias on the macro's own loads from a
    zero state and from power-down (doc/notes/biascore.md, section 3).
21. **vcm was 0.327 V at 32 µs after pd release at ss −40 °C against 0.423 V final (review R15).**
    Cause: the 4 pF on vcm were charged by the I_u/2 branch alone, about 36 nA. Fix: the branch is a
    replica, copied onto vcm by an NMOS follower that charges it with microamperes. The first follower
    overshot by 65 mV at ss −40 °C (startup bench), because vcm followed the overshoot of I_u at
    start-up and the follower sinks only I_u/2; a 0.3 pF capacitor on its gate and a weaker start-up
    pull-down (two 0.15/4 µm in series instead of 0.15/1 µm) bring it to 0.3 mV there, and at most
    80 mV at ff −40 °C, gone in about 10 µs.
22. **Both OTAs' output common modes moved again once the first conversion started (wake, review
    R16, note 10).** Cause, found in the wake waveforms at ss −40 °C: p1 kicks vcm up by 35 to 75 mV
    and the follower brings it back at I_u/2, so vcm was still 13 mV high at the end of p1. cf1 ran
    with p1, so both CMFB loops took a high reference in every running cycle but a clean one in WAKE.
    Attempts, each a wake run at ss −40 °C (cm1 and cm2, against 10 mV): WAKE of 24 slots without
    p1 and p2, 10.2 and 10.0 mV; 8 slots at the slot rate and then one cycle as in DONE, 46.5 and
    17.5 mV; cf1 in the first half of slot 0, where vcm is quiet, 0.14 and 0.10 mV (kept); cf1 in
    slot 8, 3.9 and 3.8 mV. With the bottom plates idle in WAKE, ΔVBE at busy was 27.7 µV from
    settled at tt 125 °C; with p1d and p2d running in WAKE (p1 and p2 still not) it is 5 µV. The wake
    bench now counts a first conversion that starts with any settle figure outside its row as lost,
    and prints vcm's own error.
23. **I_u rose from 73.0 to 83.1 nA from 1.08 to 1.32 V at ss −40 °C, and VBE0 by 2.85 mV (review
    R18).** Cause: the drain of M2 and the drain of the mirror into the vbn diode followed the supply
    (and the start-up of 20 fought the loop at 1.32 V). Fix: an NMOS cascode on vbnc over M2 and a
    PMOS cascode on vbpc under the mirror: I_u now moves 0.9 % and one unit's VBE 0.40 mV there. An
    NMOS cascode of 8/0.13 µm left M2 2 mV of VDS at ss −40 °C and the loop sat at 18 nA; 16/0.5 µm
    leaves 73 mV. R1 went from 162 to 138 µm to bring I_u back to 155 nA at tt 27 °C.
24. **OTA1's output common mode at ff 125 °C is 34.5 mV from settled at busy (wake), so wakeup and
    wake_cm1_settled are missed there.** In slot 0 it rises over the DECIDE cycles to a point about
    36 mV above where WAKE leaves it, closing about 0.6 of the gap each cycle; the gap is 2.0 mV at
    tt 125 °C, 6.5 mV at ss 125 °C and 6.4 mV at ff −40 °C. This fits note 18: at ff 125 °C OTA1's
    output CM ramps while cf2 is off, so its equilibrium depends on how often the CMFB updates, and
    WAKE updates every two slots. Attempts, each a wake run at ff 125 °C: cf1 in slot 0, 34.5 mV
    (kept, best); cf1 in slot 8, 50.3 mV; cf2 in the first half of slot 8 instead of with p2,
    62.8 mV. OTA1 itself was not changed here. Open.
25. **OTA1's output CM at ff 125 °C drifted up whenever its SC CMFB was not updating (notes 18 and
    24).** Cause: gate tunnelling of the four 6.6u/12u sinks on the floating cmc node, 102 pA each
    out of cmc, against about 20 pA into it from each PMOS junction of the CMFB transmission gates.
    The `ota1_pm` operating point at ff 125 °C (2026-12-21) needed 273 pA through its 10 MΩ cmc
    helper, which on the 150 fF of cc is 1.8 mV/µs of output CM between updates, so the equilibrium
    depended on the update rate. The check of note 18 with 300 fF caps had read the ramp with cmc
    held off its balance point, where the ramp is the sinks' imbalance and not leakage. Fix: each
    sink is seven 1u/4u unit fingers, four on vbn and three on cmc (24 µm² of gate on cmc in place
    of 317 µm²), and the CMFB switches are NMOS only (0.5 µm on vcm and the outputs, 0.2 µm on vbn
    and cmc). `ota1_pm` then gives 8.4 pA out of cmc at ff 125 °C (2.1 pA tt, 0.68 pA ss), cmc
    within 12 mV of vbn at the three corners, phase margin 108.7° to 119.4° and A0 80.3 dB (ff) to
    88.9 dB (tt), 2 dB below the old sinks at tt and ff. In `ota_steps` at ff 125 °C the output CM
    is 10 mV above vcm before the reference step (193 mV before) and all six rows are met. In
    `ota1_settle` the output CM at the end of p2 is 1.8 mV from vcm at ff 125 °C (75 mV before) and
    11.0 mV at tt 27 °C, and k2 settles to 1.2 µV at tt 27 °C (13.5 µV before). At tt
    27 °C and ss −40 °C the same bench now starts with the output CM 0.2 V above vcm after its hold
    and the cmfb1 response is −2.0 and −6.6 times the step, so cmfb1 fails there (section 3 of
    doc/notes/ota1.md). Open. The `ota1_cmfb` bench, written to measure the drift between updates
    directly, was dropped: it never reached its operating point (gmin and source stepping failed)
    and gave no figure in 20 minutes at ff 125 °C, and `ota1_pm` gives the leakage into cmc.
26. **ota1_boost_overshoot at ff 125 °C, attempt 5 (note 15).** On the sinks of note 25 the output
    CM was 10 mV above vcm at the step and the overshoot 14.9 % (ota_steps, ff 125 °C,
    2026-12-21). Fix: 200 fF MIM from each boost output (gb1, gb2) to vss, which moves the boost
    loop's crossover below the folding node's pole. The overshoot is 3.5 % at ff 125 °C, 0.15 % at
    tt 27 °C and none at ss −40 °C, settling in 0.30, 0.64 and 1.27 µs; the loop's GBW at ff fell
    from 1470 to 1417 kHz. The bench's band search failed when the response never left the 5 %
    band, so it now searches a band edge only if s1 goes past it.
27. **With inserted errors the transistor conversion read 6.27 °C high at tt 27 °C while the model
    moved by 0.07 °C (tb_err, 2026-12-21).** Cause: the bench put OTA1's 3 mV offset at the OTA's
    input pin, outside its input chopper, where it is a signal and nothing cancels it; the model
    chops the offset it measures, as it must for a pair mismatch. Fix: the inserted offset sits at
    one gate of the input pair, inside the chopper, where a mismatch would be.
28. **tb_err stopped on its first run on the drawn core: the unit and QB edits found no device.**
    Cause: the extraction names its devices X0, X1 ... and writes some PMOS with drain and source
    swapped. Fix: the edits find their device by its nets (u0, vbp, vdd; qb, qb, vss), not by its
    instance name, and act on the first match only.
29. **A bias that never started made the startup bench quit with an error, not a failed row**
    (a planted start-up slip at ss −40 °C, 2026-12-21). Cause: the deck quit when the reference
    current stayed under 1 nA. Fix: it then prints t_settle_us as the whole 59 µs window and
    started = 0, so the row bias_startup fails on the figure.
30. **The controller's switched rail fell to 0.947 V at ss −40 °C and 1.08 V (133 mV dip), and four
    of five transistor runs ended with "timestep too small" at the same clock edge (rail bench,
    2026-12-21).** Cause: the 2 pF reservoir held only part of the 1 to 1.6 pC that each clock edge
    draws, and the rest came as a fast dip through the logic's own capacitance. Fix: 8 pF (two cu16)
    on the rail. The same run then gave 1.0036 V (76 mV dip) and finished in one run; the project
    row rail_min holds the rail at 0.97 V or more there. The bench also tries 0.1 and 0.05 ns
    breakpoint spacings before it gives up (ten runs at most).
31. **`ota_steps` with the controller's own start did not finish a run (2026-12-21).** A version
    of the bench ran WAKE (24 slots, p1d and p2d, cf1 and cf2 alternating at the slot rate) and then
    running cycles with cf1 in the first half of slot 0 and cf2 with p2, as `rtl/namib_core.sv`
    does, and steps the CMFB references in cycles 5 and 14, so that a CM left moving by the start
    is not read as the loops' response. Attempts, each at tt 27 °C: WAKE from time 0 with every
    phase off during the hold, "timestep too small" at the release (0.505 µs; 0.03 ps at
    ff 125 °C), because the plates float at the operating point; WAKE from 1 µs with p1, p1d and
    cf1 on through the hold as before, and the WAKE trains as pulse sources with a pulse count,
    no result after 21 minutes; the same with the WAKE trains gated off by a B source, as in
    `ota1_settle`, no result after 13 minutes. The old start finished in 1.5 minutes at
    ff 125 °C. Cause not found. The bench was put back to its hold start of note 26, which meets
    the six rows at ff 125 °C and stops at tt 27 °C and ss −40 °C with OTA1's CM still falling from
    the start, so the cmfb1 rows there stay unmeasured. Open.
32. **`wake` at tt −40 °C stopped on "time reversal in Icarus Shim VPI" in the CI run of d035a9c**
    (at 7.035 µs, 2 µs after pd release), so the wakeup row went unmeasured there. Cause: ngspice
    rejected a step just after a clock edge when the co-simulated controller had already moved past
    it, and Icarus cannot step back. Runs with a largest step of 0.08 and 0.12 µs in place of 0.1 µs
    failed at the same point. Fix: the bench repeats such a run with pd released at another point of
    the clock period (five points at most), and counts the wake-up time from that run's release.
    `signoff sim` at tt −40 °C then took three runs and gave 40.17 µs, every settle figure inside its
    row. The whole CI was not rerun on this change.
33. **The first reference model of the controller did not compile in Icarus, and the next one
    compiled with warnings** (ctrl_rtl, 2026-12-21). Cause: Icarus 13 has no unpacked array
    parameters ("sorry: unpacked array parameters are not supported yet"), and it reports a
    constant part-select inside `always_comb` as "sorry ... the process will be sensitive to all
    bits" on stderr, which the bench counts as a tool error. Fix: the DECIDE, swap and chop
    patterns are packed constants, and the model's outputs are continuous assignments.
34. **signoff read the controller bench's failure lines as figures** (ctrl_rtl, 2026-12-21). Cause:
    a command's stderr goes into the same log as its stdout, and the script echoed the testbench's
    per-port tallies and its summary on stderr. `signoff sim` then listed `mismatches` ahead of the
    other figures, taken from that echo. Fix: no line other than a figure has the form
    "name = number". The testbench's detail lines use words, and the script turns any "=" in the
    lines it echoes into ":".
35. **The flow's KLayout DRC reported 15 markers on the routed controller** (ctrl_flow,
    2026-12-21). Cause: the platform's deck (`sg13g2_minimal.lydrc`) judges the global density and
    coverage rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2), which hold over the
    whole chip or its 800 µm windows. A 192 µm block with no fill has one marker for each. Detailed
    routing and antennas were clean, and the kit's main and maximal decks found nothing on the same
    GDS. Fix: `benches/ctrl_flow.py` prints these rules' markers as `density_markers` and counts
    every other marker in `route_violations` (doc/notes/flow.md, section 4).
36. **The `tb` bench's run time, third round: a clock without breakpoints (2026-12-21).** Cause:
    the slot clock was a pulse source, and each of its four corners is a breakpoint after which
    ngspice restarts the step at a tenth of the last one. A slot with no switching took 29-32 time
    points for the clock alone. Fix: the clock of `tb` and of iact's analog run is a sine of the
    same phase (benches/lib/cosim.py), which sets no breakpoint. The controller then sees each edge
    at the first time point past vddd/2, up to one largest step (0.2 µs) late, and every output of
    that edge moves together, so the phases keep their order and lose at most 0.2 µs of 9.4 µs.
    On the first 300 µs at tt 27 °C a quiet slot took 7-9 time points in place of 28-32, a running
    cycle 361 in place of 677, and the run 20,796 Newton iterations in place of 27,946. The nine tb
    runs (signoff sim, 2026-12-21) gave the same D word as the CI run of d035a9c at eight points and
    7,077 in place of 7,076 at tt 27 °C, with no time reversal. A run that meets one is repeated
    once with the pulse clock.
    The whole tt 27 °C deck, both clocks side by side with other runs on the machine: 248,462 Newton
    iterations and 61,455 time points in 1,016 s of CPU with the sine, 354,906 and 115,258 in 1,433 s
    with the pulse, 29 % less time.
37. **A model run spent most of its time in gmin stepping (2026-12-21).** Cause: circuit 2 (bias,
    OTA tests, capacitor arrays) reached each of its two operating points only through dynamic gmin
    stepping, 700-1,400 Newton iterations each, and importing scipy.optimize for one root took
    about a second of each run. Fix: model/gen_nodesets.py writes the node voltages of both circuits
    on the nominal models for each process and supply (model/namib/nodesets), and every block
    simulation starts from them. Circuit 2 then converged in 5-9 iterations at 30 °C and at the run's
    temperature at tt, ss and ff from −40 to 125 °C (six samples of the CI run's model folders). The
    nodesets were first taken at 30 °C, and at ss 1.08 V they left circuit 2 in gmin stepping at −40
    and 125 °C; taken at −5 °C they reach all three. Circuit 1 still needs gmin stepping at the first
    point of each sweep (1,200–2,700 iterations a run), since the npn13G2's inner nodes take no
    nodeset; `option noopiter` helped one corner and hurt another, and source stepping settled at a
    ΔVBE 3.6 µV away, so neither was kept. The trim's root is found by bisection. Figures were the
    same in five of six samples; tt −40 °C sample 3 moved by one LSB of X (0.033 °C), from a ΔVBE 0.1
    µV apart, inside the operating point's tolerance.
38. **`ota_steps` read OTA1's common mode, still falling from the bench's start, as the CMFB's
    response at tt 27 °C and ss −40 °C (−2.0 and −6.6 times the step).** Cause: after the 0.5 µs hold
    OTA1's output CM starts at 0.64 V and takes about 15 cycles to reach its level, and the step came
    at cycle 4. Fix: the CM steps come at cycles 24 and 32. All six rows are met at tt, ss and ff
    (signoff sim, 2026-12-21). At ff 125 °C cmfb1's final reading is 137 % of the step, because the
    CM drifts up between CMFB updates there (note 25).
39. **`make model TEMP=-40:125:5` ran one temperature, and read its figures from earlier runs
    (review R21).** Cause: the script read the string as start:step:stop, and gathered the logs of
    every `build/signoff/*.sim.model` folder by a glob, which another configuration's runs can match.
    Fix: `benches/model_curve.py` reads start:stop:step with the stop included (34 points), and
    refuses an empty, one-point or malformed range. It runs its own `signoff sim` calls into a folder
    it empties first, and fails when a run gives no figure. After the fix, the 34-point curve at tt
    with three samples ran in 14 minutes (`doc/notes/model.md`).
40. **The first `make model` stopped in argparse ("--temp: expected one argument").** Cause: a
    value that begins with a minus sign and is not a plain number (−40:125:5) is taken for an
    option. Fix: the target passes `--temp=$(TEMP)`.
41. **One `signoff sim` call naming both model and resolution ran the resolution bench once for
    every sample (8 resolution runs in place of 2, for 2 temperatures and 3 samples).** Cause:
    signoff runs every bench of a call under each sample condition. Fix: two calls, resolution with
    `--samples 0`.
42. **The known-μ decoder test was circular (review R20).** Its μ came from inverting the decoder's
    own μ → T, so `u = mu` in place of `u = mu - mu_ref` passed every test. Fix: μ comes from the
    twelve core points recorded by the constants' fit, and three μ → T values computed apart from
    the decoder are typed in. On a scratch copy the mutation failed 15 tests.
43. **tb compared the model's μ with the transistors' μ without checking that both took the same
    sub-range (review R22).** Fix: the model converts in the transistors' range, and tb fails,
    naming both ranges, when the model's own DECIDE differs. Checked by `tests/test_agreement.py`,
    not by a tb run.
44. **The trimmed error's mean was −1.1 °C at 125 °C at every corner, against a 3σ spread of about
    0.65 °C (CI run of d035a9c).** Cause: the decoder constants had been fitted on 2026-12-20, before
    the bias and the core's gates changed; at 125 °C the core's VBE0 now stands 3.3 mV above the
    fitted table and its ΔVBE 137 µV below. Fix: model/fit_constants.py refitted them on the
    extracted core at tt (core bench, twelve temperatures, one `signoff sim`), and the file records
    the commit and the netlist it ran on. Decoding the same 960 model runs with the new constants
    (their printed X at T and at 30 °C) gives means of −0.04 to +0.28 °C and a worst mean ± 3σ of
    0.97 °C in place of 1.76 °C; the fit's own residual is 0.09 °C (0.03 °C before).
45. **The first 34-point curve at tt mixed two sets of decoder constants (make model,
    2026-12-21).** Cause: `constants.json` was refitted 2 minutes into the run, and every model run
    reads it when it decodes, so the points up to 50 °C were decoded with the old constants and the
    rest with the new ones. Fix: `benches/model_curve.py` reads the constants before and after its
    runs, names their date in its output, and fails when they differ. The curve was then run again
    on one set (`doc/notes/model.md`).
46. **A model run still spent most of its time in gmin stepping after note 37 (2026-12-21).** Cause:
    the extracted core carries the 20 dummy npn13G2 of the ring with all four terminals on vss. They
    carry no current, but their inner nodes float, so every operating point of circuit 1 fell back to
    dynamic gmin stepping (991 Newton iterations for the 30 °C sweep at tt 27 °C), not the missing
    nodesets of the active devices' inner nodes. Fix: the block simulation leaves the inert dummies
    out of its copy of the netlist, as the co-simulated benches already did (`drop_inert` in
    model/namib/blocks.py, used by both). The same sweep then took 118 iterations, and a whole
    nominal block simulation at tt 27 °C 0.84 s in place of 1.84 s, with ΔVBE 0.3 µV and VBE0
    27 nV apart (the operating point's tolerance). The hot sweep at ff 125 °C still needs one gmin
    stepping (about 600 iterations), since the nodesets were taken at −5 °C. The kit draws mismatch
    instance by instance in netlist order, so without the 20 dummies every mismatch sample is a new
    fixed-seed draw: the worst trimmed error moved from 0.98 °C at ss 125 °C to 0.96 °C at ff 125 °C
    (signoff run, 2026-12-21). The 960 model runs took 25 minutes in place of 94 in the CI run of
    48f496e, most of the difference being the machine (note 47).
47. **The `tb` bench's run time, fourth round: XSPICE's trtol (2026-12-21).** ngspice cuts trtol
    from 7 to 1 for the whole circuit when it holds XSPICE devices ("Reducing trtol to 1 for xspice
    'A' devices" in every tb log), so the trtol values tried in note 13 never reached the run. The
    control variable xtrtol sets it. On the whole tt 27 °C deck, alone on an idle core of this
    machine: trtol 1, 248,462 Newton iterations, 61,455 accepted and 9,511 rejected time points,
    329 s; xtrtol 2, 221,862 iterations, 53,743 and 6,488, 301 s, the same D word (7,077); xtrtol 3,
    216,484 iterations, D 7,076; xtrtol 7, "timestep too small" at 1.618 ms. Kept: xtrtol 2 in tb.
    The nine tb runs of the next `signoff run` gave the same X at every point as the CI run of
    48f496e. In that run a slot without an edge took 7-8 time points (the 0.2 µs largest step) and a
    slot with one 20-72, so a conversion's cost is the analog settling after each of the about seven
    edges of a cycle, at about 40 time points an edge. The same machine gave 329 s for a tb run that
    took 892-994 s in the CI run of 48f496e, so the benches' CPU total depends on the machine as much
    as on the decks: 108 CPU minutes in all for that `signoff run` (tb 45, model 25, iact 7).
48. **A resistor of opposite temperature coefficient cannot cancel rhigh in R1 (2026-12-21).**
    A deck of the kit's resistors at tt gave rhigh (w = 0.5 µm, l = 138 µm) 520.3, 447.2 and
    355.4 kΩ at −40, 27 and 125 °C (tc1 −2300 ppm/K in the card), rppd +2.8 % over the same range
    (+170 ppm/K) and rsil +65 % (+3100 ppm/K) at about 7 Ω a square. Cancelling the 165 kΩ that R1
    loses from −40 to 125 °C takes about 44,600 squares of rsil or 23,500 of rppd in series, several
    millimetres of 0.5 µm track. Fix: none in series. A near-PTAT current needs R1 in rppd alone.
49. **The MOS beta multiplier on an rppd R1 stays super-PTAT (2026-12-21).** With R1 in rppd
    (1000-1100 µm) I_u rose 1.86 to 2.0 times from −40 to 125 °C at tt for M1 from W/L 1/32 to 1,
    against 1.71 for PTAT. The voltage across R1 was 1.09-1.20 times UT·ln 8 cold and 1.27-1.39
    times hot in every size, so the excess is not moderate inversion that a wider M1 would remove.
    Fix: none kept (note 50).
50. **A PTAT bias from an npn pair misses wake_dvbe_settled at ff 125 °C (2026-12-22).** Q1 and
    eight Q2 on an rppd R1 (1175 µm) gave I_u 81.6 to 134.5 nA at tt, a rise of 1.65 times (ss 1.68,
    ff 1.53), 71.4 nA at ss −40 °C, and 4.58 µA from vdda at tt 125 °C and 1.32 V (iact at commit
    12a134e, 2026-12-21 23:36 UTC, against 10.09 µA). Its VBE0 spread scaled 1.322 times from 30 to
    125 °C (model at ss, 40 samples, 23:41 UTC). The wake bench then read ΔVBE 39.8 µV from settled
    at ff 125 °C (row 20 µV, commit 97fdc69, 23:50 UTC), and 30.6 and 26.8 µV with I_u raised 1.3 and
    1.5 times (copies of that commit with R1 at 900 and 783 µm, 2026-12-22 00:02 UTC). Cause: at 125 °C the ΔVBE of slot 0 depends on the state of the slot before
    it (73.79 against 73.83 mV in alternate cycles at ff 125 °C, equal within 1 µV at −40 °C), and
    the 1-unit side works this residue off with a gm of I_u/UT, so it grows as I_u falls. The core
    bench's sampled ΔVBE error at ff 125 °C went from 5.3 µV (rhigh bias) to 16.5 µV. With the
    lower current OTA2's gain at 0.2 V of swing also fell to 27 dB at ff 125 °C, because the pair's
    VSG no longer left the high output in saturation (w = 8 µm, l = 8 µm restored 41.5 dB). Fix:
    none in the bias at first, and the arrayed rhigh loop of notes 51 and 52 was built instead.
    The residue was then traced to the sampling network and met in the core (note 53), and the
    released bias is this npn pair with the core's units at 3 I_u; the arrayed loop is no longer
    in the netlist.
51. **One w = 4 µm, l = 16 µm device in place of the unit vbn diode gave the unit mirrors the wrong
    current (2026-12-22).** With M1 and the loop's PMOS as single devices of the unit W/L and 16
    times the area, a unit NMOS mirror on vbn carried 10.9 nA for I_u = 78.2 nA at ss −40 °C and
    27.5 for 110 nA at tt −40 °C, since the threshold depends on the length. Fix: arrays of unit
    devices, four in series and four in parallel. The unit mirror then carries 86.0 nA for 77.6 nA
    at ss −40 °C (bias bench).
52. **The arrayed vbn diode makes vcm overshoot 491 mV at start-up (ff −40 °C, 2026-12-22).** Cause:
    the 64 µm² of gate on vbn slow the follower's sink while the start-up has vbp pulled down, so the
    replica's gate and vcm follow the overshoot of the PMOS currents (80 mV before the arrays,
    253 mV with M1 and M2 at 2 × 2 units, 183 mV with every array at 2 × 2). Tried: 1.2 pF on the
    follower's gate in place of 0.3 pF gave 63 mV, but at busy vcm was then 3.3 mV and OTA1's output
    common mode 27 mV from settled at ss −40 °C, so wake_vcm_settled and wake_cm1_settled were missed.
    Not kept. The overshoot is open (doc/notes/biascore.md, section 8). It lasts under 10 µs and no
    row sees it, since the wake rows are met at every corner.
53. **The ΔVBE residue at 125 °C is the sampling network's leakage into the 1-unit side (2026-12-22).**
    The memory is not in the core. In decks made from the core bench at ff 125 °C (extracted core
    and PTAT bias of commit fe600bd), ΔVBE read 73.683 mV at the end of p2d and 73.899, 73.914 and
    73.921 mV at 0.3, 0.7 and 1.5 µs into slot 0, where every sampling gate is off and the bottom
    plates of Cs float. With the modulator's sampling network taken out, ΔVBE was 74.025 mV in
    every slot, within 3.4 µV 0.3 µs after a pointer step or a swap. An ac deck gave the 1-unit
    node 238 kΩ (UT/I_u at 144 nA) and 126 fF, so its own time constant is 30 ns. Cause: at 125 °C
    the network's off 1/2 µm gates leak into vbe0 and vbe1, about 1.4 nA into the 1-unit side while
    a bottom plate is connected (342 µV across 238 kΩ), and a smaller, drifting current from the
    floating plates in slot 0, which depends on what the slot before left on them. The 1-unit side
    turns this into VBE through UT/I_u, so the residue falls as 1/I and vanishes cold. With the
    core's units at 1, 2, 2.5 and 3 times I_u the wake bench read 40.2, 22.9, 19.1 and 16.4 µV at
    ff 125 °C (schematic core, copies of commit fe600bd, signoff sim wake --schematic). Fix: unit
    sources of w = 3 µm, l = 4 µm (3 I_u), drawn, with the bias's loop unchanged. At commit d4cb86c the
    wake bench reads 16.3 µV at ff 125 °C on the drawn core, and the core bench's sample error
    6.4 µV in place of 16.5 µV. The vdda current at tt 125 °C and 1.32 V rises from 4.58 to 6.71 µA
    (iact at commit 4415d7b, run build/sim/iact3_125), above the 5 µA aimed at, because 2.5 I_u left
    0.9 µV of margin on the schematic and 2 I_u missed the row.
54. **The wider units first shorted qa to qb and then met the n-well tie ring (2026-12-22).** With
    the gate columns at a 4.5 µm pitch for the 3 µm units, LVS merged qa and qb: the qb via of unit
    8's column landed on the QA sense collector at x = 36.8 µm. Moving both sense collectors 0.6 µm
    right (37.4 and 38.4 µm) cleared it. DRC then gave 22 contact and Metal1 markers where the west
    dummy unit, now 3 µm wide, overlapped the tie ring. Fix: the ring's west edge 4.0 µm from the
    first column in place of 2.0 µm. make layout then reported drc_errors = 0 and LVS matched.
55. **With mismatch the trimmed error reached 2.61 °C at ff 125 °C, outside ±2 °C (2026-12-22).**
    The model bench at ff 125 °C, 40 samples, on commit 7097a60 gave a mean of 0.96 °C and a 3σ of
    1.64 °C, while ss held ±0.41 °C at −40 and 125 °C. The same bench on commit fe600bd, with
    constants refitted on it in a copy, gave 2.81 °C, so the failure came with the PTAT bias. The
    VBE0 spread over the samples grew 1.86 times from 30 to 125 °C at ff, against 1.33 times (PTAT)
    at ss, so part of it escaped the alpha-trim. Cause: the bias's vq clamp (w = 0.15 µm, l = 0.5
    µm, off in operation) leaks out of Q1's node at ff 125 °C, and in a low-threshold sample by tens
    of nA. In sample 37 (2.43 °C) the voltage on R1 was 59.2 mV at 125 °C against 53.7 mV at 30 °C,
    and VBE0 0.4733 V. With the same sample and the clamp's source tied to its drain, R1 held 72.5
    mV and VBE0 0.4805 V, in line with PTAT. Fix: the clamp at l = 8 µm, which left VBE0 0.77 mV low
    in that sample (l = 4 µm 1.4 mV, l = 16 µm 0.4 mV). The model bench at ff 125 °C, 40 samples,
    then gave −0.15 to 0.75 °C (mean ± 3σ, commit a003c03 with constants refitted on it, run
    build/sim/model3_ff).
56. **With the vq clamp at l = 16 µm the tb run at ss −40 °C stopped (2026-12-22).** ngspice ended
    it at 1.368 ms in a timestep too small on Q2 (xq20 of the bias), so no word came out (tb at
    commit e6dfbe7). The same bench had converted at l = 0.5 µm (commit 7097a60, −0.714 °C). The
    cause was not found. Fix: l = 8 µm (note 55), with which tb converted at ss −40 °C (−0.713 °C,
    model agreement 0.000243) and ff 125 °C (+1.606 °C, 0.000201) on commit 4415d7b (runs
    build/sim/tb3_ss-40 and tb3_ff125).
57. **One model run of 960 gave an OTA2 test point at 0.276 V in place of 0.2 V (ss 0 °C, sample 39,
    CI run of commit 7288dfe, 2026-12-22).** Cause: the block simulation's nodesets
    (model/namib/nodesets) were still those of the MOS bias and the narrower OTA2 pair, so circuit 2
    started far from its operating point and, in that sample, converged to another one at 0 °C; the
    same run's model bench took 3,779 s in all against 1,492 s before. Fix: model/gen_nodesets.py
    rerun on the present leaves. The same 40 samples at ss 0 °C then converged with no gmin
    stepping, and ss −40, ss 125, tt 125 and ff 125 °C gave no failed run (signoff sim,
    2026-12-22 02:10 UTC). A run still needs about two gmin steppings hot and cold (82 in the 41
    runs at ff 125 °C, 116 at ss −40 °C); which circuit of the deck needs them was not traced.
58. **tb at tt 27 °C stopped at 2.24 ms with "timestep too small" on Q2 of the bias (CI run of commit
    7288dfe).** The same circuit converted at ff 125 and ss −40 °C, and the earlier clamp gave the
    same stop at ss −40 °C (note 56), so it follows the step sequence through the npn loop rather
    than a fault of the circuit. Fix: tb repeats such a run once, as it does a time reversal, with the
    pulse clock and xtrtol 1, a different sequence of steps. The tb_err copy of the netlist now
    widens the 3 µm unit source by 1 % (its pattern still looked for w = 1 µm, so the inserted
    errors found no unit and the run stopped).
