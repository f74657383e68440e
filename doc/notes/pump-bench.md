# Pump bench: how it measures, and what went wrong on the way

The pump bench (`benches/pump.py`) runs the PFD, the pump and the filter on transistors at the locked vctrl. The static offset is found with vctrl held, and the spur in a loop closed through a behavioural oscillator that stands for the oscillator and divider outside the blocks under test. Every run, and so every mismatch sample, finds its own lock point, since benches share no results.

| Step | What runs | Runs | CPU at typical |
|---|---|---|---|
| Lock point | one ngspice session of the oscillator with its bias and divider load, with the band search at park at the logic's threshold (a count above 764) and then two transients 60 mV apart about the guessed lock point, each transient stopped at its 24th crossing | nominal | 4.3 s |
| Lock guess | the same band search counted from the 8th to the 16th crossing, each trial stopped there, or at its 9th crossing where it reads more than 10 MHz under the threshold, and the lock point guessed from the band's frequency at park with -100 MHz/V | samples | 1.9 to 2.3 s |
| Locked offset | PFD, pump and filter with vctrl held at the lock point and clocked with the loop's tanh edges, one reference cycle at 0 and one at 20 ps of phase error | all | 3.0 to 3.6 s |
| Closed loop | PFD, pump, filter and the bank's varactors on vctrl, started at the zero-charge error at the inputs, four reference cycles | nominal | 5 s |
| Charge sweep | -50 to +50 ps in 5 ps steps, three cycles each, vctrl held, in a hand run or with `--sweep yes` only, since no sign-off row reads it | hand runs | 60 s |

The CPU times are from the runs of the section on the band search's early refusal, two at a time on the faster machine with other runs beside them.

The static phase error is the offset between the edges at the flip-flops (ref_clk minus fb_clk) at which a reference cycle's net charge into the held vctrl is zero. The secant through the two cycles' charges gives the zero-charge error at the inputs, and the line through the two cycles' offsets at the flip-flops gives the offset there. In lock the filter's capacitors keep their charge from cycle to cycle, so this is where the closed loop settles. The nominal run prints the loop's own figure beside it (`loop_phase_error_ps`, the mean over its last three cycles), with the drift from the first two cycles to the last two as a check that the loop started settled. The spur comes from vctrl's first ten reference harmonics over the loop's last three cycles, with a steady drift removed, by narrowband FM at the measured gain. A mismatch sample runs only the lock guess and the locked offset, in about 5.4 s of CPU at typical against 16 s at first. The nominal run takes 12 s against 76 s.

## The samples' shorter run

The row's 20 samples a corner took most of the bench's CPU, and in each sample the lock point and the closed loop took most of the time. A sample's static offset rests on the PFD, pump, bias and filter mismatch at the locked vctrl, and on the oscillator only through the lock point's vctrl.

With vctrl held at 0.86, 0.91 and 0.96 V the zero-charge error moved by 0.06 to 0.27 ps per 10 mV (typical, nominal and seeds 5, 9 and 11), and the samples' lock points spread by 12 mV (1 sigma). The lock guess lies 2 to 9 mV from the full lock point in the nominal runs (0.9130 against 0.9109 V at typical, 0.8540 against 0.8498 V at slow, 1.0614 against 1.0525 V at fast). The samples therefore leave out the two transients about the lock point and the last eight crossings of each search transient. At typical band 8 at park read 0.6 MHz higher over the 8th to the 16th crossing than over the 12th to the 24th, and the swing has settled by the 8th.

The closed loop only finds the zero-charge offset again. To check the held run against it, the loop was run for six cycles from the zero-charge error with time points forced every 20 ps through each cycle's edges and pulses, at each seed's old lock point (seeds 2, 4, 11 and 15 at typical). Its last three cycles averaged 6.63, 8.00, -0.60 and 1.86 ps and moved by under 0.02 ps a cycle. The samples' held runs below give 6.95, 8.03, -1.04 and 1.92 ps, within 0.44 ps of it. The loop as the bench ran it, without those time points, had given 7.15, 8.67, -0.74 and 2.19 ps, within 0.67 ps, and its offsets moved by up to 0.56 ps from one cycle to the next. The held run's time points start 50 ps after each input edge, before the flip-flops' clocks switch about 110 ps after it at typical, so that their edges are resolved as finely as the pulses.

The same 20 seeds at typical before and after, from `signoff sim signoff/mazik.toml pump --corner typical -j 2 --out build/sim/pump_old` and `build/sim/pump_new` (extracted bank, the other cells from their schematics):

| Seed | Before: loop (ps) | After: held (ps) | After - before (ps) | Lock vctrl before (V) | Lock vctrl after (V) |
|---|---|---|---|---|---|
| 1 | 6.27 | 6.30 | +0.03 | 0.9118 | 0.9145 |
| 2 | 7.15 | 6.95 | -0.20 | 0.9052 | 0.9078 |
| 3 | -0.86 | -0.81 | +0.05 | 0.9039 | 0.9067 |
| 4 | 8.67 | 8.03 | -0.63 | 0.9006 | 0.9005 |
| 5 | 11.52 | 11.85 | +0.33 | 0.9049 | 0.9074 |
| 6 | 4.70 | 4.60 | -0.10 | 0.9121 | 0.9147 |
| 7 | 4.37 | 4.06 | -0.31 | 0.8950 | 0.8931 |
| 8 | -2.27 | -2.20 | +0.07 | 0.8942 | 0.8925 |
| 9 | 14.37 | 14.62 | +0.25 | 0.8917 | 0.8899 |
| 10 | 0.36 | 0.21 | -0.14 | 0.9085 | 0.9108 |
| 11 | -0.74 | -1.04 | -0.30 | 0.9063 | 0.9089 |
| 12 | 6.78 | 6.56 | -0.22 | 0.9129 | 0.9151 |
| 13 | -1.22 | -1.07 | +0.15 | 0.9048 | 0.9075 |
| 14 | 1.95 | 1.96 | +0.01 | 0.9110 | 0.9130 |
| 15 | 2.19 | 1.92 | -0.27 | 0.9007 | 0.9009 |
| 16 | -0.74 | -0.63 | +0.12 | 0.8607 | 0.8674 |
| 17 | 1.55 | 1.52 | -0.03 | 0.8960 | 0.8993 |
| 18 | 3.52 | 3.19 | -0.33 | 0.9030 | 0.9034 |
| 19 | -2.97 | -3.04 | -0.08 | 0.8976 | 0.8961 |
| 20 | 0.04 | 0.29 | +0.25 | 0.9107 | 0.9130 |
| mean ± 3 sigma | -10.94 to 17.40 | -11.02 to 17.35 | | | |

Over the 20 seeds the difference is -0.07 ps on average (0.24 ps sigma, at most 0.63 ps), inside the old loop's own cycle-to-cycle scatter.

## Where a sample's time goes, and the band search's early refusal

A sample runs two ngspice decks. Counted at typical with seed 5, the oscillator deck loads in 0.4 s and its band search ran four transients of 7.7 ns at the 7 ps step, 1,108 time points each at 3.1 Newton iterations a point, 2.7 s in all. The held deck loads in 0.7 to 1.1 s, its operating point needs about 1,000 iterations of gmin stepping (0.7 s), and its 20 ns transient takes 838 time points (67 of them rejected) and 1.7 s, most of them in the 1.2 ns after each reference edge, where the forced points and the pulses' edges lie. Python takes about 0.3 s. The held deck's points, its step and its operating point are what the offset rests on, so only the search was made cheaper.

The search now runs in one ngspice session (`mazik.pump.Search`), and each trial stops as soon as its 16th rising crossing is in, instead of at 7.7 ns. A trial that reads more than 10 MHz under the logic's threshold over its 3rd to 9th crossing is refused there, since the later crossings cannot bring it over. Every other trial runs on to its 16th crossing and is judged there as before, so the band and the band's frequency come from the same window as before. vctrl recovers from the start-up's dip during the trial, so the early reading mostly lies above the full one. Over the trials that ran on it lay between 1.6 MHz under and 5.0 MHz over the full one (60 samples at three corners), and the bench fails where a trial that ran on read more than 5 MHz low. Seed 5 at typical now runs 17.6 ns of oscillator transient with 2,555 time points, against 30.8 ns and 4,432.

The old bench and this one, the same 20 seeds at typical, from `signoff sim signoff/mazik.toml pump --corner typical -j 2 --out build/sim/pump_old` and `build/sim/pump_new` (extracted bank, the other cells from their schematics):

| Seed | Before (ps) | After (ps) | After - before (ps) | Lock vctrl before (V) | Lock vctrl after (V) | Search after (ns) | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|---|---|---|
| 1 | 6.30 | 6.29 | -0.00 | 0.9145 | 0.9146 | 20.5 | 8.1 | 5.8 |
| 2 | 6.95 | 6.95 | -0.01 | 0.9078 | 0.9079 | 17.6 | 6.1 | 5.3 |
| 3 | -0.81 | -0.81 | +0.00 | 0.9067 | 0.9068 | 17.6 | 6.2 | 5.3 |
| 4 | 8.03 | 8.10 | +0.07 | 0.9005 | 0.9005 | 20.4 | 6.3 | 6.0 |
| 5 | 11.85 | 11.85 | +0.00 | 0.9074 | 0.9075 | 17.6 | 6.1 | 5.1 |
| 6 | 4.60 | 4.61 | +0.00 | 0.9147 | 0.9148 | 20.5 | 6.4 | 5.6 |
| 7 | 4.06 | 4.06 | +0.00 | 0.8931 | 0.8932 | 20.4 | 6.4 | 5.4 |
| 8 | -2.20 | -2.20 | +0.00 | 0.8925 | 0.8926 | 20.4 | 6.2 | 5.2 |
| 9 | 14.62 | 14.60 | -0.03 | 0.8899 | 0.8899 | 20.4 | 6.3 | 5.3 |
| 10 | 0.21 | 0.21 | +0.00 | 0.9108 | 0.9109 | 17.6 | 6.5 | 5.1 |
| 11 | -1.04 | -1.01 | +0.03 | 0.9089 | 0.9090 | 17.6 | 6.1 | 5.5 |
| 12 | 6.56 | 6.56 | +0.00 | 0.9151 | 0.9151 | 20.4 | 6.3 | 5.4 |
| 13 | -1.07 | -1.07 | -0.00 | 0.9075 | 0.9075 | 17.6 | 6.3 | 5.2 |
| 14 | 1.96 | 1.96 | +0.00 | 0.9130 | 0.9131 | 20.5 | 6.4 | 5.4 |
| 15 | 1.92 | 1.92 | +0.00 | 0.9009 | 0.9009 | 20.4 | 6.3 | 5.4 |
| 16 | -0.63 | -0.63 | +0.00 | 0.8674 | 0.8674 | 17.6 | 6.7 | 5.3 |
| 17 | 1.52 | 1.52 | +0.00 | 0.8993 | 0.8994 | 17.6 | 6.5 | 5.2 |
| 18 | 3.19 | 3.19 | -0.00 | 0.9034 | 0.9034 | 20.4 | 6.6 | 5.5 |
| 19 | -3.04 | -3.04 | -0.00 | 0.8961 | 0.8962 | 20.4 | 6.6 | 5.7 |
| 20 | 0.29 | 0.30 | +0.01 | 0.9130 | 0.9131 | 17.6 | 6.5 | 5.3 |
| mean ± 3 sigma | -11.02 to 17.35 | -11.01 to 17.35 | | | | | | |

The band's frequency now comes from crossing times that Python interpolates in the written record, where ngspice's `meas` found them before, and the lock guesses moved by -0.03 to 0.13 mV. At slow and fast the old and new benches were run the same way (`--corner slow|fast -j 2`, to build/sim/pump_old_slow, pump_new_slow, pump_old_fast and pump_new_fast):

| Corner | Row before (ps) | Row after (ps) | Largest change of a seed (ps) | Search after (ns) | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|---|
| typical | -11.02 to 17.35 | -11.01 to 17.35 | 0.07 | 17.6 to 20.5 | 146.7 | 123.4 |
| slow | -20.91 to 18.32 | -20.92 to 18.32 | 0.02 | 20.3 to 23.2 | 142.4 | 137.7 |
| fast | -8.00 to 14.92 | -8.00 to 14.92 | 0.01 | 23.0 | 167.4 | 159.1 |

The CPU is user and system time of the whole command, 21 runs a corner, with a load average of about 5 from other runs, and it scatters by about 10% from run to run. The band at slow (3) and fast (12) keeps two trials above the threshold, which run to the 16th crossing, and one trial under it comes within the margin, so the search saves less there than at typical (band 8). A sample's mean CPU went from 6.45 to 5.40 s at typical, 6.23 to 6.12 s at slow and 7.39 to 7.03 s at fast. The held deck's load and operating point (about 1.6 s) and its transient (1.7 s) are now most of a sample.

The nominal run's spur moved from -111.8 to -111.7 dBc at typical, -115.2 to -114.1 dBc at slow and -97.0 to -97.1 dBc at fast. Its closed loop has no forced time points, and the same loop deck with only the oscillator gain changed in its fifth digit gave -111.9 and -109.7 dBc at typical, so this is the loop's own numerical scatter, far under the row's limit of -42 dBc.

## The planted pump_mirror fault

The fault builds the pump's output mirrors 1:1, so the pump delivers 20 µA. The static phase error row then misses at slow, so the fault is aimed at this row, whose 60 samples took 394 s of CPU against 717 s for the model bench at three corners in the baseline sign-off on the same machine. The model bench's bandwidth fails as well (0.49 to 0.64 MHz). Mean and three sigma of the 20 seeds, from `signoff sim signoff/mazik.toml pump --corner NAME -j 2` on a patched copy (extracted bank, the other cells from their schematics):

| Corner | Without the fault (ps) | With the fault (ps) |
|---|---|---|
| typical | -11.02 to 17.35 | -20.77 to 12.87 |
| slow | -20.91 to 18.32 | -32.52 to 18.34 |
| fast | -8.00 to 14.92 | -21.40 to 19.71 |

At slow the mean moves from -1.3 to -7.1 ps and the sigma grows from 6.5 to 8.5 ps. The bench as it was before the samples were shortened gave -31.77 to 17.26 ps there with the fault.

## Faults of the bench itself

Three faults of the bench itself were found and mended:

- The first closed loop started with the feedback clock high at the operating point, so the DN flip-flop set at once and put a 0.4 V step on vctrl before the first reference edge. Both clocks now start low, with the first edges a quarter period in.
- The reference came from a PWL source and the feedback from the behavioural divider's tanh edge. The two input buffers then delayed them differently, by about 6 ps, which moved the loop's offset at the flip-flops away from the offset found at the inputs. Both clocks now have the same tanh edge.
- The charge of each cycle, integrated from the held source's current, moved by up to 1.5 fC from one phase error to the next when the step was allowed to grow to 200 ps, because the pump's current pulses fell between a few time points. A source on its own resistor now forces a time point every 20 ps through each cycle's pulses, and the sweep's steps are smooth within 0.07 fC.
