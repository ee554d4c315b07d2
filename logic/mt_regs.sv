`timescale 1ns/1ps
// APB register block. In manual mode software writes the lane's codes; in automatic mode the
// sequencer owns them and writes its best codes here while it runs, and software only reads.
// The register map is in the Registers document.
module mt_regs (
  input  logic        clk,
  input  logic        rst_n,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // control
  output logic        automatic_mode,
  output logic        start,
  output logic        loopback,
  output logic        resync,
  output logic        total_clear,

  // code registers
  output logic [2:0]  ctle,
  output logic [4:0]  gain,
  output logic        cal,
  output logic        sel,
  output logic [5:0]  pre,
  output logic [5:0]  c1,
  output logic [5:0]  c2,             // {S2, magnitude}
  output logic [5:0]  c3,             // {S3, magnitude}
  output logic [19:0] trims,          // TME, TMO, TEE, TEO from bit 0
  output logic [5:0]  mge,
  output logic [5:0]  mgo,
  output logic [1:0]  mw,

  // sequencer settings
  output logic [3:0]  tap_hold,       // PRE, C1, C2, C3 from bit 0: kept at their code registers' values
  output logic [7:0]  settle_words,
  output logic [7:0]  count_words,
  output logic [4:0]  level_margin,
  output logic [7:0]  level_ones,
  output logic [7:0]  error_threshold,
  output logic [3:0]  margin_backoff,
  output logic [3:0]  pass_limit,
  output logic [3:0]  round_limit,
  output logic [7:0]  one_sided,
  output logic [31:0] timeout_offset,
  output logic [31:0] timeout_ctle_gain,
  output logic [31:0] timeout_offset_gain,
  output logic [31:0] timeout_taps,
  output logic [31:0] timeout_trim_center,
  output logic [31:0] timeout_lock,

  // from the sequencer
  input  logic        best_write,
  input  logic [2:0]  best_ctle,
  input  logic [4:0]  best_gain,
  input  logic [5:0]  best_pre,
  input  logic [5:0]  best_c1,
  input  logic [5:0]  best_c2,
  input  logic [5:0]  best_c3,
  input  logic [19:0] best_trims,
  input  logic [5:0]  best_mge,
  input  logic [5:0]  best_mgo,
  input  logic [1:0]  best_mw,
  input  logic [3:0]  state,
  input  logic        busy,
  input  logic        done,
  input  logic        fail,
  input  logic [1:0]  cause,
  input  logic [2:0]  detail,
  input  logic [3:0]  trim_clipped,
  input  logic [31:0] training_words,

  // from the checker
  input  logic        locked,
  input  logic [31:0] total_errors,
  input  logic [31:0] total_words
);

  // addresses
  localparam logic [7:0] ADDR_CONTROL             = 8'h00;
  localparam logic [7:0] ADDR_STATUS              = 8'h04;
  localparam logic [7:0] ADDR_FRONT_END           = 8'h08;
  localparam logic [7:0] ADDR_TAPS                = 8'h0c;
  localparam logic [7:0] ADDR_TRIMS               = 8'h10;
  localparam logic [7:0] ADDR_MARGIN              = 8'h14;
  localparam logic [7:0] ADDR_MEASURE             = 8'h18;
  localparam logic [7:0] ADDR_TARGETS             = 8'h1c;
  localparam logic [7:0] ADDR_LIMITS              = 8'h20;
  localparam logic [7:0] ADDR_TIMEOUT_OFFSET      = 8'h24;
  localparam logic [7:0] ADDR_TIMEOUT_CTLE_GAIN   = 8'h28;
  localparam logic [7:0] ADDR_TIMEOUT_OFFSET_GAIN = 8'h2c;
  localparam logic [7:0] ADDR_TIMEOUT_TAPS        = 8'h30;
  localparam logic [7:0] ADDR_TIMEOUT_TRIM_CENTER = 8'h34;
  localparam logic [7:0] ADDR_TIMEOUT_LOCK        = 8'h38;
  localparam logic [7:0] ADDR_ERROR_COUNT         = 8'h3c;
  localparam logic [7:0] ADDR_WORD_COUNT          = 8'h40;
  localparam logic [7:0] ADDR_TRAINING_WORDS      = 8'h44;
  localparam logic [7:0] ADDR_TAP_HOLD            = 8'h48;

  // reset values
  localparam logic [2:0]  CTLE_RESET          = mt_pkg::CTLE_START;
  localparam logic [4:0]  GAIN_RESET          = mt_pkg::GAIN_START;
  localparam logic [4:0]  TRIM_RESET          = 5'd16;
  localparam logic [7:0]  SETTLE_RESET        = 8'd4;
  localparam logic [7:0]  COUNT_RESET         = 8'd32;
  localparam logic [4:0]  LEVEL_MARGIN_RESET  = 5'd17;
  localparam logic [7:0]  LEVEL_ONES_RESET    = 8'd4;
  localparam logic [7:0]  ERROR_THRESHOLD_RESET = 8'd2;
  localparam logic [3:0]  MARGIN_BACKOFF_RESET  = 4'd1;
  localparam logic [3:0]  PASS_LIMIT_RESET    = 4'd4;
  localparam logic [3:0]  ROUND_LIMIT_RESET   = 4'd3;
  localparam logic [7:0]  ONE_SIDED_RESET     = 8'd2;
  localparam logic [31:0] TIMEOUT_OFFSET_RESET      = 32'd4096;
  localparam logic [31:0] TIMEOUT_CTLE_GAIN_RESET   = 32'd8192;
  localparam logic [31:0] TIMEOUT_OFFSET_GAIN_RESET = 32'd4096;
  localparam logic [31:0] TIMEOUT_TAPS_RESET        = 32'd16384;
  localparam logic [31:0] TIMEOUT_TRIM_CENTER_RESET = 32'd16384;
  localparam logic [31:0] TIMEOUT_LOCK_RESET        = 32'd1024;

  logic write, read, software_owns_codes;

  assign write   = psel && penable && pwrite;
  assign read    = psel && !pwrite;
  assign pready  = 1'b1;
  assign pslverr = 1'b0;
  assign software_owns_codes = !automatic_mode;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      automatic_mode      <= 1'b0;
      start               <= 1'b0;
      loopback            <= 1'b0;
      resync              <= 1'b0;
      total_clear         <= 1'b0;
      ctle                <= CTLE_RESET;
      gain                <= GAIN_RESET;
      cal                 <= 1'b0;
      sel                 <= 1'b0;
      pre                 <= '0;
      c1                  <= '0;
      c2                  <= '0;
      c3                  <= '0;
      trims               <= {4{TRIM_RESET}};
      mge                 <= '0;
      mgo                 <= '0;
      mw                  <= '0;
      tap_hold            <= '0;
      settle_words        <= SETTLE_RESET;
      count_words         <= COUNT_RESET;
      level_margin        <= LEVEL_MARGIN_RESET;
      level_ones          <= LEVEL_ONES_RESET;
      error_threshold     <= ERROR_THRESHOLD_RESET;
      margin_backoff      <= MARGIN_BACKOFF_RESET;
      pass_limit          <= PASS_LIMIT_RESET;
      round_limit         <= ROUND_LIMIT_RESET;
      one_sided           <= ONE_SIDED_RESET;
      timeout_offset      <= TIMEOUT_OFFSET_RESET;
      timeout_ctle_gain   <= TIMEOUT_CTLE_GAIN_RESET;
      timeout_offset_gain <= TIMEOUT_OFFSET_GAIN_RESET;
      timeout_taps        <= TIMEOUT_TAPS_RESET;
      timeout_trim_center <= TIMEOUT_TRIM_CENTER_RESET;
      timeout_lock        <= TIMEOUT_LOCK_RESET;
    end else begin
      start       <= 1'b0;
      resync      <= 1'b0;
      total_clear <= 1'b0;

      // the sequencer's best codes; inputs open, main samplers, the summers' offset codes
      if (automatic_mode && best_write) begin
        ctle  <= best_ctle;
        gain  <= best_gain;
        pre   <= best_pre;
        c1    <= best_c1;
        c2    <= best_c2;
        c3    <= best_c3;
        trims <= best_trims;
        cal   <= 1'b0;
        sel   <= 1'b0;
        mge   <= best_mge;
        mgo   <= best_mgo;
        mw    <= best_mw;
      end

      if (write) begin
        case (paddr)
          ADDR_CONTROL: begin
            automatic_mode <= pwdata[0];
            start          <= pwdata[1] && pwdata[0] && !busy;
            loopback       <= pwdata[2];
            resync         <= pwdata[3];
            total_clear    <= pwdata[4];
          end
          ADDR_FRONT_END: if (software_owns_codes) begin
            ctle <= pwdata[2:0];
            gain <= pwdata[12:8];
            cal  <= pwdata[16];
            sel  <= pwdata[17];
          end
          ADDR_TAPS: if (software_owns_codes) begin
            pre <= pwdata[5:0];
            c1  <= pwdata[13:8];
            c2  <= pwdata[21:16];
            c3  <= pwdata[29:24];
          end
          ADDR_TRIMS: if (software_owns_codes)
            trims <= {pwdata[28:24], pwdata[20:16], pwdata[12:8], pwdata[4:0]};
          ADDR_MARGIN: if (software_owns_codes) begin
            mge <= pwdata[5:0];
            mgo <= pwdata[13:8];
            mw  <= pwdata[17:16];
          end
          ADDR_MEASURE: begin
            settle_words <= pwdata[7:0];
            count_words  <= pwdata[15:8];
          end
          ADDR_TARGETS: begin
            level_margin <= pwdata[4:0];
            level_ones   <= pwdata[15:8];
            error_threshold <= pwdata[23:16];
            margin_backoff  <= pwdata[27:24];
          end
          ADDR_LIMITS: begin
            pass_limit  <= pwdata[3:0];
            round_limit <= pwdata[7:4];
            one_sided   <= pwdata[15:8];
          end
          ADDR_TIMEOUT_OFFSET:      timeout_offset      <= pwdata;
          ADDR_TIMEOUT_CTLE_GAIN:   timeout_ctle_gain   <= pwdata;
          ADDR_TIMEOUT_OFFSET_GAIN: timeout_offset_gain <= pwdata;
          ADDR_TIMEOUT_TAPS:        timeout_taps        <= pwdata;
          ADDR_TIMEOUT_TRIM_CENTER: timeout_trim_center <= pwdata;
          ADDR_TIMEOUT_LOCK:        timeout_lock        <= pwdata;
          ADDR_TAP_HOLD:            tap_hold            <= pwdata[3:0];
          default: ;
        endcase
      end
    end

  // read data
  logic [31:0] trims_word;

  assign trims_word = {3'd0, trims[19:15], 3'd0, trims[14:10], 3'd0, trims[9:5], 3'd0, trims[4:0]};

  always_comb begin
    prdata = '0;
    if (read)
      case (paddr)
        ADDR_CONTROL:             prdata = {29'd0, loopback, 1'b0, automatic_mode};
        ADDR_STATUS:              prdata = {8'd0, trim_clipped, 3'd0, locked, 1'b0, detail,
                                            2'd0, cause, 1'b0, fail, done, busy, state};
        ADDR_FRONT_END:           prdata = {14'd0, sel, cal, 3'd0, gain, 5'd0, ctle};
        ADDR_TAPS:                prdata = {2'd0, c3, 2'd0, c2, 2'd0, c1, 2'd0, pre};
        ADDR_TRIMS:               prdata = trims_word;
        ADDR_MARGIN:              prdata = {14'd0, mw, 2'd0, mgo, 2'd0, mge};
        ADDR_MEASURE:             prdata = {16'd0, count_words, settle_words};
        ADDR_TARGETS:             prdata = {4'd0, margin_backoff, error_threshold, level_ones,
                                            3'd0, level_margin};
        ADDR_LIMITS:              prdata = {16'd0, one_sided, round_limit, pass_limit};
        ADDR_TIMEOUT_OFFSET:      prdata = timeout_offset;
        ADDR_TIMEOUT_CTLE_GAIN:   prdata = timeout_ctle_gain;
        ADDR_TIMEOUT_OFFSET_GAIN: prdata = timeout_offset_gain;
        ADDR_TIMEOUT_TAPS:        prdata = timeout_taps;
        ADDR_TIMEOUT_TRIM_CENTER: prdata = timeout_trim_center;
        ADDR_TIMEOUT_LOCK:        prdata = timeout_lock;
        ADDR_ERROR_COUNT:         prdata = total_errors;
        ADDR_WORD_COUNT:          prdata = total_words;
        ADDR_TRAINING_WORDS:      prdata = training_words;
        ADDR_TAP_HOLD:            prdata = {28'd0, tap_hold};
        default:                  prdata = '0;
      endcase
  end

endmodule
