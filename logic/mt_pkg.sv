`timescale 1ns/1ps
// Shared types and the PRBS7 step of the receiver logic
package mt_pkg;

  // Sequencer states, as the status register reports them
  localparam logic [3:0] ST_IDLE        = 4'd0;
  localparam logic [3:0] ST_OFFSET      = 4'd1;
  localparam logic [3:0] ST_CTLE_GAIN   = 4'd2;
  localparam logic [3:0] ST_OFFSET_GAIN = 4'd3;
  localparam logic [3:0] ST_TAPS        = 4'd4;
  localparam logic [3:0] ST_TRIM_CENTER = 4'd5;
  localparam logic [3:0] ST_DONE        = 4'd6;
  localparam logic [3:0] ST_FAIL        = 4'd7;

  // Front-end codes at reset, and where every training starts its GAIN and CTLE searches, so that
  // a retraining repeats the first training's search whatever codes the last one left
  localparam logic [2:0] CTLE_START = 3'd3;
  localparam logic [4:0] GAIN_START = 5'd16;

  // Failure causes
  localparam logic [1:0] CAUSE_NONE         = 2'd0;
  localparam logic [1:0] CAUSE_OFFSET_RANGE = 2'd1;
  localparam logic [1:0] CAUSE_TIMEOUT      = 2'd2;
  localparam logic [1:0] CAUSE_NO_LOCK      = 2'd3;

  // Sampler index: bit 0 the path (odd), bit 1 the early sampler
  localparam logic [1:0] SAMPLER_MAIN_E  = 2'd0;
  localparam logic [1:0] SAMPLER_MAIN_O  = 2'd1;
  localparam logic [1:0] SAMPLER_EARLY_E = 2'd2;
  localparam logic [1:0] SAMPLER_EARLY_O = 2'd3;

  // 16 bits of x^7 + x^6 + 1 from a 7-bit state whose bit 0 is the newest bit.
  // Bit 0 of the result is sent first; each bit is b[k-6] xor b[k-7].
  function automatic logic [22:0] prbs7_step16(input logic [6:0] state);
    logic [6:0]  s;
    logic [15:0] bits;
    logic        b;
    s = state;
    for (int k = 0; k < 16; k++) begin
      b       = s[6] ^ s[5];
      bits[k] = b;
      s       = {s[5:0], b};
    end
    return {s, bits};
  endfunction

  // Sign and magnitude (sign 1 negative) from a signed code
  function automatic logic [5:0] sign_magnitude(input logic signed [7:0] value);
    logic [7:0] magnitude;
    magnitude = value[7] ? -value : value;
    return {value[7], magnitude[4:0]};
  endfunction

endpackage
