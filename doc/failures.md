# Design failures

Each failure met while building the first cut: what failed, its cause, and the fix. Figures are
schematic simulations; the bench and corner are named.

1. **Floating rppd bodies.** The bias and every bench that held it stopped on a singular matrix: the
   rppd body `sub!` is local to each subcircuit in plain ngspice. Fix: every bench declares
   `.global sub!` and ties it to ground (`VSUB sub! 0 0`).
2. **1 Tohm DC paths on the OTA's inputs** (ota_ac, first version). The input pair's gate leakage
   through 1 Tohm pulled the input CM to 0.76 V and shut the tail off. Fix: the bench-only DC paths are
   1e11 H inductors (a short at DC, open at the measuring frequency); the x10 check uses 1e12 H.
3. **Narrow bias replicas** (ota_ac). Replicas of 1.6 um against 10 um OTA fingers gave 1.8 times the
   sink current and a -440 mV CM error. Fix: each replica is one OTA finger, repeated in the OTA by ng.
4. **Heavy NMOS cascode** (ota_loop). A 160u/1u cascode put about 1.6 pF on the folding node and int2's
   hold-phase margin fell to -22 deg. Fix: 80u/0.6u cascode, and a fixed 3 pF load on each int2 output.
5. **Folding node at 105 C** (ota_ac, slow_1p08V_105C). A long-L diode for VBNC put the folding node at
   0.32 V and the cascode left saturation. Fix: VBNC from a cascode unit over a triode device.
6. **Output caps for int1's P1 margin** (ota_loop). 0.6 pF per output did not raise the margin: the
   folding-node pole sets it. Fix: removed; the cascode was narrowed instead.
7. **clkgen complement gates** (clkgen_gaps). The NMOS halves of the always-on transmission gates were
   wired as pull-downs; ckb0 sat at 0.92 V and no complement switched. Fix: gate on VDDD, source on the
   signal.
8. **A net named gnd in refsw** (refsw_tau). ngspice took it for ground: BNB never reached VREFN and the
   reference charge differed by 50% between the bits. Fix: renamed.
9. **Comparator kickback from the common source** (comp_decide). A clocked tail let the pair's common
   source drop 0.2 V at each decision, about 1.8 mV at the inputs. Fix: an always-on tail, no precharge of
   the pair's drains, a narrower and longer pair (0.93 mV at typical; 1.27 mV at fast_1p32V_0C is open).
10. **int1's reset fought the OTA** (int1_step, typ_1p20V_27C). The first reset tied the summing nodes to
    VCMI while P2 closed Cint1 across the OTA, shorted by the reset: the OTA became a follower driving
    its output into the reset switch, and VCMI and VCMO were pulled from 0.30/0.56 V to 0.66/0.82 V.
    Fix: the reset only shorts Cint1, through a switch in series with P1, while Cint1 floats.
11. **A 20 ps print step** (int1 rig). ngspice takes the print step as the largest time step: 4 us of
    the int1 rig took ten minutes. Fix: the transient benches use a 1 ns print step (0.1 ns where a
    settling time is read).
12. **Operating point of the whole modulator** (mod_eighth and int1_step, slow_1p08V_0C). The summing
    nodes, the CMC nodes and the latches have no DC path in any frozen phase, so the operating point
    failed and the transient operating point that ngspice falls back on failed too at slow-cold. Fix:
    starting guesses (.nodeset) for the bias lines, summing nodes, outputs and CMC nodes, and rshunt
    from each node to ground in the simulator: 100 Gohm in the int1 benches and the modulator runs
    (1 Tohm was enough at reltol 1e-3 but not at 1e-4), 3 pA at a summing node, 3e-19 C or 0.6 uV
    on 0.5 pF in a cycle, so that the operating point converges.
13. **'Timestep too small' in the 288-cycle runs** (mod_eighth, mod_zero, mod_quarter; every corner,
    at 0.3 to 20.8 us). With reltol 1e-3 (chosen to halve the run time for CI) the runs stopped with the
    time step at 1e-21 s, about a nanosecond after a clock edge, most often around P1D's fall, while the
    clock generator's long-channel delay stages swing (their outputs overshoot VDDD by 0.1 to 0.4 V by
    Miller coupling); ngspice named the first supply node behind its 0.5 ohm source (vdda, or vddd once
    VDDA was made ideal in a test). Tried on runs that failed at the same instant every time, and not a
    cure: 10 pF of decoupling on both supplies, ideal resistors for the rppd ones, the comparator on
    VDDD, a 0.5 or 0.25 ns largest step, gmin 1e-11, rshunt down to 1e10, vntol 1e-5, abstol 1e-10,
    trapezoidal integration, the KLU solver, 100 Newton iterations a time point (itl4), and estimated
    wire loads on the clock generator's and the DAC's inner nets (which the schematics lacked and now
    carry). Each moved the failure to another instant. Fix: reltol 1e-4 (as every block bench uses),
    at about twice the run time; the CI time record has the cost. int1_offset, first run at reltol
    1e-3 for its twelve samples, stopped the same way in two of them, and runs at 1e-4 too.
14. **int1's P2 step at slow_1p08V_0C** (int1_step) read 44.5 ns against the 40 ns row in a run with the
    KLU solver, with a 68 mV overshoot that rang out slowly, 34.4 ns with the default solver and 1 Tohm
    rshunt, and 46.5 ns with the 100 Gohm rshunt that the landing keeps. Open, attempt 1 of 3. The figure depends on the solver by more than the
    margin: the step is asymmetric in slew (+70 uA / -150 uA per side) and the common-mode loop is slow
    (5 to 13 MHz), so this corner is the one to watch when the OTA is next revised.
15. **Transients started from a railed point** (every transient bench, every corner). The simulator
    shunt of entry 12 decided where the capacitor-only nodes sat: the CMC nodes went to ground at DC,
    the CM-control sinks were off and the integrator outputs started at VDDA, so int1_step, int1_offset
    and the modulator runs measured during a recovery. Fix: no shunt; each transient first takes the
    bias's VCMO, VCMI and VBX from a 10 ps run and then starts from .ic on the outputs (VCMO), summing
    nodes (VCMI) and CMC nodes (VBX) (benches/opstate.inc), and prints that state where it measures.
    A plain operating point of the whole modulator without the shunt failed at slow_1p08V_0C (NaN on the
    supplies), which is why the first point is a short transient from the starting guesses.
16. **int1_step read its settling against the output 0.1 ns before the phase ended**, so it could never
    report 'not settled'. Fix: the bench clock stretches the measured P2 and the P1 after it to 300 ns,
    the final value is read at their ends, and the bench prints the error 40 ns after each phase's rise
    and the step itself (own row, 250 mV within 5%).
17. **The comparator's decision at slow_1p08V_0C with the bias's own VBN** (comp_decide): 7.33 ns against
    5 ns. Its tail (4u/1u) had been sized on a bench VBN of 0.43 V; bias_wsc gives 0.31 to 0.35 V, and the
    tail carried 3 uA instead of 16. Fix: the tail is three of VBN's own 6u/3u sink units (about 17 uA,
    tracking the bias): 1.00 to 2.51 ns over the corners, 11.4 uW at typ.
18. **Comparator kickback at fast_1p32V_0C** (comp_decide): 1.35 mV against 1 mV with the bench's
    1.5 pF at each input. int2's outputs carry a fixed 3 pF (and 20 fF of wire), which the bench now
    loads: 0.84 mV, met.
19. **bias_start could not see a missing start-up.** On a supply ramp the beta multiplier leaves its
    zero-current state by leakage alone, so a copy with the start-up disabled passed both ramps. Fix: a
    third run holds the core in its dead state (NA at VDDA, NB at ground) with the supply up and releases
    it; without the start-up it settles in 6.1 to 8.0 us or not at all (typ, fast, slow_1p08V_0C), with it
    in 2.1 to 4.7 us. A planted fault (start-up disabled) now fails bias_startup_time.
20. **The CM loop 8 to 25 times slower than the differential loop** (ota_loop, every corner). The CMFB's
    0.15 pF sense caps against 1.5 pF of CMC-sink gates (15 x 4u/2u per side) gave CMC/out_cm ~0.2 and a
    CM unity-gain frequency 0.10 to 0.19 of the differential one in the four real networks. Fix: CMC
    sinks of 12 x 4u/1u per side (the VBX replica to 4u/1u as well), sense caps 0.4 pF and switched caps
    0.1 pF: 0.35 to 0.75 of the differential unity-gain frequency, margins 91 to 95 deg.
21. **The CMFB's transmission gates at mid-rail** (switch table, slow_1p08V_0C). 0.5u/1u gates at
    L = 0.13 um reached 131 kohm over 0.2 to 0.8 V (99 kohm at 0.5 V): about 5 ns with their 49 fF. Fix:
    NMOS 1.5u at L = 0.5 um (the kit's NMOS threshold falls with length), PMOS 1.5u/0.13u: 12 kohm
    worst, 1.2 ns with the 0.1 pF switched caps (cmfb_tau).
22. **A loop bench of ideal networks** (ota_loop of the first cut: ideal C, 500 ohm, controlled sources,
    inductor breaks) read 58.5 deg where the integrators' own networks give 80 to 93 deg (real switch
    resistance in series with Cint1 and C3 adds a zero near crossover). Fix: ota_loop built from the
    integrators' devices, switches frozen in phase, Tian's two-injection probe; a known-answer test
    of the combination (tests/test_tian.py).
23. **The loop phase read at 1 kHz** (ota_loop, fast_1p32V_0C): +12 to +30 deg. The off switches on
    the summing nodes and CMC leak (subthreshold at Vgs = 0), a zero of some 100 Hz. Fix: the
    low-frequency phase is read at 10 kHz (within 3 deg of 0 at every corner), still 180 off for a
    sign slip.
24. **A small step made of two large charges** (int1_overshoot, first version: u = 7/8, y = +1). The
    input (0.44 pC) and reference (0.5 pC) packets enter at different rates; their difference, not the
    loop, shaped the first nanoseconds (x1 dipped 25 mV past a 15.6 mV step, read as 59% overshoot).
    Fix: the DAC bit lines both low (its plates float in DR), u = 1/8: the step is the input's charge
    alone, read against the previous P2's end plus the ideal step.
25. **Balanced output branches cost gain** (ota_ac, slow_1p08V_105C). Output branches at Itail/2
    (140 uA) with the first cut's sinks gave 46.1 dB (49.8 before): the output resistance falls with
    the branch current and the folding node's (sinks at 0.22 V, near their 0.2 V saturation) limits it.
    Fix: fixed-sink unit 12u/6u (and its replica in bias_wsc), NMOS cascodes at L = 1 um and 3.8 uA a
    unit (folding node ~15 mV higher): 48.8 dB at 130 uA a branch.
26. **Operating point of the larger OTA** (ota_loop's P1 networks and ota_ac at slow_1p08V_0C): gmin
    and source stepping failed, and the transient operating point ngspice falls back on took minutes.
    Fix: starting guesses (.nodeset) on the bias lines, outputs, summing nodes and CMC in ota_ac,
    cmfb_cm and the loop networks.
27. **int1_step's large step rings 25% at slow_1p08V_0C while the small step does not ring**
    (int1_step, int1_overshoot). At the step, the rig's VCMI and VCMO have been pumped to about 0.55
    and 0.68 V by the ten reset cycles before it (the reset and CM-reference findings of the first
    cut's review), so the summing nodes sit at 0.51 to 0.58 V and the OTA's tail node at 0.96 to
    1.02 V: the PMOS tail source is out of saturation at 1.08 V. Open: the OTA cannot hold that input
    CM; int1_settling 41.6 ns there (46.5 with the first cut's OTA).
28. **The clock generator's long-channel delay stages swung 0.3 V beyond the rails** (every modulator
    run), and every reltol 1e-3 stop sat on them. Cause: gate-drain coupling of large gates into nodes
    of a few fF. Fix: each delay is an rppd resistor into a 74 fF cap_cmim, read by a small inverter and
    a restoring inverter, every gate at minimum length; the feedback is tapped from PDB so that its
    reader drives the NOR through a restoring inverter (driving the NOR input straight from the RC
    reader let the NOR's edge couple back into it, 53 mV below ground). A node loaded only by the
    resistor overshot VDDD by 46 to 48 mV until the resistor was driven from a node the pre-drivers load.
    The rppd body on the global sub! made clkgen_gaps singular (only the fixture benches define sub!):
    the bodies go to the cell's VSSD. Still open: ck, the input inverter's output, 54 mV beyond the rail
    at slow_1p08V_0C by its own gate-drain feedthrough (own row clk_rail_excursion, attempt 1 of 3).
29. **The clock generator's drivers were sized for 300 to 900 fF of hand-estimated load.** A deck of the
    modulator's cells without the clock generator, each phase line driven from a bench source, measured
    55 to 237 fF (a switch gate takes channel charge only above its source plus Vth); the drivers were
    halved and every bench that loads the phases carries the measured loads.
30. **The clean clock generator alone did not make the modulator deck fast.** At reltol 1e-4 the points
    in the 5 ns after each edge barely fell (about 500 of 605 a cycle): the other blocks' own edges and
    settling make them. What buys the time: reltol 1e-3 (now possible: no stop), a 5 ns largest step in
    place of the 1 ns print step, and trtol 14; checked against a reltol 1e-4 reference (CI time record).
31. **The resets pumped common-mode charge into VCMI and VCMO** (the first cut's review: VCMI 0.27 to
    0.48 V and VCMO 0.51 to 0.73 V after 10 reset cycles at slow_1p08V_0C). Cause: int1's reset shorted
    each Cint1 across its VCMI - VCMO voltage, and int2's reset made its OTA a follower at VCMO. Fix:
    resets that short side A to side B only (int1: Cint1's top plates together and bottom plates
    together; int2: its summing nodes together and its outputs together): the two capacitors then hold
    equal charge, and their common-mode charge stays.
32. **The autozeroed integrator grew by 2.5e-3 a cycle instead of holding** (int1_leak; the first cut's
    review read the magnitude as a leak of 1.2e-3 common to every variant). Cause: the output-side
    transmission gate's channel charge (an NMOS-heavy gate) pushed both floating Cint1 plates about
    0.35 V down when it opened; IA1 went below ground and the summing-node switch then conducted in
    subthreshold from SA into IA1 through P1, moving a charge that depends on x1. Not numerical: reltol
    1e-5 gave the same figure within 1%. Fix: half-size dummy switches on the output-side plates, on the
    complementary phase; effective gain 74.0 to 84.6 dB over the corners against the OTA's 49.8 to
    53.9 dB. The reset's P1 series switches, which shared charge with side B's floating plates in every
    P1, went with the new reset.
33. **The leak bench stalled on its first version**: int2 ramped to a rail on x1's mean, which alternating
    bits do not cancel. Fix: int2 is held in its own reset in that bench.
34. **30 pF on VCMI slowed the bias start-up to 5.7 us at the slow corners** (against 5 us). Fix: 20 pF
    on VCMI and 15 pF on VCMO with the divider at twice the current (22 and 29 kohm source): start-up
    3.96 to 4.01 us; the VCMI ripple row stays open where it misses (attempt 1 of 3).
35. **The bias start-up at the slow corners with the revised OTA** (bias_start, slow_1p08V_105C: 5.77 us
    against 5 us; 5.00 us at slow_1p08V_0C). Cause: VBN, the last line to settle, is slewed by its
    replica's 5 uA across about 90 pF of gate: the OTAs' fixed sinks grew to 36 units of 12u/6u a side
    for gain at slow_1p08V_105C. Attempts (open item bias_startup_time): a precharge of VBN from the
    start-up node (VBN overshot: 8.3 us at fast), the replica at 10 uA (met, see entry 36), 10 uA with
    the VBX and VBPC branches halved to keep the bias budget (the CMFB's CM error rose to 15.9 mV at
    slow_1p08V_105C: the narrower VBX replica shifted VBX), 10 uA with the VBPC branch halved and the
    divider at 8 uA (start-up 5.11 us: the references' RC grew).
36. **The VBN replica at 10 uA broke two runs that had passed.** In a whole clean-clone run (run A of
    the CI time record) the modulator at fast_1p32V_0C stopped on 'timestep too small' at 19.5 us
    (reltol 1e-3), two of int1_psr's twelve mismatch samples lost their operating point, and
    int1_overshoot's measure failed at slow_1p08V_105C; the same cells with the 5 uA replica had run
    clean at every corner (the pre-landing run). Fix for this landing: back to 5 uA, the start-up row
    open with its figure. The modulator deck's settings were checked against a reltol 1e-4 reference
    on those cells only.
37. **The lock check failed** in the pre-landing run: the shared lock holds signoff/int1.limits.toml
    (the drawn first integrator's rows), of which the project had no copy. Fix: the copy, taken with
    rsync as the lock's README says; its configuration (kind analog) comes with the layout.
38. **A peak read with a coarser step** (clkgen_gaps, slow_1p08V_0C): with a 50 ps largest step in place
    of the 5 ps print step the rail excursion read 49.98 mV, with 5 ps 54.1 mV. A peak needs the fine
    step: clkgen_gaps keeps it (it costs half a minute a corner); the edge benches comp_decide,
    logic_path and refsw_tau run with 50 ps: their figures are crossings and time constants, and the
    kickback peak read 0.868 mV against 0.871 mV with 5 ps (fast_1p32V_0C, runs A and pre-landing).

## The first integrator drawn (layout/int1.tcl)
39. **A re-drawn cell kept the last run's shapes**: Magic's `load` reads the .mag left in the output
    folder and the script drew over it, so fixes seemed to do nothing. Fix: `make layout` empties
    build/layout first, and each cell's proc deletes its old file before loading it.
40. **GDS writing took over ten minutes** (ota_fc): Magic's GDS writer fills long contact runs slowly
    (25 to 30 ms a micron of 0.16 um contact strip), and the OTA's tap stripes and rings were painted
    as long contact runs. Fix: each tap run is a small cell of single contacts at 0.5 um pitch; the
    GDS is written in 0.4 s.
41. **The OTA came out 200 times too large**: `box values` takes microns in this set-up, not internal
    units. Fix: microns snapped to the 5 nm grid.
42. **LVS: VDDA shorted to P1DB and P2DB** (cmfb_sc): the VDDA strap's Metal2 tie patches at the row
    ends lay across the PMOS clock risers. Fix: no VDDA ties at the row ends.
43. **TopMetal1 spacing (TM1.b) between the two sense capacitors** (cmfb_sc): 1.2 um between the MIMs
    let the bottom plates touch and left the top plates 1.6 um apart (1.64 needed). Fix: MIMs 1.3 um
    apart, the bottom plates joined by a Metal5 bar.
44. **Metal4 wider than 30 um without a slit (Slt.c.M4)**: the unbroken shield plane under the
    capacitor array. Fix: 1 um slits down the channels that carry no Metal4 track.
45. **The shield plane and the dummy capacitors floated while LVS still matched**: the array's VSSA
    strips stopped above int1's supply trunks, and netgen drops dummies shorted to themselves, so an
    LVS match did not show it. Fix: the strips reach the band's bottom edge where the trunks meet
    them; an LVS match alone does not prove a shield is tied.
46. **Metal2 spacing (M2.b) inside generated devices**: the generator's gate-via patch sits 0.205 um
    from drain vias at the same end. Fix: `viagate 0`, with a Metal1 bar and Via1 drawn in int1.
47. **pSD.i/pSD.j on multi-finger devices without bottom gate contacts**, and **M1.d on the isolated
    bottom gate contact of one-finger PMOS**. Fix: keep the generator's bottom contacts, and join them
    with a Metal1 bar.
48. **NW.b between neighbouring PMOS** of the switch row (1.5 um ring gap). Fix: 2.0 um.
49. **All of int1 was drawn into ota_fc**: `cellname list self` returned the cell that `select top
    cell` had selected, not the edit cell. Fix: load int1 by name.
50. **Metal3 end-cap enclosure of Via2 (M3.c1)** where an OTA output line ended on its via. Fix: the
    line runs past the row.
51. **The minimum-length cascode fault could not be drawn**: patched into the layout as well as the
    schematic (so that the OTA's benches, on the extracted OTA, would see it), the row of 0.13 um
    units no longer met the OTA's own line-placement check ("ota_fc_line FP ... is off row cn"), and a
    fault that fails to build is no catch. Fix for this landing: levsum lists ota_fc and cmfb_sc by
    their schematics (int2 and the OTA's own benches), int1 by its layout (its extracted netlist holds
    its own OTA and CMFB), and the OTA faults stay schematic slips.
52. **Without their estimated wire loads the schematics stopped converging** (a whole run at commit
    7a4987b, which had taken the cparasitic loads out of the drawn cells): ota_ac at fast_1p32V_0C and one
    of int1_psr's twelve samples found no operating point, and mod_eighth stopped on 'timestep too
    small' at two corners. The few-fF loads on the OTA's internal nodes and the summing nodes had been
    holding those nodes for the simulator. Fix: the schematics keep them for the simulations that still
    use the schematics, and LVS compares the layout with the netlists less those loads (written by
    `make layout`).
53. **Magic's extracted netlist doubled the modulator decks' time.** Magic writes each finger as its own
    transistor (int1 527 PSP devices against the schematic's 78, ota_fc 416 against 13, with 48 shorted
    end dummies each), and every device is evaluated at every time step: a 40-cycle copy of mod_zero on
    it reached 3.0 us in 5.0 CPU-minutes (against 4.3 us in 3.8 on the schematic) and then stopped on
    'timestep too small'. The 805 parasitic capacitors were not the cost. Magic also wrote as=0 on 14
    fingers, which the kit's model replaces with its own estimate. Fix: tools/reduce_extracted.py merges
    the fingers (w, ng and the junction sums on the right side), drops shorted dummies and dummy MIMs and
    keeps every capacitor (100% of Magic's capacitance); mod_zero at typ then took 25.7 CPU-minutes
    against 24.3 on the schematic, run side by side on the session's machine.
54. **mod_eighth at fast_1p32V_0C stopped on 'timestep too small' ("trouble with node vdda")** in run H
    (commit 26f862d) at 15.7 us, and again in this session on the same schematics (`signoff sim`, 15.71
    us). Every stop fell within half a nanosecond of a CLK rising edge. Tried on the schematics, each at
    fast_1p32V_0C: a 4 ns largest step (stopped at 2.31 us), trtol 10 (6.01 us), abstol 1e-11 with vntol
    1e-5 (3.41 us), the KLU solver (15.61 us), 100 pF from VDDA to ground (4.01 us), itl4 500 (4.01 us),
    gmin 1e-10 (2.71 us), a clock source with smooth tanh edges (9.1 ns), the bias's rppd resistors or
    the clock generator's replaced by ideal ones for the test (2.31 us; ran past 8 us once, stopped at
    4.71 us with a 5 ns step), and C3's plates swapped back (2.71 us). The decoupling capacitor not
    helping shows that VDDA is only the first free node in ngspice's order when the whole Newton
    solution fails, not the cause; the cause was not found on the schematics. On the drawn cells'
    extracted netlists (entry 53) the same deck ran through at fast_1p32V_0C (density 0.5625, VCMI
    ripple 4.23 mV), so the rows it left open are judged again; the deck stays as it was.
55. **The model's block decks were too slow for a bench run at every corner** (model bench): an
    int1_step-style rig took 152 CPU-seconds and the leak bench 410 at typ. Fix: one transient for the
    leak pair and both steps, with the DAC plates driven from bench sources, at reltol 1e-3 and trtol 14
    (27 s; the leak read within 0.01% of its value at reltol 1e-4).
56. **The frozen-P2 .noise of x1 read 2.4e-8 V^2, about five times the budget**: the output node carries
    the QA-to-VCMI switch's noise through C3, which no capacitor keeps. Fix: the noise is read across
    Cint1 and Cint2, the charge that is kept.
57. **A silent ngspice error in the model's noise deck**: a .noise input source with no AC value aborted
    the analysis, and the next echo printed the previous figure under the new name, with exit 0. Fix:
    modelrun fails on any error line in ngspice's output.
58. **The model's first leak sample was wrong**: the partial first P2 after the start state read the leak
    at 5.5e-5 against 1.7e-4. Fix: that P2 is skipped.
59. **The model's time-constant fits were too coarse**: with 2 ns time steps the P1 recovery had two
    samples to fit, and the P2 tau read 1.8 or 3.7 ns with the tolerance. Fix: ln(error) is interpolated
    between samples and its fall timed from 30% to 1%.
60. **The model's slew measure misread linear steps**: a 0.3% excess in the 20-80% time turned 125 V/us
    into 91 V/us. Fix: a 5% margin before a step counts as slewing.
61. **The model's noise deck railed under the planted fault** (x1 at -1.09 V at its operating point); the
    railed-point check caught it. Fix: starting guesses (.nodeset) in that deck.
62. **Icarus Verilog 13 misread `$isunknown({a, b})`** after its first evaluation in the sinc3 bench (known
    values reported unknown from the second call; reproduced in a ten-line test). Fix: the bench tests
    `(^{dout, dvalid}) === 1'bx`.
63. **The first logic fault patch was empty**: `git diff` of a file that git did not track yet writes
    nothing. Fix: the patch is made with `diff -u` and its labels.
64. **The model refused a leak at fast_1p32V_0C on the extracted int1** (run I, commit 1f25809): the
    leak pair's fit read -1.05e-5 a cycle, which the parameter extraction took for a growing integrator,
    so the model and mod_eighth gave no value at that corner. With the gain-squared autozero on the drawn
    int1 the leak is of the order of 1e-5 (2e-5 at typ, 3e-7 at slow_1p08V_105C in the same run), below
    what five cycles at reltol 1e-3 resolve. Fix: a stated resolution of 5e-5 a cycle; a fit between
    -5e-5 and 0 is read as no measurable leak, and below -5e-5 still fails.
65. **int1_overshoot's transient stopped at its initial time point on the extracted cells** (run I,
    'timestep too small', trouble with node lvdda) at slow_1p08V_105C, slow_1p08V_0C and fast_1p32V_0C;
    it ran at every corner on the schematics. The deck holds the frozen loop networks (for the margin's
    .ac) beside the switched rig, and both go into the transient. Cause: those networks' bench-only DC
    paths are 1e11 H inductors (a short at DC, open at the probe's frequencies); in a transient an
    inductor's branch equation carries L over the time step, some 1e23 at the first step, and the
    matrix could not be solved to tolerance there (gmin at 1e-10 S let three corners through and stopped
    typ_1p20V_27C instead). Fix: the deck sets those inductors to 1 uH before its transient (still a
    short at DC, so the idle networks keep their point). `signoff sim` at all four corners on the
    extracted cells: overshoot -0.45 to -0.01% against a predicted 0, step 15.54 to 15.58 mV.
66. **The two OTA faults and int1's Cs fault stopped reaching their rows** once ota_fc and int1 were
    simulated from their layouts: a schematic-only patch makes every run of a bench that holds the drawn
    cell give no value ('is not an extraction of this cell'), which is no catch. The short-length cascode
    is now also a fault of signoff/int1.toml, where LVS catches it; the model fault moved to int2 (not
    drawn), whose Cs2 at half size takes the model's SNDR to 65.0 dB at typ; the three stay in
    signoff/levsum.toml as listed misses.
67. **The clock generator's rail excursion, a fourth attempt** (clk_rail_excursion, 54.1 mV at
    slow_1p08V_0C against 50): a 6 fF cap_cmim load on ck and on ckbd took ck below the limit, and the
    worst node moved to n22 (phase 2's second inverter) at 51.3 mV; with n12 and n22 loaded the same way
    every node stayed within 41 mV at three corners, but the clock generator's operating point at
    slow_1p08V_0C no longer converged (dynamic and true gmin stepping and source stepping failed, the
    NOR loop's start). Cause: each stage whose input edge is fast against its own output load couples
    that edge through its gate-drain capacitance before it switches; a load moves the worst case to the
    next such stage. Not adopted (`signoff sim` of clkgen_gaps on a copy at the four corners); the row
    stays open.
68. **A slew booster on VBN did not let go** (bias_startup_time, 5.91 us at slow_1p08V_105C against 5):
    a detector NMOS on VBN against a 1.25 uA load from VBP drove, through an inverter, a PMOS that
    charges VBN while it is low. At the sink replica's size the detector let go at 0.17 V, while VBP was
    still rising, and the start-up read 5.23 us at slow_1p08V_105C; at a third of that size it read 2.4
    to 3.9 us at every corner, but the detector's current at VBN's level exceeded the load by a third
    only, so its output sat mid-rail: the inverter drew crowbar current and the booster stayed partly on
    (the bias at 69.5 uW at typ against 60, VBN 2 mV high). Cause: a level detector close to the line's
    own level has no margin to switch off cleanly, and VBN's last microseconds are its replica's time
    constant (90 pF over the cascoded diode's 1/gm), not slewing. Not adopted (`signoff sim` of
    bias_start at the four corners on a copy).
69. **The same booster with hysteresis met its row and broke two benches** (commit 1d1c350, run N of
    the CI time record): the detector at the sink replica's size, its load 1.25 uA plus 3.75 uA through
    a PMOS switch that is on only while the boost is, so that it lets go close to VBN's level and then
    stays firmly off. bias_start read 2.8 to 4.0 us at every corner with VBN equal to the cell without
    the boost to 2 uV and the bias at 58.8 uW at typ, and the planted start-up fault read 7.0 to 26.9 us
    (caught); but in the whole run mod_eighth stopped on 'timestep too small' at fast_1p32V_0C (20.2 us)
    and int1_psr's operating point failed in mismatch sample 7 (gmin and source stepping). Cause: the
    boost with hysteresis is a latch, so every operating point has a second DC state to find or miss,
    and the modulator's transient, at the edge of convergence at its clock edges, met a new stop.
    Reverted; the row stays open. Next: less gate on VBN (smaller sinks at the same current density) or
    a boost armed by a one-shot at power-up, whose DC state is defined.

## The bias start-up met, the modulator's stop located, shorter rig benches
70. **A follower driving VBN oscillated with a light load** (bias_wsc, a first version: VBN sourced by
    an NMOS follower whose gate is the sink replica's drain). With no limit on the follower's current the
    start-up took 10.0 to 17.5 us (bias_start): the follower pushed VBN to 0.52 V while VBNC was still
    low, and its 2 uA sink then took VBN down at 18 mV/us. With the current limited to 30 uA it met the
    row (2.5 to 3.95 us) and the VBN loop showed 62 to 79 deg of margin with both OTAs on VBN, but with
    the bias cell alone (0.6 pF on VBN) VBN swung between 0.29 and 0.37 V, and comp_decide, where VBN
    carries only the comparator's tail, drew 34% more power. Cause: the loop's crossover is its DC gain
    (about 40 dB through the cascoded replica) times the follower's gm over VBN's capacitance, so no
    fixed compensation holds it over a load that ranges from 0.6 to 160 pF; an RC on the replica's drain
    (50 to 200 kohm, 0.3 to 1 pF) gave 7 to 24 deg. Fix: VBN stays on its diode-connected replica
    (stable with any load), and a boost with no loop of its own at the operating point charges it while
    it is low (entry 71).
71. **The VBN boost at 30 uA cost int1_psr an operating point** (mismatch sample 3: gmin, source
    stepping and the transient operating point all failed). Cause: the boost's follower, off at the
    operating point (its gate 0.24 V below VBN), is one more device whose off state gmin stepping has to
    find with the rest; the larger its limit device the harder. Fix: the limit at 15 uA (3 units): all
    twelve samples converge (worst supply rejection 66.0 dB) and the start-up still reads 2.5 to 4.1 us.
    The detector's load at 2.5 um left the boost on at slow_1p08V_0C (its node at 0.55 V, VBN 14 mV
    high); at 1.5 um the node sits at 0.05 to 0.06 V at every corner.
72. **Moving the VBN current source's drain moved VBN** (the follower version): its 4 um source,
    drained at the follower's gate in place of VBN, gave 2.5% less current by channel-length
    modulation, VBN 1.2 to 2.5 mV lower, and cmfb_cm's CM error rose from 1.0 to 6.0 mV to 3.7 to 11.1 mV.
    Fix then: that source at 4.1 um. The cell that stands has VBN on its replica again, at the old level
    within 1 mV.
73. **A modulator run stops at an untested input** (the modulator deck, u = 0.3 of the reference,
    typ_1p20V_27C, drawn cells extracted: 'timestep too small' at 19.91 us, 'trouble with node vdda').
    Located: the last accepted point is CLK's rising-edge breakpoint itself; every attempt at the next
    step, from 20 ps down to 6e-21 s, runs out its Newton iterations (1,313 in 13 attempts), where the
    run had needed 5.8 iterations a point up to then. After the stop every device current reads NaN: one
    Newton solve produced a non-finite iterate, ngspice starts each retry from the failed solve's last
    iterate, and the kit's PSP and r3_cmc models (compiled through OSDI) have no voltage limiting, so no
    smaller step recovers. 'vdda' is the first free node of such a solution, not the cause. The same
    deck restarted from every node's voltage 2 ns before the edge ran through it: the failure needs the
    run's step history. With itl4 at 10 or 20 it stopped at the same instant; with trtol 10 (32 minutes
    of CPU here) and with the default 7 (32 minutes) it ran to its end, density 0.6484 against 0.65. Not
    mended yet: a tighter trtol costs the modulator decks about a third more time, and was shown at one
    input only; the device whose model first overflows is not identified (ngspice does not print the
    iterates of a failed solve). Noticed at the stop: the comparator's latch nodes 70 mV beyond the
    rails and off-stack nodes of a DAC switch and of the output register at -0.11 V.
74. **int1_overshoot's rig first started from its starting guesses** (the bench split into a network
    deck and a rig deck): vcmo_v read 0.553 V and x1_cm_err_mv -24.8 against 0.566 V and -1.9 mV. Cause:
    the rig deck set the levels with alterparam but had no `reset` after them, so the .ic kept the deck's
    first values. Fix: `reset` after the alterparams.
75. **Two of the modulator benches stopped with the new bias cell** (run T of the CI time record,
    commit ba1d448, clean clone: mod_zero at typ_1p20V_27C at 1.2125 us, mod_eighth at typ at
    20.4125 us, both 'timestep too small, trouble with node vdda'; the other corners ran through, and
    run S with the earlier bias cell had none). The same failure as entry 73, at other instants.
    Located (mod_zero's deck run to 1.25 us with every node saved): both stops are 2.5 ns after a CLK
    rise, in the non-overlap gap with P2D and P1D both low, while the comparator regenerates (its latch
    nodes at 0.57 and 0.86 V) and its output CMPP rises through the output register's input threshold:
    the last accepted step (83 ps) moved the register's input stage by 0.7 V. The stop of entry 73 and
    a third one (mod_eighth's deck at trtol 7, 17.41 us) are at a CLK rise itself. With `set ngdebug`
    ngspice reports every node NaN after the failed solve. Cause: one Newton solve diverges (a
    regenerating latch makes the matrix near-singular at a step close to its time constant), and
    ngspice cannot recover from it: its OSDI interface evaluates the kit's models at the last Newton
    iterate (no predictor state, and the models have no voltage limiting), and the transient's retry
    at a smaller step starts from that iterate, so every smaller step fails too. It is not a fault of
    a block: the bias cell only moved the step sequence onto such a point. Tried: trtol 7 and abstol
    1e-10 ran past the first instant of mod_zero; trtol 7 for the whole of mod_eighth's deck stopped at
    17.41 us instead; itl4 300 stopped at the same instant; a rerun at trtol 7 is therefore no mend.
    Fix: python/levsum/modbench.py lists the circuit's nodes (a 10 ps run with every vector saved),
    the deck saves them all and, where it stops, writes every node's voltage at the last quiet instant
    before the stop (5 ns before a CLK rise, the integrators settled at the end of P2) as .ic lines; a
    continuation deck (the same netlist, the clock delayed to rise 5 ns after its zero, the reset held
    released, the end moved back, the deck's own .ic and .nodeset lines replaced by the checkpoint's)
    runs to the same end from there, and the records are joined at the checkpoint. The new start
    clears the step history that led to the stop. The figure restarts counts the continuations; at
    most four, and a continuation that stops before its first checkpoint is an error.
76. **`make dc-sweep` stopped at its table step** (the ten-input sweep of commit a1c8285): argparse read
    `--inputs -0.5,...` as a new option because the list starts with a minus sign, so the table was
    not written although all ten runs had ended. The unit tests had used positive inputs only. Fix:
    the Makefile passes `--inputs=LIST`, with a test that starts the list with -0.5; the table of
    that sweep was written by the same command by hand (doc/dc-sweep.md says so).
77. **Metal5 spacing beside a wide plate in the CMFB's switched-cap stacks** (cmfb_sc, and so int1,
    drawn): each of the four top-plate stacks had its Metal5 island (1.31 um wide) 0.21 um above the
    switched cap's Metal5 bottom plate. The kit's rule M5.e asks 0.24 um beside a line wider than
    0.39 um over a parallel run of more than 1.0 um; 0.21 um is only M5.b's plain spacing. The kit's
    KLayout deck as signoff runs it reports no M5.e error there. Fix: each stack (TopMetal1 tab,
    TopVia1, island, Via4, the Metal4 drop's lower end) sits 0.05 um higher, so the island is 0.26 um
    from the plate; `signoff run signoff/int1.toml --only drawn` passes DRC, LVS and pex on the new
    layout.
