// ebb-anchor: free-running Gray-coded count of feedback edges, in the fb domain.
//
// Counts rising edges of fb (the divided clock, asynchronous to clk_ref) in a CW-bit binary
// register and holds the same count Gray-coded in a second register, gray = bin ^ (bin >> 1),
// both updated on the same fb edge from bin + 1, so that gray is a flop output (no glitches) and
// changes in exactly one bit per fb edge. clk_ref reads it through a two-flop synchroniser
// (ebb_sync in ebb_ctrl) and takes differences of successive samples: the count is never cleared
// from the clk_ref side, so no control crosses from clk_ref into the fb domain.
//
// Reset: rst_n (the chip's reset pin, not a clk_ref signal) asserts asynchronously and is released
// on the second fb edge after it rises, through a reset synchroniser clocked by fb. If fb is not
// running, the count simply stays at 0.
//
// Parameters: CW, the count's width (bits, default 6). The count wraps modulo 2^CW; clk_ref must
// sample it at least once per 2^CW - 1 fb edges, i.e. fb below (2^CW - 1) times clk_ref's
// frequency (63 times at CW = 6; the band search sees at most about 22 times, REF at 25 MHz and
// the fastest band at N = 4).
//
// Timing: the incrementer is CW bits wide and runs at fb's rate: at most about 303 MHz in use,
// during the band search (VINT held at its reset level, band 0, N = 4, fast corner: band 0 runs at
// about 1.21 GHz at the reset VINT in the fast corner's characterisation), 100 MHz once locked.
// The flow times fb at 3.3 ns (flow/ebb_ctrl.sdc); the ripple carry reaches about 344 MHz at the
// slow corner, not the 550 MHz that the fastest band would give at the top of the control range
// (note "Logic: the fb count's carry chain does not run at 550 MHz at the slow corner"). The path
// from gray to the first synchroniser flops must have a skew between bits under one fb period
// (the flow's max-delay of half the period on each bit).
`timescale 1ns/1ps

module ebb_gray_cnt #(
    parameter int CW = 6
) (
    input  logic          fb,
    input  logic          rst_n,
    output logic [CW-1:0] gray
);
    logic          frst_n;
    logic [CW-1:0] bin;
    logic [CW-1:0] bin_next;

    // Reset synchroniser in the fb domain.
    ebb_sync #(.WIDTH(1)) u_rst_sync (
        .clk  (fb),
        .rst_n(rst_n),
        .d    (1'b1),
        .q    (frst_n)
    );

    assign bin_next = bin + CW'(1);

    always_ff @(posedge fb or negedge frst_n) begin
        if (!frst_n) begin
            bin  <= '0;
            gray <= '0;
        end else begin
            bin  <= bin_next;
            gray <= bin_next ^ (bin_next >> 1);
        end
    end
endmodule
