# =============================================================================
# config.mk  namib_ctrl through the ORFS ihp-sg13g2 flow
# =============================================================================
NAMIB_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
NAMIB_RTL  := $(abspath $(NAMIB_FLOW)/../rtl)

# ---- design ------------------------------------------------------------------
export DESIGN_NAME        = namib_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(NAMIB_RTL)/namib_ctrl.sv $(NAMIB_RTL)/namib_aon.sv \
                            $(NAMIB_RTL)/namib_core.sv $(NAMIB_RTL)/namib_icg.sv
export SDC_FILE           = $(NAMIB_FLOW)/namib_ctrl.sdc

# The clock gate is the kit's sg13g2_lgcp_1, instantiated under SG13G2_CELLS as in flow/synth.tcl.
# The platform marks it dont_use, which stops the tools adding one but keeps this instance.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D SG13G2_CELLS

# ---- corners -----------------------------------------------------------------
# Timing repair sees both corners, so setup is fixed at slow and hold at fast in one pass.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---- floorplan and placement -------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(NAMIB_FLOW)/make_tracks.tcl

# ---- clock tree --------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- routing and fill --------------------------------------------------------
export FASTROUTE_TCL      = $(NAMIB_FLOW)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ---- reports -----------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(NAMIB_FLOW)/corner_report.tcl

# ---- machine -----------------------------------------------------------------
# One thread, as every other bench run, so that the benches' time adds up to CPU time.
export NUM_CORES          = 1
