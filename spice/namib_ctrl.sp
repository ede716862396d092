*=====================================================================
* namib_ctrl.sp  controller on transistors, generated
*=====================================================================
* Written by flow/ctrl2spice.py from flow/synth.tcl's netlists; do not edit.
* Cells: the kit's sg13g2_stdcell SPICE netlists (included by the bench).
.subckt namib_core clk o_0 o_1 o_2 o_3 o_4 o_5 o_6 o_7 o_8 o_9 o_10 o_11 o_12 o_13 o_14 o_15 o_16 o_17 o_18 o_19 o_20 o_21 rst_n bs res_0 res_1 res_2 res_3 res_4 res_5 res_6 res_7 res_8 res_9 res_10 res_11 res_12 res_13 res_14 res_15 busy_o VDD VSS
x0 n__abc_2826_new_n169 n_sl_0 VDD VSS sg13g2_inv_1
x1 n__abc_2826_new_n170 n_cyc_2 VDD VSS sg13g2_inv_1
x2 n__abc_2826_new_n171 n_sl_3 VDD VSS sg13g2_inv_1
x3 n__abc_2826_new_n172 n_acc1_2 VDD VSS sg13g2_inv_1
x4 n__abc_2826_new_n173 n_acc1_7 VDD VSS sg13g2_inv_1
x5 n__abc_2826_new_n174 n_acc2_10 VDD VSS sg13g2_inv_1
x6 n__abc_2826_new_n175 n_acc2_11 VDD VSS sg13g2_inv_1
x7 n__abc_2826_new_n176 n_acc2_12 VDD VSS sg13g2_inv_1
x8 n__abc_2826_new_n177 bs VDD VSS sg13g2_inv_1
x9 n__abc_2826_auto_rtlil_cc_3488_NotGate_2743 clk VDD VSS sg13g2_inv_1
x10 n__abc_2826_new_n179 n_sl_0 n_sl_1 VDD VSS sg13g2_and2_1
x11 n__abc_2826_new_n180 n_sl_2 n__abc_2826_new_n179 VDD VSS sg13g2_nor2_1
x12 n__abc_2826_new_n181 busy_o n_st_0 VDD VSS sg13g2_nor2_1
x13 n__abc_2826_new_n182 n_st_2 n__abc_2826_new_n181 VDD VSS sg13g2_and2_1
x14 n__abc_2826_new_n183 n_st_2 n__abc_2826_new_n181 VDD VSS sg13g2_nand2_1
x15 n__abc_2826_new_n184 n_st_2 n_st_0 VDD VSS sg13g2_nand2b_1
x16 n__abc_2826_new_n185 busy_o n__abc_2826_new_n184 VDD VSS sg13g2_nor2_1
x17 n__abc_2826_new_n186 n_cyc_1 n_cyc_0 VDD VSS sg13g2_nand2_1
x18 n__abc_2826_new_n187 n_cyc_1 n_cyc_0 n_cyc_2 VDD VSS sg13g2_and3_1
x19 n__abc_2826_new_n188 n_cyc_3 n__abc_2826_new_n187 VDD VSS sg13g2_nand2b_1
x20 n__abc_2826_new_n189 n_cyc_7 n_cyc_5 VDD VSS sg13g2_nor2_1
x21 n__abc_2826_new_n190 n_cyc_7 n_cyc_5 VDD VSS sg13g2_or2_1
x22 n__abc_2826_new_n191 n_cyc_4 n__abc_2826_new_n189 VDD VSS sg13g2_nand2_1
x23 n__abc_2826_new_n192 n_cyc_6 n__abc_2826_new_n188 n__abc_2826_new_n191 VDD VSS sg13g2_nor3_1
x24 n__abc_2826_new_n193 n__abc_2826_new_n192 n__abc_2826_new_n185 VDD VSS sg13g2_nor2b_1
x25 n__abc_2826_new_n194 n_st_2 busy_o VDD VSS sg13g2_nor2b_1
x26 n__abc_2826_new_n195 n_st_2 busy_o VDD VSS sg13g2_nand2b_1
x27 n__abc_2826_new_n196 n__abc_2826_new_n193 n__abc_2826_new_n194 VDD VSS sg13g2_nor2_1
x28 n__abc_2826_new_n197 n__abc_2826_new_n182 n__abc_2826_new_n193 n__abc_2826_new_n194 VDD VSS sg13g2_nor3_1
x29 n__abc_2826_new_n198 n__abc_2826_new_n183 n__abc_2826_new_n196 VDD VSS sg13g2_nand2_1
x30 n__abc_2826_new_n199 n_sl_1 n_sl_2 VDD VSS sg13g2_nand2_1
x31 n__abc_2826_new_n200 n__abc_2826_new_n169 n__abc_2826_new_n199 n__abc_2826_new_n198 VDD VSS sg13g2_o21ai_1
x32 n_sl_n_2 n__abc_2826_new_n180 n__abc_2826_new_n200 VDD VSS sg13g2_nor2_1
x33 n__abc_2826_new_n202 busy_o n_st_0 n_st_2 VDD VSS sg13g2_nor3_1
x34 n__abc_2826_new_n203 n__abc_2826_new_n193 n__abc_2826_new_n202 VDD VSS sg13g2_nor2_1
x35 n__abc_2826_new_n204 n_st_0 n__abc_2826_new_n194 VDD VSS sg13g2_nand2_1
x36 n__abc_2826_new_n205 n_cyc_2 n_cyc_3 n_cyc_4 n_cyc_6 VDD VSS sg13g2_or4_1
x37 n__abc_2826_new_n206 n_cyc_0 n_cyc_7 n_cyc_5 VDD VSS sg13g2_nand3_1
x38 n__abc_2826_new_n207 n_cyc_1 n__abc_2826_new_n205 n__abc_2826_new_n206 VDD VSS sg13g2_nor3_1
x39 n__abc_2826_new_n208 n__abc_2826_new_n169 n__abc_2826_new_n171 n__abc_2826_new_n199 VDD VSS sg13g2_nor3_1
x40 n__abc_2826_new_n209 n_sl_2 n_sl_3 n__abc_2826_new_n179 VDD VSS sg13g2_nand3_1
x41 n__abc_2826_new_n210 n__abc_2826_new_n207 n__abc_2826_new_n208 n__abc_2826_new_n204 VDD VSS sg13g2_a21o_1
x42 n__abc_2826_new_n211 n__abc_2826_new_n195 n__abc_2826_new_n209 VDD VSS sg13g2_nor2_1
x43 n__abc_2826_new_n212 n_st_0 n__abc_2826_new_n186 n__abc_2826_new_n190 n__abc_2826_new_n205 VDD VSS sg13g2_nor4_1
x44 n__abc_2826_new_n213 n__abc_2826_new_n211 n__abc_2826_new_n212 VDD VSS sg13g2_nand2_1
x45 n_st_n_0 n__abc_2826_new_n203 n__abc_2826_new_n210 n__abc_2826_new_n213 VDD VSS sg13g2_nand3_1
x46 n__abc_2826_new_n215 n_cyc_3 n_cyc_4 n__abc_2826_new_n187 VDD VSS sg13g2_and3_1
x47 n__abc_2826_new_n216 n_cyc_5 n__abc_2826_new_n215 VDD VSS sg13g2_and2_1
x48 n__abc_2826_new_n217 n_cyc_6 n__abc_2826_new_n216 VDD VSS sg13g2_nand2_1
x49 n__abc_2826_new_n218 n__abc_2826_new_n184 n__abc_2826_new_n195 n__abc_2826_new_n216 n_cyc_6 VDD VSS sg13g2_a22oi_1
x50 n__abc_2826_new_n219 n__abc_2826_new_n182 n__abc_2826_new_n209 VDD VSS sg13g2_nand2_1
x51 n__abc_2826_new_n220 n__abc_2826_new_n183 n__abc_2826_new_n195 n__abc_2826_new_n208 VDD VSS sg13g2_a21oi_1
x52 n__abc_2826_new_n221 n__abc_2826_new_n218 n__abc_2826_new_n220 n_cyc_6 VDD VSS sg13g2_o21ai_1
x53 n__abc_2826_new_n222 n__abc_2826_new_n185 n__abc_2826_new_n211 VDD VSS sg13g2_nor2_1
x54 n__abc_2826_new_n223 n__abc_2826_new_n185 n__abc_2826_new_n211 n__abc_2826_new_n216 VDD VSS sg13g2_o21ai_1
x55 n_cyc_n_6 n_cyc_6 n__abc_2826_new_n223 n__abc_2826_new_n221 VDD VSS sg13g2_o21ai_1
x56 n__abc_2826_new_n225 n__abc_2826_new_n185 n__abc_2826_new_n209 VDD VSS sg13g2_nand2b_1
x57 n__abc_2826_new_n226 n__abc_2826_new_n215 n__abc_2826_new_n225 n_cyc_5 VDD VSS sg13g2_a21oi_1
x58 n__abc_2826_new_n227 n_st_0 n__abc_2826_new_n195 VDD VSS sg13g2_nor2_1
x59 n__abc_2826_new_n228 busy_o n__abc_2826_new_n207 n__abc_2826_new_n184 VDD VSS sg13g2_a21oi_1
x60 n__abc_2826_new_n229 n__abc_2826_new_n227 n__abc_2826_new_n228 VDD VSS sg13g2_nor2_1
x61 n__abc_2826_new_n230 n__abc_2826_new_n216 n__abc_2826_new_n226 n__abc_2826_new_n229 VDD VSS sg13g2_nor3_1
x62 n_cyc_n_5 n_cyc_5 n__abc_2826_new_n220 n__abc_2826_new_n230 VDD VSS sg13g2_a21o_1
x63 n__abc_2826_new_n232 n_cyc_3 n__abc_2826_new_n187 n_cyc_4 VDD VSS sg13g2_a21oi_1
x64 n__abc_2826_new_n233 n__abc_2826_new_n193 n__abc_2826_new_n211 VDD VSS sg13g2_nor2_1
x65 n__abc_2826_new_n234 n__abc_2826_new_n215 n__abc_2826_new_n232 n__abc_2826_new_n233 VDD VSS sg13g2_nor3_1
x66 n_cyc_n_4 n_cyc_4 n__abc_2826_new_n220 n__abc_2826_new_n234 VDD VSS sg13g2_a21o_1
x67 n__abc_2826_new_n236 n__abc_2826_new_n187 n__abc_2826_new_n196 VDD VSS sg13g2_nor2_1
x68 n__abc_2826_new_n237 n__abc_2826_new_n220 n__abc_2826_new_n236 n_cyc_3 VDD VSS sg13g2_o21ai_1
x69 n_cyc_n_3 n__abc_2826_new_n188 n__abc_2826_new_n233 n__abc_2826_new_n237 VDD VSS sg13g2_o21ai_1
x70 n__abc_2826_new_n239 n__abc_2826_new_n187 n__abc_2826_new_n212 n__abc_2826_new_n222 VDD VSS sg13g2_nor3_1
x71 n__abc_2826_new_n240 n_cyc_2 n__abc_2826_new_n220 n__abc_2826_new_n239 VDD VSS sg13g2_a21oi_1
x72 n_ci_2 n__abc_2826_new_n170 n__abc_2826_new_n186 n__abc_2826_new_n240 VDD VSS sg13g2_a21oi_1
x73 n__abc_2826_new_n242 n_cyc_1 n_cyc_0 VDD VSS sg13g2_or2_1
x74 n__abc_2826_new_n243 n__abc_2826_new_n185 n__abc_2826_new_n186 n__abc_2826_new_n242 VDD VSS sg13g2_nand3_1
x75 n__abc_2826_new_n244 n_st_0 n__abc_2826_new_n195 n__abc_2826_new_n210 VDD VSS sg13g2_o21ai_1
x76 n__abc_2826_new_n245 n__abc_2826_new_n244 n__abc_2826_new_n219 VDD VSS sg13g2_nor2b_1
x77 n__abc_2826_new_n246 n_cyc_0 n__abc_2826_new_n208 VDD VSS sg13g2_nand2_1
x78 n__abc_2826_new_n247 n_cyc_1 n__abc_2826_new_n246 VDD VSS sg13g2_xor2_1
x79 n_ci_1 n__abc_2826_new_n245 n__abc_2826_new_n247 n__abc_2826_new_n243 VDD VSS sg13g2_o21ai_1
x80 n__abc_2826_new_n249 n_cyc_0 n__abc_2826_new_n209 VDD VSS sg13g2_nand2b_1
x81 n__abc_2826_new_n250 n__abc_2826_new_n194 n__abc_2826_new_n246 n__abc_2826_new_n249 VDD VSS sg13g2_nand3_1
x82 n__abc_2826_new_n251 n_cyc_0 n__abc_2826_new_n219 VDD VSS sg13g2_nand2_1
x83 n__abc_2826_new_n252 n_cyc_0 n__abc_2826_new_n185 n__abc_2826_new_n251 VDD VSS sg13g2_o21ai_1
x84 n__abc_2826_new_n253 n__abc_2826_new_n250 n__abc_2826_new_n252 VDD VSS sg13g2_and2_1
x85 n_ci_0 n__abc_2826_new_n253 VDD VSS sg13g2_inv_1
x86 n_sl_n_0 n_sl_0 n__abc_2826_new_n197 VDD VSS sg13g2_nor2_1
x87 n__abc_2826_new_n256 n__abc_2826_new_n185 n__abc_2826_new_n192 n__abc_2826_new_n208 n__abc_2826_new_n182 n__abc_2826_new_n227 VDD VSS sg13g2_a221oi_1
x88 n_st_n_1 n__abc_2826_new_n210 n__abc_2826_new_n256 VDD VSS sg13g2_nand2_1
x89 n__abc_2826_new_n258 n_st_0 n_st_n_0 VDD VSS sg13g2_nand2b_1
x90 n__abc_2826_new_n259 busy_o n__abc_2826_new_n256 VDD VSS sg13g2_nor2b_1
x91 n__abc_2826_new_n260 n_st_0 n__abc_2826_new_n203 n__abc_2826_new_n210 VDD VSS sg13g2_nand3_1
x92 n__abc_2826_new_n261 n__abc_2826_new_n244 n__abc_2826_new_n259 n__abc_2826_new_n260 VDD VSS sg13g2_o21ai_1
x93 n__abc_2826_new_n262 n__abc_2826_new_n261 n__abc_2826_new_n258 VDD VSS sg13g2_nand2b_1
x94 n__abc_2826_new_n263 n__abc_2826_new_n208 n__abc_2826_new_n227 VDD VSS sg13g2_and2_1
x95 n__abc_2826_new_n264 n__abc_2826_new_n208 n__abc_2826_new_n227 VDD VSS sg13g2_nand2_1
x96 n__abc_2826_new_n265 n_cyc_4 n_cyc_6 n__abc_2826_new_n189 VDD VSS sg13g2_nand3_1
x97 n__abc_2826_new_n266 n_cyc_2 n_cyc_3 n__abc_2826_new_n242 VDD VSS sg13g2_nor3_1
x98 n__abc_2826_new_n267 n__abc_2826_new_n266 VDD VSS sg13g2_inv_1
x99 n__abc_2826_new_n268 n_cyc_5 n_cyc_6 n_cyc_7 VDD VSS sg13g2_a21oi_1
x100 n__abc_2826_new_n269 n__abc_2826_new_n265 n__abc_2826_new_n266 n__abc_2826_new_n268 VDD VSS sg13g2_o21ai_1
x101 n__abc_2826_new_n270 n__abc_2826_new_n264 n__abc_2826_new_n269 VDD VSS sg13g2_and2_1
x102 n__abc_2826_new_n271 n__abc_2826_new_n204 n__abc_2826_new_n209 VDD VSS sg13g2_nor2_1
x103 n__abc_2826_new_n272 n_st_0 n__abc_2826_new_n211 VDD VSS sg13g2_nand2_1
x104 n__abc_2826_new_n273 n__abc_2826_new_n265 n__abc_2826_new_n267 n__abc_2826_new_n271 VDD VSS sg13g2_o21ai_1
x105 n__abc_2826_new_n274 n__abc_2826_new_n264 n__abc_2826_new_n273 VDD VSS sg13g2_and2_1
x106 n__abc_2826_new_n275 n__abc_2826_new_n270 n__abc_2826_new_n274 VDD VSS sg13g2_nor2_1
x107 n__abc_2826_new_n276 n_ptr_1 n_ptr_0 VDD VSS sg13g2_or2_1
x108 n__abc_2826_new_n277 n__abc_2826_new_n274 n__abc_2826_new_n276 n_ptr_2 VDD VSS sg13g2_o21ai_1
x109 n__abc_2826_new_n278 n_ptr_1 n_ptr_0 n_ptr_2 VDD VSS sg13g2_a21oi_1
x110 n__abc_2826_new_n279 n_ptr_1 n_ptr_0 n_ptr_2 VDD VSS sg13g2_nand3_1
x111 n__abc_2826_new_n280 n__abc_2826_new_n278 n__abc_2826_new_n279 VDD VSS sg13g2_nand2b_1
x112 n__abc_2826_new_n281 n__abc_2826_new_n277 n__abc_2826_new_n280 n__abc_2826_new_n275 VDD VSS sg13g2_mux2_1
x113 n__abc_2826_new_n282 n_ptr_2 n__abc_2826_new_n276 VDD VSS sg13g2_nor2_1
x114 n__abc_2826_new_n283 n_ptr_2 n__abc_2826_new_n276 VDD VSS sg13g2_or2_1
x115 n__abc_2826_new_n284 n_ptr_3 n__abc_2826_new_n282 VDD VSS sg13g2_nand2_1
x116 n__abc_2826_new_n285 n_ptr_3 n__abc_2826_new_n270 n__abc_2826_new_n282 VDD VSS sg13g2_nand3_1
x117 n__abc_2826_new_n286 n__abc_2826_new_n273 n__abc_2826_new_n285 n__abc_2826_new_n281 VDD VSS sg13g2_o21ai_1
x118 n__abc_2826_new_n287 n__abc_2826_new_n262 n__abc_2826_new_n286 VDD VSS sg13g2_nand2b_1
x119 n_ptr_n_2 n__abc_2826_new_n287 VDD VSS sg13g2_inv_1
x120 n__abc_2826_new_n289 n_ptr_1 n_ptr_0 VDD VSS sg13g2_xor2_1
x121 n__abc_2826_new_n290 n_ptr_3 n__abc_2826_new_n283 n__abc_2826_new_n269 VDD VSS sg13g2_o21ai_1
x122 n__abc_2826_new_n291 n__abc_2826_new_n263 n__abc_2826_new_n273 n__abc_2826_new_n289 n__abc_2826_new_n290 VDD VSS sg13g2_nor4_1
x123 n__abc_2826_new_n292 n_ptr_1 n__abc_2826_new_n274 n__abc_2826_new_n275 n__abc_2826_new_n289 n__abc_2826_new_n291 VDD VSS sg13g2_a221oi_1
x124 n_ptr_n_1 n__abc_2826_new_n262 n__abc_2826_new_n292 VDD VSS sg13g2_nor2_1
x125 n__abc_2826_new_n294 n__abc_2826_new_n269 n__abc_2826_new_n284 VDD VSS sg13g2_nand2b_1
x126 n__abc_2826_new_n295 n__abc_2826_new_n290 n__abc_2826_new_n294 n__abc_2826_new_n273 VDD VSS sg13g2_a21o_1
x127 n__abc_2826_new_n296 n__abc_2826_new_n264 n__abc_2826_new_n295 n_ptr_0 VDD VSS sg13g2_a21oi_1
x128 n__abc_2826_new_n297 n_ptr_0 n__abc_2826_new_n274 n__abc_2826_new_n296 VDD VSS sg13g2_a21oi_1
x129 n_ptr_n_0 n__abc_2826_new_n262 n__abc_2826_new_n297 VDD VSS sg13g2_nor2_1
x130 o_12 n_q_oh_7 o_4 VDD VSS sg13g2_xor2_1
x131 o_11 o_4 n_q_oh_6 VDD VSS sg13g2_xor2_1
x132 o_10 o_4 n_q_oh_5 VDD VSS sg13g2_xor2_1
x133 o_9 o_4 n_q_oh_4 VDD VSS sg13g2_xor2_1
x134 o_8 o_4 n_q_oh_3 VDD VSS sg13g2_xor2_1
x135 o_7 o_4 n_q_oh_2 VDD VSS sg13g2_xor2_1
x136 o_6 o_4 n_q_oh_1 VDD VSS sg13g2_xor2_1
x137 o_5 o_4 n_q_oh_0 VDD VSS sg13g2_xor2_1
x138 n__abc_2826_new_n307 n__abc_2826_new_n292 n_ptr_n_0 VDD VSS sg13g2_nand2b_1
x139 n__abc_2826_new_n308 n_ptr_3 n__abc_2826_new_n279 VDD VSS sg13g2_xnor2_1
x140 n__abc_2826_new_n309 n__abc_2826_new_n269 n__abc_2826_new_n283 n__abc_2826_new_n273 VDD VSS sg13g2_a21o_1
x141 n__abc_2826_new_n310 n__abc_2826_new_n269 n__abc_2826_new_n308 n__abc_2826_new_n284 VDD VSS sg13g2_o21ai_1
x142 n__abc_2826_new_n311 n_ptr_3 n__abc_2826_new_n309 n__abc_2826_new_n263 VDD VSS sg13g2_a21oi_1
x143 n__abc_2826_new_n312 n__abc_2826_new_n309 n__abc_2826_new_n310 n__abc_2826_new_n311 VDD VSS sg13g2_o21ai_1
x144 n__abc_2826_new_n313 n__abc_2826_new_n264 n__abc_2826_new_n308 n__abc_2826_new_n312 VDD VSS sg13g2_o21ai_1
x145 n__abc_2826_new_n314 n_ptr_n_2 n__abc_2826_new_n313 VDD VSS sg13g2_nand2_1
x146 n__167y_7 n__abc_2826_new_n307 n__abc_2826_new_n314 VDD VSS sg13g2_nor2_1
x147 n__abc_2826_new_n316 n_ptr_n_1 n__abc_2826_new_n297 VDD VSS sg13g2_nand2_1
x148 n__167y_6 n__abc_2826_new_n314 n__abc_2826_new_n316 VDD VSS sg13g2_nor2_1
x149 n__abc_2826_new_n318 n__abc_2826_new_n292 n_ptr_n_0 VDD VSS sg13g2_nand2_1
x150 n__167y_5 n__abc_2826_new_n314 n__abc_2826_new_n318 VDD VSS sg13g2_nor2_1
x151 n__abc_2826_new_n320 n__abc_2826_new_n292 n__abc_2826_new_n297 n__abc_2826_new_n262 VDD VSS sg13g2_a21oi_1
x152 n__167y_4 n__abc_2826_new_n314 n__abc_2826_new_n320 VDD VSS sg13g2_nor2_1
x153 n__abc_2826_new_n322 n__abc_2826_new_n262 n__abc_2826_new_n313 VDD VSS sg13g2_or2_1
x154 n_ptr_n_3 n__abc_2826_new_n322 VDD VSS sg13g2_inv_1
x155 n__abc_2826_new_n324 n__abc_2826_new_n287 n__abc_2826_new_n322 VDD VSS sg13g2_nand2_1
x156 n__167y_3 n__abc_2826_new_n307 n__abc_2826_new_n324 VDD VSS sg13g2_nor2_1
x157 n__167y_2 n__abc_2826_new_n316 n__abc_2826_new_n324 VDD VSS sg13g2_nor2_1
x158 n__167y_1 n__abc_2826_new_n318 n__abc_2826_new_n324 VDD VSS sg13g2_nor2_1
x159 n__abc_2826_new_n328 n__abc_2826_new_n181 n_st_2 VDD VSS sg13g2_nor2b_1
x160 n__167y_0 n__abc_2826_new_n320 n__abc_2826_new_n324 n__abc_2826_new_n328 VDD VSS sg13g2_nor3_1
x161 n__abc_2826_new_n330 n_st_0 n__abc_2826_new_n194 n__abc_2826_new_n207 n__abc_2826_new_n208 VDD VSS sg13g2_nand4_1
x162 n_st_n_2 n__abc_2826_new_n219 n__abc_2826_new_n330 VDD VSS sg13g2_nand2_1
x163 n__abc_2826_new_n332 n__abc_2826_new_n198 n__abc_2826_new_n209 VDD VSS sg13g2_nand2_1
x164 n__abc_2826_new_n333 n_sl_2 n__abc_2826_new_n179 n_sl_3 VDD VSS sg13g2_a21oi_1
x165 n_sl_n_3 n__abc_2826_new_n332 n__abc_2826_new_n333 VDD VSS sg13g2_nor2_1
x166 n__abc_2826_new_n335 n_sl_0 n_sl_1 VDD VSS sg13g2_nor2_1
x167 n_sl_n_1 n__abc_2826_new_n179 n__abc_2826_new_n197 n__abc_2826_new_n335 VDD VSS sg13g2_nor3_1
x168 n__abc_2826_new_n337 n_cyc_7 n__abc_2826_new_n220 VDD VSS sg13g2_nand2_1
x169 n__abc_2826_new_n338 n_cyc_7 n__abc_2826_new_n217 VDD VSS sg13g2_xor2_1
x170 n__abc_2826_new_n339 n__abc_2826_new_n227 n__abc_2826_new_n228 n__abc_2826_new_n225 VDD VSS sg13g2_o21ai_1
x171 n_cyc_n_7 n__abc_2826_new_n338 n__abc_2826_new_n339 n__abc_2826_new_n337 VDD VSS sg13g2_o21ai_1
x172 n__101y n_st_n_0 n__abc_2826_new_n256 VDD VSS sg13g2_nor2_1
x173 n__abc_2826_new_n342 n_cyc_n_5 n_cyc_n_4 n_ci_2 VDD VSS sg13g2_or3_1
x174 n__abc_2826_new_n343 n_cyc_n_6 n_cyc_n_3 n_cyc_n_7 n__abc_2826_new_n342 VDD VSS sg13g2_or4_1
x175 n__abc_2826_new_n344 n__abc_2826_new_n253 n_st_n_1 VDD VSS sg13g2_nand2_1
x176 n__abc_2826_new_n345 n_ci_1 n_sl_n_3 n__abc_2826_new_n343 n__abc_2826_new_n344 VDD VSS sg13g2_or4_1
x177 n__161y n__abc_2826_new_n203 n__abc_2826_new_n219 n__abc_2826_new_n330 n__abc_2826_new_n345 VDD VSS sg13g2_nand4_1
x178 n__abc_2826_new_n347 n_ci_2 n_ci_1 VDD VSS sg13g2_xor2_1
x179 n__abc_2826_new_n348 n_st_n_0 n_st_n_1 n__abc_2826_new_n347 VDD VSS sg13g2_nand3_1
x180 n__154y n_st_0 n__abc_2826_new_n250 n__abc_2826_new_n348 VDD VSS sg13g2_o21ai_1
x181 n__abc_2826_new_n350 n_ci_1 n__abc_2826_new_n253 VDD VSS sg13g2_or2_1
x182 n__abc_2826_new_n351 n_ci_1 n__abc_2826_new_n253 VDD VSS sg13g2_nand2_1
x183 n__149y n__abc_2826_new_n210 n__abc_2826_new_n256 n__abc_2826_new_n350 n__abc_2826_new_n351 VDD VSS sg13g2_a22oi_1
x184 n__abc_2826_new_n353 n_sl_3 n_st_n_1 VDD VSS sg13g2_nand2_1
x185 n__144y n_sl_0 n__abc_2826_new_n197 n__abc_2826_new_n199 n__abc_2826_new_n353 VDD VSS sg13g2_nor4_1
x186 o_15 n_q_cut2 n_q_cf2 VDD VSS sg13g2_nor2b_1
x187 n__128y n__abc_2826_new_n171 n__abc_2826_new_n200 VDD VSS sg13g2_nor2_1
x188 n__abc_2826_new_n357 n__abc_2826_new_n193 n__abc_2826_new_n202 n__abc_2826_new_n328 VDD VSS sg13g2_nor3_1
x189 n__124y n_sl_3 n__abc_2826_new_n198 n__abc_2826_new_n199 n__abc_2826_new_n357 VDD VSS sg13g2_and4_1
x190 n__139y n__abc_2826_new_n169 n__abc_2826_new_n193 n__124y VDD VSS sg13g2_a21o_1
x191 n__abc_2826_new_n360 n__abc_2826_new_n332 n__abc_2826_new_n357 VDD VSS sg13g2_nand2_1
x192 n__133y n__abc_2826_new_n203 n_sl_n_0 n__abc_2826_new_n360 VDD VSS sg13g2_o21ai_1
x193 o_16 n_q_cut1 n_q_cf1 VDD VSS sg13g2_nor2b_1
x194 n__120y n_sl_3 n__abc_2826_new_n200 VDD VSS sg13g2_nor2_1
x195 n__114y n__abc_2826_new_n171 n__abc_2826_new_n198 n__abc_2826_new_n199 n__abc_2826_new_n357 VDD VSS sg13g2_and4_1
x196 o_13 o_4 n_q_oh_8 VDD VSS sg13g2_xor2_1
x197 n__172y n_q_cf2 n__abc_2826_new_n185 VDD VSS sg13g2_and2_1
x198 n__167y_8 n__abc_2826_new_n286 n__abc_2826_new_n320 n__abc_2826_new_n322 VDD VSS sg13g2_nor3_1
x199 n__abc_2826_new_n368 n_st_0 n__abc_2826_new_n212 n__abc_2826_new_n211 VDD VSS sg13g2_o21ai_1
x200 n__abc_2826_new_n369 n_acc2_1 n__abc_2826_new_n368 VDD VSS sg13g2_nand2_1
x201 n__abc_2826_new_n370 n_acc1_1 n_acc2_1 VDD VSS sg13g2_nand2_1
x202 n__abc_2826_new_n371 n_acc1_1 n_acc2_1 VDD VSS sg13g2_or2_1
x203 n__abc_2826_new_n372 n__abc_2826_new_n370 n__abc_2826_new_n371 VDD VSS sg13g2_nand2_1
x204 n__abc_2826_new_n373 n_acc1_0 o_14 VDD VSS sg13g2_or2_1
x205 n__abc_2826_new_n374 n_acc1_0 o_14 n_acc2_0 VDD VSS sg13g2_a21o_1
x206 n__abc_2826_new_n375 n__abc_2826_new_n373 n__abc_2826_new_n374 VDD VSS sg13g2_nand2_1
x207 n__abc_2826_new_n376 n__abc_2826_new_n370 n__abc_2826_new_n371 n__abc_2826_new_n373 n__abc_2826_new_n374 VDD VSS sg13g2_nand4_1
x208 n__abc_2826_new_n377 n__abc_2826_new_n372 n__abc_2826_new_n375 VDD VSS sg13g2_xnor2_1
x209 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2745 n__abc_2826_new_n272 n__abc_2826_new_n377 n__abc_2826_new_n369 VDD VSS sg13g2_o21ai_1
x210 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2747 res_0 n__abc_2826_new_n330 VDD VSS sg13g2_nand2b_1
x211 n__abc_2826_new_n380 n_acc2_0 n__abc_2826_new_n368 VDD VSS sg13g2_nand2_1
x212 n__abc_2826_new_n381 n_acc1_0 o_14 VDD VSS sg13g2_xnor2_1
x213 n__abc_2826_new_n382 n_acc2_0 n__abc_2826_new_n381 VDD VSS sg13g2_xor2_1
x214 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2749 n__abc_2826_new_n272 n__abc_2826_new_n382 n__abc_2826_new_n380 VDD VSS sg13g2_o21ai_1
x215 n__abc_2826_new_n384 res_14 n__abc_2826_new_n330 VDD VSS sg13g2_nand2_1
x216 n__abc_2826_new_n385 n_acc1_7 n_acc2_7 VDD VSS sg13g2_nand2_1
x217 n__abc_2826_new_n386 n_acc1_7 n_acc2_7 VDD VSS sg13g2_or2_1
x218 n__abc_2826_new_n387 n_acc1_6 n_acc2_6 VDD VSS sg13g2_nand2_1
x219 n__abc_2826_new_n388 n_acc1_6 n_acc2_6 VDD VSS sg13g2_xor2_1
x220 n__abc_2826_new_n389 n_acc1_5 n_acc2_5 VDD VSS sg13g2_nand2_1
x221 n__abc_2826_new_n390 n_acc1_5 n_acc2_5 VDD VSS sg13g2_or2_1
x222 n__abc_2826_new_n391 n_acc1_4 n_acc2_4 VDD VSS sg13g2_nand2_1
x223 n__abc_2826_new_n392 n_acc1_4 n_acc2_4 VDD VSS sg13g2_xnor2_1
x224 n__abc_2826_new_n393 n_acc1_3 n_acc2_3 VDD VSS sg13g2_nand2_1
x225 n__abc_2826_new_n394 n_acc1_3 n_acc2_3 VDD VSS sg13g2_or2_1
x226 n__abc_2826_new_n395 n_acc1_2 n_acc2_2 VDD VSS sg13g2_nand2_1
x227 n__abc_2826_new_n396 n_acc1_2 n_acc2_2 VDD VSS sg13g2_xnor2_1
x228 n__abc_2826_new_n397 n__abc_2826_new_n370 n__abc_2826_new_n376 n__abc_2826_new_n396 VDD VSS sg13g2_a21o_1
x229 n__abc_2826_new_n398 n__abc_2826_new_n395 n__abc_2826_new_n397 VDD VSS sg13g2_nand2_1
x230 n__abc_2826_new_n399 n__abc_2826_new_n393 n__abc_2826_new_n395 n__abc_2826_new_n397 VDD VSS sg13g2_nand3_1
x231 n__abc_2826_new_n400 n__abc_2826_new_n394 n__abc_2826_new_n399 VDD VSS sg13g2_nand2_1
x232 n__abc_2826_new_n401 n__abc_2826_new_n392 n__abc_2826_new_n394 n__abc_2826_new_n399 VDD VSS sg13g2_nand3b_1
x233 n__abc_2826_new_n402 n__abc_2826_new_n391 n__abc_2826_new_n401 VDD VSS sg13g2_nand2_1
x234 n__abc_2826_new_n403 n__abc_2826_new_n389 n__abc_2826_new_n391 n__abc_2826_new_n401 VDD VSS sg13g2_nand3_1
x235 n__abc_2826_new_n404 n__abc_2826_new_n388 n__abc_2826_new_n390 n__abc_2826_new_n403 VDD VSS sg13g2_nand3_1
x236 n__abc_2826_new_n405 n__abc_2826_new_n387 n__abc_2826_new_n404 VDD VSS sg13g2_nand2_1
x237 n__abc_2826_new_n406 n__abc_2826_new_n385 n__abc_2826_new_n387 n__abc_2826_new_n404 VDD VSS sg13g2_nand3_1
x238 n__abc_2826_new_n407 n_acc2_8 n__abc_2826_new_n386 n__abc_2826_new_n406 VDD VSS sg13g2_and3_1
x239 n__abc_2826_new_n408 n_acc2_8 n_acc2_9 n__abc_2826_new_n386 n__abc_2826_new_n406 VDD VSS sg13g2_nand4_1
x240 n__abc_2826_new_n409 n_acc2_9 n_acc2_10 n_acc2_11 n__abc_2826_new_n407 VDD VSS sg13g2_nand4_1
x241 n__abc_2826_new_n410 n__abc_2826_new_n174 n__abc_2826_new_n175 n__abc_2826_new_n176 n__abc_2826_new_n408 VDD VSS sg13g2_nor4_1
x242 n__abc_2826_new_n411 n__abc_2826_new_n176 n__abc_2826_new_n409 VDD VSS sg13g2_xnor2_1
x243 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2751 n__abc_2826_new_n330 n__abc_2826_new_n411 n__abc_2826_new_n384 VDD VSS sg13g2_o21ai_1
x244 n__abc_2826_new_n413 res_13 n__abc_2826_new_n330 VDD VSS sg13g2_nand2_1
x245 n__abc_2826_new_n414 n__abc_2826_new_n174 n__abc_2826_new_n408 n__abc_2826_new_n175 VDD VSS sg13g2_o21ai_1
x246 n__abc_2826_new_n415 n__abc_2826_new_n409 n__abc_2826_new_n414 VDD VSS sg13g2_nand2_1
x247 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2753 n__abc_2826_new_n330 n__abc_2826_new_n415 n__abc_2826_new_n413 VDD VSS sg13g2_o21ai_1
x248 n__abc_2826_new_n417 res_12 n__abc_2826_new_n330 VDD VSS sg13g2_nand2_1
x249 n__abc_2826_new_n418 n__abc_2826_new_n174 n__abc_2826_new_n408 VDD VSS sg13g2_xnor2_1
x250 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2755 n__abc_2826_new_n330 n__abc_2826_new_n418 n__abc_2826_new_n417 VDD VSS sg13g2_o21ai_1
x251 n__abc_2826_new_n420 res_11 n__abc_2826_new_n330 VDD VSS sg13g2_nand2_1
x252 n__abc_2826_new_n421 n_acc2_9 n__abc_2826_new_n407 VDD VSS sg13g2_xnor2_1
x253 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2757 n__abc_2826_new_n330 n__abc_2826_new_n421 n__abc_2826_new_n420 VDD VSS sg13g2_o21ai_1
x254 n__abc_2826_new_n423 res_10 n__abc_2826_new_n330 VDD VSS sg13g2_nand2_1
x255 n__abc_2826_new_n424 n__abc_2826_new_n386 n__abc_2826_new_n406 n_acc2_8 VDD VSS sg13g2_a21oi_1
x256 n__abc_2826_new_n425 n__abc_2826_new_n407 n__abc_2826_new_n424 VDD VSS sg13g2_or2_1
x257 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2759 n__abc_2826_new_n330 n__abc_2826_new_n425 n__abc_2826_new_n423 VDD VSS sg13g2_o21ai_1
x258 n__abc_2826_new_n427 res_9 n__abc_2826_new_n330 VDD VSS sg13g2_nand2_1
x259 n__abc_2826_new_n428 n__abc_2826_new_n385 n__abc_2826_new_n386 VDD VSS sg13g2_nand2_1
x260 n__abc_2826_new_n429 n__abc_2826_new_n405 n__abc_2826_new_n428 VDD VSS sg13g2_xor2_1
x261 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2761 n__abc_2826_new_n330 n__abc_2826_new_n429 n__abc_2826_new_n427 VDD VSS sg13g2_o21ai_1
x262 n__abc_2826_new_n431 res_8 n__abc_2826_new_n330 VDD VSS sg13g2_nand2_1
x263 n__abc_2826_new_n432 n__abc_2826_new_n390 n__abc_2826_new_n403 n__abc_2826_new_n388 VDD VSS sg13g2_a21o_1
x264 n__abc_2826_new_n433 n__abc_2826_new_n404 n__abc_2826_new_n432 VDD VSS sg13g2_nand2_1
x265 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2763 n__abc_2826_new_n330 n__abc_2826_new_n433 n__abc_2826_new_n431 VDD VSS sg13g2_o21ai_1
x266 n__abc_2826_new_n435 res_7 n__abc_2826_new_n330 VDD VSS sg13g2_nand2_1
x267 n__abc_2826_new_n436 n__abc_2826_new_n389 n__abc_2826_new_n390 VDD VSS sg13g2_and2_1
x268 n__abc_2826_new_n437 n__abc_2826_new_n402 n__abc_2826_new_n436 VDD VSS sg13g2_xnor2_1
x269 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2765 n__abc_2826_new_n330 n__abc_2826_new_n437 n__abc_2826_new_n435 VDD VSS sg13g2_o21ai_1
x270 n__abc_2826_new_n439 res_6 n__abc_2826_new_n330 VDD VSS sg13g2_nand2_1
x271 n__abc_2826_new_n440 n__abc_2826_new_n392 n__abc_2826_new_n400 VDD VSS sg13g2_xnor2_1
x272 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2767 n__abc_2826_new_n330 n__abc_2826_new_n440 n__abc_2826_new_n439 VDD VSS sg13g2_o21ai_1
x273 n__abc_2826_new_n442 res_5 n__abc_2826_new_n330 VDD VSS sg13g2_nand2_1
x274 n__abc_2826_new_n443 n__abc_2826_new_n393 n__abc_2826_new_n394 VDD VSS sg13g2_and2_1
x275 n__abc_2826_new_n444 n__abc_2826_new_n398 n__abc_2826_new_n443 VDD VSS sg13g2_xnor2_1
x276 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2769 n__abc_2826_new_n330 n__abc_2826_new_n444 n__abc_2826_new_n442 VDD VSS sg13g2_o21ai_1
x277 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2771 o_2 res_1 n__abc_2826_new_n330 VDD VSS sg13g2_mux2_1
x278 n__abc_2826_new_n447 res_15 n__abc_2826_new_n330 VDD VSS sg13g2_nand2_1
x279 n__abc_2826_new_n448 n_acc2_13 n__abc_2826_new_n410 VDD VSS sg13g2_xnor2_1
x280 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2773 n__abc_2826_new_n330 n__abc_2826_new_n448 n__abc_2826_new_n447 VDD VSS sg13g2_o21ai_1
x281 n__abc_2826_new_n450 n_acc2_13 n__abc_2826_new_n368 VDD VSS sg13g2_nand2_1
x282 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2775 n__abc_2826_new_n272 n__abc_2826_new_n448 n__abc_2826_new_n450 VDD VSS sg13g2_o21ai_1
x283 n__abc_2826_new_n452 n_acc1_0 o_14 n_acc1_1 VDD VSS sg13g2_nand3_1
x284 n__abc_2826_new_n453 n__abc_2826_new_n172 n__abc_2826_new_n452 VDD VSS sg13g2_nor2_1
x285 n__abc_2826_new_n454 n_acc1_3 n__abc_2826_new_n453 VDD VSS sg13g2_and2_1
x286 n__abc_2826_new_n455 n_acc1_4 n_acc1_5 n__abc_2826_new_n454 VDD VSS sg13g2_and3_1
x287 n__abc_2826_new_n456 n_acc1_6 n__abc_2826_new_n455 n__abc_2826_new_n272 VDD VSS sg13g2_a21oi_1
x288 n__abc_2826_new_n457 n__abc_2826_new_n368 n__abc_2826_new_n456 VDD VSS sg13g2_nor2_1
x289 n__abc_2826_new_n458 n_acc1_6 n__abc_2826_new_n173 n__abc_2826_new_n271 n__abc_2826_new_n455 VDD VSS sg13g2_nand4_1
x290 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2777 n__abc_2826_new_n173 n__abc_2826_new_n457 n__abc_2826_new_n458 VDD VSS sg13g2_o21ai_1
x291 n__abc_2826_new_n460 o_2 n__abc_2826_new_n256 n__abc_2826_new_n357 VDD VSS sg13g2_nand3_1
x292 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2779 n__abc_2826_new_n177 n__abc_2826_new_n213 n__abc_2826_new_n460 VDD VSS sg13g2_o21ai_1
x293 n__abc_2826_new_n462 n__abc_2826_new_n343 n__abc_2826_new_n350 n__101y VDD VSS sg13g2_o21ai_1
x294 n__abc_2826_new_n463 n__abc_2826_new_n177 n__abc_2826_new_n210 n__abc_2826_new_n462 VDD VSS sg13g2_o21ai_1
x295 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2781 o_14 n__abc_2826_new_n463 n__abc_2826_new_n332 VDD VSS sg13g2_mux2_1
x296 n__abc_2826_new_n465 res_4 n__abc_2826_new_n330 VDD VSS sg13g2_nand2_1
x297 n__abc_2826_new_n466 n__abc_2826_new_n370 n__abc_2826_new_n376 n__abc_2826_new_n396 VDD VSS sg13g2_nand3_1
x298 n__abc_2826_new_n467 n__abc_2826_new_n397 n__abc_2826_new_n466 VDD VSS sg13g2_nand2_1
x299 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2783 n__abc_2826_new_n330 n__abc_2826_new_n467 n__abc_2826_new_n465 VDD VSS sg13g2_o21ai_1
x300 n__abc_2826_new_n469 res_3 n__abc_2826_new_n330 VDD VSS sg13g2_nand2_1
x301 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2785 n__abc_2826_new_n330 n__abc_2826_new_n377 n__abc_2826_new_n469 VDD VSS sg13g2_o21ai_1
x302 n__abc_2826_new_n471 res_2 n__abc_2826_new_n330 VDD VSS sg13g2_nand2_1
x303 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2787 n__abc_2826_new_n330 n__abc_2826_new_n382 n__abc_2826_new_n471 VDD VSS sg13g2_o21ai_1
x304 n__abc_2826_new_n473 n__abc_2826_new_n271 n__abc_2826_new_n455 n_acc1_6 VDD VSS sg13g2_a21oi_1
x305 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2789 n__abc_2826_new_n457 n__abc_2826_new_n473 VDD VSS sg13g2_nor2_1
x306 n__abc_2826_new_n475 n_acc1_4 n__abc_2826_new_n454 n_acc1_5 VDD VSS sg13g2_a21oi_1
x307 n__abc_2826_new_n476 n__abc_2826_new_n272 n__abc_2826_new_n455 n__abc_2826_new_n475 VDD VSS sg13g2_nor3_1
x308 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2791 n_acc1_5 n__abc_2826_new_n368 n__abc_2826_new_n476 VDD VSS sg13g2_a21o_1
x309 n__abc_2826_new_n478 n_acc1_4 n__abc_2826_new_n368 VDD VSS sg13g2_nand2_1
x310 n__abc_2826_new_n479 n_acc1_4 n__abc_2826_new_n454 VDD VSS sg13g2_xnor2_1
x311 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2793 n__abc_2826_new_n272 n__abc_2826_new_n479 n__abc_2826_new_n478 VDD VSS sg13g2_o21ai_1
x312 n__abc_2826_new_n481 n_acc1_3 n__abc_2826_new_n368 VDD VSS sg13g2_nand2_1
x313 n__abc_2826_new_n482 n_acc1_3 n__abc_2826_new_n453 n__abc_2826_new_n271 VDD VSS sg13g2_o21ai_1
x314 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2795 n__abc_2826_new_n454 n__abc_2826_new_n482 n__abc_2826_new_n481 VDD VSS sg13g2_o21ai_1
x315 n__abc_2826_new_n484 n__abc_2826_new_n272 n__abc_2826_new_n453 VDD VSS sg13g2_nor2_1
x316 n__abc_2826_new_n485 n_acc1_2 n__abc_2826_new_n368 n__abc_2826_new_n484 VDD VSS sg13g2_a21oi_1
x317 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2797 n__abc_2826_new_n172 n__abc_2826_new_n452 n__abc_2826_new_n485 VDD VSS sg13g2_a21oi_1
x318 n__abc_2826_new_n487 n_acc1_0 o_14 n_acc1_1 VDD VSS sg13g2_a21oi_1
x319 n__abc_2826_new_n488 n_acc1_1 n__abc_2826_new_n368 n__abc_2826_new_n452 n__abc_2826_new_n271 VDD VSS sg13g2_a22oi_1
x320 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2801 n__abc_2826_new_n487 n__abc_2826_new_n488 VDD VSS sg13g2_nor2_1
x321 n__abc_2826_new_n490 n_acc1_0 n__abc_2826_new_n368 VDD VSS sg13g2_nand2_1
x322 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2803 n__abc_2826_new_n272 n__abc_2826_new_n381 n__abc_2826_new_n490 VDD VSS sg13g2_o21ai_1
x323 n__abc_2826_new_n492 n_acc2_12 n__abc_2826_new_n368 VDD VSS sg13g2_nand2_1
x324 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2805 n__abc_2826_new_n272 n__abc_2826_new_n411 n__abc_2826_new_n492 VDD VSS sg13g2_o21ai_1
x325 n__abc_2826_new_n494 n_acc2_11 n__abc_2826_new_n368 VDD VSS sg13g2_nand2_1
x326 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2807 n__abc_2826_new_n272 n__abc_2826_new_n415 n__abc_2826_new_n494 VDD VSS sg13g2_o21ai_1
x327 n__abc_2826_new_n496 n_acc2_10 n__abc_2826_new_n368 VDD VSS sg13g2_nand2_1
x328 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2809 n__abc_2826_new_n272 n__abc_2826_new_n418 n__abc_2826_new_n496 VDD VSS sg13g2_o21ai_1
x329 n__abc_2826_new_n498 n_acc2_9 n__abc_2826_new_n368 VDD VSS sg13g2_nand2_1
x330 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2811 n__abc_2826_new_n272 n__abc_2826_new_n421 n__abc_2826_new_n498 VDD VSS sg13g2_o21ai_1
x331 n__abc_2826_new_n500 n_acc2_8 n__abc_2826_new_n368 VDD VSS sg13g2_nand2_1
x332 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2813 n__abc_2826_new_n272 n__abc_2826_new_n425 n__abc_2826_new_n500 VDD VSS sg13g2_o21ai_1
x333 n__abc_2826_new_n502 n_acc2_7 n__abc_2826_new_n368 VDD VSS sg13g2_nand2_1
x334 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2815 n__abc_2826_new_n272 n__abc_2826_new_n429 n__abc_2826_new_n502 VDD VSS sg13g2_o21ai_1
x335 n__abc_2826_new_n504 n_acc2_6 n__abc_2826_new_n368 VDD VSS sg13g2_nand2_1
x336 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2817 n__abc_2826_new_n272 n__abc_2826_new_n433 n__abc_2826_new_n504 VDD VSS sg13g2_o21ai_1
x337 n__abc_2826_new_n506 n_acc2_5 n__abc_2826_new_n368 VDD VSS sg13g2_nand2_1
x338 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2819 n__abc_2826_new_n272 n__abc_2826_new_n437 n__abc_2826_new_n506 VDD VSS sg13g2_o21ai_1
x339 n__abc_2826_new_n508 n_acc2_4 n__abc_2826_new_n368 VDD VSS sg13g2_nand2_1
x340 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2821 n__abc_2826_new_n272 n__abc_2826_new_n440 n__abc_2826_new_n508 VDD VSS sg13g2_o21ai_1
x341 n__abc_2826_new_n510 n_acc2_3 n__abc_2826_new_n368 VDD VSS sg13g2_nand2_1
x342 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2823 n__abc_2826_new_n272 n__abc_2826_new_n444 n__abc_2826_new_n510 VDD VSS sg13g2_o21ai_1
x343 n__abc_2826_new_n512 n_acc2_2 n__abc_2826_new_n368 VDD VSS sg13g2_nand2_1
x344 n__abc_2826_auto_rtlil_cc_3497_MuxGate_2825 n__abc_2826_new_n272 n__abc_2826_new_n467 n__abc_2826_new_n512 VDD VSS sg13g2_o21ai_1
x345 n__abc_2826_auto_rtlil_cc_3488_NotGate_2799 clk VDD VSS sg13g2_inv_1
x346 res_0 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2747 rst_n VDD VSS sg13g2_dfrbpq_1
x347 res_1 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2771 rst_n VDD VSS sg13g2_dfrbpq_1
x348 res_2 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2787 rst_n VDD VSS sg13g2_dfrbpq_1
x349 res_3 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2785 rst_n VDD VSS sg13g2_dfrbpq_1
x350 res_4 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2783 rst_n VDD VSS sg13g2_dfrbpq_1
x351 res_5 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2769 rst_n VDD VSS sg13g2_dfrbpq_1
x352 res_6 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2767 rst_n VDD VSS sg13g2_dfrbpq_1
x353 res_7 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2765 rst_n VDD VSS sg13g2_dfrbpq_1
x354 res_8 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2763 rst_n VDD VSS sg13g2_dfrbpq_1
x355 res_9 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2761 rst_n VDD VSS sg13g2_dfrbpq_1
x356 res_10 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2759 rst_n VDD VSS sg13g2_dfrbpq_1
x357 res_11 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2757 rst_n VDD VSS sg13g2_dfrbpq_1
x358 res_12 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2755 rst_n VDD VSS sg13g2_dfrbpq_1
x359 res_13 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2753 rst_n VDD VSS sg13g2_dfrbpq_1
x360 res_14 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2751 rst_n VDD VSS sg13g2_dfrbpq_1
x361 res_15 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2773 rst_n VDD VSS sg13g2_dfrbpq_1
x362 n_acc2_0 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2749 rst_n VDD VSS sg13g2_dfrbpq_1
x363 n_acc2_1 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2745 rst_n VDD VSS sg13g2_dfrbpq_1
x364 n_acc2_2 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2825 rst_n VDD VSS sg13g2_dfrbpq_1
x365 n_acc2_3 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2823 rst_n VDD VSS sg13g2_dfrbpq_1
x366 n_acc2_4 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2821 rst_n VDD VSS sg13g2_dfrbpq_1
x367 n_acc2_5 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2819 rst_n VDD VSS sg13g2_dfrbpq_1
x368 n_acc2_6 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2817 rst_n VDD VSS sg13g2_dfrbpq_1
x369 n_acc2_7 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2815 rst_n VDD VSS sg13g2_dfrbpq_1
x370 n_acc2_8 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2813 rst_n VDD VSS sg13g2_dfrbpq_1
x371 n_acc2_9 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2811 rst_n VDD VSS sg13g2_dfrbpq_1
x372 n_acc2_10 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2809 rst_n VDD VSS sg13g2_dfrbpq_1
x373 n_acc2_11 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2807 rst_n VDD VSS sg13g2_dfrbpq_1
x374 n_acc2_12 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2805 rst_n VDD VSS sg13g2_dfrbpq_1
x375 n_acc2_13 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2775 rst_n VDD VSS sg13g2_dfrbpq_1
x376 n_acc1_0 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2803 rst_n VDD VSS sg13g2_dfrbpq_1
x377 n_acc1_1 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2801 rst_n VDD VSS sg13g2_dfrbpq_1
x378 n_acc1_2 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2797 rst_n VDD VSS sg13g2_dfrbpq_1
x379 n_acc1_3 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2795 rst_n VDD VSS sg13g2_dfrbpq_1
x380 n_acc1_4 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2793 rst_n VDD VSS sg13g2_dfrbpq_1
x381 n_acc1_5 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2791 rst_n VDD VSS sg13g2_dfrbpq_1
x382 n_acc1_6 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2789 rst_n VDD VSS sg13g2_dfrbpq_1
x383 n_acc1_7 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2777 rst_n VDD VSS sg13g2_dfrbpq_1
x384 o_2 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2779 rst_n VDD VSS sg13g2_dfrbpq_1
x385 o_14 clk n__abc_2826_auto_rtlil_cc_3497_MuxGate_2781 rst_n VDD VSS sg13g2_dfrbpq_1
x386 n_st_0 clk n_st_n_0 rst_n VDD VSS sg13g2_dfrbpq_1
x387 n_st_2 clk n_st_n_2 rst_n VDD VSS sg13g2_dfrbpq_1
x388 n_sl_0 clk n_sl_n_0 rst_n VDD VSS sg13g2_dfrbpq_1
x389 n_sl_1 clk n_sl_n_1 rst_n VDD VSS sg13g2_dfrbpq_1
x390 n_sl_2 clk n_sl_n_2 rst_n VDD VSS sg13g2_dfrbpq_1
x391 n_sl_3 clk n_sl_n_3 rst_n VDD VSS sg13g2_dfrbpq_1
x392 n_cyc_0 clk n_ci_0 rst_n VDD VSS sg13g2_dfrbpq_1
x393 n_cyc_1 clk n_ci_1 rst_n VDD VSS sg13g2_dfrbpq_1
x394 n_cyc_2 clk n_ci_2 rst_n VDD VSS sg13g2_dfrbpq_1
x395 n_cyc_3 clk n_cyc_n_3 rst_n VDD VSS sg13g2_dfrbpq_1
x396 n_cyc_4 clk n_cyc_n_4 rst_n VDD VSS sg13g2_dfrbpq_1
x397 n_cyc_5 clk n_cyc_n_5 rst_n VDD VSS sg13g2_dfrbpq_1
x398 n_cyc_6 clk n_cyc_n_6 rst_n VDD VSS sg13g2_dfrbpq_1
x399 n_cyc_7 clk n_cyc_n_7 rst_n VDD VSS sg13g2_dfrbpq_1
x400 n_ptr_0 clk n_ptr_n_0 rst_n VDD VSS sg13g2_dfrbpq_1
x401 n_ptr_1 clk n_ptr_n_1 rst_n VDD VSS sg13g2_dfrbpq_1
x402 n_ptr_2 clk n_ptr_n_2 rst_n VDD VSS sg13g2_dfrbpq_1
x403 n_ptr_3 clk n_ptr_n_3 rst_n VDD VSS sg13g2_dfrbpq_1
x404 o_20 clk n__114y rst_n VDD VSS sg13g2_dfrbpq_1
x405 o_19 clk n__120y rst_n VDD VSS sg13g2_dfrbpq_1
x406 o_18 clk n__124y rst_n VDD VSS sg13g2_dfrbpq_1
x407 o_17 clk n__128y rst_n VDD VSS sg13g2_dfrbpq_1
x408 n_q_cf1 clk n__133y rst_n VDD VSS sg13g2_dfrbpq_1
x409 n_q_cf2 clk n__139y rst_n VDD VSS sg13g2_dfrbpq_1
x410 o_21 clk n__144y rst_n VDD VSS sg13g2_dfrbpq_1
x411 o_4 clk n__149y rst_n VDD VSS sg13g2_dfrbpq_1
x412 o_3 clk n__154y rst_n VDD VSS sg13g2_dfrbpq_1
x413 o_1 clk n__101y rst_n VDD VSS sg13g2_dfrbpq_1
x414 o_0 clk n__161y rst_n VDD VSS sg13g2_dfrbpq_1
x415 busy_o clk n_st_n_1 rst_n VDD VSS sg13g2_dfrbpq_1
x416 n_q_oh_0 clk n__167y_0 rst_n VDD VSS sg13g2_dfrbpq_1
x417 n_q_oh_1 clk n__167y_1 rst_n VDD VSS sg13g2_dfrbpq_1
x418 n_q_oh_2 clk n__167y_2 rst_n VDD VSS sg13g2_dfrbpq_1
x419 n_q_oh_3 clk n__167y_3 rst_n VDD VSS sg13g2_dfrbpq_1
x420 n_q_oh_4 clk n__167y_4 rst_n VDD VSS sg13g2_dfrbpq_1
x421 n_q_oh_5 clk n__167y_5 rst_n VDD VSS sg13g2_dfrbpq_1
x422 n_q_oh_6 clk n__167y_6 rst_n VDD VSS sg13g2_dfrbpq_1
x423 n_q_oh_7 clk n__167y_7 rst_n VDD VSS sg13g2_dfrbpq_1
x424 n_q_oh_8 clk n__167y_8 rst_n VDD VSS sg13g2_dfrbpq_1
x425 n_q_cut1 n__abc_2826_auto_rtlil_cc_3488_NotGate_2743 n_q_cf1 rst_n VDD VSS sg13g2_dfrbpq_1
x426 n_q_cut2 n__abc_2826_auto_rtlil_cc_3488_NotGate_2799 n__172y rst_n VDD VSS sg13g2_dfrbpq_1
.ends namib_core

.subckt namib_aon clk gclk busy res_t_0 res_t_1 res_t_2 res_t_3 res_t_4 res_t_5 res_t_6 res_t_7 res_t_8 res_t_9 res_t_10 res_t_11 res_t_12 res_t_13 res_t_14 res_t_15 o_c_0 o_c_1 o_c_2 o_c_3 o_c_4 o_c_5 o_c_6 o_c_7 o_c_8 o_c_9 o_c_10 o_c_11 o_c_12 o_c_13 o_c_14 o_c_15 o_c_16 o_c_17 o_c_18 o_c_19 o_c_20 o_t_0 o_t_1 o_t_2 o_t_3 o_t_4 o_t_5 o_t_6 o_t_7 o_t_8 o_t_9 o_t_10 o_t_11 o_t_12 o_t_13 o_t_14 o_t_15 o_t_16 o_t_17 o_t_18 o_t_19 o_t_20 o_t_21 pda rst_core_n core_busy core_res_0 core_res_1 core_res_2 core_res_3 core_res_4 core_res_5 core_res_6 core_res_7 core_res_8 core_res_9 core_res_10 core_res_11 core_res_12 core_res_13 core_res_14 core_res_15 core_o_0 core_o_1 core_o_2 core_o_3 core_o_4 core_o_5 core_o_6 core_o_7 core_o_8 core_o_9 core_o_10 core_o_11 core_o_12 core_o_13 core_o_14 core_o_15 core_o_16 core_o_17 core_o_18 core_o_19 core_o_20 core_o_21 pd VDD VSS
x0 n__abc_3399_auto_rtlil_cc_3488_NotGate_3396 pd VDD VSS sg13g2_inv_1
x1 n__abc_3399_auto_rtlil_cc_3488_NotGate_3398 clk VDD VSS sg13g2_inv_1
x2 pda pd n_sync2 VDD VSS sg13g2_nand2b_1
x3 rst_core_n pda VDD VSS sg13g2_inv_1
x4 o_t_20 core_o_20 rst_core_n VDD VSS sg13g2_and2_1
x5 o_t_19 core_o_19 rst_core_n VDD VSS sg13g2_and2_1
x6 o_t_18 core_o_18 rst_core_n VDD VSS sg13g2_and2_1
x7 o_t_17 core_o_17 rst_core_n VDD VSS sg13g2_and2_1
x8 o_t_16 core_o_16 rst_core_n VDD VSS sg13g2_and2_1
x9 o_t_15 core_o_15 rst_core_n VDD VSS sg13g2_and2_1
x10 o_t_14 core_o_14 rst_core_n VDD VSS sg13g2_and2_1
x11 o_t_13 core_o_13 rst_core_n VDD VSS sg13g2_and2_1
x12 o_t_12 core_o_12 rst_core_n VDD VSS sg13g2_and2_1
x13 o_t_11 core_o_11 rst_core_n VDD VSS sg13g2_and2_1
x14 o_t_10 core_o_10 rst_core_n VDD VSS sg13g2_and2_1
x15 o_t_9 core_o_9 rst_core_n VDD VSS sg13g2_and2_1
x16 o_t_8 core_o_8 rst_core_n VDD VSS sg13g2_and2_1
x17 o_t_7 core_o_7 rst_core_n VDD VSS sg13g2_and2_1
x18 o_t_6 core_o_6 rst_core_n VDD VSS sg13g2_and2_1
x19 o_t_5 core_o_5 rst_core_n VDD VSS sg13g2_and2_1
x20 o_t_4 core_o_4 rst_core_n VDD VSS sg13g2_and2_1
x21 o_t_3 core_o_3 rst_core_n VDD VSS sg13g2_and2_1
x22 o_t_2 core_o_2 rst_core_n VDD VSS sg13g2_and2_1
x23 o_t_1 core_o_1 rst_core_n VDD VSS sg13g2_and2_1
x24 o_t_0 core_o_0 rst_core_n VDD VSS sg13g2_and2_1
x25 o_c_19 core_o_19 pda VDD VSS sg13g2_nor2_1
x26 o_c_18 core_o_18 pda VDD VSS sg13g2_nor2_1
x27 o_c_17 core_o_17 pda VDD VSS sg13g2_nor2_1
x28 o_c_16 core_o_16 pda VDD VSS sg13g2_nor2_1
x29 o_c_15 core_o_15 pda VDD VSS sg13g2_nor2_1
x30 o_c_14 core_o_14 pda VDD VSS sg13g2_nor2_1
x31 o_c_13 core_o_13 pda VDD VSS sg13g2_nor2_1
x32 o_c_12 core_o_12 pda VDD VSS sg13g2_nor2_1
x33 o_c_11 core_o_11 pda VDD VSS sg13g2_nor2_1
x34 o_c_10 core_o_10 pda VDD VSS sg13g2_nor2_1
x35 o_c_9 core_o_9 pda VDD VSS sg13g2_nor2_1
x36 o_c_8 core_o_8 pda VDD VSS sg13g2_nor2_1
x37 o_c_7 core_o_7 pda VDD VSS sg13g2_nor2_1
x38 o_c_6 core_o_6 pda VDD VSS sg13g2_nor2_1
x39 o_c_5 core_o_5 pda VDD VSS sg13g2_nor2_1
x40 o_c_4 core_o_4 pda VDD VSS sg13g2_nor2_1
x41 o_c_3 core_o_3 pda VDD VSS sg13g2_nor2_1
x42 o_c_2 core_o_2 pda VDD VSS sg13g2_nor2_1
x43 o_c_1 core_o_1 pda VDD VSS sg13g2_nor2_1
x44 o_c_0 core_o_0 pda VDD VSS sg13g2_nor2_1
x45 res_t_14 core_res_14 rst_core_n VDD VSS sg13g2_and2_1
x46 res_t_13 core_res_13 rst_core_n VDD VSS sg13g2_and2_1
x47 res_t_12 core_res_12 rst_core_n VDD VSS sg13g2_and2_1
x48 res_t_11 core_res_11 rst_core_n VDD VSS sg13g2_and2_1
x49 res_t_10 core_res_10 rst_core_n VDD VSS sg13g2_and2_1
x50 res_t_9 core_res_9 rst_core_n VDD VSS sg13g2_and2_1
x51 res_t_8 core_res_8 rst_core_n VDD VSS sg13g2_and2_1
x52 res_t_7 core_res_7 rst_core_n VDD VSS sg13g2_and2_1
x53 res_t_6 core_res_6 rst_core_n VDD VSS sg13g2_and2_1
x54 res_t_5 core_res_5 rst_core_n VDD VSS sg13g2_and2_1
x55 res_t_4 core_res_4 rst_core_n VDD VSS sg13g2_and2_1
x56 res_t_3 core_res_3 rst_core_n VDD VSS sg13g2_and2_1
x57 res_t_2 core_res_2 rst_core_n VDD VSS sg13g2_and2_1
x58 res_t_1 core_res_1 rst_core_n VDD VSS sg13g2_and2_1
x59 res_t_0 core_res_0 rst_core_n VDD VSS sg13g2_and2_1
x60 o_c_20 core_o_20 pda VDD VSS sg13g2_nor2_1
x61 busy core_busy rst_core_n VDD VSS sg13g2_and2_1
x62 o_t_21 core_o_21 rst_core_n VDD VSS sg13g2_and2_1
x63 res_t_15 core_res_15 rst_core_n VDD VSS sg13g2_and2_1
x64 n__abc_3399_auto_rtlil_cc_3488_NotGate_3394 pd VDD VSS sg13g2_inv_1
x65 n_sync2 n__abc_3399_auto_rtlil_cc_3488_NotGate_3398 n_sync1 n__abc_3399_auto_rtlil_cc_3488_NotGate_3396 VDD VSS sg13g2_dfrbpq_1
x66 n_sync1 clk n__auto_hilomap_cc_39_hilomap_worker_3465 n__abc_3399_auto_rtlil_cc_3488_NotGate_3394 VDD VSS sg13g2_dfrbpq_1
x67 n__auto_hilomap_cc_39_hilomap_worker_3465 VDD VSS sg13g2_tiehi
x68 gclk clk rst_core_n VDD VSS sg13g2_lgcp_1
.ends namib_aon

.subckt namib_ctrl clk pd bs p1 p1b p1d p1db p2 p2b p2d p2db cf1 cf1b cf2 cf2b cmpclk fb fbb dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 dem0b dem1b dem2b dem3b dem4b dem5b dem6b dem7b dem8b swp swpb chop chopb ksel kselb dec decb rst_int rst_intb pda d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 krange valid busy vdd_aon vdd_sw vss
xcore gclk core_o_0 core_o_1 core_o_2 core_o_3 core_o_4 core_o_5 core_o_6 core_o_7 core_o_8 core_o_9 core_o_10 core_o_11 core_o_12 core_o_13 core_o_14 core_o_15 core_o_16 core_o_17 core_o_18 core_o_19 core_o_20 core_o_21 rst_core_n bs core_res_0 core_res_1 core_res_2 core_res_3 core_res_4 core_res_5 core_res_6 core_res_7 core_res_8 core_res_9 core_res_10 core_res_11 core_res_12 core_res_13 core_res_14 core_res_15 core_busy vdd_sw vss namib_core
xaon clk gclk busy valid krange d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 rst_intb decb kselb chopb swpb dem0b dem1b dem2b dem3b dem4b dem5b dem6b dem7b dem8b fbb cf2b cf1b p2db p2b p1db p1b rst_int dec ksel chop swp dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 fb cf2 cf1 p2d p2 p1d p1 cmpclk pda rst_core_n core_busy core_res_0 core_res_1 core_res_2 core_res_3 core_res_4 core_res_5 core_res_6 core_res_7 core_res_8 core_res_9 core_res_10 core_res_11 core_res_12 core_res_13 core_res_14 core_res_15 core_o_0 core_o_1 core_o_2 core_o_3 core_o_4 core_o_5 core_o_6 core_o_7 core_o_8 core_o_9 core_o_10 core_o_11 core_o_12 core_o_13 core_o_14 core_o_15 core_o_16 core_o_17 core_o_18 core_o_19 core_o_20 core_o_21 pd vdd_aon vss namib_aon
.ends namib_ctrl
