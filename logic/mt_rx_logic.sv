`timescale 1ns/1ps
// Receiver logic: gearbox, PRBS7 generator and checker, register block and training sequencer.
// The APB bus runs on clk125, which this block derives from WCLK and drives out. The lane's
// codes come from the sequencer while it trains and from the code registers otherwise.
module mt_rx_logic (
  input  logic        WCLK,
  input  logic        rst_n,
  input  logic [7:0]  DOUT,

  output logic        clk125,
  input  logic        PSEL,
  input  logic        PENABLE,
  input  logic        PWRITE,
  input  logic [7:0]  PADDR,
  input  logic [31:0] PWDATA,
  output logic [31:0] PRDATA,
  output logic        PREADY,
  output logic        PSLVERR,

  output logic [2:0]  CTLE,
  output logic [4:0]  GAIN,
  output logic        CAL,
  output logic [5:0]  PRE,
  output logic [5:0]  C1,
  output logic [4:0]  C2,
  output logic [4:0]  C3,
  output logic        S2,
  output logic        S3,
  output logic [4:0]  TME,
  output logic [4:0]  TEE,
  output logic [4:0]  TMO,
  output logic [4:0]  TEO,
  output logic        SEL,
  output logic [5:0]  MGE,
  output logic [5:0]  MGO,
  output logic [1:0]  MW,

  output logic        busy,
  output logic        done,
  output logic        fail,
  output logic        locked
);

  logic        rst125_n;
  logic [15:0] lane_data, prbs_data, checker_data;

  // control and settings
  logic        automatic_mode, start, loopback, resync_software, total_clear;
  logic [7:0]  settle_words, count_words, level_ones, error_threshold, one_sided;
  logic [4:0]  level_margin;
  logic [3:0]  pass_limit, round_limit, margin_backoff, tap_hold;
  logic [31:0] timeout_offset, timeout_ctle_gain, timeout_offset_gain, timeout_taps;
  logic [31:0] timeout_trim_center, timeout_lock;

  // code registers
  logic [2:0]  reg_ctle;
  logic [4:0]  reg_gain;
  logic        reg_cal, reg_sel;
  logic [5:0]  reg_pre, reg_c1, reg_c2, reg_c3, reg_mge, reg_mgo;
  logic [19:0] reg_trims;
  logic [1:0]  reg_mw;

  // sequencer
  logic        seq_busy, seq_resync, window_clear, window_enable, best_write;
  logic [2:0]  seq_ctle, best_ctle;
  logic [4:0]  seq_gain, best_gain;
  logic [5:0]  seq_pre, seq_c1, seq_c2, seq_c3, seq_mge, seq_mgo;
  logic [5:0]  best_pre, best_c1, best_c2, best_c3, best_mge, best_mgo;
  logic [1:0]  best_mw;
  logic [19:0] seq_trims, best_trims;
  logic [1:0]  seq_mw;
  logic        seq_cal, seq_sel;
  logic [3:0]  seq_state, trim_clipped;
  logic [1:0]  cause;
  logic [2:0]  detail;
  logic [31:0] training_words;

  // checker
  logic [15:0] window_errors_even, window_errors_odd, window_ones_even, window_ones_odd;
  logic [31:0] total_errors, total_words;

  mt_gearbox u_gearbox (
    .wclk(WCLK), .rst_n(rst_n), .dout(DOUT),
    .clk125(clk125), .rst125_n(rst125_n), .data(lane_data)
  );

  mt_prbs7_gen u_generator (
    .clk(clk125), .rst_n(rst125_n), .enable(loopback), .data(prbs_data)
  );

  assign checker_data = loopback ? prbs_data : lane_data;

  mt_prbs7_chk u_checker (
    .clk(clk125), .rst_n(rst125_n), .data(checker_data),
    .resync(seq_resync || resync_software),
    .window_clear(window_clear), .window_enable(window_enable), .total_clear(total_clear),
    .locked(locked),
    .window_errors_even(window_errors_even), .window_errors_odd(window_errors_odd),
    .window_ones_even(window_ones_even), .window_ones_odd(window_ones_odd),
    .total_errors(total_errors), .total_words(total_words)
  );

  mt_regs u_regs (
    .clk(clk125), .rst_n(rst125_n),
    .psel(PSEL), .penable(PENABLE), .pwrite(PWRITE), .paddr(PADDR), .pwdata(PWDATA),
    .prdata(PRDATA), .pready(PREADY), .pslverr(PSLVERR),
    .automatic_mode(automatic_mode), .start(start), .loopback(loopback),
    .resync(resync_software), .total_clear(total_clear),
    .ctle(reg_ctle), .gain(reg_gain), .cal(reg_cal), .sel(reg_sel),
    .pre(reg_pre), .c1(reg_c1), .c2(reg_c2), .c3(reg_c3), .trims(reg_trims),
    .mge(reg_mge), .mgo(reg_mgo), .mw(reg_mw), .tap_hold(tap_hold),
    .settle_words(settle_words), .count_words(count_words),
    .level_margin(level_margin), .level_ones(level_ones),
    .error_threshold(error_threshold), .margin_backoff(margin_backoff),
    .pass_limit(pass_limit), .round_limit(round_limit), .one_sided(one_sided),
    .timeout_offset(timeout_offset), .timeout_ctle_gain(timeout_ctle_gain),
    .timeout_offset_gain(timeout_offset_gain), .timeout_taps(timeout_taps),
    .timeout_trim_center(timeout_trim_center), .timeout_lock(timeout_lock),
    .best_write(best_write), .best_ctle(best_ctle), .best_gain(best_gain),
    .best_pre(best_pre), .best_c1(best_c1), .best_c2(best_c2), .best_c3(best_c3),
    .best_trims(best_trims), .best_mge(best_mge), .best_mgo(best_mgo), .best_mw(best_mw),
    .state(seq_state), .busy(seq_busy), .done(done), .fail(fail), .cause(cause),
    .detail(detail), .trim_clipped(trim_clipped), .training_words(training_words),
    .locked(locked), .total_errors(total_errors), .total_words(total_words)
  );

  mt_seq u_sequencer (
    .clk(clk125), .rst_n(rst125_n), .start(start),
    .settle_words(settle_words), .count_words(count_words),
    .level_margin(level_margin), .level_ones(level_ones),
    .error_threshold(error_threshold), .margin_backoff(margin_backoff),
    .pass_limit(pass_limit), .round_limit(round_limit), .one_sided(one_sided),
    .timeout_offset(timeout_offset), .timeout_ctle_gain(timeout_ctle_gain),
    .timeout_offset_gain(timeout_offset_gain), .timeout_taps(timeout_taps),
    .timeout_trim_center(timeout_trim_center), .timeout_lock(timeout_lock),
    .init_pre(reg_pre), .init_c1(reg_c1),
    .init_c2(reg_c2), .init_c3(reg_c3), .init_trims(reg_trims), .init_mge(reg_mge),
    .init_mgo(reg_mgo), .init_hold(tap_hold),
    .locked(locked),
    .window_errors_even(window_errors_even), .window_errors_odd(window_errors_odd),
    .window_ones_even(window_ones_even), .window_ones_odd(window_ones_odd),
    .resync(seq_resync), .window_clear(window_clear), .window_enable(window_enable),
    .busy(seq_busy),
    .ctle(seq_ctle), .gain(seq_gain), .pre(seq_pre), .c1(seq_c1), .c2(seq_c2), .c3(seq_c3),
    .trims(seq_trims), .mge(seq_mge), .mgo(seq_mgo), .mw(seq_mw), .cal(seq_cal),
    .sel(seq_sel),
    .best_write(best_write), .best_ctle(best_ctle), .best_gain(best_gain),
    .best_pre(best_pre), .best_c1(best_c1), .best_c2(best_c2), .best_c3(best_c3),
    .best_trims(best_trims), .best_mge(best_mge), .best_mgo(best_mgo), .best_mw(best_mw),
    .state(seq_state), .done(done), .fail(fail), .cause(cause), .detail(detail),
    .trim_clipped(trim_clipped), .training_words(training_words)
  );

  // lane pins
  logic [5:0]  pin_c2, pin_c3;
  logic [19:0] pin_trims;

  assign CTLE      = seq_busy ? seq_ctle  : reg_ctle;
  assign GAIN      = seq_busy ? seq_gain  : reg_gain;
  assign CAL       = seq_busy ? seq_cal   : reg_cal;
  assign SEL       = seq_busy ? seq_sel   : reg_sel;
  assign PRE       = seq_busy ? seq_pre   : reg_pre;
  assign C1        = seq_busy ? seq_c1    : reg_c1;
  assign pin_c2    = seq_busy ? seq_c2    : reg_c2;
  assign pin_c3    = seq_busy ? seq_c3    : reg_c3;
  assign pin_trims = seq_busy ? seq_trims : reg_trims;
  assign MGE       = seq_busy ? seq_mge   : reg_mge;
  assign MGO       = seq_busy ? seq_mgo   : reg_mgo;
  assign MW        = seq_busy ? seq_mw    : reg_mw;

  assign {S2, C2} = pin_c2;
  assign {S3, C3} = pin_c3;
  assign TME = pin_trims[4:0];
  assign TMO = pin_trims[9:5];
  assign TEE = pin_trims[14:10];
  assign TEO = pin_trims[19:15];
  assign busy = seq_busy;

endmodule
