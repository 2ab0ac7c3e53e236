`timescale 1ns / 1ps

module cic3_reset_tb;

  localparam real HALF = 488281.25;  // ns, 1.024 kHz
  localparam real LAG = 3.0e4;
  localparam int MAX_CLOCKS = 2000;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        en_low = 1'b0;
  logic        en_high = 1'b1;
  logic        bs = 1'b0;
  logic [18:0] data_low, data_high;
  logic        valid_low, valid_high;

  // two filters from power-up, one with en low through reset and one with en high
  cic3 u_low (.clk, .rst_n, .en(en_low), .bs, .data(data_low), .valid(valid_low));
  cic3 u_high (.clk, .rst_n, .en(en_high), .bs, .data(data_high), .valid(valid_high));

  int          unknown = 0;
  int          checks = 0;
  int          clocks = 0;
  logic [31:0] lfsr = 32'h2468_ace1;

  task automatic look(input string name, input logic [18:0] data, input logic valid, input string at);
    int bits = 0;
    checks++;
    for (int i = 0; i < 19; i++)
      if ($isunknown(data[i])) bits++;
    if ($isunknown(valid)) bits++;
    if (bits > 0) begin
      unknown += bits;
      $display("unknown: %s, clock %0d %s, data %b valid %b, bits=%0d", name, clocks, at, data, valid, bits);
    end
  endtask

  task automatic sample(input string at);
    look("u_low", data_low, valid_low, at);
    look("u_high", data_high, valid_high, at);
  endtask

  // one clock, outputs sampled 1 us after each edge; rst_n moves to r (-1 holds it) 100 us in
  task automatic step(input logic e_low, input int r = -1);
    clocks++;
    if (clocks > MAX_CLOCKS) $fatal(1, "more than %0d clocks", MAX_CLOCKS);
    clk = 1'b1;
    #(1.0e3);
    sample("after the rising edge");
    #(LAG - 1.0e3);
    bs = lfsr[0];
    lfsr = {1'b0, lfsr[31:1]} ^ (lfsr[0] ? 32'h8020_0003 : 32'h0);
    en_low = e_low;
    #(1.0e5 - LAG);
    if (r >= 0) rst_n = r[0];
    #(1.0e3);
    if (r >= 0) sample("after rst_n moved");
    #(HALF - 1.0e5 - 1.0e3);
    clk = 1'b0;
    #(1.0e3);
    sample("after the falling edge");
    #(HALF - 1.0e3);
  endtask

  initial begin
    // rst_n from unknown to low with every input driven
    #(10.0);
    rst_n = 1'b0;
    #(1.0);
    sample("after power-up reset");
    #(HALF - 11.0);
    repeat (3) step(1'b0);

    // released: u_low idles, then runs four words; u_high runs throughout
    step(1'b0, 1);
    repeat (70) step(1'b0);
    repeat (64 * 4) step(1'b1);
    repeat (10) step(1'b0);

    // reset again mid-stream, released with en high in both
    repeat (64 + 20) step(1'b1);
    step(1'b1, 0);
    repeat (2) step(1'b1);
    step(1'b1, 1);
    repeat (64 * 4) step(1'b1);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
