// sinc3: the decimator of Levsum's bitstream, sinc3 by R = 32, one-bit input to 16-bit words.
//
// Transfer function H(z) = ((1 - z^-32) / (1 - z^-1))^3: three integrators at the clock rate (10 MHz)
// and three differentiators (combs, differential delay one word) at the word rate, 10 MHz / 32 =
// 312.5 kS/s (Hogenauer's form). Its impulse response has 3 (R - 1) + 1 = 94 taps and DC gain R^3 = 2^15.
//
// Register widths. The input x is 0 or 1 (B_in = 1 bit, unsigned). The filter's growth is
// N log2 R = 3 x 5 = 15 bits, so the window sum s = sum of h[k] x[n - k] lies in 0 .. 2^15 = 32768:
// 16 bits hold it. Every integrator and comb is 16 bits wide and wraps (modular arithmetic, no
// pruning): the integrators overflow freely, and as long as the true result fits the register, the
// combs' differences taken modulo 2^16 give it exactly (Hogenauer, 1981). Nothing is saturated or
// rounded inside the filter.
//
// Output scaling. With d = s / 32^3 the ones-density of the filter's window, the word is
//     DOUT = (2 d - 1) 2^15 = 2 s - 32768        (two's complement, 16 bits)
// so d = 0 gives -32768, d = 1/2 gives 0 and d = 1 gives +32768, which does not fit: the full-scale
// window (all 94 bits ones, s = 2^15) is saturated at +32767. For s < 2^15, 2 s - 2^15 modulo 2^16 is
// s shifted left by one with bit 15 inverted: DOUT = {~s[14], s[13:0], 0}. DOUT's LSB is therefore
// always 0 (the window sum has 2^15 + 1 values; the scaling doubles it).
//
// Timing. x[0] is the bit taken at the first rising clock edge after reset is released, x[n] the one
// at edge n. The integrators are registered in a chain (one clock each after the first), and the
// combs read the third integrator's register at edges n = 32 m + 31, m = 0, 1, ...; at that edge word
// m is written to dout, where it holds for 32 clocks, and dvalid is high for the one clock after it.
// Word m is the window over x[32 m + 28 - 93] .. x[32 m + 28] (bits before edge 0 count as zeros: the
// reset clears every register), so the first words are partial windows.
//
// Reset: rst_n, active low, asynchronous, clears every register; dout and dvalid are 0 during and
// after reset until the first word.

`timescale 1ns / 1ps

module sinc3 (
    input  logic        clk,
    input  logic        rst_n,   // active-low, asynchronous
    input  logic        bit_in,  // the modulator's bitstream, one bit a clock
    output logic [15:0] dout,    // the word, two's complement
    output logic        dvalid   // high for one clock after each new word
);

  localparam int W = 16;  // B_in + N log2 R = 1 + 15

  logic [W-1:0] integ1, integ2, integ3;  // integrators, at the clock rate
  logic [W-1:0] delay1, delay2, delay3;  // the combs' one-word delays, at the word rate
  logic [W-1:0] comb1, comb2, comb3;     // the combs' outputs
  logic [4:0]   phase;                   // clock count within a word, 0 .. 31
  logic         strobe;                  // the word's last clock

  assign strobe = (phase == 5'd31);

  // the combs, between word strobes (three 16-bit subtractions within one 100 ns clock)
  assign comb1 = integ3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      phase  <= '0;
      dout   <= '0;
      dvalid <= 1'b0;
    end else begin
      integ1 <= integ1 + W'(bit_in);
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
      phase  <= phase + 5'd1;
      dvalid <= strobe;
      if (strobe) begin
        delay1 <= integ3;
        delay2 <= comb1;
        delay3 <= comb2;
        dout   <= comb3[15] ? 16'h7fff : {~comb3[14], comb3[13:0], 1'b0};
      end
    end
  end

endmodule
