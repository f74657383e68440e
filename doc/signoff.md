# Sign-off CPU

The whole `.ci/run` installs its packages, runs the pytest suites, draws and extracts the bank, and runs `signoff run` on signoff/bank.toml, signoff/crossings.toml and signoff/mazik.toml. The runs below were `time bash .ci/run` in a clean clone with the shared folder beside it, an empty HOME and CI=true, on this project's 8-core AMD EPYC machine, with nothing else running beside the second to the fifth. The first is commit 5e706fb, the earlier sign-off, the second is commit a4bfc1a, which adds the crossings configuration, and the third is commit a3cd1bb, with the oscillator's tail-gate low-pass, the repaired control logic and the shorter loop and model runs.

| Run | Wall time | User CPU | System CPU |
|---|---|---|---|---|
| 5e706fb | 22 min 46 s | 103 min 49 s (6,229 s) | 2 min 10 s |
| a4bfc1a, with signoff/crossings.toml | 20 min 32 s | 76 min 47 s (4,607 s) | 1 min 45 s |
| a3cd1bb | 21 min 26 s | 83 min 48 s (5,028 s) | 1 min 50 s |
| 96a1c5d | 22 min 4 s | 90 min 56 s (5,456 s) | 1 min 57 s |
| 162f669 | 18 min 40 s | 75 min 43 s (4,543 s) | 1 min 42 s |
| 85f4e1c, design as at 162f669 | 17 min 15 s | 68 min 23 s (4,103 s) | 1 min 43 s |
| 722d02e, beside the next run | 20 min 16 s | 81 min 20 s (4,880 s) | 1 min 58 s |
| 5b82be6, with slow_passives_split | 20 min 18 s | 87 min 47 s (5,267 s) | 1 min 56 s |
| 77d720e, documents after 5b82be6 | 19 min 3 s | 82 min 10 s (4,930 s) | 1 min 52 s |
| 05823ce, the pump bench's case at the PFD's pins | 20 min 17 s | 82 min 52 s (4,972 s) | 1 min 55 s |
| 51b5228, one reader for the pump's measures | 21 min 0 s | 86 min 53 s (5,213 s) | 1 min 58 s |

The fourth run, commit 96a1c5d, simulates what a3cd1bb does but for a longer delay of the tail gates' bypass, and its benches' CPU differs from a3cd1bb's by -8 to +45% for the same simulations (the divider samples at fast 185 and 268 s), so one whole run on this machine scatters by about a tenth, and by up to a quarter over the runs of the same simulations in the table (4,103 to 5,456 s). The fifth run, commit 162f669, adds only a clean-up of the benches' code that simulates nothing new, and took 4,543 s. The sixth, commit 85f4e1c, changes only documents and took 4,103 s, its benches 3,658 s in all (the vco bench 56, 56 and 72 s, the model bench 143, 140 and 148 s and the loop bench 285 s at typical). Their tables are not repeated below. The user CPU fell to 74% of the earlier run's at a4bfc1a and stands at 66 to 88% at a3cd1bb, 96a1c5d, 162f669 and 85f4e1c, not at the half that the sign-off's budget asks. The item stands in signoff/pending as ci_cpu after three attempts (doc/notes/ci-cpu.md).

From 722d02e on, a change may use at most 1.19 times the user CPU of 722d02e measured on the same machine. The last two runs in the table were made one after the other on an 8-core AMD EPYC machine with nothing else simulating. Because the locked limits changed after 722d02e, its run had a shared folder holding its own limits files, so that its lock check passed and every configuration ran as it did then. 5b82be6 adds the vco and model benches at the third crossing, slow_passives_split (81 and 190 s), and took 1.08 times the user CPU of 722d02e. 77d720e changes only documents, and its run, made after the other two on the same machine, took 1.01 times. Its benches took 61 to 77 s (vco), 168 to 182 s (model), 315 to 378 s (loop), 69 to 80 s (monitor), 13 to 17 s (pump) with 112 to 179 s for its samples, 168 to 211 s for the divider's samples, 34 s (logic) and 547 s (flow) at the three corners, and 60 to 76 s (vco) and 148 to 160 s (model) at the three crossings. 05823ce adds a hand-run case of the pump bench that CI does not run, and its run on the same machine took 1.02 times the user CPU of 722d02e. 51b5228 changes only how the pump's logs are read, and its run took 1.07 times.

Each bench's CPU below is the figure that the bench prints in its run folder (cpu_s, cpu_seconds or bench_cpu_seconds, the bench's own process and every ngspice run it waited for), summed over its samples. The earlier vco bench printed only its wall time, which is given for it, and the earlier flow's figure is the user CPU summed from the flow's step logs. Seconds at typical, slow and fast, or at the two crossings.

| Bench | 5e706fb | a4bfc1a | a3cd1bb |
|---|---|---|
| vco | 85, 87, 102 (wall) | 52, 56, 68 | 63, 62, 78 |
| model | 238, 238, 253 | 148, 147, 155 | 162, 158, 168 |
| loop | 327, 298, 337 | 411, 449, 493 | 395, 404, 460 |
| monitor | 189, 178, 202 | 64, 62, 64 | 69, 67, 70 |
| pump, nominal run | 72, 89, 85 | 12, 11, 14 | 13, 13, 16 |
| pump, 20 samples | 285, 276, 306 | 106, 101, 136 | 111, 114, 150 |
| divider, 20 samples | 158, 157, 179 | 156, 148, 155 | 190, 176, 185 |
| logic | 23 | 20 | 34 |
| flow | 1,033 | 412 | 517 |
| fault bank_msb_two_units (vco) | 91, 89, 100 (wall) | 57, 55, 69 | 71, 68, 79 |
| fault pump_mirror (model) | 231, 232, 255 | 154, 147, 157 | 165, 165, 170 |
| fault band_search_sign (logic) | 24 | 25 | 40 |
| crossings, vco at slow_cold and slow_passives_low | not run | 76, 58 | 94, 78 |
| crossings, model at slow_cold and slow_passives_low | not run | 165, 157 | 191, 181 |

The cuts are in the notes of each bench (doc/notes/vco-bench-time.md, model-bench-time.md, monitor-bench-time.md, pump-bench.md, divider-bench-time.md, flow-route-cpu.md, loop-bench-time.md, ci-cpu.md). At a4bfc1a the loop bench was the one that grew, since its lock judgement (doc/notes/loop-lock-criterion.md) refuses the top of the step response's overshoot and ran the response for 65 to 75 reference cycles. At a3cd1bb it starts from half the earlier step and runs 48 to 50 cycles, and the model bench's impulse run is 17% shorter. Other items grew by more than that saved. The repaired control logic costs the flow 105 s and the logic bench and its fault 29 s, the tail-gate low-pass adds nodes to every oscillator deck, and the divider samples, which did not change, took 20% more than at a4bfc1a for the same simulations, so part of the difference between the two runs is the machine's own. The loop bench is still the largest item, about 1,260 s of the 5,028 s.

On a machine of the slower kind, 2.1 to 2.7 times slower, the third run's CPU would be about 10,600 to 13,600 s. On two cores that is 88 to 113 minutes if both stay busy throughout, against CI's 120 minutes, so the run would fit with little margin at best. The loop bench at fast would take about 16 to 21 minutes there, under its 30-minute time-out but over half of it.
