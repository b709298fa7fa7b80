# Design review record: each finding, the test or run that closes it, and its result

Levsum has had two design reviews: one of the plan (before any circuit existed), and one of the first
cut (the whole modulator on schematic transistors). This record states each finding in the project's
words under the project's own id (plan-N, cut-N), names the bench or run that answers it, and gives
what that run printed. Every figure is from a schematic simulation (the xschem netlists of the leaf
cells, with junction areas and estimated wire loads); nothing is drawn or extracted yet. Corners:
typ = typ_1p20V_27C, slow-hot = slow_1p08V_105C, slow-cold = slow_1p08V_0C, fast = fast_1p32V_0C.
Unless a row says otherwise, figures come from `signoff run signoff/levsum.toml` at commit b962792
(run C of the CI time record, a clean clone), which the landing's CI run repeats (its report: build/signoff/levsum/report.json).

## Review of the plan

| id | finding | test or run | result |
|---|---|---|---|
| plan-1 | The .ac benches had no DC operating point: summing nodes and the CMFB's CMC node see only capacitors and gates, so gain, margin and supply rejection would be judged at a railed point. | ota_ac, ota_loop and int1_psr give each capacitor-only node a bench-only DC path (1e11 H, a short at DC, open at the measured frequencies) that closes the loop the node has in operation, print their operating point as own rows, and repeat their figure with the paths x10. | ota_ac: differential output about 0 mV, CM error -0.6 to +7.1 mV, x10 change at most 5e-5 dB, every corner; int1_psr over 12 samples at typ: -0.99 to +0.60 mV, -4.2 to +8.7 mV, x10 change at most 4.8e-5 dB; ota_loop: CM error -0.6 to +7.2 mV. The operating point against a clocked transient: int1_op_tran holds ota_loop's networks beside the clocked rig (y alternating, as in operation) and compares x1's CM, the summing nodes' CM and the CMC node at the end of P2 of cycle 8 with the P2 network's operating point, own rows within 5 mV at every corner, with the references' state and the rig's bit step as rows: x1's CM -0.3 to +3.5 mV, summing nodes -1.9 to +1.7 mV, CMC -0.08 to +0.35 mV (`signoff sim` of int1_op_tran at the four corners, drawn cells extracted; the same check inside int1_offset in run N of the CI time record gave -0.4 to +3.5, -1.9 to +1.0 and -0.11 to +0.34 mV, and cost that bench 60% more time in each of its 12 samples, so it stands alone). |
| plan-2 | int1 drives int2's sampling capacitor in P1 through the weak C3 loop: the P1 recovery, not only the P2 step, can miss the settling row. | int1_step runs int1 with int2's real switched sampling network and prints the worse of the P2 step and the P1 recovery. | see cut-3 |
| plan-3 | Switches passing mid-rail levels barely conduct at 1.08 V slow-cold. | ron_switches (`make ron`, outside CI) and cmfb_tau: the switch table (doc/switches.md). | Every mid-rail switch is a transmission gate of an L = 0.5 um NMOS (its threshold falls with length) and an L = 0.13 um PMOS; worst tau 1.93 ns (int1's output-side gate with 4 pF); the CMFB's gates now 1.20 ns at slow-cold (cmfb_tau, row cmfb_switch_tau). No bootstrapped switch is needed. |
| plan-4 | The output register clocked at P2's rise would race the comparator's reset and the DAC. | clkgen_gaps prints the gaps as own rows; logic_path runs clkgen, comp, the output register, its drivers and three refsw. | Non-overlap 1.14 ns and up (at least 0.5), P to PD 0.39 ns and up (0.3), P1D-fall to P2D-rise 1.17 ns and up (1.0), lost time 2.59 ns at most (3; the first cut's 3.43 ns is closed by the RC delay stages), edges 0.27 ns at most (0.3); y_margin 0.90 ns and up (0.2); every corner. |
| plan-5 | int1's settling budget missed 40 ns at the slow corners. | int1_settling at every corner. | see cut-3 |
| plan-6 | Loop margins were planned in int1's integration phase only; int2's hold phase and the CM loops are worse. | ota_loop probes all four networks (int1 and int2, P1 and P2), differential and CM. | see cut-5 |
| plan-7 | cmfb_sc had no positive supply: NMOS switches alone cannot pass VREFP or the outputs. | cmfb_cm clocks the OTA with cmfb_sc and prints the CM error at the end of each phase; cm_hold in the modulator. | cmfb_cm: 1.1 to 5.5 mV in both phases at every corner (budget 15 mV); cm_hold in the modulator 3.9 to 8.6 mV (limit 30). |
| plan-8 | Quantization noise was budgeted 4x low. | the model's noiseless SQNR, printed by the model bench beside its SNDR at every corner (the model's parameters from that corner's block simulations) | Run K of the CI time record: noiseless SQNR 69.7 to 70.8 dB at -6 dBFS, SNDR 68.6 to 69.5 dB against the 66 dB row; the 72 dB stretch row is out of this loop's reach (doc/model.md) and stays a missed stretch row. |
| plan-9 | An output CM at 0.6 V starves the PMOS loads at slow-hot; the model, taking gain at the CM, would be optimistic. | ota_ac prints the gain at the CM and with the outputs at +-0.2 V per side. | At the CM 48.8 to 52.7 dB. At +-0.2 V per side 50.2 to 52.1 dB except slow-hot, 38.8 dB: unmet and open, with three recorded attempts and the headroom analysis in the open items. |
| plan-10 | CI load: six long transistor transients, and an offset that a 256-cycle density cannot resolve. | the CI time record (doc/ci-time.md); int1_offset reads the offset from x1's drift. | see cut-9 |

## Review of the first cut

| id | finding | test or run | result |
|---|---|---|---|
| cut-1 | Every transient started from a railed point: the simulator shunt put the CMC nodes at ground, so the outputs started at VDDA. | Each transient takes the bias's VCMO, VCMI and VBX from a 10 ps first run, then starts from .ic on outputs (VCMO), summing nodes (VCMI) and CMC nodes (VBX) (benches/opstate.inc); no shunt in the modulator, int1_step or int1_offset. Each prints the state where it measures, as own rows. | Start state printed by every transient: int1_step before the step VCMO -2.0 to +0.3 mV and VCMI -1.9 to +0.8 mV from target, x1's CM -16.3 to +2.6 mV, the summing nodes' CM -11.7 to -5.4 mV; the modulator's summing-node CM 2.0 to 2.5 mV (int1), -6.2 to -1.1 mV (int2). x1 at the end of the reset, before the step, -4.7 to +7.4 mV against +-5: open at slow-hot (int1_step_x1_start). int1_overshoot and int1_leak still carry a 10 and 100 Gohm simulator shunt for the operating point of their loop networks and rig; their start state is set by .ic. |
| cut-2 | The integrators' resets pumped common-mode charge into VCMI and VCMO. | Resets that short side A to side B only (int1's Cint1 plates, int2's summing nodes and outputs); mod_eighth starts with a 5 us reset and prints VCMO and VCMI against 0.47 and 0.25 VDDA over the reset's last 4 us, at its release and over the counted cycles (own rows, 10 mV). | VCMO and VCMI within 2.7 and 5.0 mV of their targets over the reset's last 4 us, within 1.3 and 1.1 mV at its release, and within 2.1 and 1.7 mV over the counted cycles, every corner (the first cut: VCMI 0.27 to 0.48 V, VCMO 0.51 to 0.73 V after 10 reset cycles at slow-cold). |
| cut-3 | int1_step read settling against the output 0.1 ns before the phase ended, so it could never report 'not settled'. | The bench clock stretches the measured P2 and the P1 after it to 300 ns; the final value is read at their ends; the bench prints the error 40 ns after each phase's rise and the step (own row, 250 mV within 5%); a record that has not settled by the end of its phase fails (tests). | settle_ns 20.0 to 29.9 ns over the corners (slow-hot the worst; the first cut read 46.5 ns at slow-cold by the old method, 55.5 against the true final value); the step 241 to 253 mV. |
| cut-4 | The CM loop was about 25 times slower than the differential loop. | ota_loop prints the CM over the differential unity-gain frequency in every network (own row: at least 1/3). | CM over DM unity-gain frequency 0.38 to 0.78 in every network at every corner (the first cut: 0.04 to 0.19), after 0.4 pF sense caps and short, few CMC sinks. |
| cut-5 | The P2 step overshot 20 to 44% while the old ota_loop, on ideal networks, reported 58.5 deg. | ota_loop rebuilt on the integrators' own devices (kit capacitors, switch transistors frozen in phase, real bias and CMFB) with Tian's two-injection probe; the phase at 10 kHz against its ideal (own row); int1_overshoot: a 1/16 step against the overshoot that the measured margin predicts (own row). | Differential margins 78.5 to 92.4 deg, CM 89.4 to 94.7 deg; phase at 10 kHz within 2.4 deg of its ideal; int1_overshoot: the 1/16 step overshoots -0.43 to +0.32% against the 0% the margin predicts (agreement within 5 points), its step 15.56 to 15.68 mV against 15.625. The large step's overshoot of the first cut came from the pumped CM references and the slow CM loop, both closed. |
| cut-6 | bias_start passed a bias whose start-up it never exercised. | A third run holds the core in its zero-current state with the supply up and releases it; iref and VBN after every run; a planted fault with the start-up disabled. | The dead-state run catches a disabled start-up (6.2 to 28.1 us at typ, fast and slow-cold with the start-up off, in a variant of the bias). On the landing's cells the row itself is open at slow-hot (5.77 us): the OTAs' larger sinks load VBN with about 90 pF; so the planted fault cannot be judged yet (open items bias_startup_time, faults:bias_startup_off). iref 3.42 uA and up, VBN 0.285 to 0.317 V after every run. |
| cut-7 | Block benches missed their real loads: the phases' loads and the comparator's input CM and VBN. | clkgen_gaps, comp_decide and logic_path carry phase loads measured from the cells' charge; comp_decide, logic_path and comp_offset run the comparator at VCMO with bias_wsc's VBN and int2's 3 pF output load. | Measured phase loads 55 to 237 fF per line (plus 30 fF wire) in place of 300 to 900 fF; comp_decide at VCMO with the bias's VBN: 1.85 to 3.70 ns (the first tail gave 7.3 ns at slow-cold: failure note 17), kickback 0.87 mV at most with int2's 3.02 pF; the comparator's offset over 12 samples: sigma 6.1 mV (comp_offset, own row at most 10 mV). |
| cut-8 | VCMO and VCMI came from a 235 kohm string with 10 pF: every SC reset draws on them. | Divider at twice the current (22 and 29 kohm source), 20 pF on VCMI and 15 pF on VCMO, sized from the charge per cycle (cells/bias_wsc.spice); their ripple over the counted cycles is an own row (5 mV). | VCMO ripple 1.1 to 2.2 mV; VCMI ripple 5.0 to 6.1 mV against its 5 mV row: open (mod_vcmi_ripple) with its attempts. |
| cut-9 | One 288-cycle deck took 40 to 44 CPU-minutes; CI 359 CPU-minutes. | A clock generator with RC delay stages within the rails; the modulator runs at reltol 1e-3, trtol 14, 5 ns largest step, against a reltol 1e-4 reference; shorter int1_offset and int1_leak. | Run C: a 288-cycle deck 11.6 to 11.7 minutes, mod_eighth with its 5 us reset 12.8 to 14.5 minutes, every corner; CI 143.8 CPU-minutes, 25.9 minutes on six cores; run B on two cores 69.3 minutes. Against the reltol 1e-4 reference at typ every CM figure agrees within 0.4 mV and the density is equal (CI time record). |
| cut-10 | int2 was simulated from its SPICE by .include; docs cited findings by ids defined elsewhere; some figures named no run. | int2 is a listed cell, simulated from its schematic; this record's own ids; settings every bench shared stand once ([spice] in the configuration). | done in the files named |
| cut-11 | Nothing measured what the gain-squared autozero buys. | int1_leak: a mirrored pair from .ic, y alternating, the pair's decay fitted (python/levsum/leak.py), effective gain 1/leak beside the OTA's own gain (own row: at least 70 dB). | Effective gain 71.1 dB (slow-cold) to 82.2 dB against the OTA's own 48.5 to 52.6 dB, every corner. The floor of the first cut was a circuit leak, not a numerical one: the output-side gate's channel charge pushed both floating Cint1 plates below ground and the summing-node switch conducted in P1 (failure note 32); half-size dummies fixed it. The technique's ideal, about 1/A^2, would be near 100 dB: about 20 to 30 dB are still unexplained. |

## Review of the drawn first integrator

| id | finding | test or run | result |
|---|---|---|---|
| drawn-15 | The bias start-up missed 5 us at the slow corners: VBN carries about 10,500 um2 of gate (both OTAs' fixed sinks), 90 to 160 pF on a 5 uA replica, and the boosts tried were latches with a second DC state; the NMOS cascode replicas (4u/0.6u, in triode) were not the OTA's 4u/1u cascodes. | bias_wsc keeps VBN on its diode-connected replica and adds a boost (a detector of a quarter sink unit on VBN against a weaker load, driving a follower limited to 15 uA) that charges VBN while it is low and is off at the operating point, with no positive feedback; the replicas are the OTA's 4u/1u unit. bias_start (three runs: 1 us ramp, 100 us ramp, dead state) at every corner; bias_dc: the operating points reached from every net at 0 V and from every net at VDDA, own row (at most 2 mV apart); bias_boost: the boost's margin to off and its loop's attenuation at the operating point, own rows; the planted start-up fault. | `signoff sim` of bias_start, bias_dc and bias_boost at the four corners, commit ba1d448, schematic bias and extracted OTAs: start-up 3.19 us typ, 4.09 slow-hot, 3.92 slow-cold, 2.51 fast (5 us row; before: 4.63, 5.91, 5.16, 3.90); the two operating points within 0.0005 mV and the reference current within 1.1e-4%; boost off by 235 to 263 mV, its loop 57.9 to 59.8 dB below unity; bias power 57.7 uW at typ (60). With the start-up disabled (planted fault, on a copy): 8.76 us typ, 25.2 us slow-cold (VBN dead), 6.51 us fast: caught (slow-hot 4.99 us: leakage starts the core there). The fixed sinks' Vds - Vdsat margin 33 to 53 mV over the corners (read on the first version of this change, whose VBNC generator is the one that stands). At the crossings (`signoff sim` of bias_start with signoff/crossings/levsum_crossings.toml, commit bbc145f, the same cells): 3.92 us slow_1p08V_0C, 3.75 xfast_1p08V_105C, 2.62 xss_bcs_1p08V_0C, 3.95 xff_wcs_1p32V_105C (before: 5.16, 5.01, 4.61, 5.22); bias power there 65.4 and 74.2 uW at the two fast crossings against the typical budget of 60 (64.6 and 73.2 before). Run U of the CI time record (commit 1a43630, a clean clone, exit 0) reads the same start-up times, bias_single_state at most 0.00053 mV, and catches the planted start-up fault. |
| drawn-27 | A modulator run at a DC input that the benches do not use stopped on 'timestep too small' (u = 0.3 at typ, 19.9 us). | The stops located on saved runs and variants (failure notes 73 and 75); the modulator benches continue a stopped run from a checkpoint (python/levsum/modbench.py: every node's voltage at the last quiet instant before the stop, two clock periods at trtol 7 past it, then on at trtol 14; tests in tests/test_modbench.py); `make dc-sweep`: the modulator at typ for u = -1/2 to +1/2 in steps of 1/8 and 0.3, every run to its end, density within 0.01 of (1 + u)/2. | Closed. Cause: one Newton solve diverges where the comparator regenerates or at a CLK rise, and ngspice's retry starts from the diverged iterate with the kit's OSDI models, so no smaller step recovers; trtol 7 alone only moved the stop (mod_eighth's deck stopped at 17.41 us), and a continuation at trtol 14 from 7.5 ns before the stop stopped at the same instant, while two periods at trtol 7 passed it. `make dc-sweep` (doc/dc-sweep.md; simulations at commit a1c8285, schematic bias, comparator, clock generator and DAC switches, drawn cells extracted): all ten inputs to their end, every density exact except u = 0.3 (0.6484 against 0.65); three runs (u = -0.375, -0.125, 0) stopped and were continued (u = 0 twice); 1,666 to 1,710 CPU-seconds a run. The state at the joint agrees with the stopped run within 0.35 uV on every integrator output and reference (the checkpoint's six digits). mod_zero at typ (`signoff sim`, commit a1c8285): density 0.5, two continuations, CM error 4.60 mV, power 1.470 mW. In run U of the CI time record (commit 1a43630, a clean clone, both configurations SIGNOFF OPEN, exit 0) three of the six locked modulator decks were continued (mod_eighth at typ once and at fast twice, mod_zero twice) and every density is exact. |
