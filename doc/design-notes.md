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
