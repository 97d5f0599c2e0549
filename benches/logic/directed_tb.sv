// ebb-anchor: directed cases of ebb_ctrl in Icarus Verilog (iverilog -g2012), bench code.
//
// ebb_ctrl runs against a small frequency-domain stand-in for the analog loop, written here and
// used nowhere else: the oscillator's frequency in band b at VINT = v is
//     f_b(v) = F_RST[b] (1 + KVR (v - V_RST))      (F_RST[b]: band b at the reset VINT)
// (KVR = 2/V unless a case says) with v held at V_RST while vint_rst is high and, while pfd_en is high, moved once a REF cycle
// by a tenth of the relative frequency error over KVR towards f = N f_REF, clamped to the control
// range [V_LO, V_HI] (the loop's pull-in, no phase); fb is that frequency over N, toggled by a
// delay loop (1 ps steps). Each case sets the bands, the range and REF, pulses rst_n and drives
// the register interface as a host synchronous to clk_ref would (writes at clk_ref's falling
// edge, reads two cycles later). The stand-in is a test of the logic's sequence, band steps,
// timeout and write rules, not of the loop: the model (benches/logic.tcl's model cases) is.
//
// Cases and what each expects (REF 100 MHz unless said; cycles are REF cycles):
//   retry_faster   V_RST 20 mV under V_HI; the target between bands 3 and 2 at V_RST, nearer
//                  band 3, which cannot reach it: the search picks 3, the lock times out with FB
//                  slow 512 +- 2 cycles after the PFD enable, band 2 is tried (VINT reset first)
//                  and locks; cal_fail stays 0, one timeout, SEQ reads 3 (run).
//   retry_slower   the mirror: V_RST 20 mV over V_LO, band 4 picked, FB fast, band 5 locks.
//   (bands 1.3 apart and KVR = 2/V in both: the target 8% above band 3's top, 5% below band 4's
//   bottom.)
//   fail_high      the target above band 0 at V_HI: band 0, one timeout, S_FAIL with cal_fail 1
//                  and cal_high 1, vint_rst 1, pfd_en 0, STATUS 0x9C, within 1300 cycles.
//   fail_low       the target below band 7 at V_LO (N = 4): band 7, S_FAIL, STATUS 0x94.
//   turn_round     the target in a gap between band 3's top and band 2's bottom (bands 2.6 times
//                  apart): band 3 times out slow, band 2 fast: the direction turns, S_FAIL within
//                  3000 cycles, two timeouts, cal_fail 1, cal_high 0.
//   walk           the reset VINT 0.2 V above the control range (every band reaches at most 0.6
//                  of its reset frequency) and the target band 3's reset frequency, bands 1.2
//                  apart: the search picks band 3, bands 3, 2 and 1 time out slow in turn and
//                  band 0 locks: three timeouts, cal_fail 0.
//   slip_short     the target 2% above band 0's top: each lock window alone is within TOL (31
//                  or 32 counts of 32) while the loop slips; the sum of 4 windows is not, so
//                  locked never rises: one timeout, S_FAIL, cal_fail 1, cal_high 1.
//   ovr_timeout    BAND_OVR 0x87 (band 7 forced) with an 800 MHz target out of its reach: one
//                  timeout, S_FAIL with cal_fail 1 (no band to step to), cal_high 1.
//   restart_clears after fail_high, REF moved in reach and CTRL written 0x80: cal_fail clear one
//                  cycle later, SEQ 0, then locked; CTRL still reads 0x01 (AUTO_RESTART kept).
//   restart_keeps  CTRL 0x00 (auto-restart off), then 0x80 while locked: CTRL reads 0x00 after,
//                  the sequence restarts and locks again; LOL stays 0.
//   restart_search CTRL 0x81 in the middle of the band search: SEQ reads 0 the next cycle, the
//                  search starts again T_RST cycles later (a new first window at band 4), locks.
//   write_n_search N = 4 written during the search: SEQ 0 the next cycle, the new search is for
//                  N = 4 (the band nearest 400 MHz), locks with n = 4.
//   write_ovr_search BAND_OVR 0x82 written during the search: the search is abandoned, no search
//                  window after it, band 2 at the core, locks.
//   n_while_locked N = 4 written while locked: locked falls, SEQ 0, a new search, locked again,
//                  LOL stays 0, LOL_COUNT 0.
//   relock_lol     auto-restart on: the stand-in's band moved 10% off after lock: lol rises, a
//                  new search, locked again in the band nearest, LOL_COUNT 1.
//   lol_saturate   auto-restart off: 300 losses of lock in a row (each a window of a 10% error
//                  after a relock): LOL_COUNT reads 255 (0xFF) after them, never 0 in between.
//   fastest_fb     N = 4, band 0 forced, VINT at V_HI with f_0 = 1973.66 MHz (ff -40 C's band 0
//                  at the top of the control range, bench vco on the extraction: the 8-core
//                  make times run of commit b23ccea, whose circuits are this cut's): fb at
//                  493.4 MHz; the search's window counts 64 x 493.4 / 100 / 2 = 157.9: SCNT reads
//                  157 or 158 at REF 100 MHz, and 631 or 632 in a window at REF 25 MHz (fb2 at
//                  246.7 MHz, about 10 a REF cycle).
// Prints "directed: case NAME PASS" or "directed: case NAME FAIL: why" for each case, then
//     directed_cases = C
//     directed_failures = F
`timescale 1ns/1ps

module directed_tb;
    // ---- clocks and the stand-in's state
    logic       clk_ref = 1'b0;
    logic       fb = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] reg_addr = 4'h4;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;
    real        ref_half = 5.0;

    real F_RST [0:7];
    real V_LO = 0.9, V_HI = 1.35, V_RST = 1.05, KVR = 2.0;
    real v = 1.05;
    real f_off = 1.0;       // a multiplier on the stand-in's frequency (loss-of-lock cases)
    bit  hold = 1'b0;       // the stand-in's VINT frozen (a loop that cannot follow)

    wire [7:0] reg_rdata;
    wire [3:0] n, icpi, icpp;
    wire [2:0] band;
    wire       vint_rst, pfd_en, locked, lol, cal_fail;

    ebb_ctrl dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .fb(fb),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .n(n), .band(band), .icpi(icpi), .icpp(icpp),
        .vint_rst(vint_rst), .pfd_en(pfd_en), .locked(locked), .lol(lol), .cal_fail(cal_fail)
    );

    always #(ref_half) clk_ref = ~clk_ref;

    function automatic real fosc(input int b, input real vv);
        return F_RST[b] * (1.0 + KVR * (vv - V_RST)) * f_off;
    endfunction

    // fb: the oscillator's frequency over N, half a period at a time
    always begin
        real nn, hp;
        nn = (n >= 4 && n <= 8) ? real'(n) : 8.0;
        hp = 0.5e3 * nn / fosc(band, v);
        if (hp < 0.001) hp = 0.001;
        #(hp) fb = ~fb;
    end

    // the loop's pull-in, once a REF cycle
    always @(posedge clk_ref) begin
        real ft, e;
        if (vint_rst === 1'b1) begin
            v = V_RST;
        end else if (pfd_en === 1'b1 && !hold) begin
            ft = 1e3 / (2.0 * ref_half) * real'(n);
            e = (ft - fosc(band, v)) / ft;
            v = v + 0.1 * e / KVR;
            if (v > V_HI) v = V_HI;
            if (v < V_LO) v = V_LO;
        end
    end

    // ---- counting: REF cycles, timeouts, lock times
    int cyc = 0;
    int timeouts = 0;
    int t_enable = -1;
    int t_timeout = -1;
    int windows_after = 0;
    always @(posedge clk_ref) begin
        cyc <= cyc + 1;
        if (dut.u_seq.timeout) begin
            timeouts <= timeouts + 1;
            t_timeout <= cyc - t_enable;
        end
        if (dut.u_seq.state == 3'd2) t_enable <= cyc + 1;
        if (dut.u_search.state == 2'd3) windows_after <= windows_after + 1;
    end

    // ---- the host
    task automatic wr(input logic [3:0] a, input logic [7:0] d);
        @(negedge clk_ref);
        reg_addr = a; reg_wdata = d; reg_we = 1'b1;
        @(negedge clk_ref);
        reg_we = 1'b0; reg_addr = 4'h4;
    endtask

    task automatic rd(input logic [3:0] a, output logic [7:0] d);
        @(negedge clk_ref);
        reg_addr = a;
        @(negedge clk_ref);
        @(negedge clk_ref);
        d = reg_rdata;
        reg_addr = 4'h4;
    endtask

    task automatic cycles(input int k);
        repeat (k) @(posedge clk_ref);
    endtask

    // wait until COND's signal is 1, at most K cycles; returns 1 when it came
    task automatic wait_locked(input int k, output bit ok);
        ok = 0;
        for (int i = 0; i < k; i++) begin
            @(posedge clk_ref);
            if (locked === 1'b1) begin ok = 1; break; end
        end
    endtask

    task automatic wait_state(input logic [2:0] s, input int k, output bit ok);
        ok = 0;
        for (int i = 0; i < k; i++) begin
            @(posedge clk_ref);
            if (dut.u_seq.state === s) begin ok = 1; break; end
        end
    endtask

    // bands spaced by RATIO from band 0 at F0 (MHz) at the reset VINT
    task automatic bands(input real f0, input real ratio);
        for (int b = 0; b < 8; b++) F_RST[b] = f0 / (ratio ** b);
    endtask

    task automatic reset_dut(input real fref_mhz);
        rst_n = 1'b0;
        ref_half = 0.5e3 / fref_mhz;
        f_off = 1.0;
        hold = 1'b0;
        v = V_RST;
        reg_we = 1'b0; reg_addr = 4'h4;
        #40;
        @(negedge clk_ref);
        rst_n = 1'b1;
        timeouts = 0; t_enable = -1; t_timeout = -1; windows_after = 0;
        // the reset synchroniser releases the logic at the second REF edge: the host starts after it
        cycles(3);
    endtask

    int ncases = 0, nfail = 0;
    string why;
    task automatic verdict(input string name);
        ncases++;
        if (why == "") $display("directed: case %s PASS", name);
        else begin
            nfail++;
            $display("directed: case %s FAIL:%s", name, why);
        end
        why = "";
    endtask
    task automatic expect_(input bit c, input string what);
        if (!c) why = {why, " ", what, ";"};
    endtask

    // target between bands: the f at V_RST of a band, its reach at the range's ends
    function automatic real f_at(input int b, input real vv);
        return F_RST[b] * (1.0 + KVR * (vv - V_RST));
    endfunction

    initial begin
        bit ok;
        logic [7:0] d;
        real ft;
        why = "";

        // -------- retry_faster: V_RST 20 mV under V_HI
        V_LO = 0.9; V_HI = 1.35; V_RST = 1.33;
        bands(1200.0, 1.3);
        // target 40% of the way from band 3 to band 2 at V_RST: nearer band 3, 8% above band 3's top
        ft = F_RST[3] + 0.4 * (F_RST[2] - F_RST[3]);
        ref_half = 0.5e3 / (ft / 8.0);
        reset_dut(ft / 8.0);
        wait_locked(4000, ok);
        expect_(ok, "no lock within 4000 cycles");
        expect_(timeouts == 1, $sformatf("%0d timeouts, not 1", timeouts));
        expect_(t_timeout >= 510 && t_timeout <= 514, $sformatf("timeout %0d cycles after the enable", t_timeout));
        expect_(band == 3'd2, $sformatf("band %0d, not 2", band));
        expect_(cal_fail === 1'b0, "cal_fail set");
        rd(4'h8, d); expect_(d == 8'h03, $sformatf("SEQ 0x%02h", d));
        verdict("retry_faster");

        // -------- retry_slower: V_RST 20 mV over V_LO
        V_RST = 0.92;
        bands(1200.0, 1.3);
        ft = F_RST[4] - 0.4 * (F_RST[4] - F_RST[5]);    // nearer band 4, 5% below band 4's bottom
        reset_dut(ft / 8.0);
        wait_locked(4000, ok);
        expect_(ok, "no lock within 4000 cycles");
        expect_(timeouts == 1, $sformatf("%0d timeouts, not 1", timeouts));
        expect_(band == 3'd5, $sformatf("band %0d, not 5", band));
        expect_(cal_fail === 1'b0, "cal_fail set");
        verdict("retry_slower");

        // -------- fail_high: the target above band 0 at V_HI
        V_RST = 1.05;
        bands(800.0, 1.12);
        ft = 1.05 * f_at(0, V_HI);
        reset_dut(ft / 8.0);
        wait_state(3'd4, 1300, ok);
        expect_(ok, "no failure state within 1300 cycles");
        cycles(2);
        expect_(cal_fail === 1'b1, "cal_fail clear");
        expect_(band == 3'd0, $sformatf("band %0d, not 0", band));
        expect_(vint_rst === 1'b1 && pfd_en === 1'b0, "vint_rst/pfd_en not 1/0");
        expect_(timeouts == 1, $sformatf("%0d timeouts, not 1", timeouts));
        rd(4'h4, d); expect_(d == 8'h9C, $sformatf("STATUS 0x%02h, not 0x9C", d));
        verdict("fail_high");

        // -------- restart_clears: from that failure, REF in reach, CTRL 0x80
        ft = F_RST[2];
        ref_half = 0.5e3 / (ft / 8.0);
        cycles(4);
        wr(4'h3, 8'h80);
        @(posedge clk_ref); #1;
        expect_(cal_fail === 1'b0, "cal_fail still set one cycle after the restart");
        expect_(dut.u_seq.state == 3'd0, "not in the VINT reset after the restart");
        wait_locked(4000, ok);
        expect_(ok, "no lock after the restart");
        rd(4'h3, d); expect_(d == 8'h01, $sformatf("CTRL 0x%02h, not 0x01", d));
        verdict("restart_clears");

        // -------- fail_low: N = 4, the target below band 7 at V_LO
        V_RST = 1.05;
        bands(800.0, 1.12);
        reset_dut(100.0);
        wr(4'h0, 8'd4);
        ft = 0.9 * f_at(7, V_LO);
        ref_half = 0.5e3 / (ft / 4.0);
        wait_state(3'd4, 2000, ok);
        expect_(ok, "no failure state within 2000 cycles");
        cycles(2);
        expect_(band == 3'd7, $sformatf("band %0d, not 7", band));
        rd(4'h4, d); expect_(d == 8'h94, $sformatf("STATUS 0x%02h, not 0x94", d));
        verdict("fail_low");

        // -------- turn_round: a gap between band 3's top and band 2's bottom
        V_RST = 1.05;
        bands(800.0, 2.6);
        ft = 0.5 * (f_at(3, V_HI) + f_at(2, V_LO));
        reset_dut(ft / 8.0);
        wait_state(3'd4, 3000, ok);
        expect_(ok, "no failure state within 3000 cycles");
        cycles(2);
        expect_(f_at(3, V_HI) < ft && f_at(2, V_LO) > ft, "premise: no gap");
        expect_(timeouts == 2, $sformatf("%0d timeouts, not 2", timeouts));
        expect_(cal_fail === 1'b1 && dut.cal_high === 1'b0, "cal_fail/cal_high not 1/0");
        verdict("turn_round");

        // -------- walk: the reset VINT 0.2 V above the control range: bands 3, 2, 1, 0 in turn
        V_LO = 0.9; V_HI = 1.35; V_RST = 1.55;
        bands(1000.0, 1.2);
        ft = F_RST[3];
        reset_dut(ft / 8.0);
        wait_locked(8000, ok);
        expect_(ok, "no lock within 8000 cycles");
        expect_(band == 3'd0, $sformatf("band %0d, not 0", band));
        expect_(timeouts == 3, $sformatf("%0d timeouts, not 3", timeouts));
        expect_(cal_fail === 1'b0, "cal_fail set");
        verdict("walk");
        V_RST = 1.05;

        // -------- slip_short: the target 2% above band 0's top: every window alone passes
        V_LO = 0.9; V_HI = 1.35; V_RST = 1.05;
        bands(800.0, 1.12);
        ft = 1.02 * f_at(0, V_HI);
        reset_dut(ft / 8.0);
        wait_state(3'd4, 1500, ok);
        expect_(ok, "no failure state within 1500 cycles");
        expect_(dut.u_lock.locked === 1'b0, "locked");
        expect_(timeouts == 1, $sformatf("%0d timeouts, not 1", timeouts));
        cycles(2);
        expect_(cal_fail === 1'b1 && dut.cal_high === 1'b1, "cal_fail/cal_high not 1/1");
        verdict("slip_short");

        // -------- ovr_timeout: band 7 forced, 800 MHz out of its reach
        V_RST = 1.05;
        bands(800.0, 1.12);
        reset_dut(100.0);
        wr(4'h1, 8'h87);
        wait_state(3'd4, 1500, ok);
        expect_(ok, "no failure state within 1500 cycles");
        cycles(2);
        expect_(cal_fail === 1'b1 && dut.cal_high === 1'b1, "cal_fail/cal_high not 1/1");
        expect_(band == 3'd7, "band not 7");
        verdict("ovr_timeout");

        // -------- restart_keeps: auto-restart off, restart while locked
        bands(1000.0, 1.12);
        reset_dut(100.0);
        wr(4'h3, 8'h00);
        wait_locked(3000, ok);
        expect_(ok, "no first lock");
        wr(4'h3, 8'h80);
        @(posedge clk_ref); #1;
        expect_(dut.u_seq.state == 3'd0, "no restart");
        rd(4'h3, d); expect_(d == 8'h00, $sformatf("CTRL 0x%02h, not 0x00", d));
        wait_locked(3000, ok);
        expect_(ok, "no lock after the restart");
        expect_(lol === 1'b0, "lol set");
        verdict("restart_keeps");

        // -------- restart_search: CTRL 0x81 in the search
        reset_dut(100.0);
        wait_state(3'd1, 400, ok);
        cycles(100);
        wr(4'h3, 8'h81);
        @(posedge clk_ref); #1;
        expect_(dut.u_seq.state == 3'd0, "not in the VINT reset after the restart");
        windows_after = 0;
        wait_state(3'd1, 200, ok);
        expect_(ok, "no new search");
        expect_(windows_after == 0, "a window of the old search after the restart");
        wait_locked(3000, ok);
        expect_(ok, "no lock");
        verdict("restart_search");

        // -------- write_n_search: N = 4 in the search
        reset_dut(100.0);
        wait_state(3'd1, 400, ok);
        cycles(100);
        wr(4'h0, 8'd4);
        @(posedge clk_ref); #1;
        expect_(dut.u_seq.state == 3'd0, "not in the VINT reset after the write");
        wait_locked(3000, ok);
        expect_(ok, "no lock");
        expect_(n == 4'd4, "n not 4");
        // the nearest band to 400 MHz at V_RST: 1000/1.12^b
        begin
            int bb; real best; bb = 0; best = 1e9;
            for (int b = 0; b < 8; b++) if ((F_RST[b] - 400.0) ** 2 < best) begin best = (F_RST[b] - 400.0) ** 2; bb = b; end
            expect_(band == bb[2:0], $sformatf("band %0d, not %0d", band, bb));
        end
        verdict("write_n_search");

        // -------- write_ovr_search: BAND_OVR 0x82 in the search
        reset_dut(100.0);
        wait_state(3'd1, 400, ok);
        cycles(100);
        wr(4'h1, 8'h82);
        windows_after = 0;
        wait_locked(3000, ok);
        expect_(ok, "no lock");
        expect_(band == 3'd2, "band not 2");
        expect_(windows_after == 0, $sformatf("%0d search windows after the write", windows_after));
        verdict("write_ovr_search");

        // -------- n_while_locked
        reset_dut(100.0);
        wait_locked(3000, ok);
        expect_(ok, "no first lock");
        wr(4'h0, 8'd4);
        cycles(2); #1;
        expect_(locked === 1'b0, "locked still 1");
        expect_(dut.u_seq.state == 3'd0, "not in the VINT reset after the write");
        wait_locked(3000, ok);
        expect_(ok, "no lock after the write");
        expect_(lol === 1'b0, "lol set");
        rd(4'h7, d); expect_(d == 8'h00, $sformatf("LOL_COUNT 0x%02h", d));
        verdict("n_while_locked");

        // -------- relock_lol: a 10% step after lock, auto-restart on
        reset_dut(100.0);
        wait_locked(3000, ok);
        expect_(ok, "no first lock");
        f_off = 1.1; hold = 1'b1;
        ok = 0;
        for (int i = 0; i < 300; i++) begin @(posedge clk_ref); if (lol === 1'b1) begin ok = 1; break; end end
        expect_(ok, "no lol");
        f_off = 1.0; hold = 1'b0;
        wait_state(3'd0, 5, ok);
        expect_(ok, "no restart after the loss of lock");
        wait_locked(3000, ok);
        expect_(ok, "no relock");
        rd(4'h7, d); expect_(d == 8'h01, $sformatf("LOL_COUNT 0x%02h, not 0x01", d));
        verdict("relock_lol");

        // -------- lol_saturate: 300 losses of lock, auto-restart off
        reset_dut(100.0);
        wr(4'h3, 8'h00);
        wait_locked(3000, ok);
        expect_(ok, "no first lock");
        for (int k = 0; k < 300; k++) begin
            f_off = 1.1; hold = 1'b1;
            for (int i = 0; i < 300; i++) begin @(posedge clk_ref); if (dut.lol_count != 8'(k < 255 ? k : 255)) break; end
            f_off = 1.0; hold = 1'b0;
            wait_locked(3000, ok);
            if (!ok) begin expect_(0, $sformatf("no relock after loss %0d", k + 1)); break; end
            if (k < 255) expect_(dut.lol_count == 8'(k + 1), $sformatf("LOL_COUNT %0d after %0d losses", dut.lol_count, k + 1));
            else         expect_(dut.lol_count == 8'd255, $sformatf("LOL_COUNT %0d after %0d losses", dut.lol_count, k + 1));
        end
        rd(4'h7, d); expect_(d == 8'hFF, $sformatf("LOL_COUNT 0x%02h, not 0xFF", d));
        verdict("lol_saturate");

        // -------- fastest_fb: every band at 1973.66 MHz at the reset VINT, N = 4: fb at 493.4 MHz
        for (int k = 0; k < 2; k++) begin
            real fr;
            int c, lo_c, hi_c;
            logic [7:0] lo;
            fr = (k == 0) ? 100.0 : 25.0;
            V_LO = 0.9; V_HI = 1.44; V_RST = 1.44;
            bands(1973.66, 1.0);
            reset_dut(fr);
            wr(4'h0, 8'd4);
            wait_state(3'd2, 1000, ok);
            expect_(ok, $sformatf("REF %0.0f MHz: no release after the search", fr));
            rd(4'hA, d);
            rd(4'h9, lo);
            c = {d[3:0], lo};
            // 64 REF cycles of fb/2 at 493.4 / 2 MHz
            lo_c = int'($floor(64.0 * 1973.66 / 4.0 / fr / 2.0));
            hi_c = lo_c + 1;
            expect_(c >= lo_c && c <= hi_c, $sformatf("REF %0.0f MHz: SCNT %0d, not %0d or %0d", fr, c, lo_c, hi_c));
            $display("directed: fastest_fb: REF %0.0f MHz, SCNT %0d (expected %0d or %0d)", fr, c, lo_c, hi_c);
        end
        verdict("fastest_fb");

        $display("directed_cases = %0d", ncases);
        $display("directed_failures = %0d", nfail);
        $finish;
    end
endmodule
