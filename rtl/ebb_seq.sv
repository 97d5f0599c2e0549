// ebb-anchor: start-up sequencer, lock timeout and band retries (clk_ref domain).
//
// States (SEQ register codes) and what they drive:
//   S_RST    0  vint_rst = 1, pfd_en = 0   VINT held at its reset value, one threshold below VDD
//                                          (0.886 to 1.232 V over the specification's range, the
//                                          characterisation's reset runs); waits T_RST REF cycles
//                                          for VINT to settle. Entered from reset, from every
//                                          restart, and before each retry.
//   S_SEARCH 1  vint_rst = 1, pfd_en = 0   the band search (ebb_band_search) runs; skipped, straight
//                                          to S_REL, when the band override is enabled or when this
//                                          pass is a retry (the band was stepped).
//   S_REL    2  vint_rst = 0, pfd_en = 0   one REF cycle: VINT released before the PFD is enabled,
//                                          so that the pumps never work against the reset switch.
//   S_RUN    3  vint_rst = 0, pfd_en = 1   the loop runs; the lock detector (ebb_lock_det) watches.
//   S_FAIL   4  vint_rst = 1, pfd_en = 0   the calibration failed: cal_fail = 1 and its side
//                                          cal_high; VINT at reset, the PFD off, the band where the
//                                          last try left it. Only a restart (or reset) leaves it.
//
// Lock timeout: in S_RUN, if locked has not risen by the end of the TLOCK_W-th lock window after
// the PFD enable (TLOCK_W x WL = 8 x 64 = 512 REF cycles, 5.12 us at 100 MHz), the band did not
// lock. The last window's count gives the side: below WL/2 (FB slow: the target is above what
// this band reaches) the next band to try is the faster one, band - 1; otherwise (FB fast) the
// slower one, band + 1. The retry steps the band search's band by one and goes to S_RST (VINT
// reset, T_RST), then to S_REL and S_RUN without a new search. Retries keep to the direction of
// the first: the calibration fails (S_FAIL, cal_fail = 1) when the side says to go past band 0 or
// band 7, when it turns round (the target lies between what two neighbouring bands reach), or
// with the band override on (there is no other band to try). cal_high = 1 when the last window
// was slow ("the target is above the fastest band that can be tried"), 0 when fast ("below the
// slowest"). From the first try in the search's band to the failure, at most 8 tries.
// Once locked has risen after a release the timeout no longer applies: a loss of lock with
// auto_restart = 1 goes back to S_RST with a new search; with auto_restart = 0 the loop keeps
// running and lol stays set.
//
// Restarts: restart (a one-cycle pulse: the RESTART command, or a write of N or BAND_OVR, from
// ebb_regs) goes to S_RST from any state, aborts a search, clears cal_fail and cal_high and the
// retry direction, and the next pass searches again (unless the band override is on). In S_RST
// a restart starts the T_RST hold again. The sequencer never reads or changes auto_restart.
//
// Parameters: T_RST = 128 REF cycles (1.28 us at 100 MHz; 1 to 1024), the VINT reset hold before
// the band search. VINT starts from 0 V at power-up. The characterisation's parameter files give
// the reset path's small-signal time constant r_rst C_INT as 1.9 to 4.8 ns; from 0 V the reset
// follower is slower (ebb_lpf's note: within 20 mV of its level 41 to 74 ns after the reset, with
// half of today's C_INT). 1.28 us covers either many times over; it also brings VINT back from
// either end of the control range before a retry. TLOCK_W = 8 lock windows (1 to 15) for the
// lock timeout: locked needs K = 4 windows of good counts, so the loop has 4 windows (2.56 us)
// to pull in from the reset VINT before they must start; the model's pull-in after release takes
// 0.3 to 0.6 us (the logic bench's start-up runs).
// Every flop has the asynchronous active-low reset rst_n.
`timescale 1ns/1ps

module ebb_seq #(
    parameter int T_RST   = 128,
    parameter int TLOCK_W = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,       // one-cycle pulse from the register block
    input  logic       auto_restart,
    input  logic       band_ovr_en,
    input  logic [2:0] band,          // the band search's band (the band tried)
    input  logic       search_done,   // one-cycle pulse from the band search
    input  logic       lol_event,     // one-cycle pulse from the lock detector
    input  logic       locked,        // the lock detector's locked
    input  logic       win_end,       // one-cycle pulse at the end of a lock window
    input  logic       win_slow,      // that window's count was below WL/2
    output logic       vint_rst,
    output logic       pfd_en,
    output logic       lock_en,       // the lock detector runs
    output logic       search_start,  // one-cycle pulse to the band search
    output logic       search_abort,  // one-cycle pulse to the band search
    output logic       step,          // one-cycle pulse to the band search: move the band
    output logic       step_slower,   // with step: 1 = band + 1, 0 = band - 1
    output logic       searched,      // a search has ended since the last restart
    output logic       cal_fail,
    output logic       cal_high,      // with cal_fail: 1 = FB was slow (target above), 0 = fast
    output logic [2:0] state_code     // for the status registers
);
    localparam int TW = 10;
    localparam int WW = 4;
    localparam logic [TW-1:0] T_RST_M1 = TW'(T_RST - 1);
    localparam logic [WW-1:0] TLOCK_M1 = WW'(TLOCK_W - 1);

    typedef enum logic [2:0] {S_RST = 3'd0, S_SEARCH = 3'd1, S_REL = 3'd2, S_RUN = 3'd3,
                              S_FAIL = 3'd4} state_t;

    state_t        state, state_nx;
    logic [TW-1:0] timer;
    logic [WW-1:0] wins;         // lock windows since the PFD enable, while not yet locked
    logic          locked_once;  // locked has risen since the PFD enable
    logic          retry;        // this pass is a retry: skip the search
    logic          dir_set;      // a retry has been made since the last restart
    logic          dir_slower;   // its direction

    // The lock timeout and the retry's decision.
    logic timeout, want_slower, at_end, can_step, lol_restart;
    assign timeout     = (state == S_RUN) && !locked_once && win_end && !locked && (wins == TLOCK_M1);
    assign lol_restart = (state == S_RUN) && !timeout && lol_event && auto_restart;
    assign want_slower = !win_slow;
    assign at_end      = want_slower ? (band == 3'd7) : (band == 3'd0);
    assign can_step    = !band_ovr_en && !at_end && (!dir_set || (dir_slower == want_slower));

    always_comb begin
        state_nx = state;
        if (restart) begin
            state_nx = S_RST;
        end else begin
            case (state)
                S_RST: begin
                    if (timer == '0) begin
                        if (band_ovr_en || retry) state_nx = S_REL;
                        else                      state_nx = S_SEARCH;
                    end
                end
                S_SEARCH: if (search_done) state_nx = S_REL;
                S_REL:    state_nx = S_RUN;
                S_RUN: begin
                    if (timeout) begin
                        if (can_step) state_nx = S_RST;
                        else          state_nx = S_FAIL;
                    end else if (lol_restart) begin
                        state_nx = S_RST;
                    end
                end
                S_FAIL:   state_nx = S_FAIL;
                default:  state_nx = S_RST;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= S_RST;
            timer        <= T_RST_M1;
            wins         <= '0;
            locked_once  <= 1'b0;
            retry        <= 1'b0;
            dir_set      <= 1'b0;
            dir_slower   <= 1'b0;
            vint_rst     <= 1'b1;
            pfd_en       <= 1'b0;
            lock_en      <= 1'b0;
            search_start <= 1'b0;
            search_abort <= 1'b0;
            step         <= 1'b0;
            step_slower  <= 1'b0;
            searched     <= 1'b0;
            cal_fail     <= 1'b0;
            cal_high     <= 1'b0;
        end else begin
            state        <= state_nx;
            search_start <= (state == S_RST) && (state_nx == S_SEARCH);
            search_abort <= restart;
            step         <= 1'b0;
            // the T_RST hold: loaded on every entry to S_RST and on a restart in it
            if (state_nx == S_RST && (state != S_RST || restart)) begin
                timer <= T_RST_M1;
            end else if (state == S_RST && timer != '0) begin
                timer <= timer - TW'(1);
            end
            // a restart (command, write of N or BAND_OVR, loss of lock with auto_restart):
            // a new search, the flags and the retry direction cleared
            if (restart || lol_restart) begin
                retry    <= 1'b0;
                dir_set  <= 1'b0;
                searched <= 1'b0;
                cal_fail <= 1'b0;
                cal_high <= 1'b0;
            end else if (timeout) begin
                if (can_step) begin
                    step        <= 1'b1;
                    step_slower <= want_slower;
                    retry       <= 1'b1;
                    dir_set     <= 1'b1;
                    dir_slower  <= want_slower;
                end else begin
                    cal_fail <= 1'b1;
                    cal_high <= win_slow;
                end
            end else if (state == S_SEARCH && search_done) begin
                searched <= 1'b1;
            end
            // the lock timeout's count, from the PFD enable
            if (state != S_RUN) begin
                wins        <= '0;
                locked_once <= 1'b0;
            end else begin
                if (locked) locked_once <= 1'b1;
                if (win_end && !locked_once && wins != TLOCK_M1) wins <= wins + WW'(1);
            end
            vint_rst <= !(state_nx == S_REL || state_nx == S_RUN);
            pfd_en   <= (state_nx == S_RUN);
            lock_en  <= (state_nx == S_RUN);
        end
    end

    assign state_code = state;
endmodule
