# =============================================================================
# namib_ctrl.sdc  slot clock, ports and derates of namib_ctrl
# =============================================================================
current_design namib_ctrl

# ---- slot clock --------------------------------------------------------------
set clk_period 1562.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- derates -----------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---- electrical --------------------------------------------------------------
set_max_fanout    8 [current_design]
set_driving_cell  -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load          0.020 [all_outputs]

# ---- comparator bit ----------------------------------------------------------
# bs changes only after cmpclk rises, but the minimum is taken as zero so that the
# capture flop is held against its own clock insertion delay.
set_input_delay -max [expr {0.5 * $clk_period}] -clock clk [get_ports bs]
set_input_delay -min 0.0                        -clock clk [get_ports bs]

# ---- power-down --------------------------------------------------------------
# pd asserts asynchronously and its release passes the two-flop synchroniser, so it
# keeps a loose bound and no hold check.
set_input_delay 0.0 -clock clk [get_ports pd]
set_max_delay   500.0 -ignore_clock_latency -from [get_ports pd]
set_false_path  -hold -from [get_ports pd]

# ---- outputs to the analog blocks --------------------------------------------
set_output_delay -max [expr {0.1 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0                        -clock clk [all_outputs]
