# Levsum

Levsum is a second-order switched-capacitor delta-sigma modulator IP for on-die supply and temperature
telemetry, in IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd) at 1.2 V (1.08 to 1.32 V, 0 to 105 C). A 10 MHz
clock, a 0.5 V differential reference and a differential input give a one-bit stream; a sinc3 decimator
by 32 (doc/sinc3.md) turns it into 16-bit words at 312.5 kS/s. The first integrator uses gain-squared
autozeroing (Wang and Harjani, *Design of Modulators for Oversampled Converters*, section 6.3), which
restores the gain that a folded cascode loses at 1.2 V, and stores the OTA's offset on the sampling
capacitors in both phases.

```
             VDDA (analog, shared with switching logic)                   VDDD
              |                                                            |
VINP/VINN -->[int1: cross-sampled Cs, C3 hold, replicas C4s/C4r]--x1-->[int2]--x2-->[comp]--> output DFF --> BIT
VREFP/VREFN ->[refsw: Cr]  [refsw: C4r]                      [refsw: Cr2]   ^            |
                 ^             ^                                  ^          |            |
                 +-------------+---------------- y, yb -----------+----------+------------+
CLK --> [clkgen: P1 P1D P2 P2D and complements] --> every switch, the comparator, the DFF
        [bias_wsc: self-biased beta multiplier, start-up] --> VBP VBPC VBN VBNC VBX VCMO VCMI
RST_N --> clears x1 and x2 (differential charge only: side A shorted to side B) and the output DFF
```

Scaled MOD2, both integrators delaying: x1 += 0.25 (u - y), x2 += 0.4 x1 - 0.2 y, y = sign(x2), with
u = (VINP - VINN)/(VREFP - VREFN). Every DAC is split in halves (one half of each side rests on each
reference), so a bit moves no common-mode charge into a summing node.

## Results

doc/datasheet.md holds every row of both configurations at every corner, with its margin, what each
figure comes from (the model, the schematics, the drawn cells' extracted netlists) and the run that made
it; the table below is the same table, written by tools/datasheet_table.py from that run. In
signoff/levsum.toml the drawn first integrator (int1, with its OTA and CMFB) and the OTA and CMFB of the
second integrator are simulated from their extracted netlists (`make reduced`), every other block from
its schematic; the model takes its parameters from block simulations at the same corner in the same
bench. typ = typ_1p20V_27C, slow-hot = slow_1p08V_105C, slow-cold = slow_1p08V_0C, fast =
fast_1p32V_0C; a '-' is a corner the row does not run at; the margin is the worst figure's distance to
its limit (negative where missed). Rows missed or without a value are in `signoff/pending`, each with its
figure and reason.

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

What the gain-squared autozero buys (int1_leak, own row at least 70 dB): the first integrator's effective
DC gain 1/leak against the OTA's own gain, in the rows int1_eff_gain and int1_leak_ota_gain above.

## What the project needs, and how to run it

The sign-off is `signoff` (see `signoff help`): it is a tool the project needs, installed on the
project's machines, and it judges every row of the specification over the corners and mismatch. Only
its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed is on the list of
open items, `signoff/pending`, which `make test` prints. Levsum is not signed off yet: the list is not
empty.

Also needed: ngspice 45, Icarus Verilog 13 and Verilator 5 (the model), xschem, Magic, netgen and KLayout (the layout, its DRC and LVS), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with its venv module,
GNU make. make creates the project's Python environment (build/venv, numpy and pytest from PyPI) before
anything that runs Python. On a fresh machine of the project's kind, two commands do the whole set-up
and run:

    make run     # the main job: the modulator at typical with a 1/8 DC input: ones-density, CM error, power
    make test    # the tests: check-sch, netlists, pytest, the layout, then signoff run on each configuration

`.ci/run` installs what these use and calls `make test`. Outside CI: `make ron` (the switch table's
deck) and `make crossings` (each block's shortest bench at the crossings of the specification's ranges,
written to doc/crossings.md) and `make model-sweep` (the model's SNDR against amplitude and its stable DC
range at typical, recorded in doc/model.md), `make dc-sweep` (the modulator on transistors at typical
at ten DC inputs, every run to its end, written to doc/dc-sweep.md), `make sinc3-sim` and `make sinc3-flow` (the decimator's
benches, also in CI), and `make datasheet` (the datasheet's plots from a whole run's folder; it installs
matplotlib into build/venv).

## Layout of the project

- `cells/`: the leaf cells, one hand-written SPICE subcircuit a file, each size with its reason beside
  the device: `ota_fc`, `cmfb_sc`, `bias_wsc`, `int1`, `int2`, `comp`, `clkgen`, `refsw`.
- `xschem/`: their xschem schematics and symbols, generated by `tools/spice2sch.py` (`make sch`); the
  netlists that signoff simulates are xschem's (`make netlist`), proven equal to `cells/` by
  `tools/netcompare.py`.
- `spice/levsum_mod.spice`: the modulator top; `spice/levsum_logic.spice`: the output DFF and drivers, kit
  standard cells as transistors.
- `benches/`: plain ngspice decks, one a bench, named as the rows name them; `fixture.inc` (supplies,
  references, input and reset through their source impedances), `clock.inc`, `opstate.inc` (the start
  state of every transient), `int1_rig.inc` (int1 with int2's sampling network and the DACs). Benches
  that hold int2 include its netlist (build/xschem/int2.spice) as a level above the listed leaf cells.
- `layout/int1.tcl`: the Magic script that draws the first integrator (ota_fc and cmfb_sc as subcells,
  the common-centroid capacitor array, the switches); `make layout` writes build/layout.
- `tools/layout_png.py`: draws the layout picture of doc/ from a GDS.
- `tools/reduce_extracted.py`: writes the drawn cells' netlists that signoff simulates (`make reduced`,
  into build/reduced): Magic's extraction (`signoff extract signoff/extract/drawn.toml`) with each
  transistor's fingers one device again, every parasitic capacitor kept.
- `tools/datasheet_table.py`, `tools/datasheet_plots.py`: the datasheet's table of rows and its plots,
  from a whole run's figures and files.
- `rtl/sinc3.sv`: the sinc3 decimator; `tb/`: its self-checking bench, its reset test and their script;
  `flow/`: its run of the kit's stock OpenROAD flow (one script and its settings); doc/sinc3.md.
- `model/`: the real-number SystemVerilog model of the modulator (`levsum_model.sv`), its bench top
  (`model_tb.sv`) and the block decks that give its parameters (`decks/`); doc/model.md.
- `python/levsum/`: measurement code (ones-density, settling, CM error, power, reference state, the
  comparator's trip point, the first integrator's leak), the model's parameter extraction and runs (modelrun.py), the modulator benches with the model's
  agreement (modbench.py) and the SNDR (sndr.py), with their tests in `tests/`.
- `signoff/levsum.toml`: the configuration; `signoff/levsum.limits.toml`: the locked copy of the
  specification's rows; `signoff/int1.toml` (with the locked `signoff/int1.limits.toml`): the drawn first
  integrator; `signoff/pending`: the open items.
- `doc/`: the design review record (review.md, and design_review.rst for the plan's second review), the
  switch table, the failure notes, the CI time record, the crossings, the DC sweep, the layout record, the model
  (model.md), the decimator (sinc3.md) and the datasheet (datasheet.md, with its plots ds_*.png).
