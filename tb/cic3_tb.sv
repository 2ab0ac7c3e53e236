`timescale 1ns / 1ps

module cic3_tb;

  localparam real HALF = 488281.25;  // ns, 1.024 kHz
  localparam int TAPS = 190;
  localparam int FULL = 1 << 18;
  localparam int MAX_CLOCKS = 40000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        bs = 1'b0;
  logic [18:0] data;
  logic        valid;

  cic3 dut (.clk, .rst_n, .en, .bs, .data, .valid);

  // model: sinc3 kernel as three boxes of 64 convolved, over the bits since the filter started
  int          kernel [TAPS];
  logic [TAPS-1:0] window;
  int          bits_in;
  logic        expect_valid;
  int          expect_data;

  // known answer of the current stimulus, taken once a whole window lies inside it
  int          known;
  int          section_bits;
  int          known_words;

  int          failures = 0;
  int          checks = 0;
  int          words = 0;
  int          clocks = 0;
  logic [31:0] lfsr = 32'hace1_2024;
  logic [31:0] lag_lfsr = 32'h1357_9bdf;

  initial begin
    foreach (kernel[k]) kernel[k] = 0;
    for (int a = 0; a < 64; a++)
      for (int b = 0; b < 64; b++)
        for (int c = 0; c < 64; c++)
          kernel[a + b + c]++;
  end

  function automatic int model_word();
    int sum = 0;
    for (int k = 0; k < TAPS; k++)
      if (window[k]) sum += kernel[k];
    return sum;
  endfunction

  // Galois LFSR, taps 32 22 2 1
  function automatic logic [31:0] shifted(input logic [31:0] state);
    return {1'b0, state[31:1]} ^ (state[0] ? 32'h8020_0003 : 32'h0);
  endfunction

  function automatic logic random_bit();
    random_bit = lfsr[0];
    lfsr = shifted(lfsr);
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("fail: clock %0d, %s", clocks, what);
  endtask

  // model step at the falling edge
  task automatic model_step(input logic b, input logic e);
    section_bits++;
    if (!rst_n || !e) begin
      window = '0;
      bits_in = 0;
      expect_valid = 1'b0;
    end else begin
      window = {window[TAPS-2:0], b};
      bits_in++;
      expect_valid = (bits_in % 64 == 0) && (bits_in / 64 >= 3);
      if (expect_valid) begin
        expect_data = model_word();
        if (known >= 0 && section_bits >= TAPS) begin
          known_words++;
          if (expect_data != known)
            fail($sformatf("model word %0d against the known answer %0d", expect_data, known));
        end
      end
    end
  endtask

  task automatic check();
    checks++;
    if (valid !== expect_valid)
      fail($sformatf("valid %b, expected %b (%0d bits since the start)", valid, expect_valid, bits_in));
    else if (expect_valid) begin
      words++;
      if (data !== 19'(expect_data)) fail($sformatf("data %0d, expected %0d", data, expect_data));
    end
  endtask

  task automatic reset_clears();
    checks++;
    if (valid !== 1'b0 || data !== '0) fail($sformatf("rst_n low left data %0d valid %b", data, valid));
    window = '0;
    bits_in = 0;
    expect_valid = 1'b0;
  endtask

  // one clock: bs and en move some tens of us after the rising edge, as the modulator drives bs;
  // rst_n moves to r (0 or 1; -1 holds it) at 'at' ns into the clock, after bs, before the falling edge
  task automatic step(input logic b, input logic e, input int r = -1, input real at = 1.0e5);
    real lag;
    clocks++;
    if (clocks > MAX_CLOCKS) $fatal(1, "more than %0d clocks", MAX_CLOCKS);
    lag = 1.0e4 * (1 + (lag_lfsr % 36) / 9.0);
    lag_lfsr = shifted(lag_lfsr);
    clk = 1'b1;
    #(lag);
    bs = b;
    en = e;
    if (r >= 0 && r[0] !== rst_n) begin
      #(at - lag);
      rst_n = r[0];
      #1;
      if (!rst_n) reset_clears();
      #(HALF - at - 1);
    end else begin
      #(HALF - lag);
    end
    clk = 1'b0;
    model_step(b, e);
    #(HALF);
    check();
  endtask

  task automatic section(input int answer);
    known = answer;
    section_bits = 0;
    known_words = 0;
  endtask

  task automatic expect_known_words(input int count, input string name);
    if (known_words != count)
      fail($sformatf("%s gave %0d known-answer words, expected %0d", name, known_words, count));
  endtask

  task automatic idle(input int n);
    section(-1);
    repeat (n) step(1'b0, 1'b0);
  endtask

  task automatic constant(input logic b, input int words);
    section(b ? FULL : 0);
    repeat (64 * words) step(b, 1'b1);
  endtask

  task automatic alternating(input int words);
    section(FULL / 2);
    for (int i = 0; i < 64 * words; i++) step(i[0], 1'b1);
  endtask

  task automatic random(input int n);
    section(-1);
    repeat (n) step(random_bit(), 1'b1);
  endtask

  // first-order modulation of a density ramp from 0 to 1 over n clocks
  task automatic ramp(input int n);
    real acc = 0.5;
    section(-1);
    for (int i = 0; i < n; i++) begin
      acc += real'(i) / real'(n - 1);
      if (acc >= 1.0) begin
        acc -= 1.0;
        step(1'b1, 1'b1);
      end else begin
        step(1'b0, 1'b1);
      end
    end
  endtask

  // rst_n low from 200 us into a clock for n clocks, released 100 us into the next
  task automatic reset_mid(input int n, input logic e, input logic valid_before);
    section(-1);
    if (expect_valid !== valid_before)
      fail($sformatf("rst_n asserted with valid expected %b, planned %b", expect_valid, valid_before));
    step(random_bit(), e, 0, 2.0e5);
    repeat (n - 1) step(random_bit(), e);
    step(random_bit(), e, 1, 1.0e5);
  endtask

  initial begin
    section(-1);
    window = '0;
    bits_in = 0;
    expect_valid = 1'b0;
    expect_data = 0;

    // power-up reset, released between edges
    repeat (2) step(1'b0, 1'b0);
    step(1'b0, 1'b0, 1);
    idle(3);

    // known answers from an empty filter
    constant(1'b1, 6);
    expect_known_words(4, "all ones");
    idle(4);
    constant(1'b0, 6);
    expect_known_words(4, "all zeros");
    idle(1);
    alternating(6);
    expect_known_words(4, "alternating");

    // full scale and zero straight after random bits, en held, words 17 bits into a stimulus
    random(64 * 5 + 17);
    constant(1'b1, 6);
    expect_known_words(3, "all ones after random bits");
    constant(1'b0, 6);
    expect_known_words(3, "all zeros after all ones");

    // en toggled mid-stream: mid-word, on a word's last clock, while filling, after the first valid
    idle(2);
    random(64 * 20 + 30);
    idle(5);
    random(64 * 4 + 63);
    idle(1);
    random(64 + 10);
    idle(1);
    random(64 * 3 + 1);
    idle(1);
    random(64 * 6);

    // rst_n mid-word, in the clock that carries valid, and with en low
    random(40);
    reset_mid(3, 1'b1, 1'b0);
    random(64 * 4 - 1);
    reset_mid(1, 1'b1, 1'b1);
    random(64 * 3 - 1);
    reset_mid(2, 1'b0, 1'b1);
    idle(2);

    // a long stream and a full-range density ramp
    random(64 * 150);
    ramp(64 * 100);
    constant(1'b1, 5);
    expect_known_words(3, "all ones after the ramp");

    $display("checks = %0d", checks);
    $display("words = %0d", words);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
