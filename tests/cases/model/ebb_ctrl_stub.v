`timescale 1ns/1ps
// A test input for model/model.tcl, NOT the controller: a stand-in with the ports of the
// controller's d_cosim wrapper (module ebb_ctrl_cosim(input [6:0] i, output [28:0] o); i[0] clk_ref,
// i[1] fb, i[2] rst_n, i[6:3] case_id; o[2:0] band, o[6:3] n, o[10:7] icpi, o[14:11] icpp, o[15]
// vint_rst, o[16] pfd_en, o[17] locked, o[18] lol, o[19] cal_fail, o[27:20] reg_rdata, o[28] done)
// and a fixed sequence on clk_ref, so that the model's logic-1 wiring can be tested with known
// values while the real wrapper is not there:
//   rst_n low: VINT_RST high, PFD_EN low (the power-up state)
//   after rst_n rises: VINT_RST high for 50 REF cycles, then VINT_RST low and PFD_EN high;
//   locked (and done) 100 REF cycles later; lol and cal_fail low
//   band = 3, or case_id[2:0] when case_id[3] is set; N = 8; ICPI = 10; ICPP = 12
//   reg_rdata = the count of FB rising edges seen at REF's edges (mod 256)
// The values are chosen unequal in every bit order: band 3 = 011, N 8 = 1000, ICPI 10 = 1010,
// ICPP 12 = 1100; case_id 9 = 1001 gives band 1 = 001.
module ebb_ctrl_cosim(input [6:0] i, output [28:0] o);
  wire clk = i[0];
  wire fb = i[1];
  wire rst_n = i[2];
  wire [3:0] case_id = i[6:3];
  reg [7:0] cnt;
  reg [7:0] fbcnt;
  reg vint_rst, pfd_en, locked;
  reg fb_q;
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt <= 8'd0;
      vint_rst <= 1'b1;
      pfd_en <= 1'b0;
      locked <= 1'b0;
    end else begin
      if (cnt != 8'd255) cnt <= cnt + 8'd1;
      if (cnt == 8'd49) begin
        vint_rst <= 1'b0;
        pfd_en <= 1'b1;
      end
      if (cnt == 8'd149) locked <= 1'b1;
    end
  end
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fb_q <= 1'b0;
      fbcnt <= 8'd0;
    end else begin
      fb_q <= fb;
      if (fb && !fb_q) fbcnt <= fbcnt + 8'd1;
    end
  end
  wire [2:0] band = case_id[3] ? case_id[2:0] : 3'd3;
  assign o[2:0] = band;
  assign o[6:3] = 4'd8;
  assign o[10:7] = 4'd10;
  assign o[14:11] = 4'd12;
  assign o[15] = vint_rst;
  assign o[16] = pfd_en;
  assign o[17] = locked;
  assign o[18] = 1'b0;
  assign o[19] = 1'b0;
  assign o[27:20] = fbcnt;
  assign o[28] = locked;
endmodule
