// ebb-anchor: two-flop synchroniser (one module a file).
//
// Brings WIDTH independent level signals into the domain of clk through two flip-flops in
// series ("two-flop synchroniser"); the first flop may go metastable and has one clock period to
// resolve before the second samples it. Used in ebb_ctrl and ebb_gray_cnt:
//   - as a reset synchroniser (d tied to 1): rst_n asserts asynchronously (q goes low at once) and
//     releases synchronously (q rises on the second clock edge after rst_n rises);
//   - on the Gray-coded feedback count (WIDTH bits): each bit is synchronised on its own, which is
//     sound because the source is a register whose value changes in one bit at a time, so a
//     sample is always the count before or after the edge in flight.
// Every flop has the asynchronous active-low reset rst_n and resets to 0.
//
// Parameters: WIDTH (bits, default 1).
`timescale 1ns/1ps

module ebb_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);
    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= '0;
            q    <= '0;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end
endmodule
