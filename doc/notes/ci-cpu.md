# Sign-off CPU: half of the earlier sign-off not reached

The plan budgets the whole `.ci/run` at half the user CPU of the earlier complete sign-off on the same machine, with the crossings configuration added. On this project's 8-core machine the earlier sign-off (commit 5e706fb) used 6,229 s, so the budget is 3,114 s. Three attempts were made, and the budget is still missed.

## Attempts

| Attempt | What changed | Whole .ci/run user CPU (s) |
|---|---|---|
| 1 | The pump and divider samples start from their own operating point with shorter runs, the monitor's oscillator fit runs 30 short points, the vco bench runs one session and stops each transient at 20 cycles, the model bench runs only the bands its searches select, the flow pads its cells (per-bench notes, doc/signoff.md) | 4,607 (commit a4bfc1a, with the crossings) |
| 2 | The loop bench starts 0.1 ns and 5 mV off lock, half the earlier start, which cuts its closed loop from 67 to 75 reference cycles to 48 to 50 (doc/notes/loop-bench-time.md); the model bench's impulse-sensitivity kicks are 8 carrier cycles apart instead of 10, which cuts that run from 76,110 to 62,910 time points with jitter unchanged to 0.0001 ps; one oscillator session class serves the vco, model, loop and pump benches | 5,028 (commit a3cd1bb, which also adds the repaired control logic, 134 s more in the flow and the logic bench, and the tail-gate low-pass) |
| 3 | The loop bench's start halved again, 0.05 ns and 2.5 mV (typical, `signoff sim signoff/mazik.toml loop --corner typical -j 1`) | not taken, see below |

The third attempt ran 41 reference cycles and 43,184 time points at typical, against 48 and 50,053 with the start of attempt 2, so it saves 14% of the loop bench. Its model_agreement figure rose from 7.1 to 11.6% of the step and its lock error from 1.9 to 4.1 ps, because the loop's static offset and the ripple of the edge errors are a larger share of a smaller step. The row's limit is 20%, so the margin would fall by more than half for 14% of one bench, and the start stays at 0.1 ns.

## Cause

The loop bench is the largest item. Its length is the loop's own: the judged window must move by under 3 ps along a fitted line, and the error returns to its offset with a time constant of 10 to 15 reference cycles, so a start large enough for the model comparison to mean something needs about 50 cycles of the whole transistor loop. Each cycle is about 1,040 time points, since the 10.4 ps step limit that the 2.4 GHz oscillator needs sets the step, and device loading takes three quarters of each point (doc/notes/loop-bench-time.md). Solver settings that cut the CPU moved the lock point or the charge (device bypass, a longer step limit), so they are not used. The model bench runs eight times in CI (three corners, the pump_mirror fault at three corners and the two crossings), and what is left in it is the impulse run at 200 steps a cycle, the pushing tone and the tail-slope runs, each of which moved its figure by 1 to 2.5% when shortened. No other bench holds more than a tenth of the total.

## Where it stands

The whole run took 4,607 s at a4bfc1a, 74% of the earlier sign-off's, and 5,028, 5,456, 4,543 and 4,103 s at a3cd1bb, 96a1c5d, 162f669 and 85f4e1c, 66 to 88%, for the same simulations with the work that the repaired logic and the oscillator's low-pass added, since this machine's CPU figures scatter by up to a quarter between runs (4,103 to 5,456 s). The item stays in signoff/pending as ci_cpu, and doc/signoff.md has each bench's CPU in the runs of a4bfc1a and a3cd1bb.
