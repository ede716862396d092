// =============================================================================
// ctrl_window.sv  RTL state and outputs over one CONVERT cycle
// =============================================================================

`timescale 1ns/1ps

module ctrl_window;
    localparam real TCLK     = 1562.5;
    localparam int  CONVERT  = 3;
    localparam int  N_EDGES  = 16;

    logic clk = 0, pd = 0, bs = 0;
    logic p1, p1b, p1d, p1db, p2, p2b, p2d, p2db, cf1, cf1b, cf2, cf2b, cmpclk, fb, fbb;
    logic [8:0] dem, demb;
    logic swp, swpb, chop, chopb, ksel, kselb, dec, decb, rst_int, rst_intb, pda;
    logic [13:0] data;
    logic krange, valid, busy;

    namib_ctrl dut (.*);

    always #(TCLK / 2) clk = ~clk;

    //--- comparator: one LFSR bit a cycle ----------------------------------
    logic [15:0] lfsr;
    always @(posedge cmpclk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        bs   <= lfsr[15];
    end

    //--- outputs and registers --------------------------------------------
    // bit order of benches/lib/gen_ctrl_cosim.py, p1 first
    function automatic string outputs();
        logic [60:0] v;
        string s = "";
        v = {busy, valid, krange, data, pda, rst_intb, rst_int, decb, dec, kselb, ksel,
             chopb, chop, swpb, swp, demb, dem, fbb, fb, cmpclk,
             cf2b, cf2, cf1b, cf1, p2db, p2d, p2b, p2, p1db, p1d, p1b, p1};
        for (int i = 0; i < 61; i++) s = {s, v[i] ? "1" : "0"};
        return s;
    endfunction

    task automatic dump_state(input int n);
        $display("state %0d st %0d", n, dut.u_core.st);
        $display("state %0d sl %0d", n, dut.u_core.sl);
        $display("state %0d cyc %0d", n, dut.u_core.cyc);
        $display("state %0d ptr %0d", n, dut.u_core.ptr);
        $display("state %0d acc1 %0d", n, dut.u_core.acc1);
        $display("state %0d acc2 %0d", n, dut.u_core.acc2);
        $display("state %0d res %0d", n, dut.u_core.res);
        $display("state %0d o %0d", n, dut.u_core.o);
        $display("state %0d busy_o %0d", n, dut.u_core.busy_o);
        $display("state %0d q_cf1 %0d", n, dut.u_core.q_cf1);
        $display("state %0d q_cf2 %0d", n, dut.u_core.q_cf2);
        $display("state %0d q_oh %0d", n, dut.u_core.q_oh);
        $display("state %0d q_cut1 %0d", n, dut.u_core.q_cut1);
        $display("state %0d q_cut2 %0d", n, dut.u_core.q_cut2);
        $display("state %0d sync1 %0d", n, dut.u_aon.sync1);
        $display("state %0d sync2 %0d", n, dut.u_aon.sync2);
    endtask

    //--- window ------------------------------------------------------------
    int  cycle, seed;
    real t0;
    bit  recording = 0;

    always @(bs) if (recording) $display("bs %0.3f %0d", $realtime - t0, bs);

    initial begin
        if (!$value$plusargs("cycle=%d", cycle)) cycle = 10;
        if (!$value$plusargs("lfsr=%d", seed)) seed = 1;
        if (seed == 0) $fatal(1, "ctrl_window: the LFSR seed must be non-zero");
        lfsr = seed[15:0];

        // pd rises after time 0 so the asynchronous resets see an edge
        #1 pd = 1;
        #(5 * TCLK) pd = 0;

        // slot 0 of the CONVERT cycle, then its falling edge
        // t = 0 is that edge, and quiet point n lies at n TCLK + TCLK/4, clock low and logic settled.
        forever begin
            @(posedge clk);
            #1;
            if (dut.u_core.st == CONVERT && dut.u_core.cyc == cycle && dut.u_core.sl == 0) break;
            if ($realtime > 200 * 16 * TCLK) $fatal(1, "ctrl_window: CONVERT cycle %0d never reached", cycle);
        end
        @(negedge clk);
        t0 = $realtime;

        $display("bs 0.000 %0d", bs);
        recording = 1;

        // state at each quiet point, outputs 0.4 TCLK after the next rising edge
        for (int n = 0; n < N_EDGES; n++) begin
            #(TCLK / 4) dump_state(n);
            #(TCLK / 4 + 0.4 * TCLK) $display("out %0d %s", n + 1, outputs());
            #(0.1 * TCLK);
        end
        $finish;
    end
endmodule
