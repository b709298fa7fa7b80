# CI time (review item plan-10)

Measured in the clean-clone run of `.ci/run` for this landing, on the session's machine (8 cores),
with one thread an ngspice run and signoff running up to eight benches at once.

| what | time |
|---|---|
| one 288-cycle modulator deck (mod_eighth, mod_zero, mod_quarter), one core, reltol 1e-4 | 40 to 44 minutes each (six decks: mod_eighth at four corners, mod_zero and mod_quarter at typical) |
| the same deck at reltol 1e-3 (not kept: it stopped on 'timestep too small') | about 18 minutes |
| int1_step, one corner | about 2 to 3 minutes |
| the whole `.ci/run` (install, schematics check, netlists, pytest, signoff run, the planted fault) | 46 minutes 28 seconds wall, 359 CPU minutes |

The plan's budget is 8 minutes a deck and 30 minutes for CI; both are missed (open item f10_deck_time).
The decks run at once, so the wall time is set by the slowest deck plus the benches that share its cores.
The way down is fewer time points per cycle (the clock generator's delay stages, doc/failures.md
entry 13) rather than looser tolerances.
