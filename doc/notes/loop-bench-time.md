# Loop: the transistor loop bench ran too long

The loop bench ran the whole transistor loop for 1.55 µs of simulated time in three runs (two open-loop runs of 75 ns and a closed loop of 1.15 µs with a 1 ns acquisition and a 0.2 ns reference step). It took 553 s of CPU at typical in the landing's sign-off run on this machine and 1,477 s alone on a slower machine of the same kind, where all three corners ran into the 25-minute time-out. Re-centring the loop to 2 MHz makes it settle more slowly, and the model comparison adds work to the same bench.

## Where the time goes

Every run below is on this machine (8 cores shared by other simulations, load average 1 to 7), at typical, on the schematic. Because the CPU time of one time point rose by about 1.8 times between a quiet and a busy machine, the time points and Newton iterations are given beside each CPU time.

With the cells as they were for these runs, the loop held 443 transistors in the leaf cells (PFD 125, pump 88, four CML-to-CMOS buffers 84, bias 27, bank 25, divider 14, oscillator core 17, TSPC dividers 63) and four kit clkinv_8 cells, and ngspice solved 2,963 equations. The 10.4 ps step limit (40 steps of a 2.4 GHz cycle) sets the time points, about 97 a nanosecond whatever the loop does, and each takes about 4.1 Newton iterations. Loading the device models takes 73% of the analysis time, factoring 12% and solving 4%.

With one block at a time behavioural, 40 ns of the open loop (pump off) gave the figures below. The model load time follows the equations that a block brings, and the PFD is the largest share, about a quarter. No block dominates, and a behavioural CML divider or buffer needs more time points, because its sources force shorter steps. The same runs with 150 ns of closed loop for the first five rows gave 69 to 95 s against 78 s with every block as transistors.

| Behavioural block | Equations | Time points | Iterations | Load time (s) |
|---|---|---|---|---|
| none | 2,966 | 3,854 | 15,757 | 20.0 |
| bias | 2,823 | 3,854 | 15,738 | 18.0 |
| vco | 2,734 | 3,854 | 15,767 | 19.6 |
| cml_div2 | 2,889 | 4,469 | 17,822 | 22.5 |
| cml2cmos | 2,514 | 4,523 | 17,050 | 18.7 |
| tspc_div2 | 2,765 | 4,161 | 15,895 | 25.7 |
| tspc_div3 | 2,834 | 3,876 | 15,793 | 21.9 |
| pfd | 2,301 | 3,881 | 15,804 | 15.0 |
| cp | 2,482 | 3,854 | 15,755 | 20.2 |
| lf | 2,960 | 3,854 | 15,732 | 17.8 |
| all | 574 | 5,311 | 18,539 | 3.1 |

The load times were taken on a shared machine and scatter by about 15% from run to run, which the equations and iterations do not.

Solver settings were tried on 30 ns of the open loop (2,893 time points, 11,848 iterations and 22.5 to 24.1 s by default). A looser abstol changed nothing, reltol 3e-3 saved 3% of the iterations, and reltol 1e-2 with vntol 1e-4 and abstol 1e-9 saved 15%. Device bypass (bypass=1) cut the CPU time by 20%, but in the closed loop it moved the locked edge offset from -22 ps to +96 ps, a charge error, so it is not used. A 13 ps step limit cut the time points by 20% in the closed loop, but each took more iterations, the lock point moved by 29 mV and the ripple at 100 MHz doubled, with no clear saving on a busy machine, so the step stays at 10.4 ps. Each whole-loop operating point takes about 11 s (9,071 iterations), because direct Newton and both gmin-stepping methods fail before source stepping converges.

## What changed

| Step | CPU (s) | Loop time points |
|---|---|---|
| Landed bench, sign-off run, plan's filter | 553 | about 150,000 (estimated from 1.55 µs) |
| One transient, pump enabled at the step with 10 cycles of reference following the feedback, 5-cycle checks, settle plus 10 held cycles | 456 (ended on a window error) | |
| Pump on from the start, 4 followed edges, 5-cycle checks | 392 | 47,520 |
| 35 ns tune run, 3 followed edges, 2-cycle checks, shorter charge sweep | 391 | 45,590 |
| Step toward the window centre (vctrl rises), busier machine | 451 | 47,578 |

These steps ran with the first re-centred filter (R1 17 kΩ, C1 30 pF, C2 2.3 pF in all) at typical, by `python3 benches/loop.py --corner typical`.

The bench now runs one transient that serves the lock rows, the power row and the model comparison. It starts from the loop's own lock point, found by a 35 ns open-loop run, with vctrl 10 mV off lock and the reference 0.2 ns off the fourth feedback edge. It first ended where ten consecutive edge errors spanned less than 10 ps, checked every two reference cycles after the first 20, and at 100 cycles at the most, and the lock rows judged that window. That window fell on the overshoot's top, and the bench now runs on until a judged window after it has stopped moving (doc/notes/loop-lock-criterion.md). Between the checks the transient is stopped, read and resumed in one ngspice process (pipe mode), so nothing is simulated twice. The two open-loop runs of the old bench became one of 35 ns.

With the final filter the step response needs 36 to 42 reference cycles to settle, and the bench simulates about 0.45 µs of the whole loop, under a third of the old bench. The model's response to the same start takes as long, so the length is the loop's own.

No device was removed from the deck. The runs with behavioural blocks show that no single block carries more than about a quarter of the model load time (the PFD), and every block stays in the closed loop as transistors.

## Where it stands

The sign-off runs below (`signoff sim signoff/mazik.toml loop --corner CORNER -j 1`, schematic, this machine with a load average of 5 to 7) give the bench's own CPU figures. The wall time of each run was within a few seconds of its CPU time.

| Corner | Bench CPU (s) | Closed loop (s) | Time points | Cycles to settle | Search, tune and gain (s) | Pump sweep and filter (s) |
|---|---|---|---|---|---|---|
| typical | 428 | 340 | 39,734 | 38 | 60 | 28 |
| slow | 388 | 315 | 43,813 | 42 | 49 | 24 |
| fast | 426 | 332 | 38,057 | 36 | 62 | 32 |
| typical, later cells | 550 | 449 | 43,748 | 42 | 77 | 25 |
| fast, later cells | 555 | 433 | 40,264 | 38 | 82 | 40 |

The first three rows ran with the cells before the bank, bias, buffer, divider and PFD changes, and the last two with those changes, on a busier machine (10.3 and 10.8 ms a time point). The slow corner was not run with the later cells.

On this busy machine each time point cost 7.2 to 10.8 ms, against 5.3 ms when the machine was nearly idle, so the same bench would take about 290 s a corner on a quiet machine. That is near the 6 minutes a corner aimed at, and above it when the machine is busy. The loop's simulated time cannot shrink much further, because the response itself needs 36 to 42 reference cycles. Fewer devices or fewer iterations a time point are what is left, and both lie in the cells. The bench stays far under the 30 minutes a corner above which the specification's two-run alternative would stand in, so the whole transistor loop is kept.

## Lock judged after the overshoot

The lock judgement of doc/notes/loop-lock-criterion.md runs the step response on through the overshoot's return, checked every reference cycle. Each check now writes only the samples added since the last one, and ngspice's analysis took all but about 2 s of each run's elapsed time, the netlist's parsing included, so the checks cost nothing beside the time points. The rows need every step: the search, the tune run and the gain place the preset, and the charge sweep and the admittance feed the model comparison. The time points follow the simulated time at the 10.4 ps step limit, so the longer run costs in proportion.

| Corner | Cycles before and after | Loop time points before and after | Bench CPU before and after (s) |
|---|---|---|---|
| typical | 42, 69 | 43,730, 70,217 | 327, 404 |
| slow | 42, 80 | 43,646, 80,805 | 298, 427 |
| fast | 39, 72 | 42,305, 73,813 | 337, 514 |

Before is the earlier bench in a whole sign-off run (`signoff run signoff/mazik.toml`) on this machine, and after is `signoff sim signoff/mazik.toml loop --corner C -j 1 --out build/sim/loop_C` of each corner, two runs at a time, both on the extracted bank. A time point cost 5.6 to 6.4 ms before and 4.7 to 6.0 ms after, with the machine's load.

## Lock point from the last open-loop cycle

The lock point in the loop came from the open-loop run's feedback cycles after 10 ns, but the oscillator's frequency there still falls while the tank's swing settles, by 1.5 MHz from the second cycle to the third at slow. The lock point was therefore placed 6.5 mV above the C1 voltage where the loop settled at slow, so the preset stood 3.5 mV off lock instead of 10 mV, the step's charge overshot the preset, and the run ended at cycle 80 with the edge error still 10 ps and falling. The lock point now comes from the last whole feedback cycle of the same 35 ns run (after 20 ns). It lies within 2.1 mV of the settled C1 voltage at slow and within 0.2 mV at typical and fast. A 45 ns run measured from 30 ns brought slow to within 1.3 mV and one cycle sooner, for about as many time points more in the open-loop run, so the run stays at 35 ns.

The band search, the lock point and the gain at the loop's lock point run in one oscillator session (`mazik.vco.Session`), each point stopped once 20 cycles after 3 ns are in, as in the vco bench. The lock point is found as the vco bench finds it, from the search's run at park and 50 mV either side, which with the two gain points takes 11 oscillator points of about 11.5 ns in place of 14 of 16 ns in seven ngspice runs. Its lock vctrl reads 2 to 4 mV higher, as the vco bench's does, and it only places the open-loop run.

Before is the bench as in doc/notes/loop-lock-criterion.md and after is this bench, both `signoff sim signoff/mazik.toml loop --corner C -j 1` on the extracted bank, two runs at a time. The bench ran twice at each corner (`--out build/sim/loop_C_new` and `build/sim/loop_C_final`) with the same figures to the last digit, and the CPU rows give both runs, and both runs of the earlier bench at typical. search_cpu_s now holds the gain points, which tune_cpu_s held before.

| Figure | typical before | typical after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| lock_error_ps | 4.44 | 3.72 | 13.23 | 3.75 | 4.19 | 4.44 |
| locked_offset_ps | 2.81 | 2.11 | 11.55 | 2.11 | 2.60 | 2.81 |
| model_error_pct | 7.36 | 7.84 | 6.25 | 10.38 | 4.42 | 4.47 |
| power_mw | 32.77 | 32.77 | 29.97 | 29.97 | 37.31 | 37.31 |
| loop_lock_vctrl_v | 0.8577 | 0.8565 | 0.8040 | 0.7974 | 0.9976 | 0.9979 |
| locked_vctrl_v | 0.8568 | 0.8566 | 0.7974 | 0.7953 | 0.9980 | 0.9981 |
| lock_vctrl_v | 0.9075 | 0.9110 | 0.8472 | 0.8495 | 1.0487 | 1.0527 |
| loop_gain_mhz_per_v | -106.59 | -106.11 | -109.38 | -109.59 | -110.44 | -110.47 |
| run_cycles | 69 | 65 | 80 | 75 | 72 | 72 |
| loop_time_points | 70,217 | 66,289 | 80,805 | 75,920 | 73,813 | 73,800 |
| search_cpu_s plus tune_cpu_s | 47.2, 42.2 | 40.4, 35.4 | 39.5 | 38.1, 32.2 | 45.7 | 38.6, 40.0 |
| loop_cpu_s | 367.7, 348.5 | 349.0, 384.2 | 375.9 | 415.6, 419.1 | 445.2 | 435.3, 444.0 |
| cpu_s | 429.4, 404.2 | 404.4, 433.7 | 427.3 | 466.6, 463.5 | 513.9 | 496.4, 510.1 |

At slow the old run was judged on a tail still sliding toward its offset, 11.5 ps with C1 falling 0.1 mV every three cycles, and the new one settles to 2.1 ps with C1 flat. The preset now stands 7.9 mV off the settled C1 voltage at slow instead of 3.5 mV, and the model's edge error runs ahead of the transistors' by up to 20.8 ps on the way in (cycle 13), 10.4% of the step (row at most 20%). A time point cost 4.7 to 6.0 ms before and 5.3 to 6.0 ms after, with a load average of 2 to 6, so the CPU figures follow the machine's load more than the time points, which fell by 6% at typical and slow and stayed at fast.

The closed loop runs at the 10.4 ps step limit from start to end, about 975 time points a reference cycle where the step limit alone gives 961, with 2,221 to 2,542 of them before the step. Nothing in it runs finer or longer than the judgement asks: each check runs to 0.6 of a cycle past its reference edge, and the run ends on the first judged window. The step response itself needs 65 to 75 cycles under the lock judgement, because the transistor loop returns from its overshoot with a long tail, and the bench's CPU follows it. The search, tune, gain and loop parts are now 44 to 66 s of a run, and the closed loop the rest.

## A smaller start

The closed loop still took 67 to 75 reference cycles and 68,787 to 77,133 time points at the three corners in the sign-off run of the previous revision, 411 to 493 s of CPU a corner, and at fast it would pass half its 30-minute time-out on a machine 2.7 times slower. The length is set by the start's size, not by the loop. After a 0.2 ns step with vctrl 10 mV off lock the error falls from about 190 ps with the loop's time constant of 10 to 15 reference cycles, and the judgement waits until ten errors span less than 10 ps and the ten after them move by less than 3 ps. The model's response to the same start needs 57 to 67 cycles at the three corners. With a 0.2 ns step, the best preset of vctrl and C1 together (13 mV) needed 53 to 56 cycles, and the splits of the preset between vctrl and C1 that the model judged in 42 to 48 cycles were judged on a slow tail up to 17 ps from the offset.

The step is now 0.1 ns and the preset 5 mV, both half of what they were, which the model's sweep of the preset for that step put at 44 to 50 cycles at the three corners. The judgement, the time step and the loop are unchanged, and the model comparison is still a share of the step, so the same absolute disagreement now counts twice as much.

Before is the sign-off run of the previous revision (`.ci/run` on a clean clone of that commit), after is `signoff sim signoff/mazik.toml loop --corner C -j 1 --out build/sim/loop_C_new` (typical `--out build/sim/loop_typical_step100`), all on the extracted bank and the schematic of every other cell. The after runs shared the machine with other simulations at a load average of 6 to 7, which raised the CPU of a time point from 5.3 to 5.7 ms to 5.2 to 8.5 ms, so the time points are the firmer measure.

| Figure | typical before | typical after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| run_cycles | 67 | 48 | 75 | 50 | 72 | 49 |
| loop_time_points | 68,787 | 50,053 | 76,081 | 51,646 | 77,133 | 53,479 |
| Newton iterations of the closed loop | 291,071 | 211,936 | 306,969 | 208,151 | 347,636 | 240,947 |
| lock_error_ps | 3.38 | 1.90 | 2.10 | 7.17 | 5.16 | 6.77 |
| locked_offset_ps | 1.82 | 1.68 | 0.45 | 6.90 | 3.53 | 5.66 |
| model_error_pct | 6.44 | 7.10 | 8.51 | 8.78 | 4.56 | 9.58 |
| power_mw | 35.43 | 35.43 | 32.59 | 32.59 | 40.12 | 40.12 |
| loop_cpu_s | 366 | 261 | 409 | 422 | 440 | 456 |
| cpu_s | 411 | 304 | 449 | 469 | 493 | 521 |

At the CPU a time point cost in the run before, the closed loops after would take 266, 277 and 305 s, and the whole bench about 310, 320 and 360 s.

At slow and fast the judged window now lies on the top of the step response's overshoot, 7.2 and 7.0 ps, which the judgement takes because the whole overshoot is smaller than its 10 ps span. The lock error printed there is the overshoot's top, larger than the offset that the response returns to (0.4 and 3.5 ps in the longer runs before), so the lock rows read the worse of the two. At fast the model agreement moved from 4.6 to 9.6% of the step (9.6 ps at cycle 29, where the transistors have crossed to +4.6 ps and the model is still at -5.0 ps), against its row of 20%.
