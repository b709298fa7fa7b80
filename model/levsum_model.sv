// levsum_model: real-number model of the Levsum modulator (scaled MOD2, Boser-Wooley form, both
// integrators delaying, one-bit quantizer, split one-bit DACs). One clock cycle is one P1 (int1
// autozeroes and holds x1, int2 samples it, the comparator has decided y on x2) followed by one P2
// (both integrators integrate with that y). States are differential volts; the input is
// u[n] = U_DC + U_AMP sin(2 pi U_FREQ n), a fraction of the reference VREF (VREFP - VREFN).
//
//   y[n]    = +1 if x2[n] > VOS_COMP, else -1                          (comparator, its offset)
//   d1(y)   = (CR1_PB + CR1_NA) VREF / CINT1 for y = +1,
//             -(CR1_PA + CR1_NB) VREF / CINT1 for y = -1               (split DAC: one half of each side moves)
//   D1      = (2 CS1 / CINT1) (u[n] VREF + n1[n]) - d1(y)              (charge of one P2, cross-sampled input)
//   x1*     = x1[n] (1 - l1(x1[n])) + D1 (1 - g1(x1[n]))               (int1: gain-squared autozero)
//   x1[n+1] = settle(x1[n], x1* - x1[n]; TAU1, SR1, TS1)               (incomplete settling, slew)
//   x1s     = x1[n] (1 - h1(x1[n]) - KICK1 exp(-TS1P / TAU1P))          (what int2 samples in P1)
//   D2      = (CS2 / CINT2) (x1s + n2[n]) - d2(y)                      (d2 as d1 with CR2_*, CINT2)
//   x2*     = (x2[n] (1 + 1/A(x2[n])) + D2) / (1 + CT2 / (CINT2 A(x2[n])))   (int2: finite gain)
//   x2[n+1] = settle(x2[n], x2* - x2[n]; TAU2, SR2, TS2)
// with both states clipped to +-VSAT (the OTA's output range), and
//   1/A(x) = 1/A0 + (1/ASW - 1/A0) (x / VSW)^2                         (OTA gain falls along the swing)
//   l1(x)  = LEAK1 (A(X_LEAK) / A(x))^2                                 (int1's leak per cycle, measured at X_LEAK)
//   g1(x)  = l1(x) (CINT1 + CS1 + CR1) / (CS1 + CR1)                    (its gain error, as for a plain integrator)
//   h1(x)  = HOLD1 A(X_HOLD) / A(x)                                     (int1's P1 hold error, measured at X_HOLD)
//   CT2    = CS2 + CR2 + CINT2                                          (int2's summing-node capacitance)
//   settle(x, s; tau, sr, t): the step s of one phase with linear settling tau and slew rate sr over
//     the phase's settling time t: s (1 - exp(-t/tau)) if |s| <= sr tau; else with t0 = |s|/sr - tau,
//     sign(s) sr t if t <= t0, otherwise s - sign(s) sr tau exp(-(t - t0)/tau).
// n1, n2: per-cycle noise samples, Gaussian, of rms VN1 and VN2 (input-referred, V differential: the
// kT/C and OTA noise estimated from .noise), from the model's own xorshift64* generator and
// Box-Muller, seeded by SEED, so that every simulator gives the same stream. VN1 = VN2 = 0 gives the
// noiseless loop (its SQNR).
// bit_out (1 is y = +1) takes y[n] after each rising clk; rst_n low clears x1, x2, bit_out, the cycle
// count and the generator. The defaults are the design's capacitors and the figures of the model bench
// at typ_1p20V_27C (doc/model.md; the comparator without mismatch); python/levsum/modelrun.py sets
// every parameter from the block simulations of the corner it runs at.
`timescale 1ns/1ps
module levsum_model #(
  parameter real U_DC     = 0.0,     // input as a fraction of the reference: u[n] = U_DC + U_AMP sin(2 pi U_FREQ n)
  parameter real U_AMP    = 0.0,
  parameter real U_FREQ   = 0.0,     // cycles per clock
  parameter int  SEED     = 1,
  parameter real VREF     = 0.5,     // V, VREFP - VREFN
  // int1 capacitors per side (pF): Cs, the split DAC's four halves (p side A, B; n side A, B), Cint1
  parameter real CS1      = 0.5,
  parameter real CR1_PA   = 0.5,
  parameter real CR1_PB   = 0.5,
  parameter real CR1_NA   = 0.5,
  parameter real CR1_NB   = 0.5,
  parameter real CINT1    = 4.0,
  // int2 capacitors per side (pF)
  parameter real CS2      = 0.6,
  parameter real CR2_PA   = 0.15,
  parameter real CR2_PB   = 0.15,
  parameter real CR2_NA   = 0.15,
  parameter real CR2_NB   = 0.15,
  parameter real CINT2    = 1.5,
  // OTA gain (V/V) at the output common mode and at the swing's end VSW (V differential)
  parameter real A0       = 372.0,
  parameter real ASW      = 331.0,
  parameter real VSW      = 0.4,
  parameter real VSAT     = 0.728,   // V differential, where an integrator's output clips
  // int1: leak per cycle at X_LEAK, P1 hold error at X_HOLD, Cs2's kick and its recovery
  parameter real LEAK1    = 1.69e-4,
  parameter real X_LEAK   = 0.138,
  parameter real HOLD1    = 4.48e-3,
  parameter real X_HOLD   = 0.387,
  parameter real KICK1    = 0.190,
  parameter real TAU1P    = 1.87e-9, // s
  parameter real TS1P     = 47.9e-9, // s
  // settling in P2: linear time constant (s), slew rate (V/s differential), settling time (s)
  parameter real TAU1     = 1.61e-9,
  parameter real SR1      = 41.8e6,
  parameter real TS1      = 47.9e-9,
  parameter real TAU2     = 2.55e-9,
  parameter real SR2      = 23.4e6,
  parameter real TS2      = 47.9e-9,
  parameter real VOS_COMP = 0.0,     // V, the comparator's input offset (y = +1 above it; 0: no mismatch)
  parameter real VN1      = 254e-6,  // V rms per cycle, int1 input-referred noise
  parameter real VN2      = 267e-6   // V rms per cycle, int2 input-referred noise
) (
  input  logic clk,
  input  logic rst_n,
  output logic bit_out
);

  localparam real PI = 3.14159265358979323846;

  real x1, x2;                       // integrator states, V differential
  int unsigned n;                    // cycle count since reset
  longint unsigned rng;              // xorshift64* state

  // ---- the model's own generator: xorshift64*, then Box-Muller (one sample per call) ----
  function automatic longint unsigned next_state(input longint unsigned s);
    longint unsigned t;
    t = s ^ (s >> 12);
    t = t ^ (t << 25);
    t = t ^ (t >> 27);
    return t;
  endfunction

  // uniform in (0, 1]: the upper 53 bits of the scrambled output
  function automatic real uniform(input longint unsigned s);
    longint unsigned o;
    o = s * 64'd2685821657736338717;
    return (real'(o >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // ---- the OTA's gain along the swing ----
  function automatic real gain(input real x);
    real r;
    r = x / VSW;
    return 1.0 / (1.0 / A0 + (1.0 / ASW - 1.0 / A0) * r * r);
  endfunction

  // ---- one phase's settling of a step s: linear tau, slew rate sr, settling time t ----
  function automatic real settle(input real s, input real tau, input real sr, input real t);
    real a, sg, t0;
    a  = (s < 0.0) ? -s : s;
    sg = (s < 0.0) ? -1.0 : 1.0;
    if (a <= sr * tau)
      return s * (1.0 - $exp(-t / tau));
    t0 = a / sr - tau;
    if (t <= t0)
      return sg * sr * t;
    return s - sg * sr * tau * $exp(-(t - t0) / tau);
  endfunction

  function automatic real clip(input real x);
    if (x > VSAT) return VSAT;
    if (x < -VSAT) return -VSAT;
    return x;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    real y, u, n1, n2, a2, d1, d2, l1, g1, x1s, t1, t2;
    real r1, r2, rad;
    longint unsigned s1, s2;
    if (!rst_n) begin
      x1      <= 0.0;
      x2      <= 0.0;
      n       <= 0;
      rng     <= 64'h9E3779B97F4A7C15 ^ (longint'(SEED) * 64'hBF58476D1CE4E5B9);  // never zero for a small SEED
      bit_out <= 1'b0;
    end else begin
      // comparator: y[n] from x2[n]
      y = (x2 > VOS_COMP) ? 1.0 : -1.0;
      bit_out <= (y > 0.0);
      // this cycle's noise samples (two uniforms make two Gaussians)
      s1  = next_state(rng);
      s2  = next_state(s1);
      rng <= s2;
      r1  = uniform(s1);
      r2  = uniform(s2);
      rad = $sqrt(-2.0 * $ln(r1));
      n1  = VN1 * rad * $cos(2.0 * PI * r2);
      n2  = VN2 * rad * $sin(2.0 * PI * r2);
      u   = U_DC + U_AMP * $sin(2.0 * PI * U_FREQ * real'(n));
      // int1 (P2): cross-sampled input and the split DAC, gain-squared autozero's leak and gain error
      d1  = (y > 0.0) ? (CR1_PB + CR1_NA) * VREF / CINT1 : -(CR1_PA + CR1_NB) * VREF / CINT1;
      l1  = LEAK1 * (gain(X_LEAK) / gain(x1)) * (gain(X_LEAK) / gain(x1));
      g1  = l1 * (CINT1 + CS1 + 0.5 * (CR1_PA + CR1_PB + CR1_NA + CR1_NB)) /
                 (CS1 + 0.5 * (CR1_PA + CR1_PB + CR1_NA + CR1_NB));
      t1  = x1 * (1.0 - l1) + (2.0 * CS1 / CINT1 * (u * VREF + n1) - d1) * (1.0 - g1);
      // int2 samples x1[n] in P1: int1's hold error and what is left of Cs2's kick
      x1s = x1 * (1.0 - HOLD1 * gain(X_HOLD) / gain(x1) - KICK1 * $exp(-TS1P / TAU1P));
      // int2 (P2): finite gain by charge balance at its summing node
      d2  = (y > 0.0) ? (CR2_PB + CR2_NA) * VREF / CINT2 : -(CR2_PA + CR2_NB) * VREF / CINT2;
      a2  = gain(x2);
      t2  = (x2 * (1.0 + 1.0 / a2) + CS2 / CINT2 * (x1s + n2) - d2) /
            (1.0 + (CS2 + 0.5 * (CR2_PA + CR2_PB + CR2_NA + CR2_NB) + CINT2) / (CINT2 * a2));
      x1 <= clip(x1 + settle(t1 - x1, TAU1, SR1, TS1));
      x2 <= clip(x2 + settle(t2 - x2, TAU2, SR2, TS2));
      n  <= n + 1;
    end
  end

endmodule
