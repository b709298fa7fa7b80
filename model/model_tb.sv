// model_tb: runs levsum_model and writes its bitstream, one character 0 or 1 a cycle, on one line.
//   +cycles=N   cycles counted after the reset (default 65536)
//   +out=FILE   the bitstream file (default bits.txt)
// The model's parameters come from levsum_params.svh (a list `.NAME(value), ...` written by
// python/levsum/modelrun.py for one corner and input), found through the include path. The reset is
// held for the first two clock edges; bit k of the file is the bit after the (k+1)-th edge since.
`timescale 1ns/1ps
module model_tb;
  logic clk;
  logic rst_n;
  logic bit_out;
  int cycles, fd, k;
  string fname;

  levsum_model #(
`include "levsum_params.svh"
  ) dut (.clk(clk), .rst_n(rst_n), .bit_out(bit_out));

  initial clk = 1'b0;
  always #50 clk = ~clk;             // 10 MHz

  initial begin
    rst_n = 1'b0;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 65536;
    if (!$value$plusargs("out=%s", fname)) fname = "bits.txt";
    fd = $fopen(fname, "w");
    if (fd == 0) begin
      $display("model_tb: cannot open %s", fname);
      $finish;
    end
    repeat (2) @(posedge clk);
    #10 rst_n = 1'b1;
    for (k = 0; k < cycles; k++) begin
      @(posedge clk);
      #1 $fwrite(fd, "%0d", bit_out);
    end
    $fwrite(fd, "\n");
    $fclose(fd);
    $display("model_tb: %0d bits written to %s", cycles, fname);
    $finish;
  end
endmodule
