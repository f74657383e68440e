# Divider bench: CPU of a mismatch sample

Each of the divider bench's 60 samples runs one transient of 17.4 ns at 80 steps an input cycle, 12 ns of settling and six output cycles measured. On this machine a sample takes about 8.5 s of CPU. The step is set by the maximum step (3362 time points, about 3.4 Newton iterations each), device evaluation is about 73 % of the analysis, and loading and expanding the netlist costs 1.4 s. The first sample of each corner also runs the free-running case (16 ns at 6 ps), about 5 s.

The bench now saves only the 20 vectors it reads and keeps them from the start of the measured window, and the free-running case runs with the kit's mismatch switched off (a copy of the sample's header with MC_MM_SWITCH at 0). The same 20 seeds at typical give the same figures as before, with about 9 % less CPU (`signoff sim signoff/mazik.toml divider --corner typical -j 2 --out build/sim/divider_old|new`, schematic, on the cells before the I/Q changes):

| Run | I/Q error, mean ± 3σ (°) | Duty, mean ± 3σ (%) | User and system CPU of the run (s) | CPU printed by the samples (s) |
|---|---|---|---|---|
| divider_old (bench as it was) | -2.540 to 2.554 | 50.389 to 51.226 | 189.5 | 185.9 |
| divider_new | -2.540 to 2.554 | 50.389 to 51.226 | 171.7 | 167.9 |

Halving the samples' CPU would need the settling cut to under 2 ns, and the operating point does not give the state the transient settles to. A 30 ns run of the first slow sample (schematic, cells before the I/Q changes) shows why. Each buffer's first inverter sits at its own trip point in the operating point (897 mV at slow), and once it switches its input's mean has to reach its output's mean (837 mV), which the 5 kΩ self-bias and the 800 fF coupling reach with a time constant of about 3.6 ns. The divider's bias node ib_div moves 4.7 mV with about the same time constant, and the clock common mode drifts by 3 mV over 20 ns. Against the figures of a window starting at 24 ns, a window starting at 12 ns (today's) is off by 0.017° on the rising edges, 0.047° on the falling edges and 0.13 % in duty, and one starting at 6 ns by 0.09°, 0.21° and 0.67 %. The 12 ns settling is therefore kept.

Three ways to start nearer the settled state were tried on that sample, and none paid.

| Tried | Result |
|---|---|
| Settling with a coarser step, then restarting the fine step from its state | With 20 or 10 steps an input cycle the step is set by the truncation error, not the maximum step (1983 and 1821 points in 30 ns against 5778), so the coarse run costs 0.2 s a nanosecond. Settling 20 ns that way costs what it saves. |
| 1.25 kΩ or 2.5 kΩ switched across each self-bias resistor for the first 3 ns | The low resistance feeds the inverter's output swing back into its input, so the bias settles to another point. At 4 ns the rising-edge error was off by 1.5°, and it settled no sooner than without the switches. |
| KLU in place of Sparse, and device bypass | 7.9 and 6.7 s against 7.7 and 8.7 s for the same deck, two runs at a time, which is within the spread of the timing. |

The free-running rate is now printed without mismatch. With the cells before the I/Q changes it was 4379 MHz at typical (the first sample's mismatch gave 4274 MHz). With the present cells the divider does not keep running with the tank still at any corner without mismatch.
