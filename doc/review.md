# Design review findings: the test or run that closes each, and its result

The findings are those of the plan's design review (F1 to F10). Each row names the bench or run that
answers it and what that run gave. Every figure is from a schematic simulation (the xschem netlists
of the leaf cells, with junction areas and estimated wire loads), made by `signoff sim` on
`signoff/levsum.toml` or its first-cut copy, at the corners named: typ = typ_1p20V_27C,
slow-hot = slow_1p08V_105C, slow-cold = slow_1p08V_0C, fast = fast_1p32V_0C. The CI run repeats them;
its report (build/signoff/levsum/report.json) holds the figures of the landing.

| id | test or run | result |
|---|---|---|
| F1 | ota_ac, ota_loop and int1_psr give every capacitor-only node a bench-only DC path (1e11 H inductors: a short at DC, so gate leakage cannot move the point, and above 1 Tohm at the measured frequencies) that closes the loop the node has in operation: each summing node from its own output shifted by VCMI - VCMO, CMC from the output CM shifted by VBX - VCMO. Each prints its operating point as own rows (op_vout_diff_mv within +-50 mV, op_cm_err_mv within +-30 mV) and repeats its figure with the paths x10 (dcpath_x10_delta_db at most 0.1 dB). | ota_ac: differential output about 0 mV, CM error -4.4 to -1.2 mV, x10 change at most 4e-5 dB, every corner. int1_psr over 12 samples at typ: -1.1 to +0.6 mV, -8.7 to +1.4 mV, x10 change at most 5e-5 dB. The check of .op against the end-of-phase voltages of a clocked transient is not run yet (open item f1_op_vs_tran). |
| F2/F5 | int1_step runs int1 with int2's real switched sampling network and both DACs, from the clock generator: a full-scale step (u = +1, y = -1, 0.25 V differential) from reset, and prints the worse of the P2 step and the P1 recovery that drives Cs2, each to 0.1%. | settle_ns 15.4 to 34 ns at typ, slow-hot and fast; 46.5 ns at slow-cold (CI run of this landing), over the 40 ns row: open, with the figure. The slow-cold figure moved between 34 and 46 ns with simulator settings alone (doc/failures.md, entry 14). |
| F3 | ron_switches: Ron against the passed level for every switch kind, at slow-cold and the other corners (`make ron`, outside CI); the table is doc/switches.md. | Every mid-rail switch is a transmission gate of an L = 0.5 um NMOS (its threshold falls with length) and an L = 0.13 um PMOS; worst tau 1.93 ns (int1's output-side switch with 4 pF) against 2 ns; no bootstrapped switch is needed. The 1/8 density at slow-cold is 0.5625 or within 0.004 of it (mod_eighth, every corner in 0.5586 to 0.5625). |
| F4 | clkgen_gaps prints the non-overlap, P to PD, P1D-fall to P2D-rise, lost time and edges at every corner as own rows; logic_path runs clkgen, comp, the output DFF, the drivers and three refsw and prints y_margin_ns (Y settled before P2D rises). | Non-overlap 1.26 to 2.61 ns (>= 0.5), P to PD 0.63 to 1.32 ns (>= 0.3), P1D-fall to P2D-rise 1.14 to 2.44 ns (>= 1.0), lost time up to 3.43 ns at slow-hot once the inner nets carry estimated wire loads (2.64 ns without): over the 3 ns budget, open, edges 0.12 to 0.29 ns (<= 0.3); y_margin 0.86 to 1.75 ns (>= 0.2). The modulator transients at fast and both slow corners give the 1/8 density within 0.004 of 0.5625. |
| F6 | ota_loop probes the differential loop at INP/INN and the CM loop at CMC in all four networks (int1 and int2, P1 and P2) and prints the worst and each. | pm_dm worst 58.5 to 62.4 deg (int1 P1, or int2 P1 at fast), pm_cm 88.5 to 91.5 deg. int2 needed a fixed 3 pF on each output: without it int2's P1 margin was 51 to 56 deg at fast. |
| F7 | cmfb_sc has VDDA and takes VCMO from the bias; cmfb_cm clocks the OTA with cmfb_sc and prints the CM error at the end of each phase; cm_hold in the modulator. | cm_err 3.5 to 10.4 mV in both phases at every corner (budget 15 mV); cm_hold in the modulator 5.1 to 9.0 mV (limit 30). |
| F8 | the model's noiseless SQNR | open: the model is not built yet. |
| F9 | ota_ac prints the gain at the CM and with the outputs at +-0.2 V per side, as own rows. | At the CM 49.8 to 53.8 dB. At +-0.2 V: 51.7 to 53.5 dB except slow-hot, 41.8 dB: unmet and open (the cascodes leave saturation at the swing's ends in 1.08 V). VCMO is 0.469 VDDA and VCMI 0.249 VDDA, from one rppd divider. |
| F10 | one 288-cycle deck timed on one core; the CI wall time. | See the CI time record (doc/ci-time.md): 40 to 44 minutes a deck (reltol 1e-4), against the plan's 8; CI wall time 46 minutes on 8 cores; open item f10_deck_time. |

## Second review of the plan (a reading, nothing simulated by the reviewers)

| case | result |
|---|---|
| 1: the one-bit DAC lifts int1's input CM | The split DAC that the case suggests is built in: every Cr, C4r and Cr2 is two halves, one resting on each reference in SH and both taken to the reference the bit selects in DR, so a bit moves no CM charge. The modulator benches print int1's summing-node CM minus VCMI (sum_cm_mv, own row int1_sum_cm, within +-50 mV). |
