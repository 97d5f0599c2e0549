// ebb-anchor: register block (clk_ref domain).
//
// Interface: reg_addr[3:0], reg_wdata[7:0], reg_we (a write takes place at the clk_ref edge where
// reg_we is high), reg_rdata[7:0] (registered: the register at reg_addr, one REF cycle later;
// reads have no side effects).
//
// Register map (bits not listed read 0 and ignore writes; addresses not listed read 0x00):
//
// | addr | name      | access | bits                                                    | reset |
// |------|-----------|--------|---------------------------------------------------------|-------|
// | 0x0  | N         | rw     | [3:0] feedback divide N, 4..8. A write of any other     | 0x08  |
// |      |           |        | value is refused: N keeps its old value and ERR_N is set|       |
// |      |           |        | An accepted write restarts the sequence (as RESTART)    |       |
// | 0x1  | BAND_OVR  | rw     | [7] BAND_OVR_EN: the core gets [2:0] in place of the     | 0x00  |
// |      |           |        | search's band, and the sequencer skips the band search  |       |
// |      |           |        | [2:0] band override value (0 fastest, 7 slowest)        |       |
// |      |           |        | Every write restarts the sequence (as RESTART)          |       |
// | 0x2  | PUMP_OVR  | rw     | [7:4] ICPI override, [3:0] ICPP override, used when     | 0x79  |
// |      |           |        | PUMP_OVR_EN is set                                      |       |
// | 0x3  | CTRL      | rw     | [0] AUTO_RESTART: on loss of lock, restart from the     | 0x01  |
// |      |           |        |     VINT reset and search again (default 1, on)         |       |
// |      |           |        | [1] PUMP_OVR_EN: the core gets PUMP_OVR's words in      |       |
// |      |           |        |     place of the pump table's                           |       |
// |      |           |        | [7] RESTART: writing 1 restarts the sequence from the   |       |
// |      |           |        |     VINT reset (band search included) and leaves bits   |       |
// |      |           |        |     [1:0] as they were (the write changes nothing       |       |
// |      |           |        |     else); reads 0                                      |       |
// | 0x4  | STATUS    | r, w1c | [0] LOCKED  [1] LOL (sticky; write 1 clears)            | 0x80  |
// |      |           |        | [2] CAL_FAIL (no band locked: the sequencer's failure   |       |
// |      |           |        |     state; cleared by every restart)                    |       |
// |      |           |        | [3] CAL_HIGH (with CAL_FAIL: 1 = FB was slow in the last|       |
// |      |           |        |     band tried, the target above what the bands reach;  |       |
// |      |           |        |     0 = FB fast, the target below)                      |       |
// |      |           |        | [4] SEARCH_DONE (a band search ended since the last     |       |
// |      |           |        |     restart)                                            |       |
// |      |           |        | [5] ERR_N (sticky: an N write was refused; write 1      |       |
// |      |           |        |     clears)  [6] PFD_EN  [7] VINT_RST                   |       |
// | 0x5  | BAND      | r      | [2:0] band at the core, [6:4] the calibration's band    | 0x44  |
// |      |           |        | (the last search's, moved by the retries)               |       |
// | 0x6  | PUMP      | r      | [7:4] ICPI at the core, [3:0] ICPP at the core          | table |
// | 0x7  | LOL_COUNT | r, w   | [7:0] loss-of-lock events, saturating at 255; any write | 0x00  |
// |      |           |        | clears it                                               |       |
// | 0x8  | SEQ       | r      | [2:0] sequencer state: 0 VINT reset, 1 band search,     | 0x00  |
// |      |           |        | 2 release, 3 run, 4 calibration failed                  |       |
// | 0x9  | SCNT_LO   | r      | [7:0] FB count of the band search's last window, low    | 0x00  |
// | 0xA  | SCNT_HI   | r      | [3:0] the same count's bits 11..8 (fb/2 edges: the      | 0x00  |
// |      |           |        | target counts 32 in the window of 64 REF cycles)        |       |
//
// Restart: the one-cycle pulse restart goes to the sequencer (ebb_seq) on a write of CTRL with
// bit 7 set, on an accepted write of N and on any write of BAND_OVR; the written value is at
// the core from the write's edge, and the sequencer is in its VINT reset one REF cycle later, so
// that a search or a lock never runs on an N or band that changed under it.
//
// The words at the core: PUMP reads the words that reach the pump DAC (the pump table's row for
// N, or PUMP_OVR when PUMP_OVR_EN is set). Every flop has the asynchronous active-low reset rst_n.
`timescale 1ns/1ps

module ebb_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    // controls
    output logic [3:0] n,
    output logic       band_ovr_en,
    output logic [2:0] band_ovr,
    output logic       pump_ovr_en,
    output logic [3:0] icpi_ovr,
    output logic [3:0] icpp_ovr,
    output logic       auto_restart,
    output logic       restart,      // one-cycle pulse: RESTART, or a write of N or BAND_OVR
    output logic       lol_clr,      // one-cycle pulse
    output logic       lol_cnt_clr,  // one-cycle pulse
    // status
    input  logic       locked,
    input  logic       lol,
    input  logic       cal_fail,
    input  logic       cal_high,
    input  logic       searched,
    input  logic       pfd_en,
    input  logic       vint_rst,
    input  logic [2:0] band_core,
    input  logic [2:0] band_found,
    input  logic [3:0] icpi_core,
    input  logic [3:0] icpp_core,
    input  logic [7:0] lol_count,
    input  logic [2:0] seq_state,
    input  logic [11:0] search_count
);
    localparam logic [3:0] A_N         = 4'h0;
    localparam logic [3:0] A_BAND_OVR  = 4'h1;
    localparam logic [3:0] A_PUMP_OVR  = 4'h2;
    localparam logic [3:0] A_CTRL      = 4'h3;
    localparam logic [3:0] A_STATUS    = 4'h4;
    localparam logic [3:0] A_BAND      = 4'h5;
    localparam logic [3:0] A_PUMP      = 4'h6;
    localparam logic [3:0] A_LOL_COUNT = 4'h7;
    localparam logic [3:0] A_SEQ       = 4'h8;
    localparam logic [3:0] A_SCNT_LO   = 4'h9;
    localparam logic [3:0] A_SCNT_HI   = 4'hA;

    logic       err_n;
    logic       n_ok;
    logic [7:0] status;
    logic [7:0] rd_nx;
    logic [7:0] scnt_lo, scnt_hi;

    assign n_ok   = (reg_wdata >= 8'd4) && (reg_wdata <= 8'd8);
    assign scnt_lo = search_count[7:0];
    assign scnt_hi = {4'h0, search_count[11:8]};
    assign status = {vint_rst, pfd_en, err_n, searched, cal_high, cal_fail, lol, locked};

    always_comb begin
        case (reg_addr)
            A_N:         rd_nx = {4'h0, n};
            A_BAND_OVR:  rd_nx = {band_ovr_en, 4'h0, band_ovr};
            A_PUMP_OVR:  rd_nx = {icpi_ovr, icpp_ovr};
            A_CTRL:      rd_nx = {6'h00, pump_ovr_en, auto_restart};
            A_STATUS:    rd_nx = status;
            A_BAND:      rd_nx = {1'b0, band_found, 1'b0, band_core};
            A_PUMP:      rd_nx = {icpi_core, icpp_core};
            A_LOL_COUNT: rd_nx = lol_count;
            A_SEQ:       rd_nx = {5'h00, seq_state};
            A_SCNT_LO:   rd_nx = scnt_lo;
            A_SCNT_HI:   rd_nx = scnt_hi;
            default:     rd_nx = 8'h00;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n            <= 4'd8;
            band_ovr_en  <= 1'b0;
            band_ovr     <= 3'd0;
            pump_ovr_en  <= 1'b0;
            icpi_ovr     <= 4'd7;
            icpp_ovr     <= 4'd9;
            auto_restart <= 1'b1;
            err_n        <= 1'b0;
            restart      <= 1'b0;
            lol_clr      <= 1'b0;
            lol_cnt_clr  <= 1'b0;
            reg_rdata    <= 8'h00;
        end else begin
            restart     <= 1'b0;
            lol_clr     <= 1'b0;
            lol_cnt_clr <= 1'b0;
            reg_rdata   <= rd_nx;
            if (reg_we) begin
                case (reg_addr)
                    A_N: begin
                        if (n_ok) begin
                            n       <= reg_wdata[3:0];
                            restart <= 1'b1;
                        end else begin
                            err_n <= 1'b1;
                        end
                    end
                    A_BAND_OVR: begin
                        band_ovr_en <= reg_wdata[7];
                        band_ovr    <= reg_wdata[2:0];
                        restart     <= 1'b1;
                    end
                    A_PUMP_OVR: begin
                        icpi_ovr <= reg_wdata[7:4];
                        icpp_ovr <= reg_wdata[3:0];
                    end
                    A_CTRL: begin
                        if (reg_wdata[7]) begin
                            restart <= 1'b1;
                        end else begin
                            auto_restart <= reg_wdata[0];
                            pump_ovr_en  <= reg_wdata[1];
                        end
                    end
                    A_STATUS: begin
                        lol_clr <= reg_wdata[1];
                        if (reg_wdata[5]) err_n <= 1'b0;
                    end
                    A_LOL_COUNT: lol_cnt_clr <= 1'b1;
                    default: ;
                endcase
            end
        end
    end
endmodule
