// =============================================================================
// namib_ctrl.sv  conversion controller of namib-sense
// =============================================================================

`timescale 1ns/1ps

module namib_ctrl #(
    parameter int N_CONV     = 162,
    parameter int N_DEC      = 4,
    parameter int WAKE_SLOTS = 24
) (
    input  logic        clk,
    input  logic        pd,         // high while the supplies come up
    input  logic        bs,
    // phases and complements, all low in power-down
    output logic        p1, p1b, p1d, p1db, p2, p2b, p2d, p2db,
    output logic        cf1, cf1b, cf2, cf2b,
    output logic        cmpclk,
    output logic        fb, fbb,
    output logic [8:0]  dem, demb,
    output logic        swp, swpb, chop, chopb,
    output logic        ksel, kselb, dec, decb,
    output logic        rst_int, rst_intb,
    output logic        pda,
    output logic [13:0] data,
    output logic        krange, valid, busy
);
    logic gclk, rst_core_n, busy_core;
    logic [21:0] core_o, o_t;   // {cmpclk, p1, ..., rst_int}
    logic [20:0] o_c;
    logic [15:0] res_o, res_t;  // {data, krange, valid}

    namib_core #(.N_CONV(N_CONV), .N_DEC(N_DEC), .WAKE_SLOTS(WAKE_SLOTS)) u_core (
        .clk(gclk), .rst_n(rst_core_n), .bs(bs), .o(core_o), .res(res_o), .busy_o(busy_core));

    namib_aon u_aon (.clk(clk), .pd(pd), .core_o(core_o), .core_res(res_o), .core_busy(busy_core),
                     .gclk(gclk), .rst_core_n(rst_core_n), .pda(pda), .o_t(o_t), .o_c(o_c),
                     .res_t(res_t), .busy(busy));

    assign {p1, p1d, p2, p2d, cf1, cf2, fb, dem, swp, chop, ksel, dec, rst_int} = o_t[20:0];
    assign {p1b, p1db, p2b, p2db, cf1b, cf2b, fbb, demb, swpb, chopb, kselb, decb, rst_intb} = o_c;
    assign cmpclk = o_t[21];
    assign {data, krange, valid} = res_t;
endmodule

