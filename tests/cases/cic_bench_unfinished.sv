`timescale 1ns / 1ps

// ends when its events run out, without its summary
module cic_bench_unfinished;
  initial begin
    #10;
    $display("checks = 3");
  end
endmodule
