# Controller: OpenROAD flow notes

The controller `namib_ctrl` (the always-on part, the core and the clock gate, as one netlist) is
placed and routed by the stock OpenROAD-flow-scripts flow of the ihp-sg13g2 platform in
`$FLOW_HOME`. `flow/orfs.sh [WORK]` runs the flow's Makefile from the work folder (default
`build/flow`, also `make flow`) with `flow/config.mk` and `flow/namib_ctrl.sdc`, through `finish` and
the flow's KLayout DRC. The ORFS tree is only read. The command bench `ctrl_flow` runs the same script
in its own run folder and reads its figures from the flow's reports.

Every figure below comes from `signoff sim signoff/namib.toml ctrl_flow` of 2026-12-21 (15:36 to
15:43 UTC), one run of 6.4 minutes on two threads. An earlier run of `flow/orfs.sh` the same day wrote
the same databases (equal hashes at every stage that writes one) and the same figures. With one
thread (`NUM_CORES = 1`, as CI runs it) the same bench gave the same figures in 7 minutes
(signoff sim, 2026-12-21, 16:09 to 16:16 UTC).
The path details of section 3 were read from that layout in OpenSTA with the flow's SPEF.

## 1. Settings

The flow's settings that differ from the platform's defaults are listed below.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND, VERILOG_DEFINES | slang, `-D SG13G2_CELLS` | the clock gate is the kit's sg13g2_lgcp_1, as in `flow/synth.tcl` |
| CORNERS | slow fast | repair and reports see both corners |
| SLOW_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C.lib | setup corner |
| FAST_LIB_FILES | sg13g2_stdcell_fast_1p32V_m40C.lib | hold corner |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repaired past zero |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | Liberty's fanout limit of 8 holds on the clock nets |
| MAKE_TRACKS | `flow/make_tracks.tcl` | 0.48 µm across and 0.42 µm up on Metal1 to Metal5, the cells' grid |
| FASTROUTE_TCL | `flow/fastroute.tcl` | layer adjustment 0.3 on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells after routing |
| POST_FINAL_REPORT_TCL | `flow/corner_report.tcl` | worst slack of each corner after extraction |
| NUM_CORES | 1 | one thread, as every bench run, so the bench times add up to CPU time |

`flow/corner_report.tcl` writes `6_corner_slack.rpt` at the end of the final report, with the SPEF
of `6_final` read. It holds the worst setup and hold slack of each corner and the worst paths.

## 2. Constraints

The SDC sets the clock, the derates and the port budgets given below.

| Item | Value |
|---|---|
| clk | 1562.5 ns (640 kHz), uncertainty 0.20 ns setup, 0.05 ns hold |
| Derate | 0.95 early, 1.05 late, on cells and nets |
| Fanout | 8 at most |
| Inputs | driven by sg13g2_buf_4 |
| Outputs | 20 fF each, output delay 156.25 ns (10 % of the period) max, 0 min |
| bs | input delay 781.25 ns (half the period) max, 0 min |
| pd | input delay 0, at most 500 ns to any endpoint regardless of clock latency, no hold check |

The 20 fF stands for the wiring and the switch gates of the modulator behind each output. bs
changes only after cmpclk rises, but its minimum input delay is zero, so the capture flop is held
against its own clock insertion delay. pd asserts asynchronously and its release passes the
two-flop synchroniser, so it keeps a loose bound and no hold check.

## 3. Results

The routed block is summarised in the table below.

| Figure | Value |
|---|---|
| Die | 191.96 × 191.96 µm (36,847 µm²), core 24,251 µm² |
| Standard cells | 794 (83 flip-flops, 1 clock gate, 38 clock buffers, 4 clock inverters, 119 timing-repair buffers), 46 % of the core |
| Fill cells | 3,726 |
| Detailed routing | 297, 88, 87 and 0 violations after iterations 0 to 3 |
| Antenna | 0 violating nets |
| KLayout DRC (flow's deck) | 0 markers, and 15 density markers (section 4) |
| Clock skew | 0.94 ns setup, 0.57 ns hold |

The worst slack of each corner is given below.

| Check | slow (1.08 V, 125 °C) | fast (1.32 V, −40 °C) |
|---|---|---|
| Setup | 341.76 ns | 342.96 ns |
| Hold | 0.368 ns | 0.124 ns |

The worst setup path at both corners is the pd bound: pd reaches p2 through the isolation gates in
1.99 ns, against 343.75 ns (500 ns less the output delay). Among the clocked paths at the slow
corner, the outputs have 621.78 ns of slack (launched by the synchroniser's second flop on the
falling edge, through the isolation gates), the recovery of the core's resets 778.04 ns, and the
worst register path (bs into fb_r) 779.73 ns. The worst hold slack at the fast corner is 0.12 ns at
the D pins of data_r and valid_r. The removal check of q_cut1 and q_cut2 has 0.71 ns.

The stages' run times are listed below.

| Stage | Time (s) |
|---|---|
| Synthesis | 3 |
| Floorplan and placement | 10 |
| Clock tree | 13 |
| Global routing | 35 |
| Detailed routing | 227 |
| Fill and final report | 9 |
| GDS merge (KLayout) | 4 |
| DRC (KLayout) | 20 |
| Whole bench, `signoff sim` | 385 |

The bench is given 25 minutes, over three times its run time here.

## 4. Density rules of the flow's DRC deck

The platform's KLayout deck (`sg13g2_minimal.lydrc`) reports one marker for each of its 15 global
density and coverage rules: AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to
M5Fil.h/k, TM1.c/d and TM2.c/d. These rules are judged over the whole chip or over 800 µm windows.
The block is 192 µm wide, carries no fill and is placed inside the macro, and the chip's fill closes
these rules. The bench prints them as `density_markers` and leaves them out of `route_violations`.
The kit's own decks, which also judge the drawn core, found no marker on the earlier run's
`6_final.gds`, the same layout (`ihp-sg13g2.drc` main tables, flat, one thread, 41 s, and
`sg13g2_maximal.drc`, 108 s).

## 5. Limits

- The flow places one netlist on one supply. The core's switched rail, its header and the
  isolation to the always-on part are not modelled, so the core is timed at the Liberty's own
  supply. In the macro the switched rail falls to 1.0036 V at ss −40 °C (row rail_min), below the
  slow Liberty's 1.08 V. The clocked paths keep over 600 ns of setup slack, but no Liberty covers
  that supply.
- The Liberty corners are the kit's (slow 1.08 V 125 °C, fast 1.32 V −40 °C), not the macro's
  ss −40 °C and ff 125 °C.
- One extraction corner (the platform's RCX rules) is used at both timing corners.
- The routed netlist (`6_final.v`, with its repair buffers) is not the one in
  `spice/namib_ctrl.sp`, which `flow/synth.tcl` and `flow/ctrl2spice.py` make from their own
  synthesis of the two parts.
- The pins are placed by the flow, not yet to the macro's floorplan.
