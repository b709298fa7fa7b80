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
low). The bias has its own start-up and needs no reset; it settles within the row bias_startup_time
after the supply (open at slow_1p08V_105C, see the table). Hold RST_N low for at least 5 us after the
supply is up: mod_eighth releases it after 5 us and its first 32 cycles are not counted. The decimator's
rst_n is asynchronous and active low; dout and dvalid read 0 during reset and until the first word.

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
| ota_dc_gain | >= 48 dB | 51.41 | 48.78 | 51.21 | 52.75 | 0.7841 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_settling | <= 40 ns | 25.6 | 33.03 | 32.34 | 22.03 | 6.973 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| pm_differential | >= 55 deg | 77.82 | 78.36 | 79.06 | 76.87 | 21.87 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| pm_common_mode | >= 55 deg | 89.6 | 90.33 | 90.18 | 88.4 | 33.4 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_psrr | >= 50 dB | 65.02 | - | - | - | 15.02 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| density_eighth | 0.5525 to 0.5725 | 0.5625 | 0.5625 | 0.5625 | 0.5625 | 0.01 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| cm_hold | <= 30 mV | 5.196 | 8.716 | 2.177 | 5.805 | 21.28 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| power | <= 2.8 mW | 1.47 | - | - | - | 1.33 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| density_zero | 0.49 to 0.51 | 0.5 | - | - | - | 0.01 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| density_quarter | 0.615 to 0.635 | 0.625 | - | - | - | 0.01 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| bias_startup_time | <= 5 us | 4.626 | 5.905 | 5.157 | 3.902 | -0.9054 | schematic | run P (commit 3c0d690) |
| bias_startup_on | >= 1 uA | 4.555 | 4.723 | 3.423 | 5.087 | 2.423 | schematic | run P (commit 3c0d690) |
| sndr | >= 66 dB | 68.68 | 68.93 | 69.46 | 68.56 | 2.556 | model (parameters from block simulations: extracted int1, OTA, CMFB; other blocks schematic) | run P (commit 3c0d690) |
| sndr_stretch | >= 72 dB (stretch) | 68.68 | 68.93 | 69.46 | 68.56 | -3.444 | model (parameters from block simulations: extracted int1, OTA, CMFB; other blocks schematic) | run P (commit 3c0d690) |
| agree_eighth | <= 0.01 | 0 | 0 | 0 | 0 | 0.01 | model against transistors (extracted int1, OTA, CMFB; other blocks schematic) | run P (commit 3c0d690) |
| agree_zero | <= 0.01 | 0 | - | - | - | 0.01 | model against transistors (extracted int1, OTA, CMFB; other blocks schematic) | run P (commit 3c0d690) |
| agree_quarter | <= 0.01 | 0 | - | - | - | 0.01 | model against transistors (extracted int1, OTA, CMFB; other blocks schematic) | run P (commit 3c0d690) |
| offset_stretch | <= 1 mV (stretch) | 0.3264 | - | - | - | 0.6736 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| sinc3_bench | <= 0 | 0 | - | - | - | 0 | logic (RTL) | run P (commit 3c0d690) |
| sinc3_reset | <= 0 | 0 | - | - | - | 0 | logic (RTL) | run P (commit 3c0d690) |
| sinc3_route | <= 0 | 0 | - | - | - | 0 | logic (RTL, routed layout) | run P (commit 3c0d690) |
| sinc3_setup_slow | >= 0 ns | 67.01 | - | - | - | 67.01 | logic (RTL, routed layout) | run P (commit 3c0d690) |
| sinc3_hold_fast | >= 0 ns | 0.107 | - | - | - | 0.107 | logic (RTL, routed layout) | run P (commit 3c0d690) |
| sinc3_setup_fast | >= 0 ns | 68.65 | - | - | - | 68.65 | logic (RTL, routed layout) | run P (commit 3c0d690) |
| sinc3_hold_slow | >= 0 ns | 0.3167 | - | - | - | 0.3167 | logic (RTL, routed layout) | run P (commit 3c0d690) |
| ota_ac_op_diff | -50 to 50 mV | -6.44e-10 | -5.63e-11 | 3.14e-10 | -1.71e-11 | 50 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| ota_ac_op_cm | -30 to 30 mV | 3.454 | 7.148 | -0.5825 | 3.044 | 22.85 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| ota_ac_dcpath | <= 0.1 dB | 3e-05 | 2e-05 | 1e-05 | 3e-05 | 0.09997 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_psr_op_diff | -50 to 50 mV | 1.333 | - | - | - | 48.67 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_psr_op_cm | -30 to 30 mV | 8.365 | - | - | - | 21.63 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_psr_dcpath | <= 0.1 dB | 4.01e-05 | - | - | - | 0.09996 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| ota_gain_swing_hi | >= 48 dB | 50.39 | 38.77 | 50.16 | 52.1 | -9.225 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| ota_gain_swing_lo | >= 48 dB | 50.39 | 38.77 | 50.16 | 52.1 | -9.228 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| cmfb_cm_p1 | <= 15 mV | 1.043 | 5.961 | 5.334 | 1.42 | 9.039 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| cmfb_cm_p2 | <= 15 mV | 1.023 | 6.101 | 5.2 | 1.582 | 8.899 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| clk_nonoverlap | >= 0.5 ns | 1.614 | 2.4 | 2.511 | 1.14 | 0.6397 | schematic | run P (commit 3c0d690) |
| clk_p_to_pd | >= 0.3 ns | 0.5404 | 0.7759 | 0.8127 | 0.3906 | 0.0906 | schematic | run P (commit 3c0d690) |
| clk_p1d_to_p2d | >= 1 ns | 1.669 | 2.473 | 2.582 | 1.174 | 0.1742 | schematic | run P (commit 3c0d690) |
| clk_lost | <= 3 ns | 1.67 | 2.471 | 2.593 | 1.17 | 0.4072 | schematic | run P (commit 3c0d690) |
| clk_edge | <= 0.3 ns | 0.1726 | 0.2723 | 0.2531 | 0.119 | 0.02773 | schematic | run P (commit 3c0d690) |
| clk_power | <= 100 uW | 31.6 | - | - | - | 68.4 | schematic | run P (commit 3c0d690) |
| logic_y_margin | >= 0.2 ns | 1.255 | 1.818 | 1.916 | 0.8968 | 0.6968 | schematic | run P (commit 3c0d690) |
| comp_decide | <= 5 ns | 1.853 | 2.239 | 3.701 | 2.047 | 1.299 | schematic | run P (commit 3c0d690) |
| comp_wrong | <= 0 | 0 | 0 | 0 | 0 | 0 | schematic | run P (commit 3c0d690) |
| comp_kickback | <= 1 mV | 0.5662 | 0.3582 | 0.2884 | 0.8711 | 0.1289 | schematic | run P (commit 3c0d690) |
| comp_offset_sigma | <= 10 mV | 6.117 | - | - | - | 3.883 | schematic | run P (commit 3c0d690) |
| comp_power | <= 30 uW | 8.2 | - | - | - | 21.8 | schematic | run P (commit 3c0d690) |
| refsw_tau | <= 1 ns | 0.3961 | 0.5248 | 0.5362 | 0.2857 | 0.4638 | schematic | run P (commit 3c0d690) |
| refsw_qref | <= 1 % | 0 | 0 | 0 | 0 | 1 | schematic | run P (commit 3c0d690) |
| bias_vbn | 0.25 to 0.45 V | 0.2953 | 0.2934 | 0.3168 | 0.2852 | 0.03524 | schematic | run P (commit 3c0d690) |
| bias_power | <= 60 uW | 56.92 | - | - | - | 3.076 | schematic | run P (commit 3c0d690) |
| int1_step_size | 237.5 to 262.5 mV | 249.3 | 245.4 | 246 | 249.5 | 7.875 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_step_x1_start | -5 to 5 mV | -0.9346 | 2.59 | 2.341 | -1.058 | 2.41 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_step_vcmo | -10 to 10 mV | -1.207 | 0.5403 | -2.007 | -1.31 | 7.993 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_step_vcmi | -10 to 10 mV | -0.718 | 1.076 | -1.789 | -1.259 | 8.211 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_step_x1_cm | -30 to 30 mV | -7.315 | 3.301 | -3.461 | -1.167 | 22.69 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_step_sum_cm | -50 to 50 mV | -8.637 | -5.142 | -5.191 | -7.221 | 41.36 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_offset_toggle | 118.8 to 131.2 mV | 123.5 | - | - | - | 4.717 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_offset_cm | -30 to 30 mV | 10.51 | - | - | - | 19.49 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| op_vs_tran_x1_cm | -5 to 5 mV | 2.501 | 3.467 | -0.3286 | 2.41 | 1.533 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| op_vs_tran_sum_cm | -5 to 5 mV | 1.32 | 1.653 | -1.906 | 0.7613 | 3.094 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| op_vs_tran_cmc | -5 to 5 mV | 0.3544 | -0.0796 | 0.0744 | 0.2032 | 4.646 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| op_vs_tran_vcmo | -10 to 10 mV | 0.1726 | 1.968 | -1.36 | -0.1084 | 8.032 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| op_vs_tran_vcmi | -10 to 10 mV | 0.02304 | 1.533 | -1.263 | -0.343 | 8.467 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| op_vs_tran_toggle | 118.8 to 131.2 mV | 123.7 | 123.4 | 123.7 | 123.9 | 4.609 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_sum_cm | -50 to 50 mV | 0.4888 | 0.6965 | 0.634 | 0.8182 | 49.18 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| mod_vcmo | <= 10 mV | 1.312 | 0.8244 | 1.851 | 1.791 | 8.149 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| mod_vcmi | <= 10 mV | 1.27 | 0.5212 | 1.625 | 1.548 | 8.375 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| mod_vcmo_release | -10 to 10 mV | -0.3639 | 0.9214 | -1.308 | -0.4521 | 8.692 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| mod_vcmi_release | -10 to 10 mV | -0.6489 | 0.04608 | -1.122 | -0.7239 | 8.878 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| mod_vcmo_held | <= 10 mV | 1.794 | 2.445 | 2.141 | 2.538 | 7.462 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| mod_vcmi_held | <= 10 mV | 2.419 | 4.897 | 2.044 | 2.283 | 5.103 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| mod_vcmo_ripple | <= 5 mV | 1.707 | 1.365 | 1.163 | 2.462 | 2.538 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| mod_vcmi_ripple | <= 5 mV | 3.778 | 4.44 | 4.244 | 4.235 | 0.5598 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int2_sum_cm | -50 to 50 mV | -4.524 | -6.568 | -0.8417 | -5.16 | 43.43 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| clk_rail_excursion | <= 50 mV | 44.53 | 40.9 | 54.09 | 42.47 | -4.089 | schematic | run P (commit 3c0d690) |
| ota_loop_op_diff | -50 to 50 mV | 3.92e-09 | 5.67e-09 | -1.15e-08 | 4.98e-11 | 50 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| ota_loop_op_cm | -30 to 30 mV | 3.489 | 7.164 | -0.5741 | 3.123 | 22.84 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| ota_loop_dcpath | <= 0.5 deg | 0 | 0 | 0 | 0 | 0.5 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| ota_loop_phase_lf | -10 to 10 deg | -1.689 | -1.889 | -2.458 | 2.184 | 7.542 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| ota_loop_ugf_ratio | >= 0.333 | 0.3744 | 0.3683 | 0.3735 | 0.3712 | 0.03532 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_overshoot_agree | -5 to 5 % | -0.2061 | -0.4435 | -0.3418 | -0.00896 | 4.556 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_overshoot_step | 14.84 to 16.41 mV | 15.57 | 15.54 | 15.58 | 15.57 | 0.6995 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| ota_power | <= 0.7 mW | 0.6743 | - | - | - | 0.02574 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| cmfb_switch_tau | <= 2 ns | 0.3338 | 0.7009 | 1.2 | 0.1758 | 0.8002 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_eff_gain | >= 70 dB | 91.35 | 85.69 | 87.22 | 94.25 | 15.69 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_leak_ota_gain | >= 48 dB | 51.27 | 48.23 | 51.12 | 52.61 | 0.2294 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_leak_x1_cm | -30 to 30 mV | -7.035 | -2.178 | -5.2 | -11.74 | 18.26 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_leak_vcmi | -10 to 10 mV | -2.71 | -1.862 | -1.602 | -3.248 | 6.752 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_settling_extracted | <= 40 ns | 25.59 | 33.03 | 32.34 | 22.03 | 6.975 | extracted int1, OTA, CMFB; other blocks schematic | run P (commit 3c0d690) |
| int1_cap_ratio | <= 0.5 % | 2.22e-14 | 2.22e-14 | 2.22e-14 | 2.22e-14 | 0.5 | extracted layout | run P (commit 3c0d690) |
| int1_cap_sides | <= 0.5 % | 0 | 0 | 0 | 0 | 0.5 | extracted layout | run P (commit 3c0d690) |
| int1_mim_plate_extra | <= 0.2 % | 0.7974 | 0.7974 | 0.7974 | 0.7974 | -0.5974 | extracted layout | run P (commit 3c0d690) |
<!-- end of rows -->

## Power and area

Power at typ_1p20V_27C, from run P of the CI time record (commit 3c0d690, a clean clone; the drawn
int1, ota_fc and cmfb_sc simulated from their extracted netlists, the other blocks from their
schematics). The whole figure is the modulator's own row; the block figures are each block's bench at
its operating point, so their sum is an estimate of the split, not a second measurement.

| what | power | from |
|---|---|---|
| the modulator: VDDA, VDDD, VREFP and VREFN, mean over the 256 counted cycles at 1/8 of the reference (row power) | 1.470 mW | mod_eighth |
| one folded-cascode OTA at its operating point, two in the modulator (row ota_power) | 0.674 mW each, 1.349 mW both | ota_ac |
| bias (self-biased beta multiplier, start-up, VCMO/VCMI divider; row bias_power) | 56.9 uW | bias_start |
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
