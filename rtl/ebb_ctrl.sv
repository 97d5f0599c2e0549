// ebb-anchor: the PLL's control logic, top level (synthesisable SystemVerilog).
//
// Ports (the blocks page): clk_ref (REF, 100 MHz), rst_n (asynchronous, active low), fb (the
// divided clock, asynchronous to clk_ref), the register interface reg_addr[3:0], reg_wdata[7:0],
// reg_we, reg_rdata[7:0] (ebb_regs), and what the analog core gets: n[3:0] (divide ratio),
// band[2:0] (load bank, 0 fastest), icpi[3:0], icpp[3:0] (pump DAC words), vint_rst (VINT reset
// switch), pfd_en (PFD enable); and the status outputs locked, lol, cal_fail.
//
// Blocks: ebb_seq (start-up sequencer), ebb_band_search, ebb_lock_det, ebb_regs, ebb_pump_table,
// ebb_gray_cnt and ebb_sync. Power-on state: N = 8, automatic band search, pump words from the
// table, auto-restart on loss of lock enabled.
//
// What the core gets:
//   n          the N register (4..8 only: other writes are refused)
//   band       BAND_OVR's value when BAND_OVR_EN is set, else the band search's band
//   icpi, icpp PUMP_OVR's words when PUMP_OVR_EN is set, else the pump table's row for n
// band, icpi and icpp are multiplexers of register outputs: they change only when a register or
// the search's band changes.
// A write of N (accepted) or of BAND_OVR takes effect at the core at once and restarts the
// sequence (ebb_seq: VINT reset, band search unless the band is overridden, release, lock watch)
// one REF cycle later, in any state: a search or a lock never runs on an N or band changed under
// it. N written during the VINT reset hold starts the hold again and is the N that the search
// uses. A restart command (CTRL bit 7) restarts the same way and changes no other bit of CTRL.
//
// Clock domains and crossings:
//   1. fb -> clk_ref, the feedback count: "Gray-coded count, two-flop synchroniser". ebb_gray_cnt
//      divides fb by 2 (one toggle flop, fb2) and counts fb2's edges in the fb domain in a
//      free-running CW-bit Gray code (one bit changes per fb2 edge, from a register); each bit
//      goes through a two-flop synchroniser (ebb_sync) into clk_ref, is converted to binary, and
//      the difference of successive samples (modulo 2^CW) is fb_delta, the fb/2 edges of the last
//      REF cycle. The band search and the lock detector add up fb_delta over their windows and
//      compare the sums with half the window's length. The count is never cleared: no control
//      crosses from clk_ref into the fb domain. The divide-by-2 keeps the count's carry chain at
//      half of fb's rate, and fb's fastest (493 MHz: band 0 at the top of the control range,
//      N = 4, ff -40 C) within what the flow times (ebb_gray_cnt's header, flow/ebb_ctrl.sdc).
//   2. rst_n -> clk_ref: asynchronous assertion, release through a two-flop reset synchroniser
//      clocked by clk_ref (ebb_sync); every clk_ref flop resets from its output.
//   3. rst_n -> fb: the same inside ebb_gray_cnt, a reset synchroniser clocked by fb.
//   No other signal crosses: reg_* are synchronous to clk_ref (the host drives them from it).
//
// Parameters (defaults; REF cycles at 100 MHz):
//   CW = 6 (Gray count width), ACCW = 12 (window count width)
//   ebb_seq:         T_RST = 128 (1.28 us VINT reset settle), TLOCK_W = 8 (lock timeout: 8 lock
//                    windows, 512 cycles, 5.12 us, from the PFD enable)
//   ebb_band_search: W = 64 (search window: the target counts W/2 = 32), T_SET = 16 (settle
//                    after each band change); at most 405 cycles (4.05 us)
//   ebb_lock_det:    WL = 64 (lock window), K = 4 (good windows for lock), TOL = 1 (counts)
//   CW = 6 and ACCW = 12 are what ebb_regs's SCNT registers read (12 bits).
// Cold start at N = 8 to locked, when the search's band locks: 2 (reset synchroniser) + 128 +
// at most 405 + 1 cycles to the PFD enable (5.4 us), then the loop's pull-in and 256 cycles of
// good windows (2.56 us). Each retry in the next band adds at most 512 (the timeout) + 128 (the
// VINT reset) + 1 cycles before that band's release (6.4 us). A target that no band reaches ends
// in cal_fail at most 8 tries after the search.
//
// Every flop has an asynchronous active-low reset: no output is unknown once rst_n is low.
`timescale 1ns/1ps

module ebb_ctrl #(
    parameter int CW     = 6,
    parameter int ACCW   = 12,
    parameter int T_RST  = 128,
    parameter int W      = 64,
    parameter int TLOCK_W = 8,
    parameter int T_SET  = 16,
    parameter int WL     = 64,
    parameter int K      = 4,
    parameter int TOL    = 1
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fb,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [3:0] n,
    output logic [2:0] band,
    output logic [3:0] icpi,
    output logic [3:0] icpp,
    output logic       vint_rst,
    output logic       pfd_en,
    output logic       locked,
    output logic       lol,
    output logic       cal_fail
);
    // ---- reset synchroniser (clk_ref domain)
    logic rst_ref_n;
    ebb_sync #(.WIDTH(1)) u_rst_sync (
        .clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n)
    );

    // ---- feedback count: Gray-coded count (fb domain), two-flop synchroniser into clk_ref
    logic [CW-1:0] gray_fb, gray_ref, bin_ref, bin_prev, fb_delta;

    ebb_gray_cnt #(.CW(CW)) u_gray (
        .fb(fb), .rst_n(rst_n), .gray(gray_fb)
    );

    ebb_sync #(.WIDTH(CW)) u_gray_sync (
        .clk(clk_ref), .rst_n(rst_ref_n), .d(gray_fb), .q(gray_ref)
    );

    // Gray to binary: bin[i] = XOR of gray[CW-1:i]
    function automatic logic [CW-1:0] gray2bin(input logic [CW-1:0] g);
        logic [CW-1:0] b;
        b[CW-1] = g[CW-1];
        for (int i = CW - 2; i >= 0; i--) begin
            b[i] = b[i + 1] ^ g[i];
        end
        return b;
    endfunction

    assign bin_ref = gray2bin(gray_ref);

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            bin_prev <= '0;
            fb_delta <= '0;
        end else begin
            bin_prev <= bin_ref;
            fb_delta <= bin_ref - bin_prev;
        end
    end

    // ---- register block
    logic       band_ovr_en, pump_ovr_en, auto_restart, restart, lol_clr, lol_cnt_clr;
    logic [2:0] band_ovr;
    logic [3:0] icpi_ovr, icpp_ovr, icpi_tab, icpp_tab;
    logic       searched, cal_high, lol_event, lock_en, search_start, search_abort;
    logic       search_done, step, step_slower, win_end, win_slow;
    logic [2:0] band_found, seq_state;
    logic [7:0] lol_count;
    logic [ACCW-1:0] search_count;

    ebb_regs u_regs (
        .clk(clk_ref), .rst_n(rst_ref_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .n(n), .band_ovr_en(band_ovr_en), .band_ovr(band_ovr),
        .pump_ovr_en(pump_ovr_en), .icpi_ovr(icpi_ovr), .icpp_ovr(icpp_ovr),
        .auto_restart(auto_restart), .restart(restart), .lol_clr(lol_clr),
        .lol_cnt_clr(lol_cnt_clr),
        .locked(locked), .lol(lol), .cal_fail(cal_fail), .cal_high(cal_high),
        .searched(searched), .pfd_en(pfd_en), .vint_rst(vint_rst),
        .band_core(band), .band_found(band_found), .icpi_core(icpi), .icpp_core(icpp),
        .lol_count(lol_count), .seq_state(seq_state), .search_count(search_count)
    );

    // ---- pump table and what the core gets
    ebb_pump_table u_table (.n(n), .icpi(icpi_tab), .icpp(icpp_tab));

    assign band = band_ovr_en ? band_ovr : band_found;
    assign icpi = pump_ovr_en ? icpi_ovr : icpi_tab;
    assign icpp = pump_ovr_en ? icpp_ovr : icpp_tab;

    // ---- sequencer, band search, lock detector
    ebb_seq #(.T_RST(T_RST), .TLOCK_W(TLOCK_W)) u_seq (
        .clk(clk_ref), .rst_n(rst_ref_n),
        .restart(restart), .auto_restart(auto_restart), .band_ovr_en(band_ovr_en),
        .band(band_found), .search_done(search_done), .lol_event(lol_event),
        .locked(locked), .win_end(win_end), .win_slow(win_slow),
        .vint_rst(vint_rst), .pfd_en(pfd_en), .lock_en(lock_en),
        .search_start(search_start), .search_abort(search_abort),
        .step(step), .step_slower(step_slower),
        .searched(searched), .cal_fail(cal_fail), .cal_high(cal_high), .state_code(seq_state)
    );

    ebb_band_search #(.W(W), .T_SET(T_SET), .CW(CW), .ACCW(ACCW)) u_search (
        .clk(clk_ref), .rst_n(rst_ref_n),
        .start(search_start), .abort(search_abort), .step(step), .step_slower(step_slower),
        .fb_delta(fb_delta), .band(band_found), .done(search_done), .last_count(search_count)
    );

    ebb_lock_det #(.WL(WL), .K(K), .TOL(TOL), .CW(CW), .ACCW(ACCW)) u_lock (
        .clk(clk_ref), .rst_n(rst_ref_n),
        .en(lock_en), .fb_delta(fb_delta), .lol_clr(lol_clr), .cnt_clr(lol_cnt_clr),
        .locked(locked), .lol(lol), .lol_event(lol_event), .lol_count(lol_count),
        .win_end(win_end), .win_slow(win_slow)
    );
endmodule
