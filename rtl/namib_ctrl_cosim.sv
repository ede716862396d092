// =============================================================================
// namib_ctrl_cosim.sv  namib_ctrl in two output vectors for d_cosim
// =============================================================================
// Icarus through d_cosim passes nothing on a port wider than 32 bits, so the 61 outputs leave
// in two ports. The bit order must match benches/lib/gen_ctrl_cosim.py.

`timescale 1ns/1ps

module namib_ctrl_cosim (input logic [2:0] din, output logic [31:0] dout0, output logic [28:0] dout1);
    logic [60:0] dout;
    logic p1, p1b, p1d, p1db, p2, p2b, p2d, p2db, cf1, cf1b, cf2, cf2b, cmpclk, fb, fbb;
    logic [8:0] dem, demb;
    logic swp, swpb, chop, chopb, ksel, kselb, dec, decb, rst_int, rst_intb, pda;
    logic [13:0] data;
    logic krange, valid, busy;

    namib_ctrl u_ctrl (.clk(din[0]), .pd(din[1]), .bs(din[2]), .*);   // din = {bs, pd, clk}

    // p1 is dout[0], busy is dout[60]
    assign dout = {busy, valid, krange, data, pda, rst_intb, rst_int, decb, dec, kselb, ksel,
                   chopb, chop, swpb, swp, demb, dem, fbb, fb, cmpclk,
                   cf2b, cf2, cf1b, cf1, p2db, p2d, p2b, p2, p1db, p1d, p1b, p1};
    assign dout0 = dout[31:0];
    assign dout1 = dout[60:32];
endmodule
