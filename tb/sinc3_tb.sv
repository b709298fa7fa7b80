// sinc3_tb: self-checking bench of the sinc3 decimator (rtl/sinc3.sv), in Icarus Verilog and Verilator.
//
// Three channels share the 10 MHz clock and the reset, each with its own decimator:
//   sine  the modulator model (model/levsum_model.sv) at -6 dBFS (0.5 of the reference), 5 periods
//         over the run;
//   dc    the model at a DC input of 1/8 of the reference;
//   runs  a bit pattern of long runs of ones and of zeros between pseudo-random bits, which the
//         modulator never makes: it drives the full-scale (saturated, +32767) and zero-scale
//         (-32768) words.
// The reference is computed here, apart from the decimator's structure: the 94 sinc3 weights are the
// integer convolution of three 32-tap boxcars, and each word is the direct weighted sum of the bits
// the bench recorded, scaled as the specification says, DOUT = (2 d - 1) 2^15 with d = sum / 32^3,
// saturated at 32767.
//
// Timing that the bench holds the decimator to (rtl/sinc3.sv): x[n] is the bit at the n-th rising
// edge after reset; at edge n = 32 m + 31 word m (the window ending at x[32 m + 28]) is written and
// dvalid is high for the clock after it, and low at every other clock. The bench samples bits and
// outputs at the falling edges, half a clock from the rising edge where they change.
//
// A failure is: a word that differs from the reference, dvalid high or low at the wrong clock, an
// unknown (x/z) output after reset, a channel that received no word at all, for the DC channel a mean
// word (after 8 words) more than 0.01 of ones-density (655 LSB) from 2^15 U_DC, and for the run
// pattern a run without a full-scale or without a zero-scale word among the references. The last line
// is `sinc3_tb: failures N words W`.

`timescale 1ns / 1ps

module sinc3_tb_channel #(
    parameter      NAME    = "sine",
    parameter bit  PATTERN = 1'b0,   // 1: the run pattern instead of the model
    parameter real U_DC    = 0.0,
    parameter real U_AMP   = 0.0,
    parameter real U_FREQ  = 0.0,
    parameter int  SEED    = 1,
    parameter int  CYCLES  = 12800
) (
    input  logic clk,
    input  logic rst_n,
    input  logic finish,  // rises once the run is over: the channel's verdict
    output int   failures,
    output int   words
);

  localparam int R = 32;                  // decimation
  localparam int TAPS = 3 * (R - 1) + 1;  // sinc3 impulse response length, 94
  localparam int LAG = 3;                 // word m's window ends at x[32 m + 31 - LAG]
  localparam int SETTLE = 8;              // words left out of the DC mean
  localparam int NSHOW = 5;               // failures printed in full

  logic        bit_s;
  logic [15:0] dout;
  logic        dvalid;

  // ---- the source ----
  if (PATTERN) begin : g_runs
    // in each 1024 clocks: 150 ones, 150 zeros, then bits of a 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1)
    logic [15:0] lfsr;
    int          k;
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        lfsr  <= 16'hace1 ^ 16'(SEED);
        k     <= 0;
        bit_s <= 1'b0;
      end else begin
        lfsr  <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        k     <= (k + 1) % 1024;
        bit_s <= (k < 150) ? 1'b1 : (k < 300) ? 1'b0 : lfsr[0];
      end
    end
  end else begin : g_model
    levsum_model #(
        .U_DC  (U_DC),
        .U_AMP (U_AMP),
        .U_FREQ(U_FREQ),
        .SEED  (SEED)
    ) model (
        .clk    (clk),
        .rst_n  (rst_n),
        .bit_out(bit_s)
    );
  end

  sinc3 dut (
      .clk   (clk),
      .rst_n (rst_n),
      .bit_in(bit_s),
      .dout  (dout),
      .dvalid(dvalid)
  );

  // ---- the reference ----
  int h[TAPS];       // sinc3 weights, sum 32^3
  bit x[CYCLES + 1]; // the bits, x[n] taken by the decimator at edge n

  initial begin : weights
    int box2[2 * R - 1];
    for (int i = 0; i < 2 * R - 1; i++) box2[i] = 0;
    for (int i = 0; i < R; i++) for (int j = 0; j < R; j++) box2[i + j] += 1;
    for (int i = 0; i < TAPS; i++) h[i] = 0;
    for (int i = 0; i < 2 * R - 1; i++) for (int j = 0; j < R; j++) h[i + j] += box2[i];
  end

  function automatic int expected_word(int last);
    int s;
    s = 0;
    for (int k = 0; k < TAPS; k++) if (last - k >= 0) s += h[k] * int'(x[last - k]);
    return (s >= R * R * R) ? 32767 : 2 * s - R * R * R;
  endfunction

  // ---- the check ----
  int  edges;   // rising edges since reset was released
  int  unknowns, dc_words, full_words, zero_words;
  real dc_sum;

  initial begin
    failures = 0;
    words = 0;
    unknowns = 0;
    dc_words = 0;
    full_words = 0;
    zero_words = 0;
    dc_sum = 0.0;
    edges = 0;
  end

  always @(posedge clk) if (rst_n) edges <= edges + 1;

  always @(negedge clk) begin : check
    int e, m, want, got;
    bit strobe;
    if (edges > 0 && edges <= CYCLES) begin
      e = edges - 1;  // the edge whose outputs are now on dout, dvalid
      strobe = (e % R == R - 1);
      if ((^{dout, dvalid}) === 1'bx) begin  // any x or z bit (Icarus 13's $isunknown misreads here)
        unknowns++;
        failures++;
        if (failures <= NSHOW) $display("%s: edge %0d: unknown output dout %b dvalid %b", NAME, e, dout, dvalid);
      end else begin
        if (dvalid) words++;
        if (dvalid !== strobe) begin
          failures++;
          if (failures <= NSHOW) $display("%s: edge %0d: dvalid %b, expected %b", NAME, e, dvalid, strobe);
        end
        if (strobe) begin
          m = e / R;
          want = expected_word(e - LAG);
          got = int'($signed(dout));
          if (got != want) begin
            failures++;
            if (failures <= NSHOW) $display("%s: word %0d: dout %0d, reference %0d", NAME, m, got, want);
          end
          if (want == 32767) full_words++;
          if (want == -32768) zero_words++;
          if (m >= SETTLE) begin
            dc_sum += real'(got);
            dc_words++;
          end
        end
      end
    end
    if (edges <= CYCLES) x[edges] = bit_s;  // the bit that the next rising edge (number `edges`) takes
  end

  // the channel's verdict
  always @(posedge finish) begin : verdict
    real mean, target;
    if (words == 0) begin
      failures++;
      $display("%s: no word received", NAME);
    end
    if (!PATTERN && U_AMP == 0.0) begin
      mean = (dc_words > 0) ? dc_sum / dc_words : 0.0;
      target = 32768.0 * U_DC;
      $display("%s: mean word %0.1f over %0d words, 2^15 U_DC = %0.1f", NAME, mean, dc_words, target);
      if (dc_words == 0 || mean - target > 655.36 || target - mean > 655.36) begin
        failures++;
        $display("%s: mean word off by more than 0.01 of ones-density", NAME);
      end
    end
    if (PATTERN && (full_words == 0 || zero_words == 0)) begin
      failures++;
      $display("%s: the pattern made %0d full-scale and %0d zero-scale words: both must occur", NAME,
               full_words, zero_words);
    end
    $display("%s: %0d words (%0d full-scale, %0d zero-scale), %0d failures (%0d unknown samples)", NAME, words, full_words, zero_words,
             failures, unknowns);
  end

endmodule


module sinc3_tb;

  localparam int WORDS = 400;
  localparam int CYCLES = 32 * WORDS;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic finish = 1'b0;
  int f_sine, f_dc, f_runs, w_sine, w_dc, w_runs;

  always #50 clk = ~clk;  // 10 MHz

  sinc3_tb_channel #(.NAME("sine"), .U_AMP(0.5), .U_FREQ(5.0 / CYCLES), .SEED(1), .CYCLES(CYCLES))
      sine (.clk(clk), .rst_n(rst_n), .finish(finish), .failures(f_sine), .words(w_sine));
  sinc3_tb_channel #(.NAME("dc"), .U_DC(0.125), .SEED(2), .CYCLES(CYCLES))
      dc (.clk(clk), .rst_n(rst_n), .finish(finish), .failures(f_dc), .words(w_dc));
  sinc3_tb_channel #(.NAME("runs"), .PATTERN(1'b1), .SEED(3), .CYCLES(CYCLES))
      runs (.clk(clk), .rst_n(rst_n), .finish(finish), .failures(f_runs), .words(w_runs));

  initial begin
    repeat (4) @(negedge clk);
    rst_n = 1'b1;  // released at a falling edge: the next rising edge is edge 0
    repeat (CYCLES + 2) @(negedge clk);
    finish = 1'b1;
    #1;
    $display("sinc3_tb: failures %0d words %0d", f_sine + f_dc + f_runs, w_sine + w_dc + w_runs);
    $finish;
  end

endmodule
