`timescale 1ns / 1ps

// stops on its clock limit before the summary
module cic_bench_fatal;
  initial begin
    $display("checks = 1");
    $fatal(1, "more than 0 clocks");
    $display("failures = 0");
  end
endmodule
