`timescale 1ns/1ps
// Buffer after the clock divider's register
module mt_clock_buffer (
  input  logic clk_in,
  output logic clk_out
);

  // The implementation flow defines MT_SKY130_HD so that the divided clock leaves through a
  // kit cell, where its generated clock is declared.
`ifdef MT_SKY130_HD
  sky130_fd_sc_hd__clkbuf_4 u_buffer (.A(clk_in), .X(clk_out));
`else
  assign clk_out = clk_in;
`endif

endmodule
