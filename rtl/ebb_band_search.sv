// ebb-anchor: binary band search over the oscillator's load bank (clk_ref domain).
//
// Runs with the PFD disabled and VINT held at its reset value (the sequencer, ebb_seq, keeps both
// so while the search runs). Band codes: 0 is the fastest band, 7 the slowest.
//
// Measurement: after each band change the search waits T_SET REF cycles (the ring and the
// regulator settle, and the two-flop synchroniser and the difference register of ebb_ctrl fill
// with edges of the new band), then adds up fb_delta (feedback edges seen in each REF cycle) over
// a window of W REF cycles. The window's FB count C is compared with the REF count W:
//   C >= W: the band is at or above the target (fast enough); C < W: below it.
//
// Search (one window a step):
//   1. SAR, three steps: code = 100b; for bit 2, 1, 0: set the bit, measure, keep the bit when
//      C >= W (slower bands are still fast enough) and clear it otherwise. The result b is the
//      slowest band whose frequency at the reset VINT is at or above the target.
//   2. Nearest: measure band b again (C_b). Then
//        b = 0 and C_b < W   (the target is above band 0):   band 0; cal_fail and cal_high when
//                                                             C_b < W - MARGIN_HI ("above the fastest")
//        b = 7               (the target is at or below band 7): band 7; cal_fail when C_b > W + MARGIN_LO
//                                                             (cal_high = 0, "below the slowest")
//        otherwise           measure band b + 1 (C_b1) and keep b when |C_b - W| <= |C_b1 - W|,
//                            else b + 1: the band that puts the target nearest the reset VINT,
//                            so that the loop locks inside the control range with room at both ends.
//   Steps: 3 SAR windows and 1 or 2 final ones, each T_SET + W + 1 REF cycles: at most
//   5 * 81 = 405 REF cycles (4.05 us at 100 MHz) with the defaults.
//
// Margins: a target up to MARGIN_HI/W above band 0's frequency at the reset VINT (or MARGIN_LO/W
// below band 7's) is still taken, because the loop reaches it by moving VINT within the control
// range; beyond that the search ends in cal_fail. "Above the fastest": C_0 < W - MARGIN_HI, i.e. the
// target above f_0(vint_rst) / (1 - MARGIN_HI/W); "below the slowest": C_7 > W + MARGIN_LO, the
// target below f_7(vint_rst) / (1 + MARGIN_LO/W). Each margin must stay inside what the extreme
// band can cover between the reset VINT and the end of the control range it moves towards, at
// every corner, with room for the loop to settle; and every target of the specified range
// (400 to 800 MHz) must be taken at every corner. The characterisation's parameter files at tt,
// ss and ff (model fits of their tuning curves; f_b(V) is band b at VINT = V) give:
//   corner  vint_rst  f_0(vint_rst)  f_0(vint_hi)/f_0(vint_rst)  f_7(vint_rst)  f_7(vint_rst)/f_7(vint_lo)
//   tt      1.046 V   813 MHz        1.85 (MARGIN_HI <= 29.5)    421 MHz        1.75 (MARGIN_LO <= 48.2)
//   ss      1.016 V   613 MHz        1.68 (MARGIN_HI <= 26.0)    302 MHz        1.45 (MARGIN_LO <= 28.5)
//   ff      1.112 V   1200 MHz       1.77 (MARGIN_HI <= 27.9)    675 MHz        2.31 (MARGIN_LO <= 83.7)
//   MARGIN_HI = 24 (M = 3/8): inside every corner's bound; 800 MHz at ss (49 counts in band 0)
//     is taken with 9 counts to spare.
//   MARGIN_LO = 48 (M = 3/4): 400 MHz at ff counts 108 in band 7, so MARGIN_LO must exceed 44;
//     48 is at tt's bound and above ss's: at ss a target from about 173 to 209 MHz (below the
//     specified range) is taken although band 7 cannot reach it within the control range. A
//     fixed margin cannot meet both ends: the reset VINT moves by 96 mV from ss to ff.
// Both are to be set again when the tuning curves change.
//
// On cal_fail the band stays at the extreme band (0 or 7); the sequencer holds VINT at reset and
// the PFD off. start begins a new search (clearing the flags); abort returns to idle at once,
// keeping the band and flags.
//
// Parameters (REF cycles unless said):
//   W      = 64   search window (resolution 1/W of the target: 1.6%; 2 to 256)
//   T_SET  = 16   settle time after each band change (1 to 256)
//   MARGIN_HI = 24  cal_fail margin above band 0, in counts of W (3/8)
//   MARGIN_LO = 48  cal_fail margin below band 7, in counts of W (3/4)
//   CW     = 6    width of fb_delta (bits)
//   ACCW   = 12   width of the window's count (bits, saturating)
// Every flop has the asynchronous active-low reset rst_n; after reset band = 4, flags 0.
`timescale 1ns/1ps

module ebb_band_search #(
    parameter int W      = 64,
    parameter int T_SET  = 16,
    parameter int MARGIN_HI = 24,
    parameter int MARGIN_LO = 48,
    parameter int CW     = 6,
    parameter int ACCW   = 12
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            start,     // one-cycle pulse: begin a search
    input  logic            abort,     // one-cycle pulse: stop, back to idle
    input  logic [CW-1:0]   fb_delta,  // feedback edges in the last REF cycle
    output logic [2:0]      band,      // trial band during a search, the result after
    output logic            done,      // one-cycle pulse at the end of a search
    output logic            cal_fail,
    output logic            cal_high,  // with cal_fail: 1 = target above the fastest band
    output logic [ACCW-1:0] last_count // FB count of the last window
);
    localparam int TW = 8;  // timer width: holds max(W, T_SET) - 1
    localparam logic [TW-1:0]   T_SET_M1 = TW'(T_SET - 1);
    localparam logic [TW-1:0]   W_M1     = TW'(W - 1);
    localparam logic [ACCW-1:0] W_C      = ACCW'(W);
    localparam logic [ACCW-1:0] W_LO     = ACCW'(W - MARGIN_HI);
    localparam logic [ACCW-1:0] W_HI     = ACCW'(W + MARGIN_LO);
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

    // Distances from the REF count, for the final choice.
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
            cal_fail   <= 1'b0;
            cal_high   <= 1'b0;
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
                cal_fail <= 1'b0;
                cal_high <= 1'b0;
            end else begin
                case (state)
                    S_IDLE: ;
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
                                if (band == 3'd0 && !fast) begin
                                    state    <= S_IDLE;
                                    done     <= 1'b1;
                                    cal_fail <= (acc < W_LO);
                                    cal_high <= (acc < W_LO);
                                end else if (band == 3'd7) begin
                                    state    <= S_IDLE;
                                    done     <= 1'b1;
                                    cal_fail <= (acc > W_HI);
                                    cal_high <= 1'b0;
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
