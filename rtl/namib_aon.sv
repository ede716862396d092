// =============================================================================
// namib_aon.sv  always-on synchroniser, clock gate and isolation
// =============================================================================

`timescale 1ns/1ps

module namib_aon (
    input  logic        clk,
    input  logic        pd,
    input  logic [21:0] core_o,     // {cmpclk, p1, p1d, p2, p2d, cf1, cf2, fb, dem[8:0], swp, chop, ksel, dec, rst_int}
    input  logic [15:0] core_res,   // {data, krange, valid}
    input  logic        core_busy,
    output logic        gclk,
    output logic        rst_core_n,
    output logic        pda,
    output logic [21:0] o_t,        // isolated outputs
    output logic [20:0] o_c,        // isolated complements (cmpclk has none)
    output logic [15:0] res_t,
    output logic        busy
);
    // ---- pd synchroniser ----------------------------------------------------
    // The second flop runs on the falling edge, so the gated core clock starts clean. pda rises
    // with pd at once, even with the clock stopped.
    logic pd_n, sync1, sync2;
    assign pd_n = ~pd;
    always_ff @(posedge clk or negedge pd_n)
        if (!pd_n) sync1 <= 1'b0; else sync1 <= 1'b1;
    always_ff @(negedge clk or negedge pd_n)
        if (!pd_n) sync2 <= 1'b0; else sync2 <= sync1;
    assign rst_core_n = pd_n & sync2;
    assign pda = ~rst_core_n;

    // ---- core clock gate ----------------------------------------------------
    namib_icg u_icg (.clk(clk), .en(rst_core_n), .gclk(gclk));

    // ---- output isolation ---------------------------------------------------
    // outputs and complements low while pda is high
    assign o_t   = core_o & {22{rst_core_n}};
    assign o_c   = ~core_o[20:0] & {21{rst_core_n}};
    assign res_t = core_res & {16{rst_core_n}};
    assign busy  = core_busy & rst_core_n;
endmodule
