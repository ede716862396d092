// =============================================================================
// tb_namib_ctrl.sv  namib_ctrl against its reference model
// =============================================================================

`timescale 1ns/1ps

module tb_namib_ctrl;
    localparam real TCLK     = 1562.5;   // 640 kHz
    localparam int  N        = 162;
    localparam int  FRAME    = 16 * (4 + N + 1);
    localparam int  N_PORTS  = 32;
    localparam int  N_SHOWN  = 40;       // mismatches and unknowns printed in full

    logic clk = 0, pd, bs = 0, clk_en = 1, upset = 0;

    // ---- device under test and model ----------------------------------------
    logic p1, p1b, p1d, p1db, p2, p2b, p2d, p2db, cf1, cf1b, cf2, cf2b, cmpclk, fb, fbb;
    logic [8:0] dem, demb;
    logic swp, swpb, chop, chopb, ksel, kselb, dec, decb, rst_int, rst_intb, pda;
    logic [13:0] data;
    logic krange, valid, busy;

    logic m_p1, m_p1b, m_p1d, m_p1db, m_p2, m_p2b, m_p2d, m_p2db, m_cf1, m_cf1b, m_cf2, m_cf2b;
    logic m_cmpclk, m_fb, m_fbb;
    logic [8:0] m_dem, m_demb;
    logic m_swp, m_swpb, m_chop, m_chopb, m_ksel, m_kselb, m_dec, m_decb, m_rst_int, m_rst_intb, m_pda;
    logic [13:0] m_data;
    logic m_krange, m_valid, m_busy;

    namib_ctrl dut (.*);

    namib_ctrl_ref model (
        .clk, .pd, .bs, .upset,
        .p1(m_p1), .p1b(m_p1b), .p1d(m_p1d), .p1db(m_p1db), .p2(m_p2), .p2b(m_p2b), .p2d(m_p2d),
        .p2db(m_p2db), .cf1(m_cf1), .cf1b(m_cf1b), .cf2(m_cf2), .cf2b(m_cf2b), .cmpclk(m_cmpclk),
        .fb(m_fb), .fbb(m_fbb), .dem(m_dem), .demb(m_demb), .swp(m_swp), .swpb(m_swpb),
        .chop(m_chop), .chopb(m_chopb), .ksel(m_ksel), .kselb(m_kselb), .dec(m_dec), .decb(m_decb),
        .rst_int(m_rst_int), .rst_intb(m_rst_intb), .pda(m_pda), .data(m_data), .krange(m_krange),
        .valid(m_valid), .busy(m_busy));

    always #(TCLK / 2) if (clk_en) clk = ~clk;

    // ---- outputs as one vector ----------------------------------------------
    // p1 is bit 0, busy bit 60
    logic [60:0] dut_out, ref_out;
    assign dut_out = {busy, valid, krange, data, pda, rst_intb, rst_int, decb, dec, kselb, ksel,
                      chopb, chop, swpb, swp, demb, dem, fbb, fb, cmpclk,
                      cf2b, cf2, cf1b, cf1, p2db, p2d, p2b, p2, p1db, p1d, p1b, p1};
    assign ref_out = {m_busy, m_valid, m_krange, m_data, m_pda, m_rst_intb, m_rst_int, m_decb, m_dec,
                      m_kselb, m_ksel, m_chopb, m_chop, m_swpb, m_swp, m_demb, m_dem, m_fbb, m_fb,
                      m_cmpclk, m_cf2b, m_cf2, m_cf1b, m_cf1, m_p2db, m_p2d, m_p2b, m_p2, m_p1db,
                      m_p1d, m_p1b, m_p1};

    string port_name [N_PORTS] = '{
        "p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "cf1", "cf1b", "cf2", "cf2b",
        "cmpclk", "fb", "fbb", "dem", "demb", "swp", "swpb", "chop", "chopb", "ksel", "kselb",
        "dec", "decb", "rst_int", "rst_intb", "pda", "data", "krange", "valid", "busy"};
    int port_width [N_PORTS] = '{
        1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 9, 9, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 14, 1, 1, 1};

    // ---- tallies ------------------------------------------------------------
    int checks = 0, failed = 0;
    int compares = 0, mismatches = 0, unknowns = 0, shown = 0;
    int port_mismatches [N_PORTS];
    int port_unknowns [N_PORTS];
    bit comparing = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin failed++; $display("FAIL: %s (t=%0t)", what, $time); end
    endtask

    // ---- cycle-by-cycle comparison ------------------------------------------
    // A quarter period after every clock edge, and 5 ns after every pd edge. Any x or z on an
    // output after reset counts as an unknown as well as a mismatch.
    function automatic string bits(input logic [60:0] v, input int width);
        string s = "";
        for (int i = width - 1; i >= 0; i--) s = {s, $sformatf("%b", v[i])};
        return s;
    endfunction

    task automatic compare(input string when);
        logic [60:0] mask, d, r;
        int lsb = 0;
        compares++;
        if (dut_out === ref_out && ^dut_out !== 1'bx) return;
        for (int i = 0; i < N_PORTS; i++) begin
            mask = ((61'd1 << port_width[i]) - 61'd1) << lsb;
            d = dut_out & mask;
            r = ref_out & mask;
            if (^d === 1'bx) begin
                unknowns++; port_unknowns[i]++;
                if (shown < N_SHOWN) begin
                    shown++;
                    $display("UNKNOWN t=%0t %s %s %s", $time, when, port_name[i],
                             bits(d >> lsb, port_width[i]));
                end
            end
            if (d !== r) begin
                mismatches++; port_mismatches[i]++;
                if (shown < N_SHOWN) begin
                    shown++;
                    $display("MISMATCH t=%0t %s %s dut %s ref %s", $time, when, port_name[i],
                             bits(d >> lsb, port_width[i]), bits(r >> lsb, port_width[i]));
                end
            end
            lsb += port_width[i];
        end
    endtask

    always @(clk) if (comparing) begin #(TCLK / 4); compare("clk"); end
    always @(pd)  if (comparing) begin #5; compare("pd"); end

    // ---- comparator ---------------------------------------------------------
    // Random bits with a set share of ones; in DECIDE the first three bits are the opposite of
    // the planned range, so that only the last one can give it.
    int seed = 12345, ones_pct = 50, decide_bits = 0;
    bit planned_range = 0;
    always @(posedge dec) decide_bits = 0;
    always @(posedge cmpclk) begin
        if (dec) begin
            decide_bits++;
            bs <= (decide_bits == 4) ? planned_range : !planned_range;
        end else
            bs <= ($unsigned($random(seed)) % 100) < ones_pct;
    end

    // ---- records of a conversion, taken at p2 -------------------------------
    int conv_cycle = -1, decide_cycle = -1;
    bit fb_seen [N], swp_seen [N], chop_seen [N], ksel_seen [N], bs_at_end [N];
    int ptr_seen [N];
    bit decide_fb [4];
    bit decide_last;          // the comparator's bit after the last DECIDE cycle

    function automatic int popcount9(input logic [8:0] v);
        int c = 0;
        for (int i = 0; i < 9; i++) c += v[i];
        return c;
    endfunction

    function automatic int onehot_index(input logic [8:0] v);
        for (int i = 0; i < 9; i++) if (v[i] && popcount9(v) == 1) return i;
        return -1;
    endfunction

    always @(posedge dec) decide_cycle = -1;
    always @(posedge p2) begin
        if (dec) begin
            decide_cycle++;
            conv_cycle = -1;
            if (decide_cycle < 4) decide_fb[decide_cycle] = fb;
        end else if (busy) begin
            conv_cycle++;
            decide_cycle = -1;
            if (conv_cycle < N) begin
                fb_seen[conv_cycle]   = fb;
                swp_seen[conv_cycle]  = swp;
                chop_seen[conv_cycle] = chop;
                ksel_seen[conv_cycle] = ksel;
                ptr_seen[conv_cycle]  = swp ? onehot_index(~dem) : onehot_index(dem);
            end
        end
    end
    // read inside slot 15, where the comparator's new bit has settled
    always @(posedge cmpclk) begin
        #1;
        if (dec) decide_last = bs;
        else if (busy && conv_cycle >= 0 && conv_cycle < N) bs_at_end[conv_cycle] = bs;
    end

    // ---- properties checked throughout --------------------------------------
    int overlap_bad = 0, wake_bad = 0, steering_bad = 0, result_bad = 0;
    bit in_wake = 0;
    realtime t_pda, t_busy;

    always @(negedge pda) begin t_pda = $realtime; in_wake = 1; end
    always @(posedge busy or posedge pda) in_wake = 0;
    always @(posedge busy) t_busy = $realtime;

    always @(p1 or p1d or p2 or p2d or cf1 or cf2) begin
        #1;
        if ((p1d && p2d) || (cf1 && cf2) || (p1 && !p1d) || (p2 && !p2d) || (cf1 && p1)) overlap_bad++;
        if (in_wake && (p1 || p2)) wake_bad++;
    end

    // one unit to the BJT sensed as vbe1: one dem bit high with swp = 0, eight with swp = 1
    always @(posedge clk) begin
        #10;
        if (busy && !((swp == 0 && popcount9(dem) == 1) || (swp == 1 && popcount9(dem) == 8)))
            steering_bad++;
    end

    // data and krange change only where busy falls
    logic [13:0] data_q = 0;
    logic krange_q = 0, busy_q = 0;
    always @(posedge clk) begin
        #20;
        if ((data !== data_q || krange !== krange_q) && !(busy_q && !busy) && !pda) begin
            result_bad++;
            $display("data change: %0d -> %0d, krange %0d -> %0d, busy %0d -> %0d",
                     data_q, data, krange_q, krange, busy_q, busy);
        end
        data_q = data; krange_q = krange; busy_q = busy;
    end

    // ---- conversion check ---------------------------------------------------
    int conversions = 0, range_count [2] = '{0, 0};

    task automatic wait_done(output bit ok);
        ok = 0;
        fork
            begin
                @(negedge busy or posedge pda);
                ok = !pda && !dec;
            end
            #(TCLK * FRAME * 1.5);
        join_any
        disable fork;
    endtask

    task automatic check_conversion(input string name, input bit range, input int pct);
        bit ok;
        longint d_ref;
        int swap_sum, chop_sum, r5_bad, ksel_bad, decide_bad;
        int w_ptr [9];
        bit ptr_equal;

        planned_range = range;
        ones_pct = pct;
        wait_done(ok);
        check(ok, {name, ": conversion ended"});
        if (!ok) return;
        #100;
        conversions++;

        d_ref = 0; swap_sum = 0; chop_sum = 0; r5_bad = 0; ksel_bad = 0;
        for (int i = 0; i < 9; i++) w_ptr[i] = 0;
        for (int n = 0; n < N; n++) begin
            d_ref    += (N - n) * fb_seen[n];
            swap_sum += (N - n) * (swp_seen[n] ? 1 : -1);
            chop_sum += (N - n) * (chop_seen[n] ? 1 : -1);
            if (ptr_seen[n] >= 0) w_ptr[ptr_seen[n]] += N - n;
            if (n > 0 && fb_seen[n] != bs_at_end[n - 1]) r5_bad++;
            if (ksel_seen[n] != decide_last) ksel_bad++;
        end
        ptr_equal = 1;
        for (int i = 1; i < 9; i++) if (w_ptr[i] != w_ptr[0]) ptr_equal = 0;
        decide_bad = 0;
        for (int c = 0; c < 4; c++) if (decide_fb[c] != (c != 1)) decide_bad++;

        check(valid == 1, {name, ": valid after the conversion"});
        check(data == d_ref[13:0], $sformatf("%s: D %0d against %0d from fb", name, data, d_ref));
        check(fb_seen[0] == 0, {name, ": first CONVERT bit 0"});
        check(r5_bad == 0,
              $sformatf("%s: fb is the last cycle's comparator bit (%0d bad)", name, r5_bad));
        check(decide_bad == 0, $sformatf("%s: DECIDE fb is 1, 0, 1, 1 (saw %0d %0d %0d %0d)", name,
                                         decide_fb[0], decide_fb[1], decide_fb[2], decide_fb[3]));
        check(decide_last == range, $sformatf("%s: last DECIDE bit %0d as planned", name, decide_last));
        check(krange === decide_last, $sformatf("%s: krange %0d against the last DECIDE bit %0d", name,
                                                krange, decide_last));
        check(ksel_bad == 0, $sformatf("%s: ksel through CONVERT is the last DECIDE bit (%0d bad)",
                                       name, ksel_bad));
        check(swap_sum == 1 || swap_sum == -1, $sformatf("%s: swap first moment %0d", name, swap_sum));
        check(chop_sum >= -3 && chop_sum <= 3, $sformatf("%s: chop first moment %0d", name, chop_sum));
        check(ptr_equal, $sformatf("%s: DEM pointer weights equal (%0d)", name, w_ptr[0]));
        if (krange === 1'b0 || krange === 1'b1) range_count[krange]++;
        $display("conversion %s: D %0d (from fb %0d), X %f, krange %0d, swap %0d, chop %0d, %s %0d",
                 name, data, d_ref, data / 13203.0, krange, swap_sum, chop_sum, "pointer weight", w_ptr[0]);
    endtask

    // ---- switched rail lost in power-down -----------------------------------
    // The core's flip-flops come back unknown, ahead of the reset, so a flop without a reset
    // would leave an unknown on its outputs after release.
    task automatic core_rail_off();
        force dut.u_core.st = 'x;       force dut.u_core.sl = 'x;       force dut.u_core.cyc = 'x;
        force dut.u_core.ptr = 'x;      force dut.u_core.fb_r = 'x;     force dut.u_core.ksel_r = 'x;
        force dut.u_core.acc1 = 'x;     force dut.u_core.acc2 = 'x;     force dut.u_core.data_r = 'x;
        force dut.u_core.krange_r = 'x; force dut.u_core.valid_r = 'x;  force dut.u_core.q_p1 = 'x;
        force dut.u_core.q_p1d = 'x;    force dut.u_core.q_p2 = 'x;     force dut.u_core.q_p2d = 'x;
        force dut.u_core.q_cf1 = 'x;    force dut.u_core.q_cf2 = 'x;    force dut.u_core.q_cmp = 'x;
        force dut.u_core.q_swp = 'x;    force dut.u_core.q_chop = 'x;   force dut.u_core.q_dec = 'x;
        force dut.u_core.q_rst = 'x;    force dut.u_core.q_busy = 'x;   force dut.u_core.q_oh = 'x;
        force dut.u_core.q_cut1 = 'x;   force dut.u_core.q_cut2 = 'x;
        #0;
        release dut.u_core.st;          release dut.u_core.sl;          release dut.u_core.cyc;
        release dut.u_core.ptr;         release dut.u_core.fb_r;        release dut.u_core.ksel_r;
        release dut.u_core.acc1;        release dut.u_core.acc2;        release dut.u_core.data_r;
        release dut.u_core.krange_r;    release dut.u_core.valid_r;     release dut.u_core.q_p1;
        release dut.u_core.q_p1d;       release dut.u_core.q_p2;        release dut.u_core.q_p2d;
        release dut.u_core.q_cf1;       release dut.u_core.q_cf2;       release dut.u_core.q_cmp;
        release dut.u_core.q_swp;       release dut.u_core.q_chop;      release dut.u_core.q_dec;
        release dut.u_core.q_rst;       release dut.u_core.q_busy;      release dut.u_core.q_oh;
        release dut.u_core.q_cut1;      release dut.u_core.q_cut2;
    endtask

    task automatic power_down();
        core_rail_off();
        pd = 1;
    endtask

    task automatic report();
        for (int i = 0; i < N_PORTS; i++) begin
            if (port_mismatches[i] != 0 || port_unknowns[i] != 0)
                $display("port %s: %0d mismatches, %0d unknowns", port_name[i], port_mismatches[i],
                         port_unknowns[i]);
        end
        $display("conversions = %0d", conversions);
        $display("checks = %0d", checks);
        $display("failed_checks = %0d", failed);
        $display("compares = %0d", compares);
        $display("mismatches = %0d", mismatches);
        $display("failures = %0d", failed + mismatches);
        $display("reset_unknowns = %0d", unknowns);
    endtask

    // ---- stimulus -----------------------------------------------------------
    initial begin
        int seed_arg;
        if ($value$plusargs("seed=%d", seed_arg)) seed = seed_arg;
        for (int i = 0; i < N_PORTS; i++) begin port_mismatches[i] = 0; port_unknowns[i] = 0; end

        // supplies up with pd high: every flop unknown until pd rises
        #1 pd = 1;
        #1 comparing = 1;
        compare("reset");
        #(TCLK * 5.3);
        check(pda === 1 && valid === 0 && p1 === 0 && p1b === 0 && busy === 0 && data === 0,
              "power-up: outputs low, pda high");

        // release and three conversions, both ranges
        pd = 0;
        @(negedge pda);
        check($time < TCLK * 5.3 + 3 * TCLK, "pd release synchronised within 3 clocks");
        check_conversion("1", 1, 50);
        check(t_busy - t_pda > TCLK * 24.4 && t_busy - t_pda < TCLK * 24.6,
              $sformatf("busy rises 24.5 slots after pda falls (%0.2f)", (t_busy - t_pda) / TCLK));
        check_conversion("2", 0, 30);
        check_conversion("3", 0, 85);

        // pd in the middle of CONVERT
        #(TCLK * 16 * 40);
        check(busy && !dec, "pd mid-CONVERT: was converting");
        #(TCLK * 0.3) power_down();
        #5;
        check(pda && !valid && !busy && !fb && !p2 && !ksel && data == 0,
              "pd mid-CONVERT: outputs low at once");
        #(TCLK * 20) pd = 0;
        check_conversion("4 after pd in CONVERT", 1, 60);

        // a pulse on pd shorter than a clock period, in DECIDE
        @(posedge dec);
        #(TCLK * 16 * 2 + TCLK * 0.2);
        check(dec, "short pd in DECIDE: was deciding");
        power_down();
        #(TCLK * 0.4) pd = 0;
        check(pda && !busy, "short pd in DECIDE: held in power-down");
        check_conversion("5 after a short pd", 0, 15);

        // pd with the clock stopped
        #(TCLK * 16 * 10);
        clk_en = 0;
        #(TCLK * 3) power_down();
        #10;
        check(pda && !busy && !valid, "pd with the clock stopped: pda high");
        #(TCLK * 3) clk_en = 1;
        #(TCLK * 10) pd = 0;
        check_conversion("6 after pd with the clock stopped", 1, 45);

        // an unused state code, as a bad power-up could leave; the code stays until the
        // clock edge after its release
        #(TCLK * 16 * 20);
        @(posedge clk); #10;
        force dut.u_core.st = 3'd6;
        upset = 1;
        @(posedge clk); #10;
        release dut.u_core.st;
        @(posedge clk); #10;
        upset = 0;
        check(dut.u_core.st == 3'd0 && busy == 0, "unused state code goes to OFF");
        @(posedge clk); #10;
        check(dut.u_core.st == 3'd1 && busy == 0, "OFF goes to WAKE");
        check_conversion("7 after an unused state", 0, 55);

        check(conversions == 7, $sformatf("seven conversions (%0d)", conversions));
        check(range_count[0] >= 1 && range_count[1] >= 1,
              $sformatf("both ranges (k1 %0d, k2 %0d)", range_count[0], range_count[1]));
        check(compares >= 2 * FRAME * conversions,
              $sformatf("compared at every clock edge (%0d)", compares));
        check(overlap_bad == 0, $sformatf("phases do not overlap (%0d bad)", overlap_bad));
        check(wake_bad == 0, $sformatf("no p1 or p2 in WAKE (%0d bad)", wake_bad));
        check(steering_bad == 0, $sformatf("one unit to the vbe1 BJT (%0d bad clocks)", steering_bad));
        check(result_bad == 0,
              $sformatf("data and krange change only where busy falls (%0d bad)", result_bad));
        report();
        $finish;
    end

    // a device that never ends a conversion still gets its figures
    initial begin
        #(TCLK * FRAME * 12);
        check(0, "bench finished within 12 conversion times");
        report();
        $finish;
    end
endmodule
