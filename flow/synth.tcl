# =============================================================================
# synth.tcl  namib_ctrl to sg13g2_stdcell, one netlist a rail
# =============================================================================
# Two passes, one a rail, because read_slang elaborates the design flat and would merge the core
# with the always-on part.
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/ctrl

proc map_cells {lib} {
    yosys dfflibmap -liberty $lib
    yosys abc -liberty $lib
    yosys opt_clean
    yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    yosys opt_clean
}

# ---- core, switched logic rail -----------------------------------------------
yosys read_liberty -lib $lib
yosys read_slang rtl/namib_core.sv --top namib_core
yosys synth -top namib_core
map_cells $lib
yosys tee -o build/ctrl/stat_core.txt stat -liberty $lib
yosys write_json build/ctrl/namib_core.json
yosys design -reset

# ---- always-on part ----------------------------------------------------------
yosys read_liberty -lib $lib
yosys read_slang -DSG13G2_CELLS rtl/namib_aon.sv rtl/namib_icg.sv --top namib_aon
yosys synth -top namib_aon
map_cells $lib
yosys tee -o build/ctrl/stat_aon.txt stat -liberty $lib
yosys write_json build/ctrl/namib_aon.json
