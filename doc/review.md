# Design review record: each finding, the test or run that closes it, and its result

Levsum has had two design reviews: one of the plan (before any circuit existed), and one of the first
cut (the whole modulator on schematic transistors). This record states each finding in the project's
words under the project's own id (plan-N, cut-N), names the bench or run that answers it, and gives
what that run printed. Every figure is from a schematic simulation (the xschem netlists of the leaf
cells, with junction areas and estimated wire loads); nothing is drawn or extracted yet. Corners:
typ = typ_1p20V_27C, slow-hot = slow_1p08V_105C, slow-cold = slow_1p08V_0C, fast = fast_1p32V_0C.
Unless a row says otherwise, figures come from `signoff run signoff/levsum.toml` at commit RUNCOMMIT
(RUNNAME), which the landing's CI run repeats (its report: build/signoff/levsum/report.json).

## Review of the plan

| id | finding | test or run | result |
|---|---|---|---|
| plan-1 | The .ac benches had no DC operating point: summing nodes and the CMFB's CMC node see only capacitors and gates, so gain, margin and supply rejection would be judged at a railed point. | ota_ac, ota_loop and int1_psr give each capacitor-only node a bench-only DC path (1e11 H, a short at DC, open at the measured frequencies) that closes the loop the node has in operation, print their operating point as own rows, and repeat their figure with the paths x10. | PLAN1 |
| plan-2 | int1 drives int2's sampling capacitor in P1 through the weak C3 loop: the P1 recovery, not only the P2 step, can miss the settling row. | int1_step runs int1 with int2's real switched sampling network and prints the worse of the P2 step and the P1 recovery. | see cut-3 |
| plan-3 | Switches passing mid-rail levels barely conduct at 1.08 V slow-cold. | ron_switches (`make ron`, outside CI) and cmfb_tau: the switch table (doc/switches.md). | Every mid-rail switch is a transmission gate of an L = 0.5 um NMOS (its threshold falls with length) and an L = 0.13 um PMOS; worst tau 1.93 ns (int1's output-side gate with 4 pF); the CMFB's gates now 1.20 ns at slow-cold (cmfb_tau, row cmfb_switch_tau). No bootstrapped switch is needed. |
| plan-4 | The output register clocked at P2's rise would race the comparator's reset and the DAC. | clkgen_gaps prints the gaps as own rows; logic_path runs clkgen, comp, the output register, its drivers and three refsw. | PLAN4 |
| plan-5 | int1's settling budget missed 40 ns at the slow corners. | int1_settling at every corner. | see cut-3 |
| plan-6 | Loop margins were planned in int1's integration phase only; int2's hold phase and the CM loops are worse. | ota_loop probes all four networks (int1 and int2, P1 and P2), differential and CM. | see cut-5 |
| plan-7 | cmfb_sc had no positive supply: NMOS switches alone cannot pass VREFP or the outputs. | cmfb_cm clocks the OTA with cmfb_sc and prints the CM error at the end of each phase; cm_hold in the modulator. | PLAN7 |
| plan-8 | Quantization noise was budgeted 4x low. | the model's noiseless SQNR | open: the model is not built yet. |
| plan-9 | An output CM at 0.6 V starves the PMOS loads at slow-hot; the model, taking gain at the CM, would be optimistic. | ota_ac prints the gain at the CM and with the outputs at +-0.2 V per side. | PLAN9 |
| plan-10 | CI load: six long transistor transients, and an offset that a 256-cycle density cannot resolve. | the CI time record (doc/ci-time.md); int1_offset reads the offset from x1's drift. | see cut-9 |

## Review of the first cut

| id | finding | test or run | result |
|---|---|---|---|
| cut-1 | Every transient started from a railed point: the simulator shunt put the CMC nodes at ground, so the outputs started at VDDA. | Each transient takes the bias's VCMO, VCMI and VBX from a 10 ps first run, then starts from .ic on outputs (VCMO), summing nodes (VCMI) and CMC nodes (VBX) (benches/opstate.inc); no shunt in the modulator, int1_step or int1_offset. Each prints the state where it measures, as own rows. | CUT1 |
| cut-2 | The integrators' resets pumped common-mode charge into VCMI and VCMO. | Resets that short side A to side B only (int1's Cint1 plates, int2's summing nodes and outputs); mod_eighth starts with a 5 us reset and prints VCMO and VCMI against 0.47 and 0.25 VDDA over the reset's last 4 us, at its release and over the counted cycles (own rows, 10 mV). | CUT2 |
| cut-3 | int1_step read settling against the output 0.1 ns before the phase ended, so it could never report 'not settled'. | The bench clock stretches the measured P2 and the P1 after it to 300 ns; the final value is read at their ends; the bench prints the error 40 ns after each phase's rise and the step (own row, 250 mV within 5%); a record that has not settled by the end of its phase fails (tests). | CUT3 |
| cut-4 | The CM loop was about 25 times slower than the differential loop. | ota_loop prints the CM over the differential unity-gain frequency in every network (own row: at least 1/3). | CUT4 |
| cut-5 | The P2 step overshot 20 to 44% while the old ota_loop, on ideal networks, reported 58.5 deg. | ota_loop rebuilt on the integrators' own devices (kit capacitors, switch transistors frozen in phase, real bias and CMFB) with Tian's two-injection probe; the phase at 10 kHz against its ideal (own row); int1_overshoot: a 1/16 step against the overshoot that the measured margin predicts (own row). | CUT5 |
| cut-6 | bias_start passed a bias whose start-up it never exercised. | A third run holds the core in its zero-current state with the supply up and releases it; iref and VBN after every run; a planted fault with the start-up disabled. | CUT6 |
| cut-7 | Block benches missed their real loads: the phases' loads and the comparator's input CM and VBN. | clkgen_gaps, comp_decide and logic_path carry phase loads measured from the cells' charge; comp_decide, logic_path and comp_offset run the comparator at VCMO with bias_wsc's VBN and int2's 3 pF output load. | CUT7 |
| cut-8 | VCMO and VCMI came from a 235 kohm string with 10 pF: every SC reset draws on them. | Divider at twice the current (22 and 29 kohm source), 20 pF on VCMI and 15 pF on VCMO, sized from the charge per cycle (cells/bias_wsc.spice); their ripple over the counted cycles is an own row (5 mV). | CUT8 |
| cut-9 | One 288-cycle deck took 40 to 44 CPU-minutes; CI 359 CPU-minutes. | A clock generator with RC delay stages within the rails; the modulator runs at reltol 1e-3, trtol 14, 5 ns largest step, against a reltol 1e-4 reference; shorter int1_offset and int1_leak. | CUT9 |
| cut-10 | int2 was simulated from its SPICE by .include; docs cited findings by ids defined elsewhere; some figures named no run. | int2 is a listed cell, simulated from its schematic; this record's own ids; settings every bench shared stand once ([spice] in the configuration). | done in the files named |
| cut-11 | Nothing measured what the gain-squared autozero buys. | int1_leak: a mirrored pair from .ic, y alternating, the pair's decay fitted (python/levsum/leak.py), effective gain 1/leak beside the OTA's own gain (own row: at least 70 dB). | CUT11 |
