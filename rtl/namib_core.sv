// =============================================================================
// namib_core.sv  states, sequences and accumulator of namib_ctrl
// =============================================================================

`timescale 1ns/1ps

module namib_core #(
    parameter int N_CONV     = 162,
    parameter int N_DEC      = 4,
    parameter int WAKE_SLOTS = 24
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bs,
    output logic [21:0] o,
    output logic [15:0] res,
    output logic        busy_o
);
    localparam logic [2:0] OFF = 3'd0, WAKE = 3'd1, DECIDE = 3'd2, CONVERT = 3'd3, DONE = 3'd4;
    logic [2:0] st, st_n;        // codes 5 to 7 go to OFF
    logic [3:0] sl, sl_n;        // slot in the cycle
    logic [7:0] cyc, cyc_n;      // cycle in the state (WAKE: slot count)
    logic [3:0] ptr, ptr_n;      // DEM pointer
    logic       fb_r, fb_n;      // registered comparator bit
    logic       ksel_r, ksel_n;
    logic [7:0] acc1;            // sum of fb
    logic [13:0] acc2;           // D, sum of (N-n+1) fb_n
    logic [13:0] data_r;
    logic       krange_r, valid_r;
    logic       cyc_end;

    assign cyc_end = (sl == 4'd15);

    // ---- next state, slot and cycle -----------------------------------------
    always_comb begin
        st_n = st; sl_n = sl + 4'd1; cyc_n = cyc;
        case (st)
            OFF:    begin st_n = WAKE; sl_n = 4'd0; cyc_n = 8'd0; end
            WAKE:   begin
                        cyc_n = cyc + 8'd1;
                        if (cyc == 8'(WAKE_SLOTS - 1)) begin st_n = DECIDE; sl_n = 4'd0; cyc_n = 8'd0; end
                    end
            DECIDE: if (cyc_end) begin
                        cyc_n = cyc + 8'd1;
                        if (cyc == 8'(N_DEC - 1)) begin st_n = CONVERT; cyc_n = 8'd0; end
                    end
            CONVERT: if (cyc_end) begin
                        cyc_n = cyc + 8'd1;
                        if (cyc == 8'(N_CONV - 1)) begin st_n = DONE; cyc_n = 8'd0; end
                    end
            DONE:   if (cyc_end) begin st_n = DECIDE; cyc_n = 8'd0; end
            default: begin st_n = OFF; sl_n = 4'd0; cyc_n = 8'd0; end
        endcase
    end

    // ---- DEM pointer --------------------------------------------------------
    // Upward for the first half of CONVERT and mirrored for the second, so that every pointer
    // value carries the same weight.
    always_comb begin
        ptr_n = ptr;
        if (st_n != st) ptr_n = 4'd0;
        else if (cyc_end && st == DECIDE) ptr_n = ptr + 4'd1;
        else if (cyc_end && st == CONVERT) begin
            if (cyc == 8'(N_CONV / 2 - 1)) ptr_n = ptr;                       // turn: hold
            else if (cyc < 8'(N_CONV / 2)) ptr_n = (ptr == 4'd8) ? 4'd0 : ptr + 4'd1;
            else ptr_n = (ptr == 4'd0) ? 4'd8 : ptr - 4'd1;
        end
    end

    // ---- feedback bit and range ---------------------------------------------
    // fb is forced to 1, 0, 1, 1 in DECIDE, and is 0 in the first CONVERT cycle because the
    // comparator was just reset. The same registered bit drives the DAC and enters D.
    always_comb begin
        fb_n = fb_r;
        if (cyc_end || st_n != st) begin
            if (st_n == DECIDE) fb_n = (cyc_n != 8'd1);
            else if (st_n == CONVERT) fb_n = (st == DECIDE) ? 1'b0 : bs;
            else fb_n = 1'b0;
        end
    end

    always_comb begin
        ksel_n = ksel_r;
        if (st == DECIDE && st_n == CONVERT) ksel_n = bs;   // y1 > 0 selects k2
        else if (st_n == DECIDE || st_n == WAKE || st_n == OFF) ksel_n = 1'b0;
    end

    // ---- state and accumulator ----------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= OFF; sl <= 4'd0; cyc <= 8'd0; ptr <= 4'd0; fb_r <= 1'b0; ksel_r <= 1'b0;
            acc1 <= 8'd0; acc2 <= 14'd0; data_r <= 14'd0; krange_r <= 1'b0; valid_r <= 1'b0;
        end else begin
            st <= st_n; sl <= sl_n; cyc <= cyc_n; ptr <= ptr_n; fb_r <= fb_n; ksel_r <= ksel_n;
            if (st == CONVERT && cyc_end) begin
                acc1 <= acc1 + {7'd0, fb_r};
                acc2 <= acc2 + {6'd0, acc1} + {13'd0, fb_r};
            end else if (st_n == CONVERT && st != CONVERT) begin
                acc1 <= 8'd0; acc2 <= 14'd0;
            end
            if (st == CONVERT && st_n == DONE) begin
                data_r   <= acc2 + {6'd0, acc1} + {13'd0, fb_r};
                krange_r <= ksel_r;
                valid_r  <= 1'b1;
            end
        end
    end

    // ---- registered outputs -------------------------------------------------
    // decoded from the next state
    logic q_p1, q_p1d, q_p2, q_p2d, q_cf1, q_cf2, q_cmp, q_swp, q_chop, q_dec, q_rst, q_busy;
    logic [8:0] q_oh;
    logic run_n, first_n;
    logic [2:0] ci;
    assign run_n   = (st_n == DECIDE) || (st_n == CONVERT) || (st_n == DONE);
    assign first_n = ((st_n == DECIDE) || (st_n == CONVERT)) && (cyc_n == 8'd0);
    assign ci      = cyc_n[2:0];
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {q_p1, q_p1d, q_p2, q_p2d, q_cf1, q_cf2, q_cmp, q_swp, q_chop, q_dec, q_rst, q_busy} <= '0;
            q_oh <= '0;
        end else begin
            // Only p1d and p2d run in WAKE, so that the sampling caps reach their running state
            // without moving charge into vcm or the integrators.
            q_p1   <= run_n && (sl_n >= 4'd1) && (sl_n <= 4'd6);
            q_p1d  <= (run_n || st_n == WAKE) && (sl_n >= 4'd1) && (sl_n <= 4'd7);
            q_p2   <= run_n && (sl_n >= 4'd9) && (sl_n <= 4'd14);
            q_p2d  <= (run_n || st_n == WAKE) && (sl_n >= 4'd9);
            // cf1 runs in slot 0, because p1 kicks vcm by tens of mV and a refresh taken during
            // p1 moves both OTAs' output common mode.
            q_cf1  <= (st_n == WAKE) ? !sl_n[0] : (run_n && (sl_n == 4'd0));
            q_cf2  <= (st_n == WAKE) ?  sl_n[0] : (run_n && (sl_n >= 4'd9) && (sl_n <= 4'd14));
            q_cmp  <= ((st_n == DECIDE) || (st_n == CONVERT)) && (sl_n == 4'd15);
            q_swp  <= ((st_n == DECIDE) || (st_n == CONVERT)) && (ci[0] ^ ci[1]);
            q_chop <= (st_n == DECIDE) ? ci[0] : ((st_n == CONVERT) && (ci[1] ^ ci[2]));
            q_dec  <= (st_n == DECIDE);
            // integrator reset: WAKE, DONE and the first cycle up to the end of p1d
            q_rst  <= (st_n == WAKE) || (st_n == DONE) || (first_n && (sl_n <= 4'd7));
            q_busy <= (st_n == DECIDE) || (st_n == CONVERT);
            q_oh   <= (st_n == OFF) ? 9'd0 : (9'd1 << ptr_n);   // pointer 0 in WAKE and DONE
        end
    end

    // ---- half-slot CMFB phases ----------------------------------------------
    // cf1 always, and cf2 in WAKE, end on the falling edge, half a slot after they start.
    logic q_cut1, q_cut2;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q_cut1 <= 1'b0; q_cut2 <= 1'b0;
        end else begin
            q_cut1 <= q_cf1;
            q_cut2 <= q_cf2 && (st == WAKE);
        end
    end

    // ---- output vector ------------------------------------------------------
    logic [8:0] q_dem;
    assign q_dem = q_oh ^ {9{q_swp}};
    assign o = {q_cmp, q_p1, q_p1d, q_p2, q_p2d, q_cf1 & ~q_cut1, q_cf2 & ~q_cut2, fb_r, q_dem, q_swp, q_chop,
                ksel_r, q_dec, q_rst};
    assign res = {data_r, krange_r, valid_r};
    assign busy_o = q_busy;
endmodule
