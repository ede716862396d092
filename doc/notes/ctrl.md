# Controller RTL bench

The bench `ctrl_rtl` (`benches/ctrl_rtl.py`, a command bench with no corners) compiles namib_ctrl
with a reference model and a self-checking testbench in Icarus (`iverilog -g2012`, `vvp`) and prints
the figures of the rows `ctrl_bench` (ctrl_rtl.failures) and `ctrl_reset` (ctrl_rtl.reset_unknowns).
`make rtl-test` runs the same script outside signoff and fails when either figure is not zero.

## 1. Reference model

The model (`tests/rtl/namib_ctrl_ref.sv`) holds one position in the conversion frame and derives
every output from it, where the RTL decodes its outputs from the next state of its counters. A frame
is 4 DECIDE cycles, 162 CONVERT cycles and one DONE cycle of 16 slots each, and WAKE is 24 slots
after the release of pd. The model keeps the 162 CONVERT bits and forms D = Σ (162 − n)·fbₙ
(n = 0 … 161) as a weighted sum at DONE entry, in place of the RTL's two accumulators.

The rules that the model applies are listed in the table below.

| Output | Rule in the model |
|---|---|
| p1, p1d, p2, p2d | slots 1–6, 1–7, 9–14 and 9–15 in DECIDE, CONVERT and DONE, and only p1d and p2d in WAKE |
| cf1 | first half of slot 0 while running, first half of every even slot in WAKE |
| cf2 | slots 9–14 while running, first half of every odd slot in WAKE |
| cmpclk | slot 15 in DECIDE and CONVERT |
| fb | 1, 0, 1, 1 in DECIDE, 0 in the first CONVERT cycle, then the comparator bit taken where the cycle starts, and 0 in WAKE and DONE |
| dem | the one-hot pointer XOR swp, with the pointer at 0–3 in DECIDE, counting up modulo 9 for the first 81 CONVERT cycles and mirrored for the last 81, at 0 in WAKE and DONE, and all bits low in OFF |
| swp | 0, 1, 1, 0 repeated in DECIDE and CONVERT |
| chop | 0, 1, 0, 1 in DECIDE and 0, 0, 1, 1, 1, 1, 0, 0 repeated in CONVERT |
| ksel | the comparator bit at CONVERT entry, held through DONE and cleared at DECIDE entry |
| rst_int | WAKE, DONE and slots 0–7 of the first DECIDE and the first CONVERT cycle |
| dec, busy | DECIDE, and DECIDE with CONVERT |
| data, krange, valid | loaded at DONE entry and cleared only by pd |
| complements | the inverse of each output once released |
| in power-down | every output and complement low and pda high, from pd until a rising and then a falling clock edge have passed with pd low |

The plan does not place the phases in slots, so the slot numbers and the WAKE pattern were taken
from the RTL as it stands. An error in those would be shared by the model and would not be seen.

## 2. Testbench

The testbench (`tests/rtl/tb_namib_ctrl.sv`) drives the RTL and the model with one clock (640 kHz),
one pd and one comparator bit. It compares all 32 output ports (61 bits) a quarter period after
every clock edge and 5 ns after every pd edge. A port that differs at a compare counts as one
mismatch, and a port of namib_ctrl with an x or z bit after the first pd edge counts as one reset
unknown.

The comparator gives seeded random bits (seed 12345) with a set share of ones. In DECIDE it gives
the opposite of the planned range in the first three cycles and the planned range in the last, so
that only the last DECIDE bit can set the range. Before every pd after power-up, each flip-flop of
namib_core is set to x, as when its switched rail goes down, so a flip-flop without a reset would
leave an unknown after the release.

The bench runs the sequence below.

| Step | Stimulus | Conversion that follows |
|---|---|---|
| 1 | pd unknown at time 0 and raised at 1 ns, with every flip-flop unknown | none, outputs checked in power-down |
| 2 | release of pd | 1 (k2, 50 % ones), 2 (k1, 30 %), 3 (k1, 85 %) |
| 3 | pd 40 cycles into a conversion, held for 20 clock periods | 4 (k2, 60 %) |
| 4 | pd for 0.4 clock periods in the third DECIDE cycle | 5 (k1, 15 %) |
| 5 | clock stopped, pd raised, clock restarted, pd released | 6 (k2, 45 %) |
| 6 | state code 6 forced into the core over two clock edges | 7 (k1, 55 %) |

Besides the comparison, the bench checks the properties below on the RTL alone. A failed check and a
mismatch each add one to ctrl_rtl.failures.

| Check | Where |
|---|---|
| D equals Σ (162 − n)·fbₙ of the fb seen at p2 | every conversion |
| first CONVERT bit is 0, and every later fb is the comparator bit of the cycle before | every conversion |
| fb is 1, 0, 1, 1 in DECIDE | every conversion |
| krange, and ksel through CONVERT, equal the comparator's last DECIDE bit | every conversion |
| swap first moment ±1, chop first moment within ±3, equal weights of the nine pointer values | every conversion |
| valid high after the conversion | every conversion |
| no overlap of p1d and p2d, cf1 and cf2, p1 and cf1, and p1 or p2 only inside p1d or p2d | throughout |
| no p1 or p2 between the release and the first rise of busy | throughout |
| one unit to the BJT sensed as vbe1 while busy | every clock period |
| data and krange change only where busy falls | every clock period |
| release within 3 clock periods, busy 24.5 slots after pda falls | first release |
| seven conversions, both ranges, a compare at every clock edge | end of the run |

The script fails the bench, and prints no figure, when a tool exits non-zero, when either tool
writes to stderr (Icarus reports unsupported constructs that way and carries on), when a line of
the simulation's output is not one it knows, when a figure is missing, printed twice or not an
integer, or when the run does not reach `$finish`.

## 3. Results

The run `signoff sim signoff/namib.toml ctrl_rtl` (tt, 2026-12-21) gave the figures below, in about
5 s.

| Figure | Value |
|---|---|
| conversions | 7 |
| checks | 101 |
| failed_checks | 0 |
| compares | 39,924 |
| mismatches | 0 |
| failures | 0 |
| reset_unknowns | 0 |

## 4. Mutations

Each mutation below was applied to a scratch copy of the project, and `benches/ctrl_rtl.py` was run
there (2026-12-21). The first row is the planted fault `ctrl_dem_no_swap`
(`tests/faults/ctrl_dem_no_swap.patch`), and the second is the range inversion of review case R27.

| Mutation | Failed checks | Mismatches | Reset unknowns |
|---|---|---|---|
| swap left out of the DEM steering | 8 | 39,426 | 0 |
| `ksel_n = ~bs` | 14 | 94,886 | 0 |
| DECIDE fb 1, 1, 0, 1 | 7 | 1,344 | 0 |
| krange loaded from bs in place of ksel | 4 | 7,385 | 0 |
| data_r left out of the reset | 1 | 21,444 | 21,444 |
| the pointer's one-hot register left out of the reset | 0 | 8 | 8 |
| cf1 without its half-slot cut | 0 | 2,596 | 0 |
| WAKE of 23 slots | 1 | 70,462 | 0 |
| pointer not mirrored in the second half | 7 | 36,288 | 0 |
| complements not isolated in power-down | 1 | 1,118 | 0 |
| one synchroniser flop in place of two | 0 | 20,688 | 0 |
| ksel cleared in DONE | 0 | 192 | 0 |
| CONVERT that never ends | 10 | 184,328 | 0 |
| the model's chop pattern changed (RTL untouched) | 0 | 38,082 | 0 |

A syntax error in the RTL ended the script with "iverilog exited with 86", and an extra line printed
by the testbench ended it with "unread line from the bench". Neither printed a figure.

## 5. Limits

The unused-state step and the rail-off step reach into namib_core by its register names. A renamed
register stops the compile, which fails the bench. The comparator bits are clocked by the RTL's
cmpclk and fed to both, so a wrong cmpclk is seen as a mismatch on that port and not through the
bits it would have produced.
