# The Levsum model

`model/levsum_model.sv` is a real-number SystemVerilog model of the modulator, one module for the
loop; `model/model_tb.sv` runs it and writes the bitstream. `python/levsum/modelrun.py` takes its
parameters from block simulations at the corner it runs at, runs it, and hands the bits to
`python/levsum/sndr.py`. The bench `model` of `signoff/levsum.toml` does all three at every corner
and prints `sndr_db` (row sndr, at least 66 dB; stretch row sndr_stretch, 72 dB) beside the noiseless
`sqnr_db` and the parameters as figures. `make model-sweep` (outside CI) sweeps the input amplitude.

## The loop and its equations

One clock cycle is one P1 (int1 autozeroes and holds x1, int2 samples it, the comparator has decided
y on x2) and one P2 (both integrators integrate with that y). States are differential volts, the
input u a fraction of the reference VREF = VREFP - VREFN = 0.5 V, so u = 1 is 0 dBFS.

    y[n]    = +1 if x2[n] > VOS_COMP, else -1
    d1(y)   = (CR1_PB + CR1_NA) VREF / CINT1  (y = +1),   -(CR1_PA + CR1_NB) VREF / CINT1  (y = -1)
    x1*     = x1[n] (1 - l1(x1[n])) + ((2 CS1 / CINT1)(u[n] VREF + n1[n]) - d1(y)) (1 - g1(x1[n]))
    x1[n+1] = clip(x1[n] + settle(x1* - x1[n]; TAU1, SR1, TS1))
    x1s     = x1[n] (1 - h1(x1[n]) - KICK1 exp(-TS1P / TAU1P))
    x2*     = (x2[n] (1 + 1/A(x2[n])) + (CS2 / CINT2)(x1s + n2[n]) - d2(y)) / (1 + CT2 / (CINT2 A(x2[n])))
    x2[n+1] = clip(x2[n] + settle(x2* - x2[n]; TAU2, SR2, TS2))

- Coefficients from the cells' capacitors, read from the simulated netlist (cap_cmim area and
  perimeter): int1's input 2 Cs/Cint1 (cross-sampled input), its DAC Cr/Cint1, int2's Cs2/Cint2 and
  Cr2/Cint2. The split DAC: a bit moves one half of each side's Cr (p side B and n side A for
  y = +1, p side A and n side B for y = -1), so its two levels come from the four halves.
- OTA gain along the swing: 1/A(x) = 1/A0 + (1/ASW - 1/A0)(x/VSW)^2, with A0 and ASW the OTA's gain
  at its output common mode and at 0.2 V per side (VSW = 0.4 V differential).
- int1, gain-squared autozero: its leak per cycle l1(x) = LEAK1 (A(X_LEAK)/A(x))^2 (measured at
  X_LEAK, scaled as the square of the gain), its gain error g1 = l1 (Cint1 + Cs + Cr)/(Cs + Cr) as for
  a plain integrator.
- int2, plain integrator: charge balance at its summing node with the OTA's finite gain, CT2 = Cs2 +
  Cr2 + Cint2.
- What int2 samples in P1: int1's hold error h1(x) = HOLD1 A(X_HOLD)/A(x) (the C3 loop's finite gain)
  and what is left of int2's sampling kick KICK1 after its recovery time TS1P with TAU1P.
- settle(s; tau, sr, t): one phase's step s with linear time constant tau and slew rate sr over the
  phase's settling time t: s (1 - exp(-t/tau)) when |s| <= sr tau; otherwise slewing for
  t0 = |s|/sr - tau, then linear: s - sign(s) sr tau exp(-(t - t0)/tau), or sign(s) sr t when t <= t0.
- clip: +-VSAT, each side 0.2 V from a rail (an estimate from the supply, not a simulation).
- n1, n2: per-cycle Gaussian samples of rms VN1, VN2 from the model's own xorshift64* generator and
  Box-Muller, seeded by SEED: Icarus Verilog 13 and Verilator 5 give the same bits (tested).
  VN1 = VN2 = 0 gives the noiseless loop.

The model leaves out: the OTA's flicker noise below 1 kHz, common-mode effects, the reference's and
the input's source impedances, capacitor mismatch beyond what the netlist holds, and the bit's timing.

## Where the parameters come from

`modelrun.block_params()`, at the bench's corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:

| parameter | block simulation |
|---|---|
| capacitors | the netlist itself |
| A0, ASW | `benches/ota_ac.sp` (OTA, CMFB, bias, int1's P2 load; .op and .ac) |
| LEAK1 | `model/decks/int_tran.sp`: int1 and int2 with bias and clock generator, Cint1 started at +0.15 V and -0.15 V in two runs, DAC plates at rest; the pair's half difference over five P2s decays as (1 - leak)^k, as `benches/int1_leak.sp` measures it over 16 cycles |
| TAU1, SR1, TAU2, SR2, TS1, TS2 | the same run, one step: int1's Cr plates all move by VREF (+0.25 V, the full-scale step) and int2's Cr2 as the split DAC's DR, read over the phase: tau from the error's fall from 30% to 1% of the step, the slew rate as the rate for which the settling model takes the measured 20-80% time; TS from P2D's rise to P2's fall |
| HOLD1, KICK1, TAU1P, TS1P | the P1 after that step (x1 at 0.39 V): x1 at the end of P1 against the end of P2, int2's kick at P1D's rise and its recovery |
| VOS_COMP | `model/decks/comp_offset.sp`: three comparators in one run, each its own mismatch draw (the corner's MOS library in its mismatch variant, the header's fixed seed), a +-30 mV ramp in 3 mV steps; the worst magnitude, signed |
| VN1, VN2 | `model/decks/int_noise.sp`: both integrators frozen in P2 with their DACs, `.noise` (default solver) of the voltage across Cint1 and across Cint2, 1 kHz to 10 GHz, doubled for P1 and referred to the integrator's input by its coefficient: an estimate, since ngspice has no periodic noise analysis |

Cost at typ: 56 CPU-seconds for the whole bench (about 48 for the block simulations, 8 for the two
model runs in Icarus Verilog; one Verilator build takes about 15 s more than that, so the bench runs
Icarus). The leak and step decks run at reltol 1e-3 (trtol 14), as the modulator decks do: at typ
the leak reads 0.01% from its value at 1e-4, at a third of the time.

## Results (model; parameters from schematic simulations)

`signoff sim signoff/levsum.toml model --corner C` at commit 662ff0e, one run a corner:

| figure | typ_1p20V_27C | slow_1p08V_105C | slow_1p08V_0C | fast_1p32V_0C |
|---|---|---|---|---|
| sndr_db, -6 dBFS at bin 101 (15.4 kHz) | 68.97 | 69.36 | 68.73 | 67.89 |
| sqnr_db, the same loop noiseless | 70.23 | 70.61 | 69.63 | 70.65 |
| tone level, dBFS | -6.02 | -6.02 | -6.03 | -6.02 |
| OTA gain at CM / at the swing's end, dB | 51.4 / 50.4 | 48.8 / 38.8 | 51.2 / 50.2 | 52.7 / 52.1 |
| int1 leak per cycle (effective gain, dB) | 1.69e-4 (75.4) | 1.63e-4 (75.7) | 3.21e-4 (69.9) | 7.22e-5 (82.8) |
| int1 tau (ns) / slew (V/us) | 1.61 / 41.8 | 2.56 / 36.9 | 2.65 / 32.3 | 1.15 / 52.9 |
| int2 tau (ns) / slew (V/us) | 2.55 / 23.4 | 4.09 / 18.1 | 3.87 / 18.2 | 1.70 / 28.5 |
| P2 settling time, ns | 47.9 | 46.8 | 46.7 | 48.5 |
| comparator offset, worst of 3 samples, mV | 6.71 | 6.71 | -5.27 | 6.72 |
| int1 / int2 noise, uV rms a cycle, input-referred | 254 / 267 | 253 / 261 | 210 / 218 | 327 / 358 |

The row sndr (at least 66 dB) is met at every corner; the worst is fast_1p32V_0C, 67.9 dB, where
int1's estimated noise is largest. The stretch row (72 dB) is not reachable with this loop: its
noiseless SQNR is 69.6 to 70.7 dB, and the ideal scaled MOD2 (every gain, leak and settling term out,
numpy and the model alike, tests/test_modelrun.py) gives 69.8 dB at -6 dBFS and OSR 64. The linear
estimate of the architecture's noise budget (1.5e-9 V^2 of quantization noise, about 73 dB) counts
the one-bit quantizer's error as uniform over +-1; the loop's real error is larger. 72 dB would need
a higher OSR, a higher order, or a multi-bit quantizer.

## Amplitude sweep and stable range (`make model-sweep`)

`make model-sweep` at commit 1f25809 (the drawn int1, ota_fc and cmfb_sc simulated from their
extracted netlists, the other blocks from their schematics), typ_1p20V_27C; the amplitudes are
10^(dBFS/20), so -6 dBFS is 0.501 here against the bench's 0.5. The same sweep on the schematics (commit
662ff0e) read within 1 dB of it from -60 dBFS up (68.9 dB at -6 dBFS, peak 69.3 dB at -4 dBFS).

| input (dBFS) | SNDR (dB) | SQNR, noiseless (dB) |
|---|---|---|
| -80 | -4.00 | -5.88 |
| -70 | 5.42 | 8.91 |
| -60 | 17.39 | 17.15 |
| -50 | 24.46 | 24.09 |
| -40 | 32.71 | 33.18 |
| -30 | 46.48 | 47.07 |
| -20 | 56.59 | 58.26 |
| -12 | 63.96 | 65.38 |
| -9 | 66.53 | 68.51 |
| -6 | 68.81 | 69.71 |
| -4 | 68.66 | 70.82 |
| -3 | 69.28 | 69.93 |
| -2 | 67.37 | 67.06 |
| -1 | 60.02 | 59.88 |
| 0 | 38.41 | 38.28 |

Peak SNDR 69.3 dB at -3 dBFS; above -2 dBFS the one-bit loop overloads (38.4 dB at 0 dBFS). No run
failed. Stable DC range: the ones-density over the last 2^14 of 2^15 cycles against (1 + u)/2:

| DC input u | ones-density | follows (within 0.01 of (1 + u)/2) |
|---|---|---|
| +0.50 | 0.7500 | yes |
| -0.50 | 0.2500 | yes |
| +0.60 | 0.8000 | yes |
| -0.60 | 0.2001 | yes |
| +0.70 | 0.8500 | yes |
| -0.70 | 0.1500 | yes |
| +0.75 | 0.8750 | yes |
| -0.75 | 0.1250 | yes |
| +0.80 | 0.9000 | yes |
| -0.80 | 0.1000 | yes |
| +0.85 | 0.9250 | yes |
| -0.85 | 0.0750 | yes |
| +0.90 | 0.9500 | yes |
| -0.90 | 0.0500 | yes |
| +0.95 | 0.9750 | yes |
| -0.95 | 0.0250 | yes |

Since the model clips its states at +-VSAT, this says that the loop follows the input, not how far the
transistor integrators' outputs swing there; inputs beyond 0.95 were not tried.

## The planted fault that moves the model

`tests/faults/int2_cs2_small.patch` draws int2's Cs2 at the 0.3 pF unit's size (14.1 um square) in
place of 0.6 pF on both sides: x1 enters the second integrator at half its coefficient (0.2 for 0.4)
while the DAC's Cr2/Cint2 stays 0.2, the loop's noise shaping is no longer the designed one, and the
model, which reads int2's capacitors from the netlist the benches include, reads 65.05 dB at
typ_1p20V_27C against 68.8 to 69.0 without it (the sweep above; the model bench on the schematics), by
`signoff sim ... model` on a patched copy with the cells and code of commit 1f25809:
below the row's 66 dB. It is the [[fault]] with fails = "spec:sndr".

Before int1 was simulated from its layout, the fault was on int1:
`tests/faults/int1_cs_one_unit.patch` draws int1's Cs as one 0.25 pF unit a side in place of two.
The model reads the halved input coefficient (2 Cs/Cint1 = 0.125) from the netlist, its tone comes
out at -12.04 dBFS, and `sndr_db` falls below the row's 66 dB at every corner: 64.51 dB at
typ_1p20V_27C and 64.55 at slow_1p08V_0C (a copy of the project with the patch applied, `signoff sim
... model`, with the code of this landing), 64.45 at slow_1p08V_105C and 63.30 at fast_1p32V_0C (the
same, with the code before the slew fit's 5% margin; typ read 64.51 with both). Now that int1 is
simulated extracted, that slip in the schematic alone no longer reaches the model's block simulations
(the patched schematic is not an extraction of the drawn cell), so it stays as a listed miss in
signoff/pending.
