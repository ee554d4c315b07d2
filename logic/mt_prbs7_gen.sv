`timescale 1ns/1ps
// PRBS7 (x^7 + x^6 + 1), 16 bits a cycle, bit 0 first
module mt_prbs7_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  output logic [15:0] data
);

  import mt_pkg::*;

  logic [6:0]  state;
  logic [22:0] step;

  assign step = prbs7_step16(state);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= 7'h7f;
      data  <= '0;
    end else if (enable) begin
      state <= step[22:16];
      data  <= step[15:0];
    end

endmodule
