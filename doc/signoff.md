# Sign-off CPU

The whole `.ci/run` installs its packages, runs the pytest suites, draws and extracts the bank, and runs `signoff run` on signoff/bank.toml, signoff/crossings.toml and signoff/mazik.toml. Both runs below were `time bash .ci/run` in a clean clone with the shared folder beside it, an empty HOME and CI=true, on this project's 8-core AMD EPYC machine with nothing else running beside the second. The first is commit 5e706fb, the earlier sign-off, and the second is commit a4bfc1a, which adds the crossings configuration.

| Run | Wall time | User CPU | System CPU |
|---|---|---|---|
| 5e706fb | 22 min 46 s | 103 min 49 s (6,229 s) | 2 min 10 s |
| a4bfc1a, with signoff/crossings.toml | 20 min 32 s | 76 min 47 s (4,607 s) | 1 min 45 s |

The user CPU fell to 74% of the earlier run's, not to the half that the sign-off's budget asks. The item stands in signoff/pending as ci_cpu.

Each bench's CPU below is the figure that the bench prints in its run folder (cpu_s, cpu_seconds or bench_cpu_seconds, the bench's own process and every ngspice run it waited for), summed over its samples. The earlier vco bench printed only its wall time, which is given for it, and the earlier flow's figure is the user CPU summed from the flow's step logs. Seconds at typical, slow and fast, or at the two crossings.

| Bench | 5e706fb | a4bfc1a |
|---|---|---|
| vco | 85, 87, 102 (wall) | 52, 56, 68 |
| model | 238, 238, 253 | 148, 147, 155 |
| loop | 327, 298, 337 | 411, 449, 493 |
| monitor | 189, 178, 202 | 64, 62, 64 |
| pump, nominal run | 72, 89, 85 | 12, 11, 14 |
| pump, 20 samples | 285, 276, 306 | 106, 101, 136 |
| divider, 20 samples | 158, 157, 179 | 156, 148, 155 |
| logic | 23 | 20 |
| flow | 1,033 | 412 |
| fault bank_msb_two_units (vco) | 91, 89, 100 (wall) | 57, 55, 69 |
| fault pump_mirror (model) | 231, 232, 255 | 154, 147, 157 |
| fault band_search_sign (logic) | 24 | 25 |
| crossings, vco at slow_cold and slow_passives_low | not run | 76, 58 |
| crossings, model at slow_cold and slow_passives_low | not run | 165, 157 |

The cuts are in the notes of each bench (doc/notes/vco-bench-time.md, model-bench-time.md, monitor-bench-time.md, pump-bench.md, divider-bench-time.md, flow-route-cpu.md, loop-bench-time.md). The loop bench is the one that grew: its lock judgement (doc/notes/loop-lock-criterion.md) refuses the top of the step response's overshoot and so runs the response for 65 to 75 reference cycles, where the earlier bench stopped at about 40. It is now the largest item, about 1,350 s of the 4,607 s.

On a machine of the slower kind, 2.1 to 2.7 times slower, the second run's CPU would be about 9,700 to 12,400 s. On two cores that is 81 to 104 minutes if both stay busy throughout, against CI's 120 minutes, so the run would fit only at the faster end of that range and with little margin. The loop bench at fast would take about 22 minutes there, under its 30-minute time-out but over half of it.
