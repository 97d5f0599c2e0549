// ebb-anchor: free-running Gray-coded count of feedback edges, in the fb domain, behind a
// divide-by-2.
//
// fb (the divided clock, asynchronous to clk_ref) first drives a divide-by-2: one flop, fb2,
// toggling on every rising edge of fb. The count runs on fb2's rising edges, one every second fb
// edge: a CW-bit binary register, and the same count Gray-coded in a second register,
// gray = bin ^ (bin >> 1), both updated on the same fb2 edge from bin + 1, so that gray is a flop
// output (no glitches) and changes in exactly one bit per fb2 edge. clk_ref reads it through a
// two-flop synchroniser (ebb_sync in ebb_ctrl) and takes differences of successive samples: the
// count is never cleared from the clk_ref side, so no control crosses from clk_ref into the fb
// domain. The clk_ref side therefore counts fb/2 edges: at lock (fb = REF) one every second REF
// cycle, and the windows of ebb_band_search and ebb_lock_det compare their counts with half their
// length in REF cycles.
//
// Why the divide-by-2: the count's incrementer is a CW-bit carry chain; the toggle flop is one
// flop and an inverter. The fastest fb that any state of the controller allows is band 0 at the
// top of the control range with N = 4: at ff, 1.89 V, -40 C the oscillator bench gives band 0
// 1973.66 MHz at VINT = VDD - 0.45 V (run folder build/signoff/pll/spec/vco/ff_temp_-40 of the
// 8-core make times run of commit b23ccea, extraction; 1809.6 MHz in the two-core CI run of
// commit 1a3b2cb, before the ring's redraw), so fb 493.4 MHz (2.03 ns) and fb2 246.7 MHz
// (4.05 ns). At ss, 1.71 V the fastest is at -40 C, band 0 1259.78 MHz, fb 314.9 MHz (3.18 ns),
// fb2 157.5 MHz (6.35 ns). Without the divider the carry chain would have to run at 493 MHz at
// the fast corner and 315 MHz at the slow one, above the band search's old timing of 3.3 ns
// (303 MHz), which did not cover the loop once released (a lock timeout with VINT at the top of
// its range). flow/ebb_ctrl.sdc times fb at each corner's fastest period and fb2 as the clock that it
// generates (divide by 2).
//
// Reset: rst_n (the chip's reset pin, not a clk_ref signal) asserts asynchronously and is released
// on the second fb edge after it rises, through a reset synchroniser clocked by fb; the divider
// and the count reset from it. If fb is not running, the count simply stays at 0.
//
// Parameters: CW, the count's width (bits, default 6). The count wraps modulo 2^CW; clk_ref must
// sample it at least once per 2^CW - 1 fb2 edges, i.e. fb below 2 (2^CW - 1) times clk_ref's
// frequency (126 times at CW = 6; at most about 20 times in any state: REF at 25 MHz, the
// logic bench's lowest, and fb at 493 MHz).
`timescale 1ns/1ps

module ebb_gray_cnt #(
    parameter int CW = 6
) (
    input  logic          fb,
    input  logic          rst_n,
    output logic [CW-1:0] gray
);
    logic          frst_n;
    logic          fb2;
    logic [CW-1:0] bin;
    logic [CW-1:0] bin_next;

    // Reset synchroniser in the fb domain.
    ebb_sync #(.WIDTH(1)) u_rst_sync (
        .clk  (fb),
        .rst_n(rst_n),
        .d    (1'b1),
        .q    (frst_n)
    );

    // Divide-by-2: fb2 toggles on every fb rising edge.
    always_ff @(posedge fb or negedge frst_n) begin
        if (!frst_n) begin
            fb2 <= 1'b0;
        end else begin
            fb2 <= ~fb2;
        end
    end

    assign bin_next = bin + CW'(1);

    always_ff @(posedge fb2 or negedge frst_n) begin
        if (!frst_n) begin
            bin  <= '0;
            gray <= '0;
        end else begin
            bin  <= bin_next;
            gray <= bin_next ^ (bin_next >> 1);
        end
    end
endmodule
