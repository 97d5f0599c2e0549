// ebb-anchor: binary band search over the oscillator's load bank (clk_ref domain).
//
// Runs with the PFD disabled and VINT held at its reset value (the sequencer, ebb_seq, keeps both
// so while the search runs). Band codes: 0 is the fastest band, 7 the slowest.
//
// Measurement: after each band change the search waits T_SET REF cycles (the ring and the
// regulator settle, and the two-flop synchroniser and the difference register of ebb_ctrl fill
// with edges of the new band), then adds up fb_delta over a window of W REF cycles. fb_delta
// counts fb/2 edges (ebb_gray_cnt counts behind a divide-by-2), so the window's count C is
// compared with W/2, the count that FB at the target (REF) gives:
//   C >= W/2: the band is at or above the target (fast enough); C < W/2: below it.
//
// Search (one window a step):
//   1. SAR, three steps: code = 100b; for bit 2, 1, 0: set the bit, measure, keep the bit when
//      C >= W/2 (slower bands are still fast enough) and clear it otherwise. The result b is the
//      slowest band whose frequency at the reset VINT is at or above the target.
//   2. Nearest: measure band b again (C_b). Then
//        b = 0 and C_b < W/2  (the target is above band 0 at the reset VINT): band 0
//        b = 7                (the target is at or below band 7 at the reset VINT): band 7
//        otherwise            measure band b + 1 (C_b1) and keep b when |C_b - W/2| <=
//                             |C_b1 - W/2|, else b + 1: the band that puts the target nearest
//                             the reset VINT, so that the loop locks inside the control range
//                             with room at both ends.
//   Steps: 3 SAR windows and 1 or 2 final ones, each T_SET + W + 1 REF cycles: at most
//   5 * 81 = 405 REF cycles (4.05 us at 100 MHz) with the defaults.
//
// The search does not judge whether the target is within reach: the reset VINT moves with
// process, supply and temperature (0.886 to 1.232 V over the specification's range, the
// characterisation's reset runs), so a verdict taken there with fixed margins cannot be right
// everywhere (note "Logic: the band search's fixed margins refused 800 MHz at a skewed corner").
// The search always ends with a band; the sequencer releases the loop in it, and its lock timeout
// moves the band (step) or ends in the calibration failure.
//
// step (a one-cycle pulse, accepted only while the search is idle): the band moves by one, to
// band + 1 (slower) when step_slower is 1, else to band - 1; the sequencer never steps past 0
// or 7. start begins a new search; abort returns to idle at once, keeping the band.
//
// Parameters (REF cycles unless said):
//   W      = 64   search window (even; resolution 2/W of the target: 3.1%; 4 to 256)
//   T_SET  = 16   settle time after each band change (1 to 256)
//   CW     = 6    width of fb_delta (bits)
//   ACCW   = 12   width of the window's count (bits, saturating)
// Every flop has the asynchronous active-low reset rst_n; after reset band = 4.
`timescale 1ns/1ps

module ebb_band_search #(
    parameter int W      = 64,
    parameter int T_SET  = 16,
    parameter int CW     = 6,
    parameter int ACCW   = 12
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            start,       // one-cycle pulse: begin a search
    input  logic            abort,       // one-cycle pulse: stop, back to idle
    input  logic            step,        // one-cycle pulse while idle: move the band by one
    input  logic            step_slower, // with step: 1 = band + 1 (slower), 0 = band - 1
    input  logic [CW-1:0]   fb_delta,    // fb/2 edges in the last REF cycle
    output logic [2:0]      band,        // trial band during a search, the result after
    output logic            done,        // one-cycle pulse at the end of a search
    output logic [ACCW-1:0] last_count   // count of the last window
);
    localparam int TW = 8;  // timer width: holds max(W, T_SET) - 1
    localparam logic [TW-1:0]   T_SET_M1 = TW'(T_SET - 1);
    localparam logic [TW-1:0]   W_M1     = TW'(W - 1);
    localparam logic [ACCW-1:0] W_C      = ACCW'(W / 2);
    localparam logic [ACCW-1:0] ACC_MAX  = {ACCW{1'b1}};

    typedef enum logic [1:0] {S_IDLE, S_SETTLE, S_MEAS, S_NEXT} state_t;
    typedef enum logic [1:0] {P_SAR, P_FIN_B, P_FIN_B1} phase_t;

    state_t          state;
    phase_t          phase;
    logic [1:0]      bitidx;
    logic [TW-1:0]   timer;
    logic [ACCW-1:0] acc;
    logic [ACCW-1:0] cnt_b;

    // Saturating sum of the window.
    logic [ACCW:0]   acc_sum;
    assign acc_sum = {1'b0, acc} + {{(ACCW + 1 - CW){1'b0}}, fb_delta};

    // Distances from the target's count, for the final choice.
    function automatic logic [ACCW-1:0] count_dist(input logic [ACCW-1:0] c);
        return (c >= W_C) ? (c - W_C) : (W_C - c);
    endfunction

    logic fast;
    assign fast = (acc >= W_C);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= S_IDLE;
            phase      <= P_SAR;
            bitidx     <= 2'd2;
            timer      <= '0;
            acc        <= '0;
            cnt_b      <= '0;
            band       <= 3'd4;
            done       <= 1'b0;
            last_count <= '0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                state <= S_IDLE;
            end else if (start) begin
                state    <= S_SETTLE;
                phase    <= P_SAR;
                bitidx   <= 2'd2;
                band     <= 3'b100;
                timer    <= T_SET_M1;
            end else begin
                case (state)
                    S_IDLE: begin
                        if (step) begin
                            if (step_slower) begin
                                if (band != 3'd7) band <= band + 3'd1;
                            end else begin
                                if (band != 3'd0) band <= band - 3'd1;
                            end
                        end
                    end
                    S_SETTLE: begin
                        if (timer == '0) begin
                            state <= S_MEAS;
                            timer <= W_M1;
                            acc   <= '0;
                        end else begin
                            timer <= timer - TW'(1);
                        end
                    end
                    S_MEAS: begin
                        acc <= acc_sum[ACCW] ? ACC_MAX : acc_sum[ACCW-1:0];
                        if (timer == '0) begin
                            state <= S_NEXT;
                        end else begin
                            timer <= timer - TW'(1);
                        end
                    end
                    S_NEXT: begin
                        last_count <= acc;
                        timer      <= T_SET_M1;
                        state      <= S_SETTLE;
                        case (phase)
                            P_SAR: begin
                                // keep the bit under trial when the band is fast enough
                                if (bitidx == 2'd0) begin
                                    band[0] <= fast;
                                    phase   <= P_FIN_B;
                                end else begin
                                    band[bitidx]        <= fast;
                                    band[bitidx - 2'd1] <= 1'b1;
                                    bitidx              <= bitidx - 2'd1;
                                end
                            end
                            P_FIN_B: begin
                                cnt_b <= acc;
                                if ((band == 3'd0 && !fast) || band == 3'd7) begin
                                    state <= S_IDLE;
                                    done  <= 1'b1;
                                end else begin
                                    band  <= band + 3'd1;
                                    phase <= P_FIN_B1;
                                end
                            end
                            default: begin  // P_FIN_B1: band is b + 1, acc its count
                                state <= S_IDLE;
                                done  <= 1'b1;
                                if (count_dist(cnt_b) <= count_dist(acc)) begin
                                    band <= band - 3'd1;
                                end
                            end
                        endcase
                    end
                    default: state <= S_IDLE;
                endcase
            end
        end
    end
endmodule
