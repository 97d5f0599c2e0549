// ebb-anchor: lock and loss-of-lock detector (clk_ref domain).
//
// While en is high (the sequencer's run state: VINT released, PFD enabled) it counts feedback
// edges over windows of WL REF cycles, back to back (the sum of fb_delta over the window).
// fb_delta counts fb/2 edges (ebb_gray_cnt counts behind a divide-by-2), so a window of a locked
// loop holds WL/2 of them (WL must be even). A window is good when |count - WL/2| <= TOL. locked
// rises after K consecutive good windows whose counts together are within TOL of K WL/2, and
// falls on the first bad window. A bad window while
// locked is a loss-of-lock event: lol_event pulses for one cycle, lol is set (sticky: cleared
// only by lol_clr, a register write, or by reset), and lol_count counts the events, saturating at
// 255.
//
// At the end of every window win_end pulses for one cycle and win_slow holds whether its count
// was below WL/2 (FB slower than REF); locked has its new value in the same cycle. The sequencer
// (ebb_seq) reads them for its lock timeout: the side of the last window's count picks the next
// band to try.
//
// Why the sum of the K windows as well: each window alone passes a steady frequency error of up
// to 2 TOL/WL (3.1%), so a loop held at an end of its control range a little short of its target
// (slipping a cycle every few windows) would pass K windows in a row. Their sum resolves
// TOL/(K WL/2) (0.8%): a loop whose phase holds drifts by far less than one fb/2 cycle over them,
// a slipping one by more once its error is above 0.8%, and then the lock timeout moves the band.
//
// A loop that holds phase lock never gives a bad window: its count over a window differs from
// WL/2 only by the sampling of the window's two ends (0 or +-1, taken by TOL = 1). A bad window
// means at least one cycle of fb/2 slipped (two of FB), or a frequency error of more than
// 2 TOL/WL (3.1%) held over a whole window: the REF frequency moved faster or further than the
// loop follows without slipping, or the feedback stopped. A frequency step that the loop tracks
// is not a loss of lock and does not set lol.
//
// Defaults: WL = 64, K = 4, TOL = 1: locked needs 4 x 64 = 256 REF cycles (2.56 us at 100 MHz)
// of good windows, against the model loop's settling within about 1 us once its frequency is
// right (bandwidth of a few MHz), so that when locked rises the loop has settled; the same
// 256 cycles and the same 1/32 frequency resolution as the 8 windows of 32 that counted FB
// edges without the divide-by-2.
//
// Parameters:
//   WL  = 64   window (REF cycles, even, 4 to 256)
//   K   = 4    consecutive good windows for lock (1 to 15)
//   TOL = 1    allowed |count - WL/2| in a good window (counts of fb/2)
//   CW  = 6    width of fb_delta (bits)
//   ACCW = 12  width of the window's count (bits, saturating; a window holds at most
//              WL (2^CW - 1) = 4032 with the defaults, under 4095: it never saturates)
// Every flop has the asynchronous active-low reset rst_n; after reset every output is 0.
`timescale 1ns/1ps

module ebb_lock_det #(
    parameter int WL   = 64,
    parameter int K    = 4,
    parameter int TOL  = 1,
    parameter int CW   = 6,
    parameter int ACCW = 12
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          en,
    input  logic [CW-1:0] fb_delta,
    input  logic          lol_clr,    // one-cycle pulse: clear lol
    input  logic          cnt_clr,    // one-cycle pulse: clear lol_count
    output logic          locked,
    output logic          lol,
    output logic          lol_event,
    output logic [7:0]    lol_count,
    output logic          win_end,    // one-cycle pulse at the end of each window
    output logic          win_slow    // the last window's count was below WL/2

);
    localparam int TW = 8;
    localparam int RW = 4;  // run counter: holds K (at most 15)
    localparam logic [TW-1:0]   WL_M1   = TW'(WL - 1);
    localparam logic [ACCW-1:0] HALF    = ACCW'(WL / 2);
    localparam logic [ACCW-1:0] CNT_LO  = ACCW'(WL / 2 - TOL);
    localparam logic [ACCW-1:0] CNT_HI  = ACCW'(WL / 2 + TOL);
    localparam logic [ACCW-1:0] ACC_MAX = {ACCW{1'b1}};
    localparam logic [RW-1:0]   K_C     = RW'(K);
    localparam int SW = ACCW + RW;  // the run's sum: K windows of at most ACC_MAX
    localparam logic [SW-1:0]   SUM_LO  = SW'(K * (WL / 2) - TOL);
    localparam logic [SW-1:0]   SUM_HI  = SW'(K * (WL / 2) + TOL);

    logic [TW-1:0]   timer;
    logic [ACCW-1:0] acc;
    logic [RW-1:0]   run;
    logic [SW-1:0]   run_sum;   // the counts of the run's windows before this one

    logic [ACCW:0]   acc_sum;
    logic [ACCW-1:0] total;
    logic            good;
    assign acc_sum = {1'b0, acc} + {{(ACCW + 1 - CW){1'b0}}, fb_delta};
    assign total   = acc_sum[ACCW] ? ACC_MAX : acc_sum[ACCW-1:0];
    assign good    = (total >= CNT_LO) && (total <= CNT_HI);

    // the run's K windows together, this one included: within TOL of K WL/2
    logic [SW-1:0]   sum_k;
    logic            steady;
    assign sum_k  = run_sum + {{RW{1'b0}}, total};
    assign steady = (sum_k >= SUM_LO) && (sum_k <= SUM_HI);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer     <= WL_M1;
            acc       <= '0;
            run       <= '0;
            run_sum   <= '0;
            locked    <= 1'b0;
            lol       <= 1'b0;
            lol_event <= 1'b0;
            lol_count <= '0;
            win_end   <= 1'b0;
            win_slow  <= 1'b0;
        end else begin
            lol_event <= 1'b0;
            win_end   <= 1'b0;
            if (lol_clr) lol <= 1'b0;
            if (cnt_clr) lol_count <= '0;
            if (!en) begin
                timer   <= WL_M1;
                acc     <= '0;
                run     <= '0;
                run_sum <= '0;
                locked  <= 1'b0;
            end else if (timer == '0) begin
                // end of a window: total is its count of fb/2 edges
                timer    <= WL_M1;
                acc      <= '0;
                win_end  <= 1'b1;
                win_slow <= (total < HALF);
                if (good && locked) begin
                    // locked: each window alone must stay good
                end else if (good && (run + RW'(1) < K_C)) begin
                    run     <= run + RW'(1);
                    run_sum <= sum_k;
                end else if (good && steady) begin
                    // the K-th good window in a row, and the K together have not drifted
                    locked  <= 1'b1;
                    run     <= K_C;
                end else if (good) begin
                    // K good windows that drifted by more than TOL together: start again
                    run     <= '0;
                    run_sum <= '0;
                end else begin
                    run     <= '0;
                    run_sum <= '0;
                    locked  <= 1'b0;
                    if (locked) begin
                        lol       <= 1'b1;
                        lol_event <= 1'b1;
                        if (lol_count != 8'hff) lol_count <= lol_count + 8'd1;
                    end
                end
            end else begin
                timer <= timer - TW'(1);
                acc   <= total;
            end
        end
    end
endmodule
