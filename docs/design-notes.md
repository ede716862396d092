# namib-sense: design notes

Each design failure met, with its cause and fix. The blocks' own notes, with their figures and the
runs that made them, are in `docs/notes/`: `biascore.md` (bias, core), `ota1.md`, `ota2cmp.md`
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
