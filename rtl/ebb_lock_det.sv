// ebb-anchor: lock and loss-of-lock detector (clk_ref domain).
//
// While en is high (the sequencer's run state: VINT released, PFD enabled) it counts feedback
// edges over windows of WL REF cycles, back to back (the sum of fb_delta over the window). A
// window is good when |FB count - WL| <= TOL. locked rises after K consecutive good windows
// and falls on the first bad one. A bad window while locked is a loss-of-lock event: lol_event
// pulses for one cycle, lol is set (sticky: cleared only by lol_clr, a register write, or by
// reset), and lol_count counts the events, saturating at 255.
//
// A loop that holds phase lock never gives a bad window: its FB count over a window differs
// from WL only by the sampling of the window's two ends (0 or +-1, taken by TOL = 1). A bad
// window means at least one cycle slipped, or a frequency error of more than TOL/WL (3%) held
// over a whole window: the REF frequency moved faster or further than the loop follows without
// slipping, or the feedback stopped. A frequency step that the loop tracks is not a loss of lock
// and does not set lol. In the logic bench at tt (model), a +50% REF step set lol 0.16 us after
// it at N = 8 and 0.26 us at N = 4; a +3% step left locked at 1 and lol at 0.
//
// Defaults: WL = 32, K = 8, TOL = 1: locked needs 8 x 32 = 256 REF cycles (2.56 us at 100 MHz)
// of good windows, against the model loop's settling within about 1 us once its frequency is
// right (bandwidth of a few MHz), so that when locked rises the loop has settled. In the logic
// bench at tt, every REF-to-FB offset of the 50 REF cycles after locked rose was within 1 ns and
// their spread under 100 ps (locked 2.5 us after the PFD enable); a scratch trial with K = 2
// (locked 0.6 us after the enable) met the same criterion.
//
// Parameters:
//   WL  = 32   window (REF cycles, 2 to 256)
//   K   = 8    consecutive good windows for lock (1 to 15)
//   TOL = 1    allowed |FB count - WL| in a good window (counts)
//   CW  = 6    width of fb_delta (bits)
//   ACCW = 12  width of the window's count (bits, saturating)
// Every flop has the asynchronous active-low reset rst_n; after reset every output is 0.
`timescale 1ns/1ps

module ebb_lock_det #(
    parameter int WL   = 32,
    parameter int K    = 8,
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
    output logic [7:0]    lol_count
);
    localparam int TW = 8;
    localparam int RW = 4;  // run counter: holds K (at most 15)
    localparam logic [TW-1:0]   WL_M1   = TW'(WL - 1);
    localparam logic [ACCW-1:0] CNT_LO  = ACCW'(WL - TOL);
    localparam logic [ACCW-1:0] CNT_HI  = ACCW'(WL + TOL);
    localparam logic [ACCW-1:0] ACC_MAX = {ACCW{1'b1}};
    localparam logic [RW-1:0]   K_C     = RW'(K);

    logic [TW-1:0]   timer;
    logic [ACCW-1:0] acc;
    logic [RW-1:0]   run;

    logic [ACCW:0]   acc_sum;
    logic [ACCW-1:0] total;
    logic            good;
    assign acc_sum = {1'b0, acc} + {{(ACCW + 1 - CW){1'b0}}, fb_delta};
    assign total   = acc_sum[ACCW] ? ACC_MAX : acc_sum[ACCW-1:0];
    assign good    = (total >= CNT_LO) && (total <= CNT_HI);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer     <= WL_M1;
            acc       <= '0;
            run       <= '0;
            locked    <= 1'b0;
            lol       <= 1'b0;
            lol_event <= 1'b0;
            lol_count <= '0;
        end else begin
            lol_event <= 1'b0;
            if (lol_clr) lol <= 1'b0;
            if (cnt_clr) lol_count <= '0;
            if (!en) begin
                timer  <= WL_M1;
                acc    <= '0;
                run    <= '0;
                locked <= 1'b0;
            end else if (timer == '0) begin
                // end of a window: total is its FB count
                timer <= WL_M1;
                acc   <= '0;
                if (good) begin
                    if (run < K_C) run <= run + RW'(1);
                    if (run + RW'(1) >= K_C) locked <= 1'b1;
                end else begin
                    run    <= '0;
                    locked <= 1'b0;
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
