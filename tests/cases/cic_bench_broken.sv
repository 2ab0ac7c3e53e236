`timescale 1ns / 1ps

// a syntax error: the module is never closed
module cic_bench_broken;
  initial $display("failures = 0");
