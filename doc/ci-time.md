# CI time (review items plan-10 and cut-9)

What one `.ci/run` costs, on the session's machine (8 cores, 24 GiB), one thread an ngspice run. The runs
named here are clean clones of main with a copy of shared/ beside them, run as CI runs them (CI=true,
an empty HOME, no standard input):

- run A: commit 7aa07cd, pinned to six cores (`taskset -c 2-7`), while run B held the other two;
- run B: the same commit pinned to two cores (`taskset -c 0,1`), the two-core timing;
- run C: commit b962792 (the landing's cells and benches), pinned to six cores, while run B was still on
  the other two; run D: commit 1ce8802 (run C plus one planted fault), the same way;
- run E: commit c8caefd (run D plus docs, open-item text and a behaviour-preserving refactor of the
  measurements), on all eight cores.

Per-run figures are the wall time of each simulation (start of its deck to its log's end), which equals
its CPU time with one thread a run and no more runs than cores.

| what | time |
|---|---|
| one 288-cycle modulator deck (mod_zero, mod_quarter at typ; reltol 1e-3, trtol 14, 5 ns largest step), run C | 11.7 and 11.6 minutes |
| mod_eighth (5 us reset, then the 288 cycles: 338 cycles in all), run C | 12.8 to 14.5 minutes a corner |
| the first cut's 288-cycle deck at reltol 1e-4 (the last landing's CI) | 40 to 44 minutes |
| reference: mod_eighth at typ, reltol 1e-4, trtol 7, 1 ns largest step (outside CI, on the loaded machine) | 45.3 CPU-minutes |
| int1_offset, 12 mismatch samples, run C | 26.1 minutes in all (2.0 to 2.4 minutes a sample) |
| int1_leak, four corners, run C | 13.7 minutes |
| run A, whole `.ci/run`, wall | 24 minutes 51 seconds on six cores (its cells differ: entry 36) |
| run B, whole `.ci/run` on two cores, wall and CPU | 69 minutes 19 seconds; 137.2 CPU-minutes (its cells are run A's: mod_eighth at fast stopped early, so about 7 CPU-minutes short of run C): within the 100 minutes the plan allows on two cores, and the 120 of a landing |
| run D, whole `.ci/run`, wall and CPU | 25 minutes 9 seconds on six cores; 140.9 CPU-minutes (user 140.4, system 0.5); verdict SIGNOFF OPEN, exit 0 |
| run E, whole `.ci/run`, wall and CPU | 19 minutes 6 seconds on eight cores; 137.7 CPU-minutes; verdict SIGNOFF OPEN, exit 0 |
| run H (commit 26f862d: int1 drawn, signoff/int1.toml added), whole `.ci/run` on eight cores | 23 minutes 45 seconds; 160.7 CPU-minutes (user 160.0, system 0.7): over the 150 of the plan; verdicts int1 OPEN, levsum FAIL (mod_eighth at fast stopped on 'timestep too small', rows then listed open) |
| run C, whole `.ci/run`, wall and CPU | 25 minutes 51 seconds on six cores; 143.8 CPU-minutes (user 143.3, system 0.5), within the 150 of the plan |

The reference run checks the settings of the modulator decks: at typ, mod_eighth with reltol 1e-3, trtol
14 and a 5 ns largest step (the pre-landing run at commit 60753b7, the same cells) against reltol 1e-4,
trtol 7 and a 1 ns largest step (same cells, same deck otherwise): ones-density 0.5625 and 0.5625;
cm_err_mv 6.678 and 6.277 (0.40 mV apart); sum_cm_mv 2.053 and 2.021; sum2_cm_mv -4.759 and -4.542;
VCMO error 1.582 and 1.588 mV, VCMI error 1.408 and 1.406 mV, their ripple 1.497 and 1.475 mV (VCMO),
5.138 and 4.992 mV (VCMI); power 1.4619 and 1.4626 mW. Every CM figure is within 1 mV of the reference.

## A slower machine (run I)

A machine of the project's kind (8 cores at 2.0 GHz) that a later session ran on. The same schematic modulator deck (mod_zero
at typ) took 24.3 CPU-minutes here against 11.7 in run C, run side by side with its extracted twin
(25.7): this machine runs these decks at about half the speed of the one that made runs A to H, so its
figures are not comparable with theirs one for one.

- run I: commit 1f25809 (the drawn cells simulated from their reduced extracted netlists in
  signoff/levsum.toml, the model, the modulator benches with model_diff, the sinc3 decimator and its
  flow), a clean clone on all eight cores: 59 minutes 59 seconds wall; 381.5 CPU-minutes (user 379.4,
  system 2.1). int1.toml SIGNOFF OPEN; levsum.toml SIGNOFF FAIL: the model's parameter extraction
  refused a leak fit of -1.05e-5 a cycle at fast_1p32V_0C (so model and mod_eighth gave no value there),
  and int1_overshoot's transient stopped at its initial point at three corners. Per run (wall of each
  simulation, one thread, no more runs than cores): mod_eighth 38 minutes a corner, mod_zero and
  mod_quarter 33, int1_offset about 4 a sample (12 samples), int1_leak 8 to 9 a corner, int1_step 3 to
  5 a corner (and again in int1.toml), the model bench about 1 a corner, the sinc3 flow about 6.
- Against the plan's budgets this is over on every count: 381.5 CPU-minutes against 150, one modulator
  deck 38 minutes against 15 on one core; on two cores this CI would take over three hours, past the
  landing's 120 minutes. Not timed on two cores in this session. On the machine of runs A to H the same
  work would take about half (some 190 CPU-minutes), still over 150: the modulator decks (218
  CPU-minutes of run I) are the first to shorten.

## Run K

Another machine of the project's kind (8 cores, AMD EPYC), about twice as fast on these decks as the
machine of run I.

- run K: commit d315888 (run I's benches and cells, with the model's leak resolution), a clean clone on
  all eight cores: 29 minutes 52 seconds wall; 172.0 CPU-minutes (user 170.7, system 1.2); int1.toml
  SIGNOFF OPEN, levsum.toml SIGNOFF OPEN, exit 0. Per run (wall of each simulation or command bench,
  one thread a run): mod_eighth 18.6 to 19.4 minutes a corner (its deck, the model's block simulations
  and the model), mod_zero and mod_quarter 16.6 minutes each, int1_offset 1.7 to 2.7 minutes a sample
  (12 samples), int1_leak 3.7 to 4.2 a corner, int1_step 2.0 to 2.4 a corner in levsum.toml and 1.3 to
  1.8 in int1.toml, the model bench 0.4 to 0.6 a corner, the sinc3 flow 2.9, the faults 2.4 in all. The
  modulator decks are 110 of the 172 CPU-minutes.
- Against the plan's budgets: 172 CPU-minutes against 150; one modulator deck alone (its ngspice run,
  288 cycles) 15.9 and 16.0 minutes (mod_quarter, mod_zero) against 15, mod_eighth's (338 cycles with
  its 5 us reset) 18.2 to 18.9.

Settings tried on the modulator decks on run K's machine, outside CI, each a whole deck from run K's
files (one thread a run, several at once): against the committed reltol 1e-3, trtol 14 and 5 ns
largest step (mod_zero at typ: 13.6 minutes here, 48,226 accepted time points, 281,774 Newton
iterations; the same figures as run K to the last digit), trapezoidal integration and a 10 ns largest
step each stopped on 'timestep too small' (at 6.01 us); abstol 1e-10 with vntol 1e-5 saved 4%;
trtol 30 (9.6 minutes) and reltol 2e-3 (9.9 minutes, 32,860 points) ran mod_zero through with every
figure within 0.35 mV of the committed settings' (density equal), but mod_eighth stopped on 'timestep
too small' with trtol 30 at fast_1p32V_0C and with reltol 2e-3 at slow_1p08V_105C, slow_1p08V_0C and
fast_1p32V_0C; both together stopped mod_zero. ngspice's KLU solver failed the operating point of
int1_overshoot (gmin and source stepping). The decks sit at the edge of convergence at their clock
edges: no setting was adopted, and the speed must still come from the circuit (the clock generator's
edges) or from fewer simulated cycles.

## Runs L, N and P

- run L: commit 4dd6d97 (run K plus int1_overshoot's transient mended, int1_offset's check of the .ac
  benches' operating point at every corner, the clock-generator fault), a clean clone pinned to two
  cores (`taskset -c 0,1`), the two-core timing, while runs N and P held the other six: 1 hour 36
  minutes 2 seconds wall; 188.2 CPU-minutes (user 187.1, system 1.1); int1.toml and levsum.toml SIGNOFF
  OPEN, exit 0: within the plan's 100 minutes on two cores and the landing's 120. Its int1_offset
  carried the loop networks in every sample (run N's figures for that bench); run P's commit, with
  the check in its own bench, costs 21 CPU-minutes less, about 10 minutes of two-core wall by the
  same ratio (not timed on two cores).
- run N: commit 1d1c350 (run L's commit plus a start-up boost in bias_wsc), a clean clone pinned to six
  cores (`taskset -c 2-7`) while run L held the other two: 37 minutes 17 seconds wall; 197.8
  CPU-minutes (user 196.6, system 1.1); int1.toml SIGNOFF OPEN; levsum.toml SIGNOFF FAIL: with the boost,
  mod_eighth stopped on 'timestep too small' at fast_1p32V_0C and int1_psr's operating point failed in
  mismatch sample 7 (failure note 69; the boost is reverted). Its other figures: the operating point
  against the clocked rig within 3.6 mV (x1's CM), 1.9 mV (summing nodes) and 0.35 mV (CMC) at every
  corner; int1_overshoot measured at every corner (-0.45 to -0.01% against 0 predicted, step 15.54 to
  15.58 mV); the clock-generator fault caught. The 26 CPU-minutes over run K are the int1_offset
  deck's loop networks and its three nominal corners, the clock-generator fault's four corners, and
  the failed runs' retries.
- run P: commit 3c0d690 (run L's commit with the operating-point check in its own bench int1_op_tran,
  the boost of run N reverted), a clean clone pinned to six cores (`taskset -c 2-7`) while run L held
  the other two: 32 minutes 4 seconds wall; 166.9 CPU-minutes (user 165.8, system 1.1); int1.toml
  SIGNOFF OPEN, levsum.toml SIGNOFF OPEN, exit 0. Per run, one thread a run and at most six at once:
  mod_eighth's deck 13.5 to 14.2 minutes a corner, mod_zero's and mod_quarter's 12.0 and 11.9 (one
  288-cycle deck within the plan's 15 minutes on this machine; in run K, eight runs at once on eight
  cores, the same decks took 15.9 to 18.9), int1_offset 1.6 a sample, int1_leak 3.5 a corner,
  int1_op_tran 1.9 a corner, int1_step 1.5 a corner in each configuration. The modulator decks are 79
  of the 167 CPU-minutes; CI is 17 CPU-minutes over the plan's 150.
- run Q: commit a896f4f (run P's cells and benches; docs and the datasheet table's reader since), a
  clean clone on all eight cores: 26 minutes 18 seconds wall; 167.3 CPU-minutes; int1.toml and
  levsum.toml SIGNOFF OPEN, exit 0.
- run R: commit 6b15be9 (run Q's plus a tidier datasheet plot script and a fault comment moved), a
  clean clone on all eight cores: 27 minutes 20 seconds wall; 174.3 CPU-minutes (user 173.1, system
  1.1); int1.toml and levsum.toml SIGNOFF OPEN, exit 0.

## Runs S and T: where the time goes, on a slower machine

The machine of runs S and T (8 cores, AMD EPYC at about 2.0 GHz) runs these decks about 2.3 times
slower than the one of run P (mod_eighth 32.5 minutes a corner against 13.5 to 14.2), so its
CPU-minutes are not comparable with runs A to R one for one; the two are compared with each other.

- run S: commit 54963bb (the cells and benches of run R), a clean clone pinned to four cores
  (`taskset -c 4-7`, CI=true, an empty HOME) while other simulations held the other four: 1 hour 42
  minutes 53 seconds wall; 352.9 CPU-minutes (user 351.6, system 1.6); int1.toml and levsum.toml
  SIGNOFF OPEN, exit 0.

- run T: commit ba1d448 (the bias cell with its VBN boost, the shorter rig benches and `make
  dc-sweep`), a clean clone on all eight cores (CI=true, an empty HOME): 51 minutes wall;
  int1.toml SIGNOFF OPEN, levsum.toml SIGNOFF FAIL: the modulator decks mod_zero and mod_eighth
  stopped at typ_1p20V_27C ('timestep too small' at 1.2125 us and 20.4125 us), so the rows they
  carry at typ gave no value (failure note 75).

Time by bench in run S: the wall time of each simulation (its run folder's first file to its last),
one thread a run, summed over its corners and samples; the four cores were shared with the other
work at times, so the sum (377 minutes) is above the CPU time.

| bench (configuration) | runs | minutes in all | longest run |
|---|---|---|---|
| mod_eighth (levsum) | 4 | 129.1 | 32.5 |
| int1_offset (levsum) | 12 | 39.4 | 4.3 |
| int1_op_tran (levsum) | 4 | 32.2 | 8.7 |
| int1_leak (levsum) | 4 | 29.2 | 9.4 |
| mod_zero (levsum) | 1 | 25.9 | 25.9 |
| mod_quarter (levsum) | 1 | 25.7 | 25.7 |
| planted faults (levsum), seven | 7 | 19.1 | 5.9 |
| int1_overshoot (levsum) | 4 | 14.7 | 4.2 |
| int1_step (levsum) | 4 | 13.4 | 3.6 |
| int1_step (int1) | 4 | 12.1 | 3.6 |
| logic_path | 4 | 6.1 | 1.7 |
| clkgen_gaps | 4 | 5.4 | 1.5 |
| comp_offset | 12 | 4.4 | 0.5 |
| refsw_tau | 4 | 4.3 | 1.5 |
| sinc3_flow | 1 | 4.1 | 4.1 |
| model | 4 | 4.0 | 1.1 |
| comp_decide | 4 | 2.7 | 0.8 |
| ota_loop | 4 | 2.5 | 0.8 |
| cmfb_cm, bias_start, int1_psr (12), sinc3_sim, ota_ac, cmfb_tau | | 2.8 | |

The modulator decks are 48% of it, the first integrator's clocked rig benches (int1_offset,
int1_op_tran, int1_leak, int1_overshoot, int1_step twice) 37%. Both spend their time points on the
clock generator: in a 42-cycle modulator deck the clock generator alone (its loads, the deck's
settings) makes 6,504 of the 7,002 accepted points and 36,501 of the 40,859 Newton iterations, about
67 points in the 4 ns after each CLK edge, half of them where its four RC delay ramps start; every
point then evaluates the whole modulator (206 of 241 CPU-seconds in device evaluation). The kit's
resistors and capacitors in place of ideal ones, and the estimated wire loads, change the count by
nothing; trtol does (30 in place of 14: 35% fewer iterations, but it stops at other corners).

Shortened after run S, each figure unchanged within a small part of its row's room (old against new
at the four corners, `signoff sim`):
- int1_op_tran and int1_overshoot are command benches (python/levsum/rigbench.py) of two decks each:
  ota_loop's frozen networks alone (their operating point, and the margin for int1_overshoot), then
  the clocked rig alone with those levels written in. The networks had doubled the devices of every
  transient point. int1_op_tran: 226 to 260 s a corner to 164 to 209 s, figures within 0.002 mV;
  int1_overshoot, whose transient also now takes a 1 ns largest step in place of the 0.1 ns print step:
  138 to 193 s to 76 to 91 s, os_agree within 0.015 points, the step within 0.001 mV.
- int1_offset: the reset released at 50 ns in place of 150 ns and the drift read at the same instants
  from the release (falls 3 and 11 of P1), the transient 1.2 us in place of 1.45: 244 to 187 s a
  sample, offset within 0.0004 mV over three samples, the bit's step equal to every digit.
Together about 16% of the rig benches' time, 6% of run S. The modulator decks are unchanged: a faster
deck needs a clock generator with fewer sequential transitions a CLK edge or delay ramps that start
smoothly, checked against clkgen_gaps and a reltol 1e-4 reference run; not done yet. The plans' aim of
120 CPU-minutes on run P's machine is about 283 on this one; run S is 353.

## Run U: the modulator decks continued from checkpoints

- run U: commit 1a43630, a clean clone on all eight cores of this machine (`taskset -c 0-7`, CI=true,
  an empty HOME), nothing else running: 55 minutes 32 seconds wall; 356.4 CPU-minutes (user 354.7,
  system 1.7); int1.toml and levsum.toml SIGNOFF OPEN, exit 0. levsum's spec group 2,723 s.
- Of the six modulator decks, three stopped on 'timestep too small' and were continued from their
  checkpoints (failure note 75): mod_eighth at typ once and at fast twice, mod_zero twice; mod_eighth
  at both slow corners and mod_quarter ran through. Every density is exact (0.5625, 0.5, 0.625).

Time by bench in run U, measured as for run S (each run folder's first file to its last, summed over
corners and samples); the cores were not shared with other work, so the sum (353 minutes) is close to
the CPU time.

| bench (configuration) | runs | minutes in all | longest run |
|---|---|---|---|
| mod_eighth (levsum) | 4 | 136.5 | 37.6 |
| int1_offset (levsum) | 12 | 39.2 | 4.1 |
| int1_leak (levsum) | 4 | 33.9 | 9.0 |
| mod_quarter (levsum) | 1 | 29.5 | 29.5 |
| mod_zero (levsum) | 1 | 28.8 | 28.8 |
| planted faults (levsum and int1), nine | 9 | 14.8 | 5.2 |
| int1_step (levsum) | 4 | 13.2 | 3.4 |
| int1_step (int1) | 4 | 11.3 | 3.3 |
| int1_op_tran (levsum) | 4 | 7.6 | 2.0 |
| clkgen_gaps | 4 | 5.7 | 1.6 |
| logic_path | 4 | 5.6 | 1.5 |
| sinc3_flow | 1 | 4.9 | 4.9 |
| model | 4 | 4.8 | 1.3 |
| int1_overshoot (levsum) | 4 | 3.7 | 1.1 |
| comp_offset | 12 | 2.9 | 0.3 |
| ota_loop, refsw_tau, comp_decide, int1_psr (12), cmfb_cm, bias_start, sinc3_sim, ota_ac, bias_boost, bias_dc, cmfb_tau, extcap | | 10.3 | |

Against run S (same machine, 352.9 CPU-minutes, but its cores shared with other work at times, so
its per-bench minutes read high): int1_op_tran and int1_overshoot, split into their network and rig
decks, took 7.6 and 3.7 minutes in place of 32.2 and 14.7; the modulator decks took 195 minutes in
place of 181: each now lists the circuit's nodes first (a 10 ps run, about half a minute), and a
stopped deck has spent its time up to the stop before the continuation repeats up to one clock
period of it, with two periods at trtol 7 and an operating point. The modulator decks are 55% of
the total. The plans' aim, 60 minutes and about 120 CPU-minutes on two cores of run P's machine
(about 283 CPU-minutes on this one, which runs the decks 2.3 times slower), is not reached: run U is
356. No two-core run has been made of this state (on this machine it would take about three
hours); the next lever is the one named under run S, the clock generator's edges, which set nearly
all of a modulator deck's time points.
- run V: commit f44e751 (run U's code with a guard in python/levsum/modbench.py: no continuation
  from a checkpoint before the first counted bit), a clean clone on all eight cores, CI=true, an
  empty HOME: 58 minutes 17 seconds wall; 373.5 CPU-minutes (user 371.7, system 1.8);
  int1.toml and levsum.toml SIGNOFF OPEN, exit 0, the same rows open as in run U. The same three
  modulator decks were continued, as often as in run U, every density exact. The 17 CPU-minutes
  more than run U come with identical simulations, a measure of this machine's spread between runs.
- run W: commit 5e69c61 (the CMFB's switched-cap stacks moved 0.05 um for Metal5 spacing; failure
  note 77), a clean clone on all eight cores, CI=true, an empty HOME: 58 minutes 45 seconds wall;
  372.7 CPU-minutes (user 370.6, system 2.1); int1.toml and levsum.toml SIGNOFF OPEN, exit 0, the
  same rows and planted faults open as in runs U and V. mod_eighth at typ and mod_zero were each
  continued once from a checkpoint, the other four modulator decks ran through; every density exact.
  int1's drawn checks (drc, lvs, pex) passed; int1_settling_extracted read 25.6 ns typ_1p20V_27C, 33.2
  slow_1p08V_105C, 32.2 slow_1p08V_0C and 22.1 fast_1p32V_0C against 40 (open only as its cells around
  int1 are not drawn). No two-core run of this state was made.
