// ebb-anchor: start-up sequencer (clk_ref domain).
//
// States and what they drive:
//   S_RST    vint_rst = 1, pfd_en = 0   VINT held at its reset value, one threshold below VDD
//                                       (1.016 / 1.046 / 1.112 V at ss / tt / ff in the
//                                       characterisation's files, inside the control range);
//                                       waits T_RST REF cycles for VINT to settle.
//   S_SEARCH vint_rst = 1, pfd_en = 0   the band search (ebb_band_search) runs; skipped, straight
//                                       to S_REL, when the band override is enabled.
//   S_REL    vint_rst = 0, pfd_en = 0   one REF cycle: VINT released before the PFD is enabled,
//                                       so that the pumps never work against the reset switch.
//   S_RUN    vint_rst = 0, pfd_en = 1   the loop runs; the lock detector (ebb_lock_det) watches.
//                                       A loss-of-lock event with auto_restart = 1 goes back to
//                                       S_RST (VINT reset, new band search); with auto_restart = 0
//                                       the loop keeps running and lol stays set.
//   S_FAIL   vint_rst = 1, pfd_en = 0   the band search ended in cal_fail: the band stays at the
//                                       extreme band (0 when the target is above the fastest band,
//                                       7 below the slowest), VINT at reset, the PFD off, and
//                                       status shows cal_fail and its side. No automatic retry:
//                                       only a restart command (or reset) leaves this state.
// A restart command (control register) goes to S_RST from any state and aborts a search.
// After reset: S_RST with vint_rst = 1, pfd_en = 0. Default of auto_restart (ebb_regs): 1, on: a
// reference that moves out of the locked band's reach leaves VINT at an end of the control range,
// and a new search brings the loop back into the range with room at both ends (or ends in
// cal_fail when no band can).
//
// Parameters: T_RST = 128 REF cycles (1.28 us at 100 MHz; 1 to 1024), the VINT reset hold
// before the band search. VINT starts from 0 V at power-up. The characterisation's parameter
// files give the reset path's small-signal time constant r_rst C_INT as 2.8 ns (tt), 4.8 ns (ss)
// and 1.9 ns (ff); from 0 V the reset follower is slower (ebb_lpf's note: within 20 mV of its
// level 41 to 74 ns after the reset, with half of today's C_INT). 1.28 us covers either many
// times over; the logic bench checks VINT within 10 mV of vint_rst when the search starts.
// Every flop has the asynchronous active-low reset rst_n.
`timescale 1ns/1ps

module ebb_seq #(
    parameter int T_RST = 128
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,       // one-cycle pulse from the control register
    input  logic       auto_restart,
    input  logic       band_ovr_en,
    input  logic       search_done,   // one-cycle pulse from the band search
    input  logic       search_fail,   // the band search's cal_fail
    input  logic       lol_event,     // one-cycle pulse from the lock detector
    output logic       vint_rst,
    output logic       pfd_en,
    output logic       lock_en,       // the lock detector runs
    output logic       search_start,  // one-cycle pulse to the band search
    output logic       search_abort,  // one-cycle pulse to the band search
    output logic       searched,      // a search has ended since the last (re)start
    output logic [2:0] state_code     // for the status registers
);
    localparam int TW = 10;
    localparam logic [TW-1:0] T_RST_M1 = TW'(T_RST - 1);

    typedef enum logic [2:0] {S_RST = 3'd0, S_SEARCH = 3'd1, S_REL = 3'd2, S_RUN = 3'd3,
                              S_FAIL = 3'd4} state_t;

    state_t        state, state_nx;
    logic [TW-1:0] timer;

    always_comb begin
        state_nx = state;
        if (restart) begin
            state_nx = S_RST;
        end else begin
            case (state)
                S_RST: begin
                    if (timer == '0) begin
                        if (band_ovr_en) state_nx = S_REL;
                        else             state_nx = S_SEARCH;
                    end
                end
                S_SEARCH: begin
                    if (search_done) begin
                        if (search_fail) state_nx = S_FAIL;
                        else             state_nx = S_REL;
                    end
                end
                S_REL:    state_nx = S_RUN;
                S_RUN:    if (lol_event && auto_restart) state_nx = S_RST;
                S_FAIL:   state_nx = S_FAIL;
                default:  state_nx = S_RST;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= S_RST;
            timer        <= T_RST_M1;
            vint_rst     <= 1'b1;
            pfd_en       <= 1'b0;
            lock_en      <= 1'b0;
            search_start <= 1'b0;
            search_abort <= 1'b0;
            searched     <= 1'b0;
        end else begin
            state        <= state_nx;
            search_start <= (state == S_RST) && (state_nx == S_SEARCH);
            search_abort <= restart;
            if (state_nx == S_RST && (state != S_RST || restart)) begin
                timer <= T_RST_M1;
            end else if (state == S_RST && timer != '0) begin
                timer <= timer - TW'(1);
            end
            if (state_nx == S_RST) begin
                searched <= 1'b0;
            end else if (state == S_SEARCH && search_done) begin
                searched <= 1'b1;
            end
            vint_rst <= !(state_nx == S_REL || state_nx == S_RUN);
            pfd_en   <= (state_nx == S_RUN);
            lock_en  <= (state_nx == S_RUN);
        end
    end

    assign state_code = state;
endmodule
