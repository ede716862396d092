# Synthesis of namib_ctrl to sg13g2_stdcell (typical Liberty), in two parts that sit on two rails:
#   namib_core  (state machine, sequences, accumulator) on the switched logic rail;
#   namib_aon   (synchroniser, clock gate, isolation) on the always-on rail.
# Run from the project root: yosys -c flow/synth.tcl  (writes build/ctrl/)
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/ctrl

proc map_cells {lib} {
    yosys dfflibmap -liberty $lib
    yosys abc -liberty $lib
    yosys opt_clean
    yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    yosys opt_clean
}

# --- the core ---
yosys read_liberty -lib $lib
yosys read_slang rtl/namib_core.sv --top namib_core
yosys synth -top namib_core
map_cells $lib
yosys tee -o build/ctrl/stat_core.txt stat -liberty $lib
yosys write_json build/ctrl/namib_core.json
yosys design -reset

# --- the always-on part ---
yosys read_liberty -lib $lib
yosys read_slang -DSG13G2_CELLS rtl/namib_aon.sv rtl/namib_icg.sv --top namib_aon
yosys synth -top namib_aon
map_cells $lib
yosys tee -o build/ctrl/stat_aon.txt stat -liberty $lib
yosys write_json build/ctrl/namib_aon.json
