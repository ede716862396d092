// namib_ctrl: conversion controller of namib-sense (synthesisable, sg13g2_stdcell).
//
// Timing: clk = 640 kHz, one modulator cycle = 16 slots (fs = 40 kHz).
//   p1  slots 1-6    p1d slots 1-7     (int1 samples, int2 integrates)
//   p2  slots 9-14   p2d slots 9-15    (int1 integrates, int2 and the CIFF sum sample)
//   cf1 (the OTAs' CMFB refresh) in the first half of slot 0, when vcm is quiet; cf2 as p2
//   WAKE (24 slots): integrators in reset, p1d/p2d only, cf1 in the first half of even slots, cf2 of odd ones
//   cmpclk slot 15 (comparator evaluates the sum); bs is registered once, at the edge
//   that ends slot 15, and that one bit both drives the DAC (fb) and enters D (review R5).
// States: OFF -> WAKE -> DECIDE (4 cycles) -> CONVERT (162 cycles) -> DONE (1 cycle) -> DECIDE ...
//   Unused state codes go to OFF, and OFF goes to WAKE.
// Power-down (review R2, R3), in namib_aon: pd resets every flop asynchronously; its release is synchronised
//   in two flops (the second on the falling edge, so the gated core clock starts clean);
//   pda = pd OR synchronised pd. Outputs are held low while pda is high.
// Sequences (zero mean and, as far as 162 cycles allow, zero first moment under w_n = N-n+1):
//   DEM pointer: 0..8 upward for cycles 0..80, then mirrored (cycle i and 161-i share p), so every
//   pointer value carries exactly the same weight (9 mirror pairs of 164 each).
//   swap = i[0]^i[1] (ABBA), chop = i[1]^i[2] (ABBA on pairs): zero moment over every 8 cycles;
//   the last two cycles leave |sum w*s| = 1 (swap) and 3 (chop) of 13203.
// Result handshake (second review, case 5): data and krange are loaded together at the clock edge
//   that enters DONE, where busy falls, and hold until the next such edge (one conversion later);
//   valid rises at that edge after the first conversion and falls only in power-down.
// Pin rule (second review, case 3): pd must be high while the supplies come up.

`timescale 1ns/1ps

module namib_ctrl #(
    parameter int N_CONV     = 162,
    parameter int N_DEC      = 4,
    parameter int WAKE_SLOTS = 24
) (
    input  logic        clk,
    input  logic        pd,
    input  logic        bs,
    // phases and their complements (all held low in power-down)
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
    logic [21:0] core_o, o_t;   // core outputs, single rail: {cmpclk, p1, ..., rst_int}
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

