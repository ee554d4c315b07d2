`timescale 1ns/1ps
// Two 8-bit lane words a 125 MHz cycle. The input register runs on WCLK, which the lane's
// words change on the fall of; the first word of a pair waits in its own register, so the pair
// register loads only on the WCLK rises where clk125 falls and is steady at every clk125 rise.
// clk125 is WCLK divided by two, and bit 0 of data is the oldest bit.
module mt_gearbox (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic [7:0]  dout,
  output logic        clk125,
  output logic        rst125_n,
  output logic [15:0] data
);

  logic        rst_wclk_n;
  logic        divider;
  logic [7:0]  first_word;
  logic [15:0] pair;

  mt_reset_sync u_reset_wclk (.clk(wclk), .rst_n(rst_n), .rst_sync_n(rst_wclk_n));

  // divide by two
  always_ff @(posedge wclk or negedge rst_wclk_n)
    if (!rst_wclk_n) divider <= 1'b0;
    else             divider <= ~divider;

  mt_clock_buffer u_clock_buffer (.clk_in(divider), .clk_out(clk125));

  mt_reset_sync u_reset_125 (.clk(clk125), .rst_n(rst_n), .rst_sync_n(rst125_n));

  // input register, WCLK
  always_ff @(posedge wclk or negedge rst_wclk_n)
    if (!rst_wclk_n) begin
      first_word <= '0;
      pair       <= '0;
    end else if (!divider) begin
      first_word <= dout;
    end else begin
      pair <= {dout, first_word};
    end

  // output register, clk125
  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n) data <= '0;
    else           data <= pair;

endmodule
