# Levsum datasheet

Levsum is a second-order switched-capacitor delta-sigma modulator IP for on-die supply and temperature
telemetry, in IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd) at 1.2 V. A 10 MHz clock, a 0.5 V differential
reference and a differential input give a one-bit stream at 10 MS/s; the sinc3 decimator by 32 turns it
into 16-bit words at 312.5 kS/s. Signal band 78.1 kHz (oversampling ratio 64). The first integrator
uses gain-squared autozeroing (Wang and Harjani, *Design of Modulators for Oversampled Converters*,
section 6.3), which cancels the OTA's offset and most of its finite-gain error.

Status: not signed off. `signoff run` gives SIGNOFF OPEN: the rows and items in signoff/pending are
open, each with its figure. Figures below name the run that made them and whether they come from the
model, the schematics or the extracted layout.

## Block diagram

```
             VDDA (analog, shared with switching logic)                   VDDD
              |                                                            |
VINP/VINN -->[int1: cross-sampled Cs, C3 hold, replicas C4s/C4r]--x1-->[int2]--x2-->[comp]--> output DFF --> BIT
VREFP/VREFN ->[refsw: Cr]  [refsw: C4r]                      [refsw: Cr2]   ^            |        |
                 ^             ^                                  ^          |            |   [sinc3 /32]
                 +-------------+---------------- y, yb -----------+----------+------------+        |
CLK --> [clkgen: P1 P1D P2 P2D and complements] --> every switch, the comparator, the DFF    DOUT[15:0], DVALID
        [bias_wsc: self-biased beta multiplier, start-up] --> VBP VBPC VBN VBNC VBX VCMO VCMI
RST_N --> clears x1 and x2 (differential charge only) and the output DFF
```

Loop (scaled MOD2, both integrators delaying): x1 += 0.25 (u - y), x2 += 0.4 x1 - 0.2 y, y = sign(x2),
u = (VINP - VINN)/(VREFP - VREFN). Every DAC capacitor is split in halves, so a bit moves no common-mode
charge into a summing node.

## Pins

| pin | block | direction | level | notes |
|---|---|---|---|---|
| VDDA, VSSA | modulator | supply | 1.08 to 1.32 V | analog supply: OTAs, bias, comparator; shared with switching logic |
| VDDD, VSSD | modulator | supply | as VDDA | clock generator, DAC switches' gate drive, output register |
| VINP, VINN | modulator | analog in | CM 0.60 V, differential within +-0.5 V | sampled by int1's Cs (0.5 pF a side) each phase |
| VREFP, VREFN | modulator | analog in | 0.85 V and 0.35 V (0.5 V differential) | drawn by the split DACs every cycle |
| CLK | modulator | digital in | VDDD levels, 10 MHz, 50% duty | P1 while CLK is high, P2 while it is low (the clock generator's non-overlapping phases) |
| RST_N | modulator, decimator | digital in | VDDD levels, active low | see Reset |
| BIT | modulator | digital out | VDDD levels | the bitstream; drives 20 fF plus the decimator's input |
| clk, rst_n, bit_in | decimator | digital in | sg13g2_stdcell levels | clk is the modulator's CLK; bit_in is BIT |
| dout[15:0], dvalid | decimator | digital out | sg13g2_stdcell levels | two's complement word and its strobe |

## Supplies, references, clock and their source impedances

Every figure below was simulated with these sources (benches/fixture.inc, benches/clock.inc):

- VDDA and VDDD: 1.08 to 1.32 V (the corners take 1.08, 1.20 and 1.32 V), each from 0.5 ohm; no
  decoupling on chip beyond the blocks' own capacitance.
- VINP and VINN: 1 kohm a side, common mode 0.60 V.
- VREFP 0.85 V and VREFN 0.35 V, each from 50 ohm with 100 pF to ground (off-chip decoupling).
- CLK: 10 MHz from 50 ohm with 0.2 ns edges, on VDDD's levels.
- Temperature 0 to 105 C. The common-mode references VCMO = 0.47 VDDA and VCMI = 0.25 VDDA are made
  inside (bias_wsc, an rppd divider of about 10 uA with 15 pF and 20 pF).

## Reset

RST_N low clears the integrators' differential charge (each integrating capacitor's plates of side A
shorted to side B's, so no common-mode charge moves into VCMI or VCMO) and the output register (BIT
low). The bias has its own start-up and needs no reset. With CLK running from the start of the supply
ramp it settles within the row bias_startup_time; bench bias_start measures that row with the two OTAs'
gates as the bias's only load and no clock. With CLK held low through the ramp the bias misses 5 us at
slow_1p08V_105C. Hold RST_N low for at least 5 us after the supply is up: mod_eighth releases it after
5 us and its first 32 cycles are not counted. The decimator's rst_n is asynchronous and active low;
dout and dvalid read 0 during reset and until the first word.

## Bitstream and word timing

Each 100 ns cycle: P1 (CLK high, about 47 ns) int1 autozeroes and holds x1, int2 samples it; the
comparator decides x2's sign from P2D's fall; the output register takes the decision at P1D's fall, and
BIT follows after the register's clock-to-Q and the buffer (bench logic_path). The DACs use that bit in
the next P2 (Cr, Cr2) and P1 (C4r). BIT = 1 means y = +1 (the reference fed back with the input's
sign). With a DC input u, BIT's ones-density is (1 + u)/2: 0.5625 at u = 1/8 (9 ones in 16).

The decimator: three integrators at the clock rate, three combs at the word rate; word m is written
at the clock edge 32 m + 31 after reset and holds for 32 clocks; dvalid is high for the one clock after
it. DOUT = (2 d - 1) 2^15 with d the ones-density of the sinc3 window (94 bits), saturated at +32767;
its LSB is always 0 (doc/sinc3.md).

## Rows

<!-- rows: written by tools/datasheet_table.py from the run named in the table -->
| row | limit | typ | slow-hot | slow-cold | fast | margin | from | run |
|---|---|---|---|---|---|---|---|---|
| ota_dc_gain | >= 48 dB | 51.44 | 48.86 | 51.09 | 52.79 | 0.8646 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_settling | <= 40 ns | 25.62 | 33.15 | 32.22 | 22.07 | 6.847 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| pm_differential | >= 55 deg | 77.86 | 78.46 | 78.91 | 76.94 | 21.94 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| pm_common_mode | >= 55 deg | 89.6 | 90.36 | 90.16 | 88.42 | 33.42 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_psrr | >= 50 dB | 66.04 | - | - | - | 16.04 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| density_eighth | 0.5525 to 0.5725 | 0.5625 | 0.5625 | 0.5625 | 0.5625 | 0.01 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| cm_hold | <= 30 mV | 4.628 | 7.041 | 1.494 | 4.962 | 22.96 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| power | <= 2.8 mW | 1.471 | - | - | - | 1.329 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| density_zero | 0.49 to 0.51 | 0.5 | - | - | - | 0.01 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| density_quarter | 0.615 to 0.635 | 0.625 | - | - | - | 0.01 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| bias_startup_time | <= 5 us | 3.189 | 4.094 | 3.92 | 2.508 | 0.9061 | schematic | run U (commit 1a43630) |
| bias_startup_on | >= 1 uA | 4.555 | 4.723 | 3.423 | 5.087 | 2.423 | schematic | run U (commit 1a43630) |
| sndr | >= 66 dB | 68.48 | 68.32 | 69.29 | 68.23 | 2.232 | model (parameters from block simulations: extracted int1, OTA, CMFB; other blocks schematic) | run U (commit 1a43630) |
| sndr_stretch | >= 72 dB (stretch) | 68.48 | 68.32 | 69.29 | 68.23 | -3.768 | model (parameters from block simulations: extracted int1, OTA, CMFB; other blocks schematic) | run U (commit 1a43630) |
| agree_eighth | <= 0.01 | 0 | 0 | 0 | 0 | 0.01 | model against transistors (extracted int1, OTA, CMFB; other blocks schematic) | run U (commit 1a43630) |
| agree_zero | <= 0.01 | 0 | - | - | - | 0.01 | model against transistors (extracted int1, OTA, CMFB; other blocks schematic) | run U (commit 1a43630) |
| agree_quarter | <= 0.01 | 0 | - | - | - | 0.01 | model against transistors (extracted int1, OTA, CMFB; other blocks schematic) | run U (commit 1a43630) |
| offset_stretch | <= 1 mV (stretch) | 0.2038 | - | - | - | 0.7962 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| sinc3_bench | <= 0 | 0 | - | - | - | 0 | logic (RTL) | run U (commit 1a43630) |
| sinc3_reset | <= 0 | 0 | - | - | - | 0 | logic (RTL) | run U (commit 1a43630) |
| sinc3_route | <= 0 | 0 | - | - | - | 0 | logic (RTL, routed layout) | run U (commit 1a43630) |
| sinc3_setup_slow | >= 0 ns | 67.01 | - | - | - | 67.01 | logic (RTL, routed layout) | run U (commit 1a43630) |
| sinc3_hold_fast | >= 0 ns | 0.107 | - | - | - | 0.107 | logic (RTL, routed layout) | run U (commit 1a43630) |
| sinc3_setup_fast | >= 0 ns | 68.65 | - | - | - | 68.65 | logic (RTL, routed layout) | run U (commit 1a43630) |
| sinc3_hold_slow | >= 0 ns | 0.3167 | - | - | - | 0.3167 | logic (RTL, routed layout) | run U (commit 1a43630) |
| ota_ac_op_diff | -50 to 50 mV | 3.35e-10 | -4.35e-10 | -2.89e-10 | 5.44e-12 | 50 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| ota_ac_op_cm | -30 to 30 mV | 2.903 | 5.712 | -0.3048 | 2.352 | 24.29 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| ota_ac_dcpath | <= 0.1 dB | 2e-05 | 1e-05 | 4e-05 | 3e-05 | 0.09996 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_psr_op_diff | -50 to 50 mV | 1.235 | - | - | - | 48.77 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_psr_op_cm | -30 to 30 mV | 9.202 | - | - | - | 20.8 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_psr_dcpath | <= 0.1 dB | 4.81e-05 | - | - | - | 0.09995 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| ota_gain_swing_hi | >= 48 dB | 50.43 | 38.47 | 50.02 | 52.15 | -9.53 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| ota_gain_swing_lo | >= 48 dB | 50.43 | 38.47 | 50.02 | 52.15 | -9.533 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| cmfb_cm_p1 | <= 15 mV | 1.662 | 4.283 | 6.144 | 3.063 | 8.856 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| cmfb_cm_p2 | <= 15 mV | 1.187 | 4.418 | 5.967 | 2.357 | 9.033 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| clk_nonoverlap | >= 0.5 ns | 1.614 | 2.4 | 2.511 | 1.14 | 0.6397 | schematic | run U (commit 1a43630) |
| clk_p_to_pd | >= 0.3 ns | 0.5404 | 0.7759 | 0.8127 | 0.3906 | 0.0906 | schematic | run U (commit 1a43630) |
| clk_p1d_to_p2d | >= 1 ns | 1.669 | 2.473 | 2.582 | 1.174 | 0.1742 | schematic | run U (commit 1a43630) |
| clk_lost | <= 3 ns | 1.67 | 2.471 | 2.593 | 1.17 | 0.4072 | schematic | run U (commit 1a43630) |
| clk_edge | <= 0.3 ns | 0.1726 | 0.2723 | 0.2531 | 0.119 | 0.02773 | schematic | run U (commit 1a43630) |
| clk_power | <= 100 uW | 31.6 | - | - | - | 68.4 | schematic | run U (commit 1a43630) |
| logic_y_margin | >= 0.2 ns | 1.255 | 1.818 | 1.913 | 0.897 | 0.697 | schematic | run U (commit 1a43630) |
| comp_decide | <= 5 ns | 1.838 | 2.234 | 3.696 | 2.041 | 1.304 | schematic | run U (commit 1a43630) |
| comp_wrong | <= 0 | 0 | 0 | 0 | 0 | 0 | schematic | run U (commit 1a43630) |
| comp_kickback | <= 1 mV | 0.5655 | 0.3577 | 0.2882 | 0.8702 | 0.1298 | schematic | run U (commit 1a43630) |
| comp_offset_sigma | <= 10 mV | 7.132 | - | - | - | 2.868 | schematic | run U (commit 1a43630) |
| comp_power | <= 30 uW | 8.188 | - | - | - | 21.81 | schematic | run U (commit 1a43630) |
| refsw_tau | <= 1 ns | 0.3961 | 0.5248 | 0.5362 | 0.2857 | 0.4638 | schematic | run U (commit 1a43630) |
| refsw_qref | <= 1 % | 0 | 0 | 0 | 0 | 1 | schematic | run U (commit 1a43630) |
| bias_vbn | 0.25 to 0.45 V | 0.2954 | 0.2937 | 0.3169 | 0.2853 | 0.03534 | schematic | run U (commit 1a43630) |
| bias_single_state | <= 2 mV | 0.000498 | 0.000526 | 0.000495 | 0.000463 | 1.999 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| bias_single_state_iref | <= 0.5 % | 5.49e-05 | 1.38e-06 | 0.00011 | 8.1e-05 | 0.4999 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| bias_boost_off_margin | >= 150 mV | 243.3 | 235.8 | 263.3 | 235.3 | 85.29 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| bias_boost_loop_atten | >= 20 dB | 58.31 | 58.14 | 59.8 | 57.89 | 37.89 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| bias_power | <= 60 uW | 57.67 | - | - | - | 2.334 | schematic | run U (commit 1a43630) |
| int1_step_size | 237.5 to 262.5 mV | 249.3 | 245.4 | 246 | 249.5 | 7.89 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_step_x1_start | -5 to 5 mV | -0.9144 | 2.58 | 2.359 | -1.06 | 2.42 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_step_vcmo | -10 to 10 mV | -1.409 | 0.02306 | -1.907 | -1.568 | 8.093 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_step_vcmi | -10 to 10 mV | -0.9193 | 0.525 | -1.674 | -1.506 | 8.326 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_step_x1_cm | -30 to 30 mV | -8.001 | 1.593 | -3.156 | -2.033 | 22 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_step_sum_cm | -50 to 50 mV | -8.714 | -5.297 | -5.193 | -7.325 | 41.29 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_offset_toggle | 118.8 to 131.2 mV | 123.4 | - | - | - | 4.667 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_offset_cm | -30 to 30 mV | 11.44 | - | - | - | 18.56 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| op_vs_tran_x1_cm | -5 to 5 mV | 2.214 | 2.687 | -0.1254 | 2.046 | 2.313 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| op_vs_tran_sum_cm | -5 to 5 mV | 1.027 | 0.8717 | -1.772 | 0.4209 | 3.228 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| op_vs_tran_cmc | -5 to 5 mV | 0.3633 | -0.0689 | 0.1003 | 0.2123 | 4.637 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| op_vs_tran_vcmo | -10 to 10 mV | -0.05424 | 1.337 | -1.234 | -0.371 | 8.663 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| op_vs_tran_vcmi | -10 to 10 mV | -0.1612 | 0.997 | -1.149 | -0.551 | 8.851 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| op_vs_tran_toggle | 118.8 to 131.2 mV | 123.7 | 123.4 | 123.7 | 123.9 | 4.62 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_sum_cm | -50 to 50 mV | 0.4657 | 0.6972 | 0.5926 | 0.7878 | 49.21 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| mod_vcmo | <= 10 mV | 1.439 | 0.4132 | 1.784 | 1.924 | 8.076 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| mod_vcmi | <= 10 mV | 1.342 | 0.7396 | 1.589 | 1.624 | 8.376 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| mod_vcmo_release | -10 to 10 mV | -0.5064 | 0.4902 | -1.231 | -0.602 | 8.769 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| mod_vcmi_release | -10 to 10 mV | -0.7249 | -0.1865 | -1.082 | -0.8028 | 8.918 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| mod_vcmo_held | <= 10 mV | 1.935 | 1.82 | 2.064 | 2.686 | 7.314 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| mod_vcmi_held | <= 10 mV | 2.299 | 4.421 | 2.152 | 2.34 | 5.579 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| mod_vcmo_ripple | <= 5 mV | 1.691 | 1.33 | 1.151 | 2.444 | 2.556 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| mod_vcmi_ripple | <= 5 mV | 3.779 | 4.449 | 4.248 | 4.229 | 0.5511 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int2_sum_cm | -50 to 50 mV | -4.102 | -5.481 | -1.052 | -4.626 | 44.52 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| clk_rail_excursion | <= 50 mV | 44.53 | 40.9 | 54.09 | 42.47 | -4.089 | schematic | run U (commit 1a43630) |
| ota_loop_op_diff | -50 to 50 mV | -5.33e-09 | 1.01e-09 | 4.87e-09 | 4.56e-11 | 50 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| ota_loop_op_cm | -30 to 30 mV | 2.938 | 5.728 | -0.2973 | 2.431 | 24.27 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| ota_loop_dcpath | <= 0.5 deg | 0 | 0 | 0 | 0 | 0.5 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| ota_loop_phase_lf | -10 to 10 deg | -1.692 | -1.902 | -2.431 | 2.194 | 7.569 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| ota_loop_ugf_ratio | >= 0.333 | 0.3737 | 0.3666 | 0.3732 | 0.3705 | 0.03357 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_overshoot_agree | -5 to 5 % | -0.2054 | -0.441 | -0.2886 | -0.00704 | 4.559 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_overshoot_step | 14.84 to 16.41 mV | 15.57 | 15.54 | 15.58 | 15.57 | 0.7004 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| ota_power | <= 0.7 mW | 0.6743 | - | - | - | 0.02574 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| cmfb_switch_tau | <= 2 ns | 0.3338 | 0.7009 | 1.2 | 0.1758 | 0.8002 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_eff_gain | >= 70 dB | 91.58 | 86.4 | 86.19 | 94.63 | 16.19 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_leak_ota_gain | >= 48 dB | 51.3 | 48.27 | 50.97 | 52.65 | 0.2673 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_leak_x1_cm | -30 to 30 mV | -7.615 | -3.707 | -4.837 | -12.46 | 17.54 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_leak_vcmi | -10 to 10 mV | -2.883 | -2.369 | -1.486 | -3.438 | 6.562 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_settling_extracted | <= 40 ns | 25.61 | 33.15 | 32.21 | 22.07 | 6.849 | extracted int1, OTA, CMFB; other blocks schematic | run U (commit 1a43630) |
| int1_cap_ratio | <= 0.5 % | 2.22e-14 | 2.22e-14 | 2.22e-14 | 2.22e-14 | 0.5 | extracted layout | run U (commit 1a43630) |
| int1_cap_sides | <= 0.5 % | 0 | 0 | 0 | 0 | 0.5 | extracted layout | run U (commit 1a43630) |
| int1_mim_plate_extra | <= 0.2 % | 0.7974 | 0.7974 | 0.7974 | 0.7974 | -0.5974 | extracted layout | run U (commit 1a43630) |
<!-- end of rows -->

## Power and area

Power at typ_1p20V_27C, from run U of the CI time record (commit 1a43630, a clean clone; the drawn
int1, ota_fc and cmfb_sc simulated from their extracted netlists, the other blocks from their
schematics). The whole figure is the modulator's own row; the block figures are each block's bench at
its operating point, so their sum is an estimate of the split, not a second measurement.

| what | power | from |
|---|---|---|
| the modulator: VDDA, VDDD, VREFP and VREFN, mean over the 256 counted cycles at 1/8 of the reference (row power) | 1.470 mW | mod_eighth |
| one folded-cascode OTA at its operating point, two in the modulator (row ota_power) | 0.674 mW each, 1.349 mW both | ota_ac |
| bias (self-biased beta multiplier, start-up with its VBN boost, VCMO/VCMI divider; row bias_power) | 57.7 uW | bias_start |
| clock generator at 10 MHz into its switch loads (row clk_power) | 31.6 uW | clkgen_gaps |
| comparator at 10 MHz (row comp_power) | 8.2 uW | comp_decide |
| the rest (DAC switches' drive, the CMFB switches, the output register) | about 0.02 mW | the whole less the blocks |
| sinc3 decimator | not simulated for power | |

Area. Drawn: the first integrator with its OTA and CMFB, 119,527 um2 (349.2 x 342.2 um; its OTA cell
13,920 um2, its CMFB cell 1,914 um2: signoff/int1.toml in run P), around an array of 72
cap_cmim units (0.25 pF each) in a ring of 40 dummies (doc/layout.md). The second integrator, bias, comparator, clock
generator and DAC switches are not drawn yet: no area is given for them. The sinc3 decimator after the
stock OpenROAD flow: 16,215 um2 of standard cells in a 37,662 um2 core, die 230.7 x 230.7 um (bench
sinc3_flow, run P; doc/sinc3.md).

## Plots

Each plot is drawn by tools/datasheet_plots.py (`make datasheet`) from the files of the run named in
its title; the model's sweep comes from `make model-sweep` (outside CI).

- The model's output spectrum at -6 dBFS, typ_1p20V_27C, parameters from that corner's block
  simulations on the extracted drawn cells (bench model):

  ![model spectrum](ds_spectrum.png)

- The model's SNDR and noiseless SQNR against input amplitude at typ_1p20V_27C (`make model-sweep`;
  the stable DC input range, -0.95 to +0.95 of the reference, is in doc/model.md):

  ![SNDR against amplitude](ds_sndr_amp.png)

- The first integrator's full-scale step (0.25 V at x1) at every corner, the drawn int1 extracted
  (bench int1_step):

  ![int1 step](ds_int1_step.png)

- The differential loop gain of int1's OTA in its P2 network at every corner, Tian's probe, the drawn
  OTA extracted (bench ota_loop):

  ![OTA loop gain](ds_ota_loop.png)

- The drawn first integrator (doc/layout.md):

  ![int1 layout](int1_layout.png)
