`timescale 1ns/1ps
// Training sequencer. It calibrates the four samplers' offsets with the inputs shorted (a main
// sampler whose trim cannot reach its offset has the rest taken by its summer's margin-and-offset
// DAC over the second half of the window, review S2), sets
// GAIN to a level target and ranks the CTLE codes, calibrates the offsets again at that gain,
// trains CPRE, C1, C2 and C3 in alternating passes, and centres every trim in data mode. A tap
// held at START is never searched and keeps its code register's value.
// Every count is taken by one search engine: it steps a single code from a known point,
// doubling the step until a measured predicate changes, then bisects the last step. Trial
// codes drive the lane only while training; the best codes so far go to the code registers,
// which drive the lane again on every exit, FAIL included.
module mt_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,

  // settings
  input  logic [7:0]  settle_words,
  input  logic [7:0]  count_words,
  input  logic [4:0]  level_margin,
  input  logic [7:0]  level_ones,
  input  logic [7:0]  error_threshold,
  input  logic [3:0]  margin_backoff,
  input  logic [3:0]  pass_limit,
  input  logic [3:0]  round_limit,
  input  logic [7:0]  one_sided,
  input  logic [31:0] timeout_offset,
  input  logic [31:0] timeout_ctle_gain,
  input  logic [31:0] timeout_offset_gain,
  input  logic [31:0] timeout_taps,
  input  logic [31:0] timeout_trim_center,
  input  logic [31:0] timeout_lock,

  // code registers at start (CTLE and GAIN start from CTLE_START and GAIN_START)
  input  logic [5:0]  init_pre,
  input  logic [5:0]  init_c1,
  input  logic [5:0]  init_c2,        // {S2, magnitude}
  input  logic [5:0]  init_c3,        // {S3, magnitude}
  input  logic [19:0] init_trims,     // TME, TMO, TEE, TEO from bit 0
  input  logic [5:0]  init_mge,       // the summers' offset codes, {sign, magnitude}
  input  logic [5:0]  init_mgo,
  input  logic [3:0]  init_hold,      // held taps, PRE, C1, C2, C3 from bit 0

  // checker
  input  logic        locked,
  input  logic [15:0] window_errors_even,
  input  logic [15:0] window_errors_odd,
  input  logic [15:0] window_ones_even,
  input  logic [15:0] window_ones_odd,
  output logic        resync,
  output logic        window_clear,
  output logic        window_enable,

  // lane codes while busy
  output logic        busy,
  output logic [2:0]  ctle,
  output logic [4:0]  gain,
  output logic [5:0]  pre,
  output logic [5:0]  c1,
  output logic [5:0]  c2,             // {S2, magnitude}
  output logic [5:0]  c3,             // {S3, magnitude}
  output logic [19:0] trims,
  output logic [5:0]  mge,            // {sign, magnitude}, sign 0 pushes towards one
  output logic [5:0]  mgo,
  output logic [1:0]  mw,
  output logic        cal,
  output logic        sel,

  // best codes, loaded into the code registers while best_write is high
  output logic        best_write,
  output logic [2:0]  best_ctle,
  output logic [4:0]  best_gain,
  output logic [5:0]  best_pre,
  output logic [5:0]  best_c1,
  output logic [5:0]  best_c2,
  output logic [5:0]  best_c3,
  output logic [19:0] best_trims,
  output logic [5:0]  best_mge,       // offset codes, {sign, magnitude}, over the second half
  output logic [5:0]  best_mgo,
  output logic [1:0]  best_mw,

  // status
  output logic [3:0]  state,
  output logic        done,
  output logic        fail,
  output logic [1:0]  cause,
  output logic [2:0]  detail,
  output logic [3:0]  trim_clipped,
  output logic [31:0] training_words
);

  import mt_pkg::*;

  // Cycles from a code at the pins to its first word at the counters: the gearbox, the
  // checker's register and one spare
  localparam int PIPELINE_CYCLES = 3;

  // ---------------------------------------------------------------------------------------
  // Codes as one vector, each field addressed by a variable number
  // ---------------------------------------------------------------------------------------
  localparam logic [3:0] VAR_TRIM0  = 4'd0;   // TME
  localparam logic [3:0] VAR_TRIM1  = 4'd1;   // TMO
  localparam logic [3:0] VAR_TRIM2  = 4'd2;   // TEE
  localparam logic [3:0] VAR_TRIM3  = 4'd3;   // TEO
  localparam logic [3:0] VAR_GAIN   = 4'd4;
  localparam logic [3:0] VAR_CTLE   = 4'd5;
  localparam logic [3:0] VAR_PRE    = 4'd6;
  localparam logic [3:0] VAR_C1     = 4'd7;
  localparam logic [3:0] VAR_C2     = 4'd8;
  localparam logic [3:0] VAR_C3     = 4'd9;
  localparam logic [3:0] VAR_MARGIN = 4'd10;
  localparam logic [3:0] VAR_DAC_E  = 4'd11;  // even summer's offset code
  localparam logic [3:0] VAR_DAC_O  = 4'd12;  // odd summer's offset code

  localparam int CODES_W = 74;
  // fields: trims 0..19, gain 20..24, ctle 25..27, pre 28..33, c1 34..39, c2 40..45 (signed),
  // c3 46..51 (signed), margin 52..56, spare 57..61, offset codes 62..67 and 68..73 (signed)

  function automatic logic [CODES_W-1:0] with_code(input logic [CODES_W-1:0] codes,
                                                   input logic [3:0] variable,
                                                   input logic signed [7:0] value);
    logic [CODES_W-1:0] result;
    result = codes;
    case (variable)
      VAR_TRIM0:  result[4:0]   = value[4:0];
      VAR_TRIM1:  result[9:5]   = value[4:0];
      VAR_TRIM2:  result[14:10] = value[4:0];
      VAR_TRIM3:  result[19:15] = value[4:0];
      VAR_GAIN:   result[24:20] = value[4:0];
      VAR_CTLE:   result[27:25] = value[2:0];
      VAR_PRE:    result[33:28] = value[5:0];
      VAR_C1:     result[39:34] = value[5:0];
      VAR_C2:     result[45:40] = value[5:0];
      VAR_C3:     result[51:46] = value[5:0];
      VAR_MARGIN: result[56:52] = value[4:0];
      VAR_DAC_E:  result[67:62] = value[5:0];
      VAR_DAC_O:  result[73:68] = value[5:0];
      default:    result = codes;
    endcase
    return result;
  endfunction

  function automatic logic signed [7:0] code_of(input logic [CODES_W-1:0] codes,
                                                input logic [3:0] variable);
    case (variable)
      VAR_TRIM0:  return {3'b000, codes[4:0]};
      VAR_TRIM1:  return {3'b000, codes[9:5]};
      VAR_TRIM2:  return {3'b000, codes[14:10]};
      VAR_TRIM3:  return {3'b000, codes[19:15]};
      VAR_GAIN:   return {3'b000, codes[24:20]};
      VAR_CTLE:   return {5'b00000, codes[27:25]};
      VAR_PRE:    return {2'b00, codes[33:28]};
      VAR_C1:     return {2'b00, codes[39:34]};
      VAR_C2:     return {{2{codes[45]}}, codes[45:40]};
      VAR_C3:     return {{2{codes[51]}}, codes[51:46]};
      VAR_MARGIN: return {3'b000, codes[56:52]};
      VAR_DAC_E:  return {{2{codes[67]}}, codes[67:62]};
      VAR_DAC_O:  return {{2{codes[73]}}, codes[73:68]};
      default:    return 8'sd0;
    endcase
  endfunction

  // signed tap code from {sign, magnitude}
  function automatic logic [5:0] signed_of(input logic [5:0] sign_magnitude_code);
    return sign_magnitude_code[5] ? -{1'b0, sign_magnitude_code[4:0]}
                                  : {1'b0, sign_magnitude_code[4:0]};
  endfunction

  logic [CODES_W-1:0] trial;       // drives the lane while busy
  logic [CODES_W-1:0] best;        // best so far, goes to the code registers
  logic [19:0]        offset_trims; // trims of the last OFFSET pass, kept when a centre is refused
  logic [1:0]         margin_window; // the margin's window: 00 none, 01 first half, 10 second, 11 both
  logic [1:0]         dac_done;     // a path whose offset code this OFFSET pass has searched
  logic signed [7:0]  dac_even, dac_odd;  // the summers' offset codes in the trial codes
  logic signed [7:0]  margin_top;   // the largest margin over the second half that leaves every
                                    // offset code plus margin inside the DAC's range

  // ---------------------------------------------------------------------------------------
  // Measurement: settle, count one window, and for two-window counts push the margin the
  // other way and count again
  // ---------------------------------------------------------------------------------------
  localparam logic [1:0] MARGIN_OFF   = 2'd0;  // no margin
  localparam logic [1:0] MARGIN_SPLIT = 2'd1;  // even pushed towards one, odd towards zero
  localparam logic [1:0] MARGIN_LEVEL = 2'd2;  // both pushed towards zero
  localparam logic [1:0] MARGIN_PATH  = 2'd3;  // one path, towards one then towards zero

  localparam logic [2:0] METRIC_ONES_PATH  = 3'd0;
  localparam logic [2:0] METRIC_ONES_BOTH  = 3'd1;
  localparam logic [2:0] METRIC_ERRORS     = 3'd2;  // both paths, one window
  localparam logic [2:0] METRIC_PATH_SUM   = 3'd3;  // one path, both windows
  localparam logic [2:0] METRIC_PATH_DIFF  = 3'd4;  // one path, towards one less towards zero

  typedef enum logic [1:0] {M_IDLE, M_SETTLE, M_COUNT, M_LATCH} measure_t;

  measure_t           measure_state;
  logic               measure_start, measure_done, second_window;
  logic [8:0]         measure_timer;
  logic [1:0]         margin_mode;
  logic               path;         // the path a one-path margin or count looks at
  logic [2:0]         metric_select;
  logic               two_windows;
  logic [15:0]        ones_even_a, ones_odd_a, errors_even_a, errors_odd_a;
  logic [15:0]        errors_even_b, errors_odd_b;
  logic signed [17:0] metric;
  logic               abort;

  assign two_windows = (metric_select == METRIC_PATH_SUM) || (metric_select == METRIC_PATH_DIFF);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      measure_state <= M_IDLE;
      measure_timer <= '0;
      measure_done  <= 1'b0;
      second_window <= 1'b0;
      window_clear  <= 1'b0;
      ones_even_a   <= '0;
      ones_odd_a    <= '0;
      errors_even_a <= '0;
      errors_odd_a  <= '0;
      errors_even_b <= '0;
      errors_odd_b  <= '0;
    end else begin
      measure_done <= 1'b0;
      window_clear <= 1'b0;
      if (abort) begin
        measure_state <= M_IDLE;
        second_window <= 1'b0;
      end else case (measure_state)
        M_IDLE:
          if (measure_start) begin
            second_window <= 1'b0;
            measure_timer <= 9'(settle_words[7:1]) + 9'(PIPELINE_CYCLES);
            measure_state <= M_SETTLE;
          end
        M_SETTLE:
          if (measure_timer == 9'd0) begin
            measure_timer <= {1'b0, count_words[7:1]} - 9'd1;
            measure_state <= M_COUNT;
          end else begin
            // the clear lands on the last settle cycle's edge, so every count cycle counts
            if (measure_timer == 9'd1) window_clear <= 1'b1;
            measure_timer <= measure_timer - 9'd1;
          end
        M_COUNT:
          if (measure_timer == 9'd0) measure_state <= M_LATCH;
          else                       measure_timer <= measure_timer - 9'd1;
        M_LATCH: begin
          if (!second_window) begin
            ones_even_a   <= window_ones_even;
            ones_odd_a    <= window_ones_odd;
            errors_even_a <= window_errors_even;
            errors_odd_a  <= window_errors_odd;
          end else begin
            errors_even_b <= window_errors_even;
            errors_odd_b  <= window_errors_odd;
          end
          if (two_windows && !second_window) begin
            second_window <= 1'b1;
            measure_timer <= 9'(settle_words[7:1]) + 9'(PIPELINE_CYCLES);
            measure_state <= M_SETTLE;
          end else begin
            measure_done  <= 1'b1;
            measure_state <= M_IDLE;
          end
        end
        default: measure_state <= M_IDLE;
      endcase
    end

  // count_words / 2 cycles, 4 x count_words bits a path (128 at the default, a PRBS7 period and one)
  assign window_enable = (measure_state == M_COUNT);

  always_comb begin
    case (metric_select)
      METRIC_ONES_PATH: metric = 18'(path ? ones_odd_a : ones_even_a);
      METRIC_ONES_BOTH: metric = 18'(ones_even_a) + 18'(ones_odd_a);
      METRIC_ERRORS:    metric = 18'(errors_even_a) + 18'(errors_odd_a);
      METRIC_PATH_SUM:  metric = path ? 18'(errors_odd_a) + 18'(errors_odd_b)
                                      : 18'(errors_even_a) + 18'(errors_even_b);
      METRIC_PATH_DIFF: metric = path ? 18'(errors_odd_a) - 18'(errors_odd_b)
                                      : 18'(errors_even_a) - 18'(errors_even_b);
      default:          metric = '0;
    endcase
  end

  // ---------------------------------------------------------------------------------------
  // Search engine. The predicate is metric <= reference. From x0 where it holds (known, or
  // found by the first count) it steps away in the given direction, doubling the step until the
  // predicate fails, then bisects. In automatic mode a failing x0 sends the search the other
  // way for the first code where it holds. The result is the last code where the predicate
  // holds, lo - 1 (hi + 1 downwards) when it holds nowhere, with clip set when the search ran
  // into an end of the range.
  // ---------------------------------------------------------------------------------------
  typedef enum logic [1:0] {E_IDLE, E_PROBE, E_WAIT, E_NEXT} engine_t;

  engine_t            engine_state;
  logic               engine_start, engine_done, engine_clip;
  logic [3:0]         engine_var;
  logic               engine_auto, engine_down, engine_known;
  logic signed [7:0]  engine_x0, engine_lo, engine_hi;
  logic [5:0]         engine_step0;
  logic signed [17:0] engine_reference;
  logic signed [7:0]  inner, outer, probe, engine_result;
  logic               have_inner, have_outer;
  logic [5:0]         step;
  logic signed [17:0] metric_inner, metric_outer;
  logic               probe_write;
  logic signed [8:0]  reach;
  logic               upwards;

  assign probe_write = (engine_state == E_PROBE);
  assign upwards     = !engine_down;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      engine_state  <= E_IDLE;
      engine_done   <= 1'b0;
      engine_clip   <= 1'b0;
      engine_result <= '0;
      inner         <= '0;
      outer         <= '0;
      probe         <= '0;
      have_inner    <= 1'b0;
      have_outer    <= 1'b0;
      step          <= '0;
      metric_inner  <= '0;
      metric_outer  <= '0;
    end else begin
      engine_done <= 1'b0;
      if (abort) begin
        engine_state <= E_IDLE;
      end else case (engine_state)
        E_IDLE:
          if (engine_start) begin
            inner      <= engine_x0;
            have_inner <= engine_known;
            have_outer <= 1'b0;
            step       <= engine_step0;
            probe      <= engine_x0;
            if (engine_known) engine_state <= E_NEXT;
            else              engine_state <= E_PROBE;
          end
        E_PROBE:
          engine_state <= E_WAIT;
        E_WAIT:
          if (measure_done) begin
            if (metric <= engine_reference) begin
              inner        <= probe;
              have_inner   <= 1'b1;
              metric_inner <= metric;
            end else begin
              outer        <= probe;
              have_outer   <= 1'b1;
              metric_outer <= metric;
            end
            engine_state <= E_NEXT;
          end
        E_NEXT: begin
          if (have_inner && have_outer) begin
            if (outer - inner == 8'sd1 || inner - outer == 8'sd1) begin
              engine_result <= inner;
              engine_clip   <= 1'b0;
              engine_done   <= 1'b1;
              engine_state  <= E_IDLE;
            end else begin
              probe        <= 8'((9'(inner) + 9'(outer)) >>> 1);
              engine_state <= E_PROBE;
            end
          end else if (have_inner) begin
            if (inner == (upwards ? engine_hi : engine_lo)) begin
              engine_result <= inner;
              engine_clip   <= 1'b1;
              engine_done   <= 1'b1;
              engine_state  <= E_IDLE;
            end else begin
              probe        <= 8'(reach);
              step         <= (step >= 6'd32) ? 6'd32 : step << 1;
              engine_state <= E_PROBE;
            end
          end else begin
            if (outer == (upwards ? engine_lo : engine_hi)) begin
              engine_result <= upwards ? engine_lo - 8'sd1 : engine_hi + 8'sd1;
              engine_clip   <= 1'b1;
              engine_done   <= 1'b1;
              engine_state  <= E_IDLE;
            end else begin
              probe        <= 8'(reach);
              step         <= (step >= 6'd32) ? 6'd32 : step << 1;
              engine_state <= E_PROBE;
            end
          end
        end
        default: engine_state <= E_IDLE;
      endcase
    end

  // next gallop point, held within the range
  always_comb begin
    if (have_inner && upwards)  reach = 9'(inner) + 9'(step);
    else if (have_inner)        reach = 9'(inner) - 9'(step);
    else if (upwards)           reach = 9'(outer) - 9'(step);
    else                        reach = 9'(outer) + 9'(step);
    if (reach > 9'(engine_hi)) reach = 9'(engine_hi);
    if (reach < 9'(engine_lo)) reach = 9'(engine_lo);
  end

  // ---------------------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------------------
  typedef enum logic [4:0] {
    S_IDLE, S_OFFSET_START, S_OFFSET_WAIT, S_LOCK_START, S_LOCK_WAIT,
    S_GAIN_START, S_GAIN_WAIT, S_CTLE_MARGIN_START, S_CTLE_MARGIN_WAIT,
    S_CTLE_COUNT_START, S_CTLE_COUNT_WAIT,
    S_TAP_MARGIN_START, S_TAP_MARGIN_WAIT,
    S_TAP_UP_START, S_TAP_UP_WAIT, S_TAP_DOWN_START, S_TAP_DOWN_WAIT, S_TAP_RUN, S_TAP_END_START, S_TAP_END_WAIT, S_TAP_NEXT,
    S_TRIM_MARGIN_START, S_TRIM_MARGIN_WAIT, S_TRIM_LOW_START, S_TRIM_LOW_WAIT,
    S_TRIM_HIGH_START, S_TRIM_HIGH_WAIT, S_TRIM_NEXT, S_DAC_START, S_DAC_WAIT, S_EXIT
  } step_t;

  step_t              sequence_step;
  logic [3:0]         phase;
  logic [31:0]        phase_timer, lock_timer, phase_limit;
  logic               top_measure_start;
  logic [1:0]         sampler;        // sampler being calibrated or centred
  logic [1:0]         tap;            // 0 PRE, 1 C1, 2 C2, 3 C3
  logic [3:0]         hold;           // taps held, taken at START
  logic               second_gain;
  logic [3:0]         pass, rounds;
  logic               pass_changed;
  logic [2:0]         ctle_index, ctle_best;
  logic signed [17:0] ctle_best_errors;
  logic [4:0]         margin_early, margin_main;
  logic               margin_early_known, margin_main_known;
  logic signed [7:0]  tap_start, edge_high, edge_low;
  logic signed [17:0] tap_threshold;
  logic signed [7:0]  tap_origin;     // the tap's code when its turn began
  logic               refine;         // its run reached an end code: edges searched again at the eye
  logic               refine_high;    // that end is the top of the range
  logic               eye_open;       // the last margin search found an eye at no margin
  logic signed [7:0]  backoff_centre; // middle of the run below the eye
  logic               eye_at_top;     // the eye reached the top of the margin range
  logic               count_inner;    // the count above the eye is at the run's middle, not its end
  logic signed [17:0] end_errors;     // counts one margin step above the eye: at the end code,
  logic signed [17:0] inner_errors;   // and at the middle of the run at the eye
  logic signed [7:0]  last_low [4];   // each tap's run below the eye in the last pass,
  logic signed [7:0]  last_high [4];
  logic [4:0]         last_margin [4]; // and the margin it was found at
  logic [3:0]         last_known;
  logic               from_last;      // this run's margin is the last pass's: its edges start there
  logic               taps_off;
  logic               fail_pending;
  logic [1:0]         fail_cause;
  logic [2:0]         fail_detail;
  logic [11:0]        path_bits;      // bits one path gives in a window
  logic [3:0]         tap_var;
  logic               tap_held;
  logic [4:0]         trim_margin_start;
  logic [5:0]         trim_margin_step;
  logic [4:0]         above_result;
  logic signed [7:0]  trim_now;

  assign measure_start = top_measure_start || probe_write;
  assign path_bits     = 12'(count_words[7:1]) << 3;

  assign tap_var  = VAR_PRE + 4'(tap);
  assign from_last = !refine && last_known[tap] && last_margin[tap] == 5'(code_of(trial, VAR_MARGIN));
  assign tap_held = hold[tap];
  assign trim_now = code_of(trial, 4'(sampler));

  // A search ends at the last code where its predicate holds. For a margin search that is the
  // largest margin counting no more than the threshold: the eye, in margin steps. above_result
  // is the code after it, held in range.
  logic [4:0] margin_eye, margin_run;

  always_comb begin
    if (engine_result >= engine_hi) above_result = 5'(engine_hi);
    else                            above_result = 5'(engine_result + 8'sd1);
    margin_eye = (engine_result < 8'sd0) ? 5'd0 : 5'(engine_result);
    margin_run = (engine_result < 8'sd0 || engine_result < 8'(margin_backoff)) ? 5'd0
               : 5'(engine_result - 8'(margin_backoff));
  end

  // A margin over the second half adds to the offset codes; held below margin_top it never
  // saturates, so that a margin pushes a path as far each way
  always_comb begin
    logic signed [7:0] magnitude_even, magnitude_odd;
    magnitude_even = (dac_even < 8'sd0) ? -dac_even : dac_even;
    magnitude_odd  = (dac_odd < 8'sd0) ? -dac_odd : dac_odd;
    margin_top     = 8'sd31 - ((magnitude_even > magnitude_odd) ? magnitude_even : magnitude_odd);
  end

  // results of the searches
  logic signed [7:0] offset_code, dac_code, run_centre, trim_from, trim_code, trim_retry;
  logic signed [7:0] run_low, run_high, clamped_low, clamped_high;
  logic [2:0]        ctle_winner;
  logic              tap_moved, edges_in_range;
  logic signed [7:0] tap_lo, tap_hi, tap_end, refine_from, refine_end, tap_value;
  logic              reaches, at_end, take_end;

  always_comb begin
    // of the two codes around one half, the one nearer
    if (engine_result == -8'sd1)
      offset_code = 8'sd0;
    else if (engine_clip)
      offset_code = engine_result;
    else if (18'(path_bits >> 1) - metric_inner <= metric_outer - 18'(path_bits >> 1))
      offset_code = engine_result;
    else
      offset_code = engine_result + 8'sd1;

    // the same over the offset DAC's signed range; holding nowhere, its lowest code
    if (engine_result < -8'sd31)
      dac_code = -8'sd31;
    else if (engine_clip)
      dac_code = engine_result;
    else if (18'(path_bits >> 1) - metric_inner <= metric_outer - 18'(path_bits >> 1))
      dac_code = engine_result;
    else
      dac_code = engine_result + 8'sd1;

    ctle_winner = (metric < ctle_best_errors) ? ctle_index : ctle_best;

    run_centre = 8'((9'(edge_low) + 9'(edge_high)) >>> 1);

    // A run that reaches an end code is searched again at the eye from a code inside it (review T3).
    // The end is taken when that run still reaches it, the eye is open, and one margin step above
    // the eye the end counts no more than the middle of that run (a margin step is coarser than
    // the eye's change over a few codes); otherwise the middle of the run at the eye.
    tap_lo      = (tap >= 2'd2) ? -8'sd31 : 8'sd0;
    tap_hi      = (tap >= 2'd2) ? 8'sd31 : 8'sd63;
    tap_end     = (edge_high == tap_hi) ? tap_hi : tap_lo;
    reaches     = (edge_low == tap_lo) != (edge_high == tap_hi);
    refine_from = (tap_start == tap_end) ? run_centre : tap_start;
    refine_end  = refine_high ? tap_hi : tap_lo;
    at_end      = refine_high ? (edge_high == tap_hi) : (edge_low == tap_lo);
    take_end    = eye_open && at_end && (eye_at_top || end_errors <= inner_errors);
    if (!refine)        tap_value = run_centre;
    else if (!eye_open) tap_value = backoff_centre;
    else if (take_end)  tap_value = refine_end;
    else                tap_value = run_centre;
    tap_moved  = !tap_held &&
                 ((tap_value - tap_origin > 8'sd1) || (tap_value - tap_origin < -8'sd1));

    trim_from      = (edge_low >= 8'sd31) ? 8'sd31 : edge_low + 8'sd1;
    run_low        = edge_low + 8'sd1;
    run_high       = edge_high;
    edges_in_range = (edge_low >= 8'sd0) && (edge_low < 8'sd31) && (edge_high < 8'sd31);
    trim_code      = edges_in_range ? 8'((9'(run_low) + 9'(run_high)) >>> 1)
                                    : {3'b000, offset_trims[5 * sampler +: 5]};
    clamped_low    = (run_low < 8'sd0) ? 8'sd0 : run_low;
    clamped_high   = (run_high > 8'sd31) ? 8'sd31 : run_high;
    if (clamped_high < clamped_low) clamped_high = clamped_low;
    trim_retry     = 8'((9'(clamped_low) + 9'(clamped_high)) >>> 1);
  end

  always_comb
    case (phase)
      ST_OFFSET:      phase_limit = timeout_offset;
      ST_CTLE_GAIN:   phase_limit = timeout_ctle_gain;
      ST_OFFSET_GAIN: phase_limit = timeout_offset_gain;
      ST_TAPS:        phase_limit = timeout_taps;
      ST_TRIM_CENTER: phase_limit = timeout_trim_center;
      default:        phase_limit = 32'hffff_ffff;
    endcase

  // a path whose taps were all held has no eye measured yet: its margin search starts mid-range
  always_comb
    if (sampler[1] ? margin_early_known : margin_main_known) begin
      trim_margin_start = sampler[1] ? margin_early : margin_main;
      trim_margin_step  = 6'd1;
    end else begin
      trim_margin_start = 5'd16;
      trim_margin_step  = 6'd8;
    end

  logic running;
  assign running = (sequence_step != S_IDLE) && (sequence_step != S_EXIT);

  // the engine counts the predicate on the trial codes with one variable moved
  task automatic search(input logic [3:0] variable, input logic automatic_direction,
                        input logic downwards, input logic known,
                        input logic signed [7:0] x0, input logic [5:0] first_step,
                        input logic signed [7:0] low, input logic signed [7:0] high,
                        input logic [2:0] metric_kind, input logic signed [17:0] reference);
    engine_start     <= 1'b1;
    engine_var       <= variable;
    engine_auto      <= automatic_direction;
    engine_down      <= downwards;
    engine_known     <= known;
    engine_x0        <= x0;
    engine_step0     <= first_step;
    engine_lo        <= low;
    engine_hi        <= high;
    metric_select    <= metric_kind;
    engine_reference <= reference;
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sequence_step      <= S_IDLE;
      phase              <= ST_IDLE;
      phase_timer        <= '0;
      lock_timer         <= '0;
      trial              <= '0;
      best               <= '0;
      offset_trims       <= '0;
      busy               <= 1'b0;
      best_write         <= 1'b0;
      done               <= 1'b0;
      fail               <= 1'b0;
      cause              <= CAUSE_NONE;
      detail             <= '0;
      trim_clipped       <= '0;
      training_words     <= '0;
      resync             <= 1'b0;
      abort              <= 1'b0;
      top_measure_start  <= 1'b0;
      engine_start       <= 1'b0;
      engine_var         <= '0;
      engine_auto        <= 1'b0;
      engine_down        <= 1'b0;
      engine_known       <= 1'b0;
      engine_x0          <= '0;
      engine_step0       <= '0;
      engine_lo          <= '0;
      engine_hi          <= '0;
      engine_reference   <= '0;
      metric_select      <= METRIC_ONES_PATH;
      margin_mode        <= MARGIN_OFF;
      path               <= 1'b0;
      margin_window      <= 2'b00;
      dac_done           <= 2'b00;
      cal                <= 1'b0;
      sel                <= 1'b0;
      taps_off           <= 1'b0;
      sampler            <= '0;
      tap                <= '0;
      hold               <= '0;
      second_gain        <= 1'b0;
      pass               <= '0;
      rounds             <= '0;
      pass_changed       <= 1'b0;
      ctle_index         <= '0;
      ctle_best          <= '0;
      ctle_best_errors   <= '0;
      margin_early       <= '0;
      margin_main        <= '0;
      margin_early_known <= 1'b0;
      margin_main_known  <= 1'b0;
      tap_start          <= '0;
      edge_high           <= '0;
      edge_low           <= '0;
      tap_threshold      <= '0;
      tap_origin         <= '0;
      refine             <= 1'b0;
      refine_high        <= 1'b0;
      eye_open           <= 1'b0;
      backoff_centre     <= '0;
      eye_at_top         <= 1'b0;
      count_inner        <= 1'b0;
      end_errors         <= '0;
      inner_errors       <= '0;
      last_known         <= '0;
      for (int k = 0; k < 4; k++) begin
        last_low[k]    <= '0;
        last_high[k]   <= '0;
        last_margin[k] <= '0;
      end
      fail_pending       <= 1'b0;
      fail_cause         <= CAUSE_NONE;
      fail_detail        <= '0;
    end else begin
      engine_start      <= 1'b0;
      top_measure_start <= 1'b0;
      resync            <= 1'b0;
      abort             <= 1'b0;

      if (probe_write) trial <= with_code(trial, engine_var, probe);

      if (running) phase_timer <= phase_timer + 32'd1;
      if (running && phase >= ST_TAPS && phase <= ST_TRIM_CENTER)
        training_words <= training_words + 32'd2;

      // time-out of the current state
      if (running && phase_timer >= phase_limit) begin
        abort         <= 1'b1;
        fail_pending  <= 1'b1;
        fail_cause    <= CAUSE_TIMEOUT;
        fail_detail   <= phase[2:0];
        sequence_step <= S_EXIT;
      end else case (sequence_step)

        S_IDLE:
          if (start) begin
            trial <= {signed_of(init_mgo), signed_of(init_mge), 5'd0, 5'd0,
                      signed_of(init_c3), signed_of(init_c2), init_c1, init_pre,
                      CTLE_START, GAIN_START, init_trims};
            best  <= {signed_of(init_mgo), signed_of(init_mge), 5'd0, 5'd0,
                      signed_of(init_c3), signed_of(init_c2), init_c1, init_pre,
                      CTLE_START, GAIN_START, init_trims};
            dac_done           <= 2'b00;
            hold               <= init_hold;
            busy               <= 1'b1;
            best_write         <= 1'b1;
            done               <= 1'b0;
            fail               <= 1'b0;
            cause              <= CAUSE_NONE;
            detail             <= '0;
            trim_clipped       <= '0;
            training_words     <= '0;
            fail_pending       <= 1'b0;
            margin_early_known <= 1'b0;
            margin_main_known  <= 1'b0;
            last_known         <= '0;
            second_gain        <= 1'b0;
            phase              <= ST_OFFSET;
            phase_timer        <= '0;
            sampler            <= '0;
            sequence_step      <= S_OFFSET_START;
          end

        // OFFSET and OFFSET_GAIN: inputs shorted, taps differentially zero, no margin; the
        // summers' offset codes stay on over the second half of the window
        S_OFFSET_START: begin
          cal         <= 1'b1;
          taps_off    <= 1'b1;
          margin_mode <= MARGIN_OFF;
          margin_window <= 2'b00;
          sel         <= sampler[1];
          path        <= sampler[0];
          search(4'(sampler), 1'b1, 1'b0, 1'b0, 8'sd16, 6'd8, 8'sd0, 8'sd31,
                 METRIC_ONES_PATH, 18'(path_bits >> 1));
          sequence_step <= S_OFFSET_WAIT;
        end

        S_OFFSET_WAIT:
          if (engine_done) begin
            // A main sampler whose trim ends at an end code has the rest of its offset taken by
            // its summer's offset code (review S2), with the trim held three codes from that end:
            // room for TRIM_CENTER, and as small an offset code as that leaves, since the code and
            // the main margin share the DAC's range. Then the trim is searched again. A code at
            // an end whose count is still one-sided cannot reach the offset: at an early sampler,
            // or at a main one whose offset code was searched in this pass, that is a failure.
            if ((offset_code == 8'sd31 || offset_code == 8'sd0) &&
                !sampler[1] && !dac_done[sampler[0]]) begin
              dac_done[sampler[0]] <= 1'b1;
              trial         <= with_code(trial, 4'(sampler), (offset_code == 8'sd31) ? 8'sd28 : 8'sd3);
              sequence_step <= S_DAC_START;
            end else if (engine_clip && engine_result == 8'sd31 && metric_inner <= 18'(one_sided) ||
                engine_clip && engine_result == -8'sd1 &&
                metric_outer >= 18'(path_bits) - 18'(one_sided)) begin
              fail_pending  <= 1'b1;
              fail_cause    <= CAUSE_OFFSET_RANGE;
              fail_detail   <= {1'b0, sampler};
              sequence_step <= S_EXIT;
            end else begin
              trial        <= with_code(trial, 4'(sampler), offset_code);
              best         <= with_code(best, 4'(sampler), offset_code);
              offset_trims[5 * sampler +: 5] <= offset_code[4:0];
              sampler <= sampler + 2'd1;
              if (sampler != 2'd3) begin
                sequence_step <= S_OFFSET_START;
              end else if (phase == ST_OFFSET) begin
                phase         <= ST_CTLE_GAIN;
                phase_timer   <= '0;
                sequence_step <= S_LOCK_START;
              end else begin
                phase         <= ST_TAPS;
                phase_timer   <= '0;
                pass          <= '0;
                tap           <= '0;
                pass_changed  <= 1'b0;
                sequence_step <= S_TAP_MARGIN_START;
              end
            end
          end

        // the path's offset code on its main sampler's ones count, trim held, second half only
        S_DAC_START: begin
          sel  <= 1'b0;
          path <= sampler[0];
          search(sampler[0] ? VAR_DAC_O : VAR_DAC_E, 1'b1, 1'b0, 1'b0,
                 code_of(trial, sampler[0] ? VAR_DAC_O : VAR_DAC_E), 6'd4, -8'sd31, 8'sd31,
                 METRIC_ONES_PATH, 18'(path_bits >> 1));
          sequence_step <= S_DAC_WAIT;
        end

        S_DAC_WAIT:
          if (engine_done) begin
            trial         <= with_code(trial, sampler[0] ? VAR_DAC_O : VAR_DAC_E, dac_code);
            best          <= with_code(best, sampler[0] ? VAR_DAC_O : VAR_DAC_E, dac_code);
            sequence_step <= S_OFFSET_START;
          end

        // CTLE_GAIN: data mode, taps zero; the checker locks first
        S_LOCK_START: begin
          cal           <= 1'b0;
          sel           <= 1'b0;
          resync        <= 1'b1;
          lock_timer    <= '0;
          sequence_step <= S_LOCK_WAIT;
        end

        S_LOCK_WAIT:
          if (locked) begin
            sequence_step <= S_GAIN_START;
          end else if (lock_timer >= timeout_lock) begin
            fail_pending  <= 1'b1;
            fail_cause    <= CAUSE_NO_LOCK;
            fail_detail   <= phase[2:0];
            sequence_step <= S_EXIT;
          end else begin
            lock_timer <= lock_timer + 32'd1;
          end

        // GAIN: the lowest code at which the longest runs of ones still read one with the
        // margin at the level target pushing towards zero
        S_GAIN_START: begin
          margin_mode <= MARGIN_LEVEL;
          margin_window <= 2'b11;
          trial       <= with_code(trial, VAR_MARGIN, 8'(level_margin));
          search(VAR_GAIN, 1'b1, 1'b0, 1'b0, code_of(trial, VAR_GAIN), 6'd4, 8'sd0, 8'sd31,
                 METRIC_ONES_BOTH, 18'(level_ones) - 18'sd1);
          sequence_step <= S_GAIN_WAIT;
        end

        S_GAIN_WAIT:
          if (engine_done) begin
            trial <= with_code(trial, VAR_GAIN, 8'(above_result));
            best  <= with_code(best, VAR_GAIN, 8'(above_result));
            if (second_gain) begin
              phase         <= ST_OFFSET_GAIN;
              phase_timer   <= '0;
              sampler       <= '0;
              dac_done      <= 2'b00;
              sequence_step <= S_OFFSET_START;
            end else begin
              sequence_step <= S_CTLE_MARGIN_START;
            end
          end

        // CTLE: the first margin above the eye at the current code, then every code counted at
        // that margin
        S_CTLE_MARGIN_START: begin
          margin_mode <= MARGIN_SPLIT;
          margin_window <= 2'b10;
          search(VAR_MARGIN, 1'b1, 1'b0, 1'b0, (margin_top < 8'sd16) ? margin_top : 8'sd16, 6'd8,
                 8'sd0, margin_top, METRIC_ERRORS, 18'(error_threshold));
          sequence_step <= S_CTLE_MARGIN_WAIT;
        end

        S_CTLE_MARGIN_WAIT:
          if (engine_done) begin
            trial            <= with_code(trial, VAR_MARGIN, 8'(above_result));
            ctle_index       <= '0;
            ctle_best        <= '0;
            ctle_best_errors <= 18'h1ffff;
            sequence_step    <= S_CTLE_COUNT_START;
          end

        S_CTLE_COUNT_START: begin
          trial             <= with_code(trial, VAR_CTLE, 8'(ctle_index));
          metric_select     <= METRIC_ERRORS;
          top_measure_start <= 1'b1;
          sequence_step     <= S_CTLE_COUNT_WAIT;
        end

        S_CTLE_COUNT_WAIT:
          if (measure_done) begin
            if (metric < ctle_best_errors) begin
              ctle_best        <= ctle_index;
              ctle_best_errors <= metric;
            end
            ctle_index <= ctle_index + 3'd1;
            if (ctle_index != 3'd7) begin
              sequence_step <= S_CTLE_COUNT_START;
            end else begin
              trial         <= with_code(trial, VAR_CTLE, 8'(ctle_winner));
              best          <= with_code(best, VAR_CTLE, 8'(ctle_winner));
              second_gain   <= 1'b1;
              sequence_step <= S_GAIN_START;
            end
          end

        // TAPS: for each tap, the eye at the current code in margin steps (the largest margin
        // counting no more than the error threshold), then, the backoff below it, the two edges
        // of the run of codes that still count no more; the tap goes to the middle of the run,
        // or, for a run that reaches an end code, as S_TAP_RUN decides. A held tap is passed over
        // with its code as it stands.
        S_TAP_MARGIN_START: begin
          cal         <= 1'b0;
          taps_off    <= 1'b0;
          margin_mode <= MARGIN_SPLIT;
          if (tap_held) begin
            sequence_step <= S_TAP_NEXT;
          end else begin
            sel       <= (tap == 2'd0);
            margin_window <= (tap == 2'd0) ? 2'b01 : 2'b10;
            tap_start <= code_of(trial, tap_var);
            if (!refine) tap_origin <= code_of(trial, tap_var);
            if (tap == 2'd0)
              search(VAR_MARGIN, 1'b1, 1'b0, 1'b0,
                     margin_early_known ? 8'(margin_early) : 8'sd16,
                     margin_early_known ? 6'd1 : 6'd8, 8'sd0, 8'sd31,
                     METRIC_ERRORS, 18'(error_threshold));
            else
              search(VAR_MARGIN, 1'b1, 1'b0, 1'b0,
                     margin_main_known ? 8'(margin_main)
                                       : ((margin_top < 8'sd16) ? margin_top : 8'sd16),
                     margin_main_known ? 6'd1 : 6'd8, 8'sd0, margin_top,
                     METRIC_ERRORS, 18'(error_threshold));
            sequence_step <= S_TAP_MARGIN_WAIT;
          end
        end

        // Below the eye, the run is every code whose eye is within the backoff of the current
        // one's, so its middle is the peak whatever side the current code is on. With the eye
        // closed at no margin, the run is every code counting no more than the current one.
        // Searching a run again, the margin stays at the eye.
        S_TAP_MARGIN_WAIT:
          if (engine_done) begin
            trial <= with_code(trial, VAR_MARGIN, 8'(refine ? margin_eye : margin_run));
            if (engine_result >= 8'sd0) tap_threshold <= 18'(error_threshold);
            else tap_threshold <= metric_outer + (metric_outer >>> 2) + 18'(error_threshold);
            eye_open   <= (engine_result >= 8'sd0);
            eye_at_top <= engine_clip && (engine_result >= 8'sd0);
            if (tap == 2'd0) begin
              margin_early       <= margin_eye;
              margin_early_known <= 1'b1;
            end else begin
              margin_main        <= margin_eye;
              margin_main_known  <= 1'b1;
            end
            if (refine && engine_result < 8'sd0) sequence_step <= S_TAP_NEXT;
            else                                 sequence_step <= S_TAP_UP_START;
          end

        // Each edge is searched outwards from the current code, or from where the last pass found
        // it at the same margin, when it lies on that side of the current code
        S_TAP_UP_START: begin
          if (from_last && last_high[tap] > tap_start)
            search(tap_var, 1'b1, 1'b0, 1'b0, last_high[tap], 6'd1, tap_start + 8'sd1, tap_hi,
                   METRIC_ERRORS, tap_threshold);
          else
            search(tap_var, 1'b0, 1'b0, 1'b1, tap_start, 6'd1, tap_lo, tap_hi,
                   METRIC_ERRORS, tap_threshold);
          sequence_step <= S_TAP_UP_WAIT;
        end

        S_TAP_UP_WAIT:
          if (engine_done) begin
            edge_high     <= engine_result;
            trial         <= with_code(trial, tap_var, tap_start);
            sequence_step <= S_TAP_DOWN_START;
          end

        S_TAP_DOWN_START: begin
          if (from_last && last_low[tap] < tap_start)
            search(tap_var, 1'b1, 1'b1, 1'b0, last_low[tap], 6'd1, tap_lo, tap_start - 8'sd1,
                   METRIC_ERRORS, tap_threshold);
          else
            search(tap_var, 1'b0, 1'b1, 1'b1, tap_start, 6'd1, tap_lo, tap_hi,
                   METRIC_ERRORS, tap_threshold);
          sequence_step <= S_TAP_DOWN_WAIT;
        end

        S_TAP_DOWN_WAIT:
          if (engine_done) begin
            edge_low      <= engine_result;
            sequence_step <= S_TAP_RUN;
          end

        // A run below the eye that reaches one end code, with the eye open, is searched again at
        // the eye, from the current code or, when that is the end itself, from the run's middle,
        // whose eye is found first
        S_TAP_RUN:
          if (refine) begin
            count_inner <= 1'b0;
            if (eye_open && at_end && !eye_at_top && run_centre != refine_end)
              sequence_step <= S_TAP_END_START;
            else
              sequence_step <= S_TAP_NEXT;
          end else if (!eye_open || !reaches || refine_from == tap_end) begin
            last_low[tap]    <= edge_low;
            last_high[tap]   <= edge_high;
            last_margin[tap] <= 5'(code_of(trial, VAR_MARGIN));
            last_known[tap]  <= 1'b1;
            sequence_step   <= S_TAP_NEXT;
          end else begin
            last_low[tap]    <= edge_low;
            last_high[tap]   <= edge_high;
            last_margin[tap] <= 5'(code_of(trial, VAR_MARGIN));
            last_known[tap]  <= 1'b1;
            refine         <= 1'b1;
            refine_high    <= (tap_end == tap_hi);
            backoff_centre <= run_centre;
            tap_threshold  <= 18'(error_threshold);
            if (refine_from != tap_start) begin
              trial         <= with_code(trial, tap_var, refine_from);
              sequence_step <= S_TAP_MARGIN_START;
            end else begin
              trial         <= with_code(with_code(trial, tap_var, tap_start), VAR_MARGIN,
                                         8'((tap == 2'd0) ? margin_early : margin_main));
              sequence_step <= S_TAP_UP_START;
            end
          end

        // the end code, then the middle of the run at the eye, one margin step above the eye
        S_TAP_END_START: begin
          trial             <= with_code(with_code(trial, tap_var, count_inner ? run_centre : refine_end),
                                         VAR_MARGIN,
                                         8'((tap == 2'd0) ? margin_early : margin_main) + 8'sd1);
          metric_select     <= METRIC_ERRORS;
          top_measure_start <= 1'b1;
          sequence_step     <= S_TAP_END_WAIT;
        end

        S_TAP_END_WAIT:
          if (measure_done) begin
            if (count_inner) begin
              inner_errors  <= metric;
              sequence_step <= S_TAP_NEXT;
            end else begin
              end_errors    <= metric;
              count_inner   <= 1'b1;
              sequence_step <= S_TAP_END_START;
            end
          end

        S_TAP_NEXT: begin
          if (!tap_held) begin
            trial <= with_code(trial, tap_var, tap_value);
            best  <= with_code(best, tap_var, tap_value);
          end
          refine <= 1'b0;
          if (tap_moved) pass_changed <= 1'b1;
          tap <= tap + 2'd1;
          if (tap != 2'd3) begin
            sequence_step <= S_TAP_MARGIN_START;
          end else if ((pass_changed || tap_moved) &&
                       pass + 4'd1 < pass_limit) begin
            pass          <= pass + 4'd1;
            pass_changed  <= 1'b0;
            sequence_step <= S_TAP_MARGIN_START;
          end else begin
            phase         <= ST_TRIM_CENTER;
            phase_timer   <= '0;
            sampler       <= '0;
            rounds        <= '0;
            sequence_step <= S_TRIM_MARGIN_START;
          end
        end

        // TRIM_CENTER: margin pushed each way in turn on one path; the run where neither
        // way's errors outweigh the other's is the least-error run, and its middle is taken
        // only when both of its edges lie within the code range
        S_TRIM_MARGIN_START: begin
          margin_mode <= MARGIN_PATH;
          path        <= sampler[0];
          sel         <= sampler[1];
          margin_window <= sampler[1] ? 2'b01 : 2'b10;
          search(VAR_MARGIN, 1'b1, 1'b0, 1'b0,
                 (!sampler[1] && 8'(trim_margin_start) > margin_top) ? margin_top
                                                                     : 8'(trim_margin_start),
                 trim_margin_step, 8'sd0, sampler[1] ? 8'sd31 : margin_top,
                 METRIC_PATH_SUM, 18'(error_threshold));
          sequence_step <= S_TRIM_MARGIN_WAIT;
        end

        S_TRIM_MARGIN_WAIT:
          if (engine_done) begin
            trial         <= with_code(trial, VAR_MARGIN, 8'(above_result));
            sequence_step <= S_TRIM_LOW_START;
          end

        S_TRIM_LOW_START: begin
          search(4'(sampler), 1'b1, 1'b0, 1'b0, trim_now, 6'd2, 8'sd0, 8'sd31,
                 METRIC_PATH_DIFF, -18'(error_threshold) - 18'sd1);
          sequence_step <= S_TRIM_LOW_WAIT;
        end

        S_TRIM_LOW_WAIT:
          if (engine_done) begin
            edge_low      <= engine_result;
            sequence_step <= S_TRIM_HIGH_START;
          end

        S_TRIM_HIGH_START: begin
          search(4'(sampler), 1'b1, 1'b0, 1'b0, trim_from, 6'd1, 8'sd0, 8'sd31,
                 METRIC_PATH_DIFF, 18'(error_threshold));
          sequence_step <= S_TRIM_HIGH_WAIT;
        end

        S_TRIM_HIGH_WAIT:
          if (engine_done) begin
            edge_high     <= engine_result;
            sequence_step <= S_TRIM_NEXT;
          end

        S_TRIM_NEXT: begin
          if (edges_in_range || rounds + 4'd1 >= round_limit) begin
            trial <= with_code(with_code(trial, 4'(sampler), trim_code), VAR_MARGIN, 8'sd0);
            best  <= with_code(best, 4'(sampler), trim_code);
            if (!edges_in_range) trim_clipped[sampler] <= 1'b1;
            rounds  <= '0;
            sampler <= sampler + 2'd1;
            if (sampler != 2'd3) begin
              sequence_step <= S_TRIM_MARGIN_START;
            end else begin
              fail_pending  <= 1'b0;
              sequence_step <= S_EXIT;
            end
          end else begin
            // recount from the middle of the part of the run within the range
            trial         <= with_code(trial, 4'(sampler), trim_retry);
            rounds        <= rounds + 4'd1;
            sequence_step <= S_TRIM_MARGIN_START;
          end
        end

        // every exit: best codes to the registers, inputs open, main samplers selected
        S_EXIT: begin
          abort       <= 1'b1;
          cal         <= 1'b0;
          sel         <= 1'b0;
          margin_window <= 2'b00;
          margin_mode <= MARGIN_OFF;
          taps_off    <= 1'b0;
          busy        <= 1'b0;
          best_write  <= 1'b0;
          done        <= !fail_pending;
          fail        <= fail_pending;
          cause       <= fail_pending ? fail_cause : CAUSE_NONE;
          detail      <= fail_pending ? fail_detail : 3'd0;
          phase       <= fail_pending ? ST_FAIL : ST_DONE;
          sequence_step <= S_IDLE;
        end

        default: sequence_step <= S_IDLE;
      endcase
    end

  // ---------------------------------------------------------------------------------------
  // Lane codes while busy
  // ---------------------------------------------------------------------------------------
  logic signed [7:0] margin_value, margin_even, margin_odd;
  logic signed [7:0] pin_even, pin_odd;
  logic              has_offset, best_has_offset;

  assign margin_value    = code_of(trial, VAR_MARGIN);
  assign dac_even        = code_of(trial, VAR_DAC_E);
  assign dac_odd         = code_of(trial, VAR_DAC_O);
  assign has_offset      = (dac_even != 8'sd0) || (dac_odd != 8'sd0);
  assign best_has_offset = (code_of(best, VAR_DAC_E) != 8'sd0) || (code_of(best, VAR_DAC_O) != 8'sd0);

  function automatic logic signed [7:0] saturated(input logic signed [7:0] value);
    if (value > 8'sd31)  return 8'sd31;
    if (value < -8'sd31) return -8'sd31;
    return value;
  endfunction

  always_comb begin
    case (margin_mode)
      MARGIN_SPLIT: begin margin_even = margin_value;  margin_odd = -margin_value; end
      MARGIN_LEVEL: begin margin_even = -margin_value; margin_odd = -margin_value; end
      MARGIN_PATH: begin
        margin_even = (path == 1'b0) ? (second_window ? -margin_value : margin_value) : 8'sd0;
        margin_odd  = (path == 1'b1) ? (second_window ? -margin_value : margin_value) : 8'sd0;
      end
      default:     begin margin_even = 8'sd0;         margin_odd = 8'sd0; end
    endcase

    // The offset codes act over the second half. A margin over the second half adds to them; over
    // the whole window (GAIN's level) half of each offset code goes with it, as the second half
    // gives about half of the whole window's charge at the main instant; a margin over the first
    // half alone (the early counts) leaves them off, so the early samplers see what OFFSET saw.
    case (margin_window)
      2'b00:   begin pin_even = dac_even; pin_odd = dac_odd;
                     mw = has_offset ? 2'b10 : 2'b00; end
      2'b10:   begin pin_even = saturated(dac_even + margin_even);
                     pin_odd  = saturated(dac_odd + margin_odd);   mw = 2'b10; end
      2'b11:   begin pin_even = saturated((dac_even >>> 1) + margin_even);
                     pin_odd  = saturated((dac_odd >>> 1) + margin_odd); mw = 2'b11; end
      default: begin pin_even = margin_even; pin_odd = margin_odd; mw = 2'b01; end
    endcase
  end

  assign ctle  = trial[27:25];
  assign gain  = trial[24:20];
  assign pre   = taps_off ? 6'd0 : trial[33:28];
  assign c1    = taps_off ? 6'd0 : trial[39:34];
  assign c2    = taps_off ? 6'd0 : sign_magnitude(code_of(trial, VAR_C2));
  assign c3    = taps_off ? 6'd0 : sign_magnitude(code_of(trial, VAR_C3));
  assign trims = trial[19:0];
  assign mge   = sign_magnitude(pin_even);
  assign mgo   = sign_magnitude(pin_odd);

  assign best_ctle  = best[27:25];
  assign best_gain  = best[24:20];
  assign best_pre   = best[33:28];
  assign best_c1    = best[39:34];
  assign best_c2    = sign_magnitude(code_of(best, VAR_C2));
  assign best_c3    = sign_magnitude(code_of(best, VAR_C3));
  assign best_trims = best[19:0];
  assign best_mge   = sign_magnitude(code_of(best, VAR_DAC_E));
  assign best_mgo   = sign_magnitude(code_of(best, VAR_DAC_O));
  assign best_mw    = best_has_offset ? 2'b10 : 2'b00;
  assign state      = phase;

endmodule
