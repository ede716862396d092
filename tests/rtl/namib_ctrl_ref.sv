// =============================================================================
// namib_ctrl_ref.sv  behavioural reference model of namib_ctrl
// =============================================================================

`timescale 1ns/1ps

module namib_ctrl_ref (
    input  logic        clk,
    input  logic        pd,
    input  logic        bs,
    input  logic        upset,      // the core holds a state code outside the legal set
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
    // ---- conversion frame ---------------------------------------------------
    localparam int SLOTS      = 16;
    localparam int WAKE_SLOTS = 24;
    localparam int N_DECIDE   = 4;
    localparam int N_CONVERT  = 162;
    localparam int N_CYCLES   = N_DECIDE + N_CONVERT + 1;      // DECIDE, CONVERT, DONE
    localparam int UNITS      = 9;

    // cycle 0 first
    localparam bit [0:N_DECIDE-1] DECIDE_FB = 4'b1011;        // 48 Cu dVBE - 6 Cu VBE0
    localparam bit [0:3]          SWAP_ABBA = 4'b0110;
    localparam bit [0:7]          CHOP_ABBA = 8'b0011_1100;

    typedef enum {OFF, WAKE, RUN} mode_t;
    typedef enum {DECIDE, CONVERT, DONE} phase_t;

    // ---- pd release through two flops ---------------------------------------
    logic armed, live;
    always @(posedge clk or posedge pd) armed <= pd ? 1'b0 : 1'b1;
    always @(negedge clk or posedge pd) live  <= pd ? 1'b0 : armed;

    // ---- sequence -----------------------------------------------------------
    mode_t       mode;
    int          wake_slot;      // slots since WAKE entry
    int          position;       // slots since DECIDE entry
    bit          first_half;     // between a slot's rising and falling clock edge
    bit          fb_bit, range;
    bit          fb_hist [N_CONVERT];
    logic [13:0] result;
    logic        result_range, result_valid;

    function automatic phase_t phase_of(input int cycle);
        if (cycle < N_DECIDE) return DECIDE;
        if (cycle < N_DECIDE + N_CONVERT) return CONVERT;
        return DONE;
    endfunction

    function automatic int weighted_sum();
        int sum = 0;
        for (int n = 0; n < N_CONVERT; n++) sum += (N_CONVERT - n) * fb_hist[n];
        return sum;
    endfunction

    // the comparator bit and the range decision are taken where a cycle starts
    task automatic start_cycle(input int cycle);
        int c;
        case (phase_of(cycle))
            DECIDE: begin
                c = cycle;
                fb_bit = DECIDE_FB[c];
                if (c == 0) range = 0;
            end
            CONVERT: begin
                c = cycle - N_DECIDE;
                if (c == 0) begin
                    fb_bit = 0;              // comparator reset at CONVERT entry
                    range  = bs;             // y1 > 0 after DECIDE selects k2
                end else
                    fb_bit = bs;
                fb_hist[c] = fb_bit;
            end
            DONE: begin
                fb_bit       = 0;
                result       = 14'(weighted_sum());
                result_range = range;
                result_valid = 1;
            end
        endcase
    endtask

    always @(posedge clk or posedge pd) begin
        if (pd) begin
            mode = OFF; wake_slot = 0; position = 0; first_half = 0;
            fb_bit = 0; range = 0;
            result = '0; result_range = 0; result_valid = 0;
        end else if (live) begin
            first_half = 1;
            if (upset) begin
                mode = OFF; fb_bit = 0; range = 0;
            end else begin
                case (mode)
                    OFF: begin
                        mode = WAKE; wake_slot = 0; fb_bit = 0; range = 0;
                    end
                    WAKE:
                        if (wake_slot == WAKE_SLOTS - 1) begin
                            mode = RUN; position = 0; start_cycle(0);
                        end else
                            wake_slot++;
                    RUN: begin
                        position = (position + 1) % (N_CYCLES * SLOTS);
                        if (position % SLOTS == 0) start_cycle(position / SLOTS);
                    end
                endcase
            end
        end
    end

    always @(negedge clk or posedge pd) first_half = 0;

    // ---- outputs ------------------------------------------------------------
    logic o_p1, o_p1d, o_p2, o_p2d, o_cf1, o_cf2, o_cmp, o_swp, o_chop, o_dec, o_rst, o_busy;
    logic [8:0] o_dem;
    always_comb begin
        int     slot, cycle, c, pointer;
        phase_t ph;

        {o_p1, o_p1d, o_p2, o_p2d, o_cf1, o_cf2, o_cmp, o_swp, o_chop, o_dec, o_rst, o_busy} = '0;
        o_dem = '0;
        case (mode)
            WAKE: begin
                // sampling caps and CMFB phases run, the integrators stay in reset
                slot  = wake_slot % SLOTS;
                o_p1d = (slot >= 1) && (slot <= 7);
                o_p2d = (slot >= 9);
                o_cf1 = (slot % 2 == 0) && first_half;
                o_cf2 = (slot % 2 == 1) && first_half;
                o_rst = 1;
                o_dem = 9'b1;
            end
            RUN: begin
                slot  = position % SLOTS;
                cycle = position / SLOTS;
                ph    = phase_of(cycle);
                c     = (ph == CONVERT) ? cycle - N_DECIDE : cycle;
                o_p1  = (slot >= 1) && (slot <= 6);
                o_p1d = (slot >= 1) && (slot <= 7);
                o_p2  = (slot >= 9) && (slot <= 14);
                o_p2d = (slot >= 9);
                o_cf1 = (slot == 0) && first_half;
                o_cf2 = (slot >= 9) && (slot <= 14);
                o_dec = (ph == DECIDE);
                o_busy = (ph != DONE);
                o_cmp = o_busy && (slot == 15);
                o_rst = (ph == DONE) || ((c == 0) && (slot <= 7));
                pointer = 0;
                if (ph == DECIDE) begin
                    o_swp  = SWAP_ABBA[c % 4];
                    o_chop = c % 2;
                    pointer = c;
                end else if (ph == CONVERT) begin
                    // pointer up for the first half, mirrored for the second
                    o_swp  = SWAP_ABBA[c % 4];
                    o_chop = CHOP_ABBA[c % 8];
                    pointer = (c < N_CONVERT / 2) ? c % UNITS : (N_CONVERT - 1 - c) % UNITS;
                end
                o_dem = (9'b1 << pointer) ^ {UNITS{o_swp}};
            end
            default: ;
        endcase
    end

    // isolation: every output and complement low until the release has gone through
    assign {p1, p1d, p2, p2d, cf1, cf2, fb, dem, swp, chop, ksel, dec, rst_int}
        = {o_p1, o_p1d, o_p2, o_p2d, o_cf1, o_cf2, fb_bit, o_dem, o_swp, o_chop, range, o_dec, o_rst}
          & {21{live}};
    assign {p1b, p1db, p2b, p2db, cf1b, cf2b, fbb, demb, swpb, chopb, kselb, decb, rst_intb}
        = ~{o_p1, o_p1d, o_p2, o_p2d, o_cf1, o_cf2, fb_bit, o_dem, o_swp, o_chop, range, o_dec, o_rst}
          & {21{live}};
    assign cmpclk = o_cmp & live;
    assign busy   = o_busy & live;
    assign {data, krange, valid} = {result, result_range, result_valid} & {16{live}};
    assign pda    = !live;
endmodule
