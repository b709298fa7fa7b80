# sinc3: the decimator

`rtl/sinc3.sv` turns the modulator's one-bit stream into 16-bit words: sinc3 decimation by 32, from the
10 MHz clock to 312.5 kS/s (the architecture, Blocks). Ports: `clk`, `rst_n` (active low,
asynchronous), `bit_in`, `dout[15:0]` (two's complement) and `dvalid` (high for the one clock after each
new word).

## Structure, widths and scaling

H(z) = ((1 - z^-32) / (1 - z^-1))^3 in Hogenauer's form: three integrators at the clock rate, three
combs (differential delay one word) at the word rate. The impulse response has 94 taps and a DC gain of
32^3 = 2^15.

- Widths: a 0/1 input grows by N log2 R = 3 x 5 = 15 bits, so the window sum s lies in 0 to 2^15 and
  takes 16 bits. All six registers are 16 bits wide and wrap (modular arithmetic, no pruning): the
  integrators overflow freely and the combs' differences modulo 2^16 still give s exactly.
- Scaling: with d = s / 32^3 the ones-density of the window, DOUT = (2 d - 1) 2^15 = 2 s - 32768, which
  is {~s[14], s[13:0], 0} in 16 bits. d = 0 gives -32768, d = 1/2 gives 0, and the full-scale window
  (all 94 bits ones, s = 2^15) would give +32768: it is saturated at +32767. The LSB is always 0.
- Timing: x[0] is the bit taken at the first rising edge after reset. The integrators form a registered
  chain and the combs read the third one at edges 32 m + 31, so word m is the window over x[32 m - 65]
  to x[32 m + 28] (bits before reset count as zeros; the first three words are partial windows). It is
  written at that edge and holds for 32 clocks.
- Reset clears every register; `dout` and `dvalid` read 0 until the first word.

Cells after the flow: 118 flip-flops (96 in the filter, 5 in the phase count, 17 at the outputs) and
1097 standard cells in all.

## Benches

`sinc3_sim` (`python3 tb/sinc3_sim.py`, `make sinc3-sim`; a command bench with no_corners) lints the RTL
(Verilator -Wall, no warning allowed), runs the self-checking bench `tb/sinc3_tb.sv` in Icarus Verilog
13 and in Verilator 5, and the reset test `tb/sinc3_reset_tb.sv` in Icarus. It prints `failures` (both
simulators summed; rows sinc3_bench) and `reset_unknowns` (row sinc3_reset). A missing simulator, a
failed build or run, or a missing result line exits non-zero.

- The bench has three channels of 400 words each on one clock: the modulator model
  (`model/levsum_model.sv`) at -6 dBFS (0.5 of the reference, 5 periods over the run), the model at a
  DC input of 1/8, and a bit pattern of runs (150 ones, 150 zeros, then LFSR bits, every 1024 clocks)
  that drives the saturated full-scale and the -32768 words, which the modulator never makes.
- Its reference is its own: the 94 weights are the integer convolution of three 32-tap boxcars, and each
  word is the direct weighted sum of the recorded bits, scaled and saturated as above.
- A failure is a word unequal to the reference, `dvalid` high or low at the wrong clock, an unknown
  output, a channel with no word, a DC mean (after 8 words) more than 0.01 of ones-density from
  2^15 x 1/8 = 4096, or a run pattern whose references include no full-scale or no zero-scale word.
- The reset test starts the decimator unreset with `bit_in` unknown, asserts reset between clock edges
  with the input still unknown, releases it at a falling edge and then feeds LFSR bits; it counts every
  output bit that is x or z, right after the assertion and at each falling edge for 264 clocks
  (265 samples of 17 bits).

The planted fault `tests/faults/sinc3_comb_short.patch` loads the third comb's delay register at every
clock instead of once a word; `signoff sim` on a patched copy gave failures = 2386 (1193 in each
simulator, of 1200 words) with reset_unknowns = 0, so sinc3_bench catches it.

## Flow

`flow/sinc3_flow.sh` (`make sinc3-flow`; the command bench `sinc3_flow`, no_corners) runs the kit's stock
OpenROAD flow (ORFS in $FLOW_HOME, platform ihp-sg13g2, sg13g2_stdcell) with `flow/config.mk` and
`flow/constraint.sdc`, in $SIGNOFF_DIR or build/flow, with NUM_CORES = 2. The settings follow
`signoff help closing`:

- CORNERS = slow fast with SLOW_LIB_FILES (slow_1p08V_125C) and FAST_LIB_FILES (fast_1p32V_m40C), and
  HOLD_SLACK_MARGIN 0.1 ns;
- SKIP_CTS_REPAIR_TIMING = 1 and a POST_CTS_TCL that sets ::clock_tree_built, reads the SDC again (its
  port budgets then count from the mean clock arrival), repairs timing and legalises;
- IHP: CTS_CLUSTER_SIZE 8 and CTS_BUF_DISTANCE 100 (fanout limit of 8), tracks at 0.48 um in x and
  0.42 um in y on Metal1 to Metal5 with a global-routing layer adjustment of 0.3, filler cells without
  decaps placed before detailed routing;
- SDC: a 100 ns clock, 0.2 ns setup and 0.05 ns hold uncertainty, derates of 5% early and late on cells
  and nets, inputs driven by sg13g2_buf_4, 10 fF on the outputs, inputs at most 30 ns after the clock
  and held 1 ns, outputs with 30 ns of the period left outside.

It then times the routed block one corner a session (`flow/sinc3_sta.tcl`): parasitics extracted afresh
by OpenRCX with the flow's rules, scaled by 1.11 at slow (max RC) and 0.89 at fast (min RC), the
committed SDC with the tree built and clocks propagated. `python/levsum/flowfig.py` reads the figures; a
missing report or figure exits non-zero.

Results (routed layout, OpenRCX parasitics; `signoff sim signoff/levsum.toml sinc3_flow --corner
typ_1p20V_27C` at commit 5c42817, on the 8-core session machine):

| figure | limit | result |
|---|---|---|
| violations after detailed routing | 0 | 0 (246, 84, 72, 0 over the router's four iterations) |
| worst setup slack, slow | >= 0 | 67.007 ns |
| worst hold slack, fast | >= 0 | 0.107 ns |
| worst setup slack, fast | >= 0 | 68.648 ns |
| worst hold slack, slow | >= 0 | 0.317 ns |
| standard-cell area | | 16,215 um2 (43% of a 37,662 um2 core) |
| die | | 230.7 x 230.7 um |
| runtime (the flow alone) | | 247 s wall, 370 s CPU (350 user + 20 system) |

The setup slack is set by the port budgets (30 ns from an input into the first integrator); the
worst hold path is `dvalid` to its output port against a zero hold budget. The same run at commit
2ed932e gave the same figures in 229 s wall, 335 s CPU; run K of the CI time record (commit d315888, a
faster machine) again the same, in 170 s wall, 193 s CPU.

![sinc3 after the flow: all layers of 6_final.gds](sinc3_layout.png)

The picture is drawn by tools/layout_png.py from that run's 6_final.gds.

The bench figures with the modulator model itself (model/levsum_model.sv) feeding the decimator and
the bench's reference: failures = 0 in 1200 words in Icarus Verilog and 0 in 1200 in Verilator,
reset_unknowns = 0 over 265 samples of the 17 output bits (bench sinc3_sim in run K of the CI time
record, commit d315888). The first figures (commit 5c42817) were made with an ideal MOD2 of the
model's interface standing in for the model, before it was merged.
