# Model bench CPU time

The model bench runs nine times in CI: at the three sign-off corners, in the planted fault pump_mirror at the same three, and at the three crossings of signoff/crossings.toml. It took 237, 251 and 273 s of CPU at typical, slow and fast on this machine (1,790 s for the three on a slower machine of this kind), and on a 2-core machine the whole CI would not end inside its 120 minutes.

## Where the time went

Each ngspice run's time, from the run folder of `signoff sim signoff/mazik.toml model --corner typical -j 1` before the change, with its count of time points. Loading the kit's models costs about 0.15 s a run, so the runs themselves, not their count, set the time.

| Run | CPU (s) | Time points | Rows that need it |
|---|---|---|---|
| Oscillator: 16 bands at both window ends and at park | 63 | 48 x 2,248 | lock_time |
| Lock point: park and four offsets, then three around the lock point | 11 | 8 x 2,248 | all six |
| Pump static currents | 3.4 | operating points | lock_time, bandwidth and phase margin (port capacitance) |
| Charge against phase error | 24 | 9,097 | all six |
| On-time at coincident edges | 9.6 | 4,053 | jitter |
| Impulse sensitivity, 32 kicks | 48 | 76,110 | jitter |
| Frozen .noise, tail slope (two runs) | 1.6, 12 | 9,607 each | jitter |
| Pump .noise on and off, R1 .noise | 2.2 | | jitter |
| Pushing: start-up dip, then 3 cycles of the tone | 3.3, 55 | 1,808, 38,410 | supply jitter |
| Whole PLL disabled | 6.1 | 1,015 | none |
| Cold start sweep, 416 cases (Python) | 1.4 | | lock_time |

## What changed

The cold start reads the park frequencies of every band, since its placements of 2.4 GHz scan them all, but the whole curve only of the bands that its searches select. The bench now runs every band at park, then the window ends of the selected bands alone, with the lock band's park offsets in the same run (two bands at every corner and crossing run so far). The park point of the lock band is the one of the first run, which gives the same frequency to the last digit. A band that a retry reaches is measured when the model asks for it (MissingBand), so no lock time rests on a band that was not simulated. Oscillator and lock point went from 56 transients to 27.

The on-time is read in the charge sweep's cycle with coincident edges, with time points forced every 10 ps through that cycle's pulses as in the old on-time run, so its own run is gone. Its figure moved from 216.3 to 215.5 ps at typical, and the charge slope by 0.013%.

The pushing run fits two cycles of the tone in place of three. Fits of the old runs' records cut to two cycles moved the deviation by -1.1, -0.2 and +0.7% at typical, slow and fast, and their standard error fell (0.18 to 0.12 kHz at typical).

The whole PLL's disabled current is no row, so it left the bench for `make standby CORNER=C` (doc/notes/buffer-disabled-state.md).

The impulse sensitivity run, the tail slope runs, the time steps, the kick count and spacing, the charge sweep's settings and the frozen points are unchanged. Fits of the old impulse sensitivity record with each kick's window cut from 10 to 7 cycles lowered Γ_rms by 1 to 2%, so the kick spacing is not longer than the figure needs. The tail slope moved by 0.6 and 1.2% at typical as its record was cut from 40 to 35 and 30 ns, so its length stays too.

## Result

`signoff sim signoff/mazik.toml model --corner C -j 1 --out build/sim/model_C_new` on this machine, against the same bench before the change (typical by `--out build/sim/model_typical_old` on the previous revision, slow and fast from the sign-off run of the previous revision). Each is the bench's own cpu_s, with the model on the extracted bank and the schematic of every other cell.

| Corner | CPU before (s) | CPU after (s) | Jitter (ps) | Supply jitter (ps) | Bandwidth (MHz) | Phase margin (deg) | Lock time (µs) | On-time (ps) | Pushing (kHz) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 231 | 165 | 0.4390 to 0.4389 | 0.5087 to 0.5032 | 2.1238 to 2.1235 | 54.952 to 54.953 | 15.20, same | 216.3 to 215.5 | 36.82 to 36.43 |
| slow | 238 | 152 | 1.7355 to 1.7352 | 0.9762 to 0.9738 | 1.9490 to 1.9493 | 53.865 to 53.863 | 15.63, same | 267.7 to 266.7 | 71.38 to 71.21 |
| fast | 253 | 168 | 1.6826 to 1.6832 | 1.2666 to 1.2758 | 2.3071 to 2.3058 | 54.603 to 54.604 | 15.02, same | 162.9 to 161.4 | 90.65 to 91.32 |

The oscillator part fell from 74 to 35 to 39 s and the noise part from 122 to 127 s to 88 to 97 s, while the charge sweep grew by 2 s with its on-time points. What remains is set by the figures: the impulse sensitivity run (43 s at typical), the pushing run (35 s), the charge sweep (27 s), the 16 park runs (21 s), whose frequencies the placements of the cold start all read, and the tail slope (12 s). The planted fault pump_mirror at slow took 161 s and still missed bandwidth (0.489 MHz).

## Second pass: the park runs stop at their cycles

The 16 runs at park now share one `mazik.vco.Session`, as in the vco bench, and each stops once 20 whole cycles after 3 ns are in, where each ran 16 ns. Their frequencies read 0.1 to 0.5 MHz higher in vctrl's start-up dip, and only the band search and the cold start read them. The lock band's window ends and park offsets, the window ends of the other selected bands and the three runs about the lock point stay the fixed 16 ns runs of `mazik.vco.simulate()`. With these too in the session and settled for 5 ns, the lock point rose by 0.4 to 0.7 mV, as 20 cycles hold less of vctrl's slow settling than the 26 of a fixed run, and pushing moved by 1.7% at typical. Settled for 3 ns, it rose by 3.4 mV at typical. So they stay as they were. The simulated oscillator time fell from 432 to 365 ns at typical.

At slow, 8 of the 416 cold start cases (2.4 GHz placed 6, count phase 0) now pick band 3, whose park lies 0.65 MHz over 2.4 GHz, where they picked band 4, and all 8 lock. At slow_passives_low the worst case moved from placement 2 at count phase 2 to placement 3 at count phase 1, and its lock time from 15.17 to 15.20 µs. The worst case is the same one at the other corners and at slow_cold.

`signoff sim signoff/mazik.toml model --corner C -j 1 --out build/sim/model_C_new2` and `signoff sim signoff/crossings.toml model --corner C -j 1` on this machine, against the same commands on the previous revision, with the extracted bank and the schematic of every other cell. All figures come from the model.

| Corner | CPU (s) | Oscillator CPU (s) | Jitter (ps) | Supply jitter (ps) | Bandwidth (MHz) | Phase margin (deg) | Lock time (µs) | Lock vctrl (V) | Pushing (kHz) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 169.0 to 157.2 | 37.2 to 32.3 | 0.4389, same | 0.5032 to 0.5031 | 2.1235 to 2.1238 | 54.953 to 54.952 | 15.20 to 15.18 | 0.9075, same | 36.43 to 36.42 |
| slow | 157.9 to 153.8 | 36.5 to 32.2 | 1.7352 to 1.7362 | 0.9738 to 0.9744 | 1.9493 to 1.9475 | 53.863 to 53.873 | 15.63 to 15.61 | 0.8472 to 0.8471 | 71.21 to 71.25 |
| fast | 158.6 to 175.7 | 38.4 to 33.4 | 1.6832 to 1.6839 | 1.2758 to 1.2752 | 2.3058 to 2.3046 | 54.604 to 54.605 | 15.02 to 15.00 | 1.0487, same | 91.32 to 91.28 |
| slow_passives_low | 161.9 to 164.1 | 39.6 to 33.0 | 10.756, same | 9.366, same | 1.6034, same | 54.828, same | 15.17 to 15.20 | 0.8147, same | 682.4, same |
| slow_cold | 164.3 to 165.5 | 35.9 to 36.6 | 7.425, same | 9.533, same | 2.4388, same | 50.827, same | 15.18 to 15.16 | 1.1034, same | 689.8, same |

The lock band's runs are the same as before, so the lock point moves by 0.03 mV at most, and the loop's gain at the lock point by up to 0.11% (slow) where the three runs about it are placed from the higher park frequency. Jitter and supply jitter are still missed at both crossings, as before.

The CPU time is the bench's cpu_s on this machine with other simulations running beside it. It scatters by 10 to 15% from run to run, as the unchanged parts show (the noise part took 19 s more at fast), so the simulated time is the firmer measure of the change.

Leads that were measured and left out:

| Lead | Saving | What it moved |
|---|---|---|
| Every oscillator run in the session, settled for 3 ns | 9 s at typical | lock point +3.4 mV, jitter +3.1%, supply jitter -3.0%, pushing -3.0% at typical |
| Every oscillator run in the session, settled for 5 ns | 1 to 4 s at typical | lock point +0.4 to +0.7 mV at the corners and crossings, pushing -1.7% at typical |
| Impulse sensitivity settled for 10 ns, not 20 | 4,800 of 76,110 time points, about 3 s | the first kick's ± pair differed by 6.6% in place of 3%, as the frequency still drifted by 60 kHz a ns at 10 ns (6 kHz a ns at 20 ns) |
| Pushing fitted from 15 ns, not 20 (the old runs' records) | 5 of 221 ns, under 1 s | -0.9, -0.4 and -0.1% at typical, slow and fast, up to 3 standard errors |

The tail slope's two runs keep a start-up each, since their common start-up drift cancels in their difference.

The charge sweep's 9,357 time points are those of trtol 1 at 200 ps, which holds each cycle's charge within 0.15 fC. 6,700 of them fall in the 1.25 ns of each cycle's pump pulses and 1,300 at the clocks' falling edges, so none can go without a looser tolerance. The bench's rows rest on the impulse sensitivity run, the pushing run, the charge sweep, the tail slope and the lock band's fixed runs, about 135 s of its 150 to 170 s, and these keep their time steps, kick count and spacing, records and settling.

## Third pass: kicks eight cycles apart

The impulse sensitivity run was still the largest of the bench, 76,110 time points and about 43 s at typical, and the bench runs nine times in CI (three corners, the planted fault pump_mirror at the same three, and three crossings). Its length was 20 ns of settling and 32 kicks ten carrier cycles apart. What the jitter rests on stays: 200 time steps a cycle, 32 kicks in one transient at 16 phases with both signs, six harmonics in the fit, the frozen points and the tail slope's runs. The kicks are now eight cycles apart, one more than kick_shifts needs for the three cycles of recovery and four crossings on either side, and the run has 62,910 time points.

The runs below are the noise part of the bench alone, on the header, cells and loop parameters of one bench run, with each change applied by itself. At typical the base is `signoff sim signoff/mazik.toml model --corner typical -j 1 --out build/sim/model_typical_base` on the previous revision, and at slow the sign-off run of the previous revision.

| Change at typical | Jitter (ps) | Supply jitter (ps) | Free-running at 1 MHz (dBc/Hz) | Tail slope (kHz/µA) | Kept |
|---|---|---|---|---|---|
| none | 0.49007 | 0.42186 | -108.736 | 20.08 | |
| kicks 8 cycles apart | 0.48999 | 0.42186 | -108.738 | 20.08 | yes |
| and settled 10 ns, pushing fitted from 10 ns | 0.49001 | 0.41287 | -108.737 | 20.08 | no, pushing moved by -2.1% |
| and the tail slope's runs at 50 steps a cycle | 0.49858 | 0.42186 | -108.533 | 20.58 | no, the slope moved by 2.5% |
| and the tail slope's runs settled 10 ns, 30 ns long | 0.48574 | 0.42186 | -108.842 | 19.83 | no, the slope moved by -1.3% |

In the charge sweep one settling cycle a phase error in place of two moved the detector's slope from 104.08 to 103.79 µA (-0.28%) at typical, so it keeps two.

The whole bench after the change, `signoff sim signoff/mazik.toml model --corner C -j 1 --out build/sim/model_C_new`, against the sign-off run of the previous revision, with the extracted bank and the schematic of every other cell. Every other figure is the same to the last digit. The runs after shared the machine with other simulations at a load average of 6 to 7, and the parts of the bench that did not change took 5 to 15% more CPU than before, so the time points are the firmer measure.

| Corner | Jitter (ps) | Supply jitter (ps) | Free-running at 1 MHz (dBc/Hz) | Impulse run time points | Impulse run CPU after (s) | Bench CPU (s) |
|---|---|---|---|---|---|---|
| typical | 0.49007 to 0.48999 | 0.42184, same | -108.736 to -108.738 | 76,110 to 62,910 | 35.5 | 148.2 to 161.1 |
| slow | 1.78673 to 1.78663 | 1.07391, same | -97.0803 to -97.0807 | 76,110 to 62,910 | 39.4 | 147.1 to 158.7 |
| fast | 1.73342 to 1.73339 | 1.36106, same | -95.6624 to -95.6625 | 76,110 to 62,910 | 36.3 | 155.0 to 164.7 |

The impulse run took 42.7 s at typical in model_typical_base. At the CPU a time point cost there, the change saves about 7 s a run, some 55 s over the eight runs in CI.
