module cic3 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        bs,
  output logic [18:0] data,
  output logic        valid
);

  // 1 + 3 log2(64) bits: the sums wrap modulo 2^19, and the combs undo the wrap as long as a
  // word, at most 64^3 = 2^18, fits
  localparam int W = 19;

  logic [W-1:0] acc1, acc2, acc3;
  logic [W-1:0] acc1_next, acc2_next, acc3_next;
  logic [W-1:0] dly1, dly2, dly3;
  logic [W-1:0] diff1, diff2, diff3;
  logic [5:0]   count;
  logic [1:0]   words;

  // integrators, the new bit included
  assign acc1_next = acc1 + W'(bs);
  assign acc2_next = acc2 + acc1_next;
  assign acc3_next = acc3 + acc2_next;

  // combs at the word rate
  assign diff1 = acc3_next - dly1;
  assign diff2 = diff1 - dly2;
  assign diff3 = diff2 - dly3;

  // falling edge: bs changes within 50 us after clk rises
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {acc1, acc2, acc3, dly1, dly2, dly3, count, words, data, valid} <= '0;
    end else if (!en) begin
      // powered down: start the next burst from an empty filter
      {acc1, acc2, acc3, dly1, dly2, dly3, count, words, data, valid} <= '0;
    end else begin
      acc1  <= acc1_next;
      acc2  <= acc2_next;
      acc3  <= acc3_next;
      count <= count + 6'd1;
      valid <= 1'b0;
      if (count == 6'd63) begin
        dly1  <= acc3_next;
        dly2  <= diff1;
        dly3  <= diff2;
        data  <= diff3;
        // the third word is the first whose 190-bit span lies wholly after en rose
        if (words != 2'd2) words <= words + 2'd1;
        valid <= (words == 2'd2);
      end
    end
  end

endmodule
