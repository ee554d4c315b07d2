`timescale 1ns/1ps
// PRBS7 checker, 16 bits a cycle. Unlocked, it predicts each bit from the seven before it and
// locks after LOCK_CYCLES clean cycles; it then loads its own generator from the received bits
// and compares against that, so every wrong bit counts once and on its own path, even far
// inside a closed eye. The lock holds until resync or reset. The window counters serve the
// sequencer; the totals, which run only while locked, serve software.
module mt_prbs7_chk #(
  parameter int LOCK_CYCLES = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] data,
  input  logic        resync,
  input  logic        window_clear,
  input  logic        window_enable,
  input  logic        total_clear,
  output logic        locked,
  output logic [15:0] window_errors_even,
  output logic [15:0] window_errors_odd,
  output logic [15:0] window_ones_even,
  output logic [15:0] window_ones_odd,
  output logic [31:0] total_errors,
  output logic [31:0] total_words
);

  import mt_pkg::*;

  logic [6:0]  previous;        // last cycle's data[15:9]
  logic [22:0] stream;          // seven old bits then this cycle's sixteen, oldest first
  logic [15:0] flags;
  logic [6:0]  reference;       // generator state, bit 0 the newest bit
  logic [22:0] reference_step;
  logic [15:0] errors;
  logic [6:0]  received_state;
  logic [2:0]  clean_cycles;
  logic        clean;
  logic [15:0] errors_q;
  logic [15:0] data_q;
  logic [3:0]  errors_even, errors_odd, ones_even, ones_odd;

  // self-synchronising prediction
  assign stream = {data, previous};
  always_comb
    for (int j = 0; j < 16; j++)
      flags[j] = stream[j + 7] ^ stream[j + 1] ^ stream[j];

  // all-zero data predicts itself, so a clean cycle must carry a one
  assign clean = (flags == '0) && (data != '0);

  always_comb
    for (int i = 0; i < 7; i++)
      received_state[i] = data[15 - i];

  assign reference_step = prbs7_step16(reference);
  assign errors = locked ? (data ^ reference_step[15:0]) : flags;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous     <= '0;
      locked       <= 1'b0;
      clean_cycles <= '0;
      reference    <= '0;
    end else begin
      previous <= data[15:9];
      if (resync) begin
        locked       <= 1'b0;
        clean_cycles <= '0;
      end else if (locked) begin
        reference <= reference_step[22:16];
      end else if (!clean) begin
        clean_cycles <= '0;
      end else if (clean_cycles == 3'(LOCK_CYCLES - 1)) begin
        locked    <= 1'b1;
        reference <= received_state;
      end else begin
        clean_cycles <= clean_cycles + 3'd1;
      end
    end

  // per-path counts of one cycle
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      errors_q <= '0;
      data_q   <= '0;
    end else begin
      errors_q <= errors;
      data_q   <= data;
    end

  always_comb begin
    errors_even = '0;
    errors_odd  = '0;
    ones_even   = '0;
    ones_odd    = '0;
    for (int j = 0; j < 8; j++) begin
      errors_even = errors_even + 4'(errors_q[2 * j]);
      errors_odd  = errors_odd  + 4'(errors_q[2 * j + 1]);
      ones_even   = ones_even   + 4'(data_q[2 * j]);
      ones_odd    = ones_odd    + 4'(data_q[2 * j + 1]);
    end
  end

  // saturating counters
  function automatic logic [15:0] add16(input logic [15:0] count, input logic [3:0] increment);
    logic [16:0] sum;
    sum = {1'b0, count} + 17'(increment);
    return sum[16] ? 16'hffff : sum[15:0];
  endfunction

  function automatic logic [31:0] add32(input logic [31:0] count, input logic [4:0] increment);
    logic [32:0] sum;
    sum = {1'b0, count} + 33'(increment);
    return sum[32] ? 32'hffff_ffff : sum[31:0];
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window_errors_even <= '0;
      window_errors_odd  <= '0;
      window_ones_even   <= '0;
      window_ones_odd    <= '0;
    end else if (window_clear) begin
      window_errors_even <= '0;
      window_errors_odd  <= '0;
      window_ones_even   <= '0;
      window_ones_odd    <= '0;
    end else if (window_enable) begin
      window_errors_even <= add16(window_errors_even, errors_even);
      window_errors_odd  <= add16(window_errors_odd, errors_odd);
      window_ones_even   <= add16(window_ones_even, ones_even);
      window_ones_odd    <= add16(window_ones_odd, ones_odd);
    end

  logic locked_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      locked_q     <= 1'b0;
      total_errors <= '0;
      total_words  <= '0;
    end else begin
      locked_q <= locked;
      if (total_clear) begin
        total_errors <= '0;
        total_words  <= '0;
      end else if (locked_q) begin
        total_errors <= add32(total_errors, 5'(errors_even) + 5'(errors_odd));
        total_words  <= add32(total_words, 5'd2);
      end
    end

endmodule
