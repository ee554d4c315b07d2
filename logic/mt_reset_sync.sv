`timescale 1ns/1ps
// Reset that asserts at once and releases on the second clock edge
module mt_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic meta_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, meta_n} <= 2'b00;
    else        {rst_sync_n, meta_n} <= {meta_n, 1'b1};

endmodule
