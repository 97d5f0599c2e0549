// ebb-anchor: ebb_ctrl for ngspice's d_cosim (Verilated by `ngspice vlnggen`), with a register host.
//
// SystemVerilog text in a .v file (Verilate with +1800-2017ext+v). One input and one output
// vector, as d_cosim with Verilator needs; in the ngspice instance each vector is listed MSB
// first:
//   i[0] clk_ref, i[1] fb, i[2] rst_n, i[6:3] case_id
//        ngspice: [case3 case2 case1 case0 rstn fb ref]
//   o[2:0] band, o[6:3] n, o[10:7] icpi, o[14:11] icpp, o[15] vint_rst, o[16] pfd_en,
//   o[17] locked, o[18] lol, o[19] cal_fail, o[27:20] reg_rdata, o[28] done
//        ngspice: [done rd7 .. rd0 cal_fail lol locked pfd_en vint_rst icpp3..icpp0
//                  icpi3..icpi0 n3..n0 band2 band1 band0]
//
// The register host is bench code, not part of the IP and never synthesised. It is clocked by
// clk_ref and reset by rst_n; its cycle count is the number of clk_ref rising edges since rst_n
// rose (ebb_ctrl's own reset synchroniser releases the logic at the second). At the cycles below
// it writes (reg_we high for one cycle) or reads (reg_addr set; reg_rdata is printed two cycles
// later, when it holds that register). When its program has ended it raises done and leaves
// reg_addr on STATUS (0x4), so that reg_rdata (rd7..rd0) shows the status bits from then on:
// [0] locked [1] lol [2] cal_fail [3] cal_high [4] search done [5] ERR_N [6] pfd_en [7] vint_rst.
// Register addresses: N 0x0, BAND_OVR 0x1, PUMP_OVR 0x2, CTRL 0x3, STATUS 0x4, BAND 0x5,
// PUMP 0x6, LOL_COUNT 0x7 (the map is in rtl/ebb_regs.sv).
//
//   case 0  no register write: power-on defaults (N = 8, automatic band search, pump words from
//           the table, auto-restart on loss of lock on). done at cycle 2.
//   case 1  cycle 4 write N = 4 (during the VINT reset hold, so the band search is for N = 4);
//           6 read N. done at 9.
//   case 2  4 write N = 3 (refused); 6 read N; 9 read STATUS; 12 write STATUS 0x20 (clears
//           ERR_N); 14 read STATUS; 17 write N = 9 (refused); 19 read N; 22 read STATUS;
//           25 write N = 7 (accepted); 27 read N; 30 read STATUS. done at 33.
//   case 3  N = 4, 5, 6, 7, 8 in turn: write N at 4 + 7j, read N at 6 + 7j, read PUMP at 8 + 7j
//           (j = 0..4): the pump table's row for each N. Ends at N = 8; done at 39.
//   case 4  4 write CTRL 0x00 (auto-restart off, N = 8); 6 read CTRL; 1500 write STATUS 0x02
//           (clears LOL); 1502 read LOL_COUNT; 1505 read STATUS. done at 1508.
//   case 5  4 write BAND_OVR 0x83 (band 3 forced; the band search is skipped); 6 read BAND_OVR;
//           200 read BAND. done at 203.
//   case 6  4 write PUMP_OVR 0x5A; 6 write CTRL 0x03 (pump override on); 8 read PUMP;
//           11 write CTRL 0x01 (override off); 13 read PUMP. done at 16.
//   case 7  1000 write N = 4 (a restart by itself); 1002 write CTRL 0x81 (restart: VINT reset and
//           a new band search); 1004 read STATUS; 1006 read CTRL. done at 1009.
//   case 8  1200 write N = 4 (while locked: the write restarts the sequence); 1202 read STATUS;
//           1204 read N; 1206 read LOL_COUNT. done at 1209.
//   case 9  250 write CTRL 0x81 (restart during the band search); 252 read CTRL; 254 read STATUS.
//           done at 257.
//   case 10 250 write N = 4 (during the band search); 350 write BAND_OVR 0x00 (during the new
//           VINT reset hold); 352 read N; 354 read BAND_OVR. done at 357.
//   case 11 4 write CTRL 0x00 (auto-restart off); 1200 write CTRL 0x80 (restart); 1202 read CTRL;
//           1204 read STATUS. done at 1207.
//   case 12 1400 read STATUS; 1402 write CTRL 0x81 (restart); 1404 read STATUS; 1406 read CTRL.
//           done at 1409.
//   other   as case 0.
//
// Lines printed (ngspice's standard output), every one starting "ebb_ctrl_cosim: cycle C":
//   ... case K start                                   the first cycle after reset
//   ... write 0xA = 0xD | read 0xA = 0xD               each access of the program (hex)
//   ... search band B count C                          each band-search window: band, count of
//                                                      fb/2 edges (the target counts 32)
//   ... timeout band B slow S                          each lock timeout: the band that did not
//                                                      lock, S = 1 when its last window was slow
//   ... vint_rst V pfd_en P locked L lol O cal_fail F band B n N icpi I icpp J
//                                                      at each change of any of these
//   ... case K done
// The Verilated model runs without timing: time here is counted in clk_ref cycles only.
//
// Build (model::build does it): in the build folder,
//   ngspice vlnggen model/ebb_ctrl_cosim.v rtl/*.sv +1800-2017ext+v
// writes ebb_ctrl_cosim.so (named after the first .v file). Verilator options of the '+' form
// pass as they are; an option starting with '-' must come after a "--" (ngspice takes a bare one
// for its own option, says "invalid option" and drops it).
`timescale 1ns/1ps

module ebb_ctrl_cosim (
    input  [6:0]  i,
    output [28:0] o
);
    wire       clk_ref = i[0];
    wire       fb      = i[1];
    wire       rst_n   = i[2];
    wire [3:0] case_id = i[6:3];

    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
    logic       done;
    wire  [7:0] reg_rdata;
    wire  [3:0] n, icpi, icpp;
    wire  [2:0] band;
    wire        vint_rst, pfd_en, locked, lol, cal_fail;

    ebb_ctrl u_ctrl (
        .clk_ref(clk_ref), .rst_n(rst_n), .fb(fb),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .n(n), .band(band), .icpi(icpi), .icpp(icpp),
        .vint_rst(vint_rst), .pfd_en(pfd_en), .locked(locked), .lol(lol), .cal_fail(cal_fail)
    );

    assign o = {done, reg_rdata, cal_fail, lol, locked, pfd_en, vint_rst, icpp, icpi, n, band};

    // ---- the host's program: one operation a step
    localparam logic [1:0] OP_END = 2'd0, OP_WR = 2'd1, OP_RD = 2'd2;
    localparam logic [3:0] A_N = 4'h0, A_BAND_OVR = 4'h1, A_PUMP_OVR = 4'h2, A_CTRL = 4'h3,
                           A_STATUS = 4'h4, A_BAND = 4'h5, A_PUMP = 4'h6, A_LOL_COUNT = 4'h7;

    // {cycle[15:0], op[1:0], addr[3:0], data[7:0]}
    function automatic logic [29:0] step_op(input logic [3:0] c, input logic [4:0] k);
        logic [29:0] r;
        int          j;
        j = int'(k) / 3;
        r = {16'd2, OP_END, 4'h0, 8'h00};
        case (c)
            4'd1: case (k)
                5'd0: r = {16'd4, OP_WR, A_N, 8'd4};
                5'd1: r = {16'd6, OP_RD, A_N, 8'd0};
                default: r = {16'd9, OP_END, 4'h0, 8'h00};
            endcase
            4'd2: case (k)
                5'd0:  r = {16'd4,  OP_WR, A_N, 8'd3};
                5'd1:  r = {16'd6,  OP_RD, A_N, 8'd0};
                5'd2:  r = {16'd9,  OP_RD, A_STATUS, 8'd0};
                5'd3:  r = {16'd12, OP_WR, A_STATUS, 8'h20};
                5'd4:  r = {16'd14, OP_RD, A_STATUS, 8'd0};
                5'd5:  r = {16'd17, OP_WR, A_N, 8'd9};
                5'd6:  r = {16'd19, OP_RD, A_N, 8'd0};
                5'd7:  r = {16'd22, OP_RD, A_STATUS, 8'd0};
                5'd8:  r = {16'd25, OP_WR, A_N, 8'd7};
                5'd9:  r = {16'd27, OP_RD, A_N, 8'd0};
                5'd10: r = {16'd30, OP_RD, A_STATUS, 8'd0};
                default: r = {16'd33, OP_END, 4'h0, 8'h00};
            endcase
            4'd3: begin
                if (k < 5'd15) begin
                    case (k % 5'd3)
                        5'd0:    r = {16'(4 + 7 * j), OP_WR, A_N, 8'(4 + j)};
                        5'd1:    r = {16'(6 + 7 * j), OP_RD, A_N, 8'd0};
                        default: r = {16'(8 + 7 * j), OP_RD, A_PUMP, 8'd0};
                    endcase
                end else begin
                    r = {16'd39, OP_END, 4'h0, 8'h00};
                end
            end
            4'd4: case (k)
                5'd0: r = {16'd4,    OP_WR, A_CTRL, 8'h00};
                5'd1: r = {16'd6,    OP_RD, A_CTRL, 8'd0};
                5'd2: r = {16'd1500, OP_WR, A_STATUS, 8'h02};
                5'd3: r = {16'd1502, OP_RD, A_LOL_COUNT, 8'd0};
                5'd4: r = {16'd1505, OP_RD, A_STATUS, 8'd0};
                default: r = {16'd1508, OP_END, 4'h0, 8'h00};
            endcase
            4'd5: case (k)
                5'd0: r = {16'd4,   OP_WR, A_BAND_OVR, 8'h83};
                5'd1: r = {16'd6,   OP_RD, A_BAND_OVR, 8'd0};
                5'd2: r = {16'd200, OP_RD, A_BAND, 8'd0};
                default: r = {16'd203, OP_END, 4'h0, 8'h00};
            endcase
            4'd6: case (k)
                5'd0: r = {16'd4,  OP_WR, A_PUMP_OVR, 8'h5A};
                5'd1: r = {16'd6,  OP_WR, A_CTRL, 8'h03};
                5'd2: r = {16'd8,  OP_RD, A_PUMP, 8'd0};
                5'd3: r = {16'd11, OP_WR, A_CTRL, 8'h01};
                5'd4: r = {16'd13, OP_RD, A_PUMP, 8'd0};
                default: r = {16'd16, OP_END, 4'h0, 8'h00};
            endcase
            4'd7: case (k)
                5'd0: r = {16'd1000, OP_WR, A_N, 8'd4};
                5'd1: r = {16'd1002, OP_WR, A_CTRL, 8'h81};
                5'd2: r = {16'd1004, OP_RD, A_STATUS, 8'd0};
                5'd3: r = {16'd1006, OP_RD, A_CTRL, 8'd0};
                default: r = {16'd1009, OP_END, 4'h0, 8'h00};
            endcase
            4'd8: case (k)
                5'd0: r = {16'd1200, OP_WR, A_N, 8'd4};
                5'd1: r = {16'd1202, OP_RD, A_STATUS, 8'd0};
                5'd2: r = {16'd1204, OP_RD, A_N, 8'd0};
                5'd3: r = {16'd1206, OP_RD, A_LOL_COUNT, 8'd0};
                default: r = {16'd1209, OP_END, 4'h0, 8'h00};
            endcase
            4'd9: case (k)
                5'd0: r = {16'd250, OP_WR, A_CTRL, 8'h81};
                5'd1: r = {16'd252, OP_RD, A_CTRL, 8'd0};
                5'd2: r = {16'd254, OP_RD, A_STATUS, 8'd0};
                default: r = {16'd257, OP_END, 4'h0, 8'h00};
            endcase
            4'd10: case (k)
                5'd0: r = {16'd250, OP_WR, A_N, 8'd4};
                5'd1: r = {16'd350, OP_WR, A_BAND_OVR, 8'h00};
                5'd2: r = {16'd352, OP_RD, A_N, 8'd0};
                5'd3: r = {16'd354, OP_RD, A_BAND_OVR, 8'd0};
                default: r = {16'd357, OP_END, 4'h0, 8'h00};
            endcase
            4'd11: case (k)
                5'd0: r = {16'd4,    OP_WR, A_CTRL, 8'h00};
                5'd1: r = {16'd1200, OP_WR, A_CTRL, 8'h80};
                5'd2: r = {16'd1202, OP_RD, A_CTRL, 8'd0};
                5'd3: r = {16'd1204, OP_RD, A_STATUS, 8'd0};
                default: r = {16'd1207, OP_END, 4'h0, 8'h00};
            endcase
            4'd12: case (k)
                5'd0: r = {16'd1400, OP_RD, A_STATUS, 8'd0};
                5'd1: r = {16'd1402, OP_WR, A_CTRL, 8'h81};
                5'd2: r = {16'd1404, OP_RD, A_STATUS, 8'd0};
                5'd3: r = {16'd1406, OP_RD, A_CTRL, 8'd0};
                default: r = {16'd1409, OP_END, 4'h0, 8'h00};
            endcase
            default: r = {16'd2, OP_END, 4'h0, 8'h00};
        endcase
        return r;
    endfunction

    logic [31:0] cyc;
    logic [4:0]  k;
    logic [29:0] op;
    logic        rd1, rd2;
    logic [3:0]  rda1, rda2;
    logic        started;
    logic [19:0] mon_prev;
    logic [19:0] mon_now;

    assign op      = step_op(case_id, k);
    assign mon_now = {vint_rst, pfd_en, locked, lol, cal_fail, band, n, icpi, icpp};

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            cyc       <= '0;
            k         <= '0;
            reg_addr  <= A_STATUS;
            reg_wdata <= 8'h00;
            reg_we    <= 1'b0;
            done      <= 1'b0;
            rd1       <= 1'b0;
            rd2       <= 1'b0;
            rda1      <= 4'h0;
            rda2      <= 4'h0;
            started   <= 1'b0;
            mon_prev  <= '1;
        end else begin
            cyc    <= cyc + 32'd1;
            reg_we <= 1'b0;
            rd1    <= 1'b0;
            rd2    <= rd1;
            rda2   <= rda1;
            if (!started) begin
                started <= 1'b1;
                $display("ebb_ctrl_cosim: cycle %0d case %0d start", cyc, case_id);
            end
            if (!done && cyc == {16'd0, op[29:14]}) begin
                case (op[13:12])
                    OP_WR: begin
                        reg_addr  <= op[11:8];
                        reg_wdata <= op[7:0];
                        reg_we    <= 1'b1;
                        k         <= k + 5'd1;
                        $display("ebb_ctrl_cosim: cycle %0d write 0x%h = 0x%h", cyc, op[11:8], op[7:0]);
                    end
                    OP_RD: begin
                        reg_addr <= op[11:8];
                        rd1      <= 1'b1;
                        rda1     <= op[11:8];
                        k        <= k + 5'd1;
                    end
                    default: begin
                        reg_addr <= A_STATUS;
                        done     <= 1'b1;
                        $display("ebb_ctrl_cosim: cycle %0d case %0d done", cyc, case_id);
                    end
                endcase
            end
            if (rd2) begin
                $display("ebb_ctrl_cosim: cycle %0d read 0x%h = 0x%h", cyc, rda2, reg_rdata);
            end
            // the band search's windows (its decision state, 3, holds the window's count)
            if (u_ctrl.u_search.state == 2'd3) begin
                $display("ebb_ctrl_cosim: cycle %0d search band %0d count %0d", cyc,
                         u_ctrl.u_search.band, u_ctrl.u_search.acc);
            end
            // each lock timeout: the band that did not lock and its last window's side
            if (u_ctrl.u_seq.timeout) begin
                $display("ebb_ctrl_cosim: cycle %0d timeout band %0d slow %0d", cyc,
                         u_ctrl.u_search.band, u_ctrl.u_lock.win_slow);
            end
            mon_prev <= mon_now;
            if (mon_now != mon_prev) begin
                $display("ebb_ctrl_cosim: cycle %0d vint_rst %0d pfd_en %0d locked %0d lol %0d cal_fail %0d band %0d n %0d icpi %0d icpp %0d",
                         cyc, vint_rst, pfd_en, locked, lol, cal_fail, band, n, icpi, icpp);
            end
            $fflush();
        end
    end
endmodule
