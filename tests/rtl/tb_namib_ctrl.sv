// =============================================================================
// tb_namib_ctrl.sv  RTL testbench of namib_ctrl
// =============================================================================

`timescale 1ns/1ps

module tb_namib_ctrl;
    localparam real TCLK = 1562.5;   // 640 kHz
    localparam int  N = 162;
    logic clk = 0, pd = 0, bs = 0, clk_en = 1;
    logic p1, p1b, p1d, p1db, p2, p2b, p2d, p2db, cf1, cf1b, cf2, cf2b, cmpclk, fb, fbb;
    logic [8:0] dem, demb;
    logic swp, swpb, chop, chopb, ksel, kselb, dec, decb, rst_int, rst_intb, pda;
    logic [13:0] data;
    logic krange, valid, busy;

    namib_ctrl dut (.*);

    always #(TCLK/2) if (clk_en) clk = ~clk;

    int passed = 0, failed = 0;
    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin failed++; $display("FAIL: %s (t=%0t)", what, $time); end
    endtask

    // ---- seeded random comparator -------------------------------------------
    int seed = 12345;
    int bias_pct = 50;
    always @(posedge cmpclk) bs <= ($urandom(seed) % 100) < bias_pct;
    initial seed = 12345;

    // ---- per-cycle records --------------------------------------------------
    int cyc_in_conv;
    int fb_seen [0:N-1];
    int swp_seen[0:N-1];
    int chop_seen[0:N-1];
    int ptr_seen[0:N-1];
    int bs_at_end[0:N-1];
    bit in_conv;
    int r1_fail = 0, ovl_fail = 0, comp_fail = 0, wake_fail = 0;
    realtime t_pda, t_busy;

    function automatic int popcount9(input logic [8:0] v);
        int c = 0; for (int i = 0; i < 9; i++) c += v[i]; return c;
    endfunction
    function automatic int onehot_index(input logic [8:0] v);
        for (int i = 0; i < 9; i++) if (v[i]) return i; return -1;
    endfunction

    // ---- continuous checks --------------------------------------------------
    always @(p1 or p1d or p2 or p2d or cf1 or cf2) begin
        #1;
        if ((p1d && p2d) || (cf1 && cf2) || (p1 && !p1d) || (p2 && !p2d) || (cf1 && p1)) ovl_fail++;
        if (!pda && dut.u_core.st == 3'd1 && (p1 || p2)) wake_fail++;
    end
    always @(negedge pda) t_pda = $realtime;
    always @(posedge busy) t_busy = $realtime;
    always @(posedge clk) begin
        #10;
        if (!pda && (p1b !== (~p1 & 1'b1) || demb !== ~dem || fbb !== ~fb || chopb !== ~chop)) comp_fail++;
        if (busy) begin
            // one unit to QA (vbe1) with swp = 0, eight units to QA (vbe0) with swp = 1
            if (!((swp == 0 && popcount9(dem) == 1) || (swp == 1 && popcount9(dem) == 8))) r1_fail++;
        end
    end

    // CONVERT cycles, sampled at the rising edge of p2
    int conv_cycle = -1;
    logic [13:0] data_prev; logic krange_prev;
    int data_changes_bad = 0;
    always @(posedge p2) begin
        if (busy && !dec) begin
            conv_cycle++;
            if (conv_cycle < N) begin
                fb_seen[conv_cycle]   = fb;
                swp_seen[conv_cycle]  = swp;
                chop_seen[conv_cycle] = chop;
                ptr_seen[conv_cycle]  = swp ? onehot_index(~dem) : onehot_index(dem);
            end
        end
        if (dec) conv_cycle = -1;
    end
    always @(negedge cmpclk) if (busy && !dec && conv_cycle >= 0 && conv_cycle < N) bs_at_end[conv_cycle] = bs;

    // data and krange change only where busy falls
    logic busy_q;
    always @(posedge clk) begin
        #20;
        if ((data !== data_prev || krange !== krange_prev) && !(busy_q && !busy) && !pda) begin data_changes_bad++; $display("data change: %0d->%0d k %0d->%0d busy %0d->%0d", data_prev, data, krange_prev, krange, busy_q, busy); end
        data_prev = data; krange_prev = krange; busy_q = busy;
    end

    // ---- conversion check ---------------------------------------------------
    task automatic wait_done(output int ok);
        int t = 0;
        ok = 0;
        while (t < 4000) begin
            @(negedge busy or posedge pda);
            if (pda) return;
            if (!dec) begin ok = 1; return; end
            t++;
        end
    endtask

    task automatic check_conversion(input string name);
        int ok; longint dref; int wsum_s, wsum_c; int wp[0:8]; bit wp_eq; int r5_bad;
        wait_done(ok);
        check(ok == 1, {name, ": conversion ended"});
        #100;
        dref = 0; wsum_s = 0; wsum_c = 0; r5_bad = 0;
        for (int i = 0; i < 9; i++) wp[i] = 0;
        for (int n = 0; n < N; n++) begin
            dref += (N - n) * fb_seen[n];
            wsum_s += (N - n) * (swp_seen[n] ? 1 : -1);
            wsum_c += (N - n) * (chop_seen[n] ? 1 : -1);
            if (ptr_seen[n] >= 0) wp[ptr_seen[n]] += (N - n);
            if (n == 0 && fb_seen[0] != 0) r5_bad++;                    // first bit 0
            if (n > 0 && fb_seen[n] != bs_at_end[n-1]) r5_bad++;       // fb(n) = bs at end of n-1
        end
        wp_eq = 1; for (int i = 1; i < 9; i++) if (wp[i] != wp[0]) wp_eq = 0;
        check(valid == 1, {name, ": valid after the conversion"});
        check(data == dref[13:0], $sformatf("%s: D = %0d against reference %0d", name, data, dref));
        check(r5_bad == 0, $sformatf("%s: R5 fb is the registered comparator bit (%0d bad)", name, r5_bad));
        check(wsum_s == 1 || wsum_s == -1, $sformatf("%s: swap first moment %0d (|.| <= 1)", name, wsum_s));
        check(wsum_c >= -3 && wsum_c <= 3, $sformatf("%s: chop first moment %0d (|.| <= 3)", name, wsum_c));
        check(wp_eq, $sformatf("%s: DEM pointer weights equal (%0d ..)", name, wp[0]));
        $display("%s: D=%0d ref=%0d X=%f krange=%0d swap_m1=%0d chop_m1=%0d w_ptr=%0d",
                 name, data, dref, data / 13203.0, krange, wsum_s, wsum_c, wp[0]);
    endtask

    // ---- stimulus -----------------------------------------------------------
    initial begin
        int ok;
        data_prev = 0; krange_prev = 0; busy_q = 0;
        // supplies up with pd high, flops undefined
        #1 pd = 1;
        // release from OFF
        #(TCLK*5.3);
        check(pda == 1 && valid == 0 && p1 == 0 && p1b == 0 && busy == 0, "OFF: outputs low, pda high");
        pd = 0;
        @(negedge pda);
        check($time < TCLK*5.3 + 3*TCLK, "pd release synchronised within 3 clocks");
        // first conversion, 50 % ones
        bias_pct = 50; check_conversion("conv1 (p=0.5)");
        // pda falls on a falling edge, so busy follows 24.5 slots later
        check(t_busy - t_pda > TCLK*24.4 && t_busy - t_pda < TCLK*24.6,
              $sformatf("busy rises 24.5 slots after pda falls (%0.2f)", (t_busy - t_pda)/TCLK));
        bias_pct = 30; check_conversion("conv2 (p=0.3)");
        bias_pct = 85; check_conversion("conv3 (p=0.85)");
        // pd in the middle of CONVERT
        #(TCLK*16*40);
        check(busy == 1 && !dec, "pd mid-CONVERT: was converting");
        #(TCLK*0.3) pd = 1; #5;
        check(pda == 1 && valid == 0 && busy == 0 && fb == 0 && p2 == 0 && data == 0, "pd mid-CONVERT: outputs low at once");
        #(TCLK*20) pd = 0;
        bias_pct = 60; check_conversion("after pd (p=0.6)");
        // pd with the clock stopped
        #(TCLK*16*10);
        clk_en = 0; #(TCLK*3);
        pd = 1; #10;
        check(pda == 1 && busy == 0 && valid == 0, "pd with clk stopped: pda high");
        #(TCLK*3) clk_en = 1; #(TCLK*10) pd = 0;
        bias_pct = 45; check_conversion("after stopped-clock pd (p=0.45)");
        // unused state code, as a bad power-up could leave
        #(TCLK*16*20);
        @(posedge clk); #10;
        force dut.u_core.st = 3'd6;
        @(posedge clk); #10;
        release dut.u_core.st;                 // the code stays until the next clock edge
        @(posedge clk); #10;
        check(dut.u_core.st == 3'd0 && busy == 0, "unused state code -> OFF");
        @(posedge clk); #10;
        check(dut.u_core.st == 3'd1 && busy == 0, "OFF -> WAKE");
        bias_pct = 55; check_conversion("after an unused state (p=0.55)");
        check(r1_fail == 0, $sformatf("R1: one unit to the BJT not sensed as vbe0 (%0d bad cycles)", r1_fail));
        check(ovl_fail == 0, $sformatf("phases non-overlapping (%0d bad)", ovl_fail));
        check(wake_fail == 0, $sformatf("no p1 or p2 in WAKE (%0d bad)", wake_fail));
        check(comp_fail == 0, $sformatf("complements (%0d bad)", comp_fail));
        check(data_changes_bad == 0, $sformatf("data and krange change only where busy falls (%0d bad)", data_changes_bad));
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "RTL bench failed");
        $finish;
    end
    initial begin #(TCLK*16*167*9); $display("TIMEOUT"); $display("%0d passed, %0d failed", passed, failed + 1); $fatal(1, "time-out"); end
endmodule
