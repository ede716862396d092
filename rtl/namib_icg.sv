// =============================================================================
// namib_icg.sv  latch-based clock gate of namib_ctrl
// =============================================================================

`timescale 1ns/1ps

// sg13g2_lgcp_1 in synthesis, where SG13G2_CELLS is defined
module namib_icg (input logic clk, input logic en, output logic gclk);
`ifdef SG13G2_CELLS
    sg13g2_lgcp_1 u_cg (.GCLK(gclk), .CLK(clk), .GATE(en));
`else
    logic en_l;
    always_latch if (!clk) en_l = en;
    assign gclk = clk & en_l;
`endif
endmodule

