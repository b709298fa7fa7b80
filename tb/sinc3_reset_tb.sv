// sinc3_reset_tb: reset test of the sinc3 decimator (rtl/sinc3.sv), in Icarus Verilog (four-state).
//
// The decimator starts unreset with its input unknown (bit_in = x) and the clock running, so every
// register holds x. Reset (rst_n low, asynchronous) is then asserted between clock edges, held four
// clocks with bit_in still x, and released at a falling edge; bit_in then carries a pseudo-random
// bitstream. From just after reset is asserted to the end of the run (reset, then 8 words), every
// output bit (dout[15:0], dvalid) is sampled at each falling edge and once right after the assertion;
// a bit that is x or z counts as one unknown. The last line is
// `sinc3_reset_tb: unknowns N samples S` (S samples of 17 bits each).

`timescale 1ns / 1ps

module sinc3_reset_tb;

  localparam int CYCLES_AFTER = 8 * 32 + 4;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        bit_in = 1'bx;
  logic [15:0] dout;
  logic        dvalid;
  logic [15:0] lfsr = 16'hbeef;
  int          unknowns = 0;
  int          samples = 0;

  always #50 clk = ~clk;  // 10 MHz

  sinc3 dut (
      .clk   (clk),
      .rst_n (rst_n),
      .bit_in(bit_in),
      .dout  (dout),
      .dvalid(dvalid)
  );

  task automatic sample;
    for (int i = 0; i < 16; i++) if (dout[i] !== 1'b0 && dout[i] !== 1'b1) unknowns++;
    if (dvalid !== 1'b0 && dvalid !== 1'b1) unknowns++;
    samples++;
  endtask

  initial begin
    repeat (3) @(negedge clk);
    #20 rst_n = 1'b0;  // asserted 30 ns before a rising edge: the registers clear without a clock
    #1 sample();
    repeat (4) begin
      @(negedge clk);
      sample();
    end
    rst_n = 1'b1;  // released at a falling edge
    repeat (CYCLES_AFTER) begin
      bit_in = lfsr[0];
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      @(negedge clk);
      sample();
    end
    $display("sinc3_reset_tb: unknowns %0d samples %0d", unknowns, samples);
    $finish;
  end

endmodule
