`timescale 1ns/1ps
// PRBS7 checker, 16 bits a cycle. Each path's bits (even and odd positions) are a PRBS7 of their
// own, so each path is predicted from its own seven bits before, and the checker locks after
// LOCK_CYCLES clean cycles on either path: an untrained eye closed on one path still locks. It
// then loads its own full-rate generator from that path's bits and compares against it, so every
// wrong bit counts once and on its own path, even far inside a closed eye. The lock holds until
// resync or reset. The window counters serve the sequencer; the totals, which run only while
// locked, serve software.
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

  // Generator state (bit i the bit i + 1 places before the next) as parities of one path's seven
  // newest bits (bit k the k-th newest), solved from x^7 + x^6 + 1 for both paths; mask i is
  // bits 7i + 6 to 7i
  localparam logic [48:0] FROM_EVEN = {7'b1100100, 7'b0000100, 7'b0110010, 7'b0000010,
                                          7'b0011001, 7'b0000001, 7'b1101100};
  localparam logic [48:0] FROM_ODD  = {7'b0001000, 7'b1100100, 7'b0000100, 7'b0110010,
                                          7'b0000010, 7'b0011001, 7'b0000001};

  logic [7:0]  even_bits, odd_bits;
  logic [6:0]  previous_even, previous_odd;   // last cycle's newest seven of each path
  logic [14:0] even_stream, odd_stream;       // seven old bits then this cycle's eight, oldest first
  logic [7:0]  even_flags, odd_flags;
  logic [6:0]  even_state, odd_state;         // each path's seven newest bits, newest at bit 0
  logic [6:0]  state_from_even, state_from_odd;
  logic        even_clean, odd_clean;
  logic [2:0]  even_clean_cycles, odd_clean_cycles;
  logic [6:0]  reference;                     // generator state, bit 0 the newest bit
  logic [22:0] reference_step;
  logic [15:0] flags, errors;
  logic [15:0] errors_q, data_q;
  logic [3:0]  errors_even, errors_odd, ones_even, ones_odd;

  always_comb
    for (int k = 0; k < 8; k++) begin
      even_bits[k] = data[2 * k];
      odd_bits[k]  = data[2 * k + 1];
    end

  // self-synchronising prediction on each path
  assign even_stream = {even_bits, previous_even};
  assign odd_stream  = {odd_bits, previous_odd};

  always_comb
    for (int k = 0; k < 8; k++) begin
      even_flags[k]    = even_stream[k + 7] ^ even_stream[k + 1] ^ even_stream[k];
      odd_flags[k]     = odd_stream[k + 7] ^ odd_stream[k + 1] ^ odd_stream[k];
      flags[2 * k]     = even_flags[k];
      flags[2 * k + 1] = odd_flags[k];
    end

  // all-zero bits predict themselves, so a clean cycle must carry a one
  assign even_clean = (even_flags == '0) && (even_bits != '0);
  assign odd_clean  = (odd_flags == '0) && (odd_bits != '0);

  always_comb
    for (int k = 0; k < 7; k++) begin
      even_state[k]      = even_bits[7 - k];
      odd_state[k]       = odd_bits[7 - k];
    end

  always_comb
    for (int i = 0; i < 7; i++) begin
      state_from_even[i] = ^(even_state & FROM_EVEN[7 * i +: 7]);
      state_from_odd[i]  = ^(odd_state & FROM_ODD[7 * i +: 7]);
    end

  assign reference_step = prbs7_step16(reference);
  assign errors = locked ? (data ^ reference_step[15:0]) : flags;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous_even     <= '0;
      previous_odd      <= '0;
      locked            <= 1'b0;
      even_clean_cycles <= '0;
      odd_clean_cycles  <= '0;
      reference         <= '0;
    end else begin
      previous_even <= even_bits[7:1];
      previous_odd  <= odd_bits[7:1];
      if (resync) begin
        locked            <= 1'b0;
        even_clean_cycles <= '0;
        odd_clean_cycles  <= '0;
      end else if (locked) begin
        reference <= reference_step[22:16];
      end else begin
        even_clean_cycles <= even_clean ? even_clean_cycles + 3'd1 : 3'd0;
        odd_clean_cycles  <= odd_clean ? odd_clean_cycles + 3'd1 : 3'd0;
        if (even_clean && even_clean_cycles == 3'(LOCK_CYCLES - 1)) begin
          locked    <= 1'b1;
          reference <= state_from_even;
        end else if (odd_clean && odd_clean_cycles == 3'(LOCK_CYCLES - 1)) begin
          locked    <= 1'b1;
          reference <= state_from_odd;
        end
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
