`timescale 1ns/1ps
// Reset test: from the reset on, through a second reset in the middle of a training, no output
// of mt_rx_logic may be unknown, every register included. Prints the count of unknown samples.
module mt_reset_tb;

  logic        wclk = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  dout = 8'h00;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'h0;

  logic        clk125, pready, pslverr, cal, s2, s3, sel, busy, done, fail, locked;
  logic [31:0] prdata;
  logic [2:0]  ctle;
  logic [4:0]  gain, c2, c3, tme, tee, tmo, teo;
  logic [5:0]  pre, c1, mge, mgo;
  logic [1:0]  mw;

  mt_rx_logic dut (
    .WCLK(wclk), .rst_n(rst_n), .DOUT(dout), .clk125(clk125),
    .PSEL(psel), .PENABLE(penable), .PWRITE(pwrite), .PADDR(paddr), .PWDATA(pwdata),
    .PRDATA(prdata), .PREADY(pready), .PSLVERR(pslverr),
    .CTLE(ctle), .GAIN(gain), .CAL(cal), .PRE(pre), .C1(c1), .C2(c2), .C3(c3), .S2(s2), .S3(s3),
    .TME(tme), .TEE(tee), .TMO(tmo), .TEO(teo), .SEL(sel), .MGE(mge), .MGO(mgo), .MW(mw),
    .busy(busy), .done(done), .fail(fail), .locked(locked)
  );

  // every output in one vector
  wire [137:0] outputs = {clk125, prdata, pready, pslverr, ctle, gain, cal, pre, c1, c2, c3, s2, s3,
                          tme, tee, tmo, teo, sel, mge, mgo, mw, busy, done, fail, locked};

  int unknown = 0;
  int checked = 0;
  bit checking = 1'b0;
  int seed = 1;

  always #2 wclk = ~wclk;

  // words change on WCLK's fall, as the lane's do
  always @(negedge wclk) dout <= 8'($urandom(seed));

  always @(posedge wclk or negedge wclk)
    if (checking) begin
      checked++;
      if ($isunknown(outputs)) begin
        unknown++;
        if (unknown <= 5) $display("unknown output at %0t ns: %b", $time, outputs);
      end
    end

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(negedge clk125);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
    @(negedge clk125);
    penable = 1'b1;
    @(negedge clk125);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read_all;
    for (int address = 0; address <= 8'h44; address += 4) begin
      @(negedge clk125);
      psel = 1'b1; pwrite = 1'b0; paddr = 8'(address);
      @(negedge clk125);
      penable = 1'b1;
      @(negedge clk125);
      psel = 1'b0; penable = 1'b0;
    end
  endtask

  initial begin
    // reset with the word clock running; checks start once it has asserted
    #1 rst_n = 1'b0;
    #1 checking = 1'b1;
    #39 rst_n = 1'b1;
    repeat (20) @(posedge wclk);
    apb_read_all();

    // a training on random words, reset in the middle of it
    apb_write(8'h00, 32'h3);
    repeat (300) @(posedge wclk);
    #1 rst_n = 1'b0;
    repeat (6) @(posedge wclk);
    #1 rst_n = 1'b1;
    repeat (20) @(posedge wclk);
    apb_read_all();

    // manual mode with every code written, and the generator looped back
    apb_write(8'h08, 32'h3_1f07);
    apb_write(8'h0c, 32'h3f3f_3f3f);
    apb_write(8'h10, 32'h1f1f_1f1f);
    apb_write(8'h14, 32'h3_3f3f);
    apb_write(8'h00, 32'h4);
    repeat (200) @(posedge wclk);
    apb_read_all();

    $display("reset_checked_samples = %0d", checked);
    $display("reset_unknown_samples = %0d", unknown);
    $finish;
  end

endmodule
