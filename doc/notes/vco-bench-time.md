# Oscillator bench time

The vco bench runs nine times in CI: at the three corners, at the three corners again for the bank_msb_two_units fault, and at the three crossings of signoff/crossings.toml. It took 80 to 96 s of CPU a run.

## Where the time went

A run at typical on the extracted bank (`signoff sim signoff/mazik.toml vco --corner typical -j 1`, this machine, 8 cores shared with other simulations) split as below. Every transient ran 16 ns at the 7.14 ps step (50 steps a cycle at 2.8 GHz), 2,248 time points at about 3.2 Newton iterations each, and loading the device models took about two thirds of the analysis time. The kit's models and the operating point cost about 0.5 s a run.

| ngspice run | Transients | CPU (s) |
|---|---|---|
| tune: every band at both window ends and at park, vctrl's capacitance | 48 | 65.5 |
| lock_park: the lock band at park and 50 and 150 mV either side | 5 | 6.7 |
| lock_near: three points 30 mV apart about the lock point | 3 | 4.1 |
| small_signal: start-up gain and the bank's Q | none | 0.8 |
| Python, most of it reading 104 text files of waveforms | | 3.3 |

Each frequency came from every cycle between 5 and 16 ns, 23 to 33 of them, where 20 are asked for. The lock band's run at park was the tune's run at park again.

## What changed

The tuning points and the lock point's runs share one ngspice session (pipe mode, `mazik.vco.Session`), so the models and the first operating point load once. Each transient stops once 20 whole cycles after 3 ns are in. It first runs to where 21 periods of a guessed frequency end, and the guess is the frequency of a point already run at or below it: the bands run from code 15 down, and each from the window's top down. A transient that falls short is resumed just past its last cycle, at the period measured so far, and one that shows no 20 cycles by the stop time that holds them at 1.8 GHz fails. In the runs below only the first point is resumed, and with the bank_msb_two_units fault also band 7 at the window's top, which lies under band 8. The frequency of every tuning point from 3 ns on lies within 0.6 MHz of its value from 5 ns on at typical, slow and fast (from the old runs' waveforms), and the ripple, the swing and the device voltages are still taken from 5 ns on, after the start-up's excess swing and vctrl's dip.

The lock band's run at park comes from the tuning runs. The lock point is guessed from park and 50 mV either side, whose slope is the gain at park, and the runs 150 mV either side are gone. Each point writes one file from the end of settling, with one time column.

The model, monitor, loop and noise benches still run their oscillator points with the fixed 16 ns transients of `mazik.vco.simulate()`. It now writes one file a point from 5 ns on, and two points at typical gave the same figures to the last digit as before.

## Figures

Before is main, after is this bench, both `signoff sim signoff/mazik.toml vco --corner CORNER -j 1` on the extracted bank.

| Figure | typical before | typical after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| band_low_ghz | 2.2339 | 2.2340 | 2.1166 | 2.1169 | 2.3208 | 2.3209 |
| band_high_ghz | 2.6104 | 2.6102 | 2.5150 | 2.5151 | 2.6784 | 2.6782 |
| overlap_pct | 258.69 | 258.35 | 190.68 | 190.85 | 301.93 | 300.88 |
| startup_gain | 3.7781 | 3.7791 | 2.5362 | 2.5366 | 4.8007 | 4.8022 |
| reach_below_mhz | 31.77 | 31.94 | 28.94 | 28.95 | 32.95 | 33.24 |
| reach_above_mhz | 38.36 | 38.13 | 30.15 | 29.99 | 42.14 | 41.75 |
| gain_mhz_per_v | -107.46 | -107.41 | -107.92 | -108.12 | -109.83 | -109.78 |
| lock_vctrl_v | 0.9075 | 0.9108 | 0.8472 | 0.8492 | 1.0487 | 1.0524 |
| lock_gain_mhz_per_v | -108.13 | -107.98 | -107.84 | -107.92 | -109.54 | -109.21 |
| max_oxide_v | 1.8711 | 1.8707 | 1.7667 | 1.7666 | 1.9469 | 1.9467 |
| vctrl_ripple_2f0_mv | 0.630 | 0.630 | 0.249 | 0.250 | 1.110 | 1.109 |
| vctrl_ripple_pp_mv | 6.00 | 5.12 | 3.16 | 2.63 | 7.19 | 6.44 |

The frequencies at park read 0.3 to 0.5 MHz higher, because vctrl's dip after start-up is larger at 3 ns than at 5 ns, and the lock point moves up by 2 to 4 mV with them. The peak-to-peak ripple is smaller because the shorter record holds less of vctrl's slow settling. The other figures (vctrl's capacitance, vpark, start-up gains, bank Q, swing, drain and junction voltages) move by less than 0.1%.

At slow_passives_low (`signoff sim signoff/crossings.toml vco --corner slow_passives_low -j 1`) band_high is 2.46880 GHz before and 2.46877 GHz after. With the bank_msb_two_units fault applied to a copy and `make extract` there, band_overlap at typical is -164.7% before and -165.1% after.

## Time

| Run | Simulated transient time (ns) | CPU before (s) | CPU after (s) |
|---|---|---|---|
| typical | 896 to 629 | 80.5 | 60.7 |
| slow | 896 to 649 | 81.2 | 56.0 |
| fast | 896 to 615 | 96.1 | 73.8 |
| slow_passives_low | 896 to 640 | 78.5 | 54.9 |
| fault at typical | 896 to 609 | 82.7 | 54.7 |

The CPU figures are user and system time of the whole command on this machine with a load average of 6 to 13, and they scatter by about 10% from run to run, which the simulated time does not. The 48 tuning points need at least 3 ns and 20 cycles each, about 550 ns, so the bench cannot come to half its old time without fewer points or fewer cycles, which the band rows rest on.

## One oscillator session for every bench

The pump bench's band search had its own copy of the session that runs the oscillator deck and stops each transient once its crossings are in. Both now use `mazik.vco.Session`, whose run_to counts the tank's rising crossings after the start of the saved record and resumes at the period so far, first stopping where the caller's guess puts the wanted crossing. The pump bench's Search keeps only its early reading of a trial. The first stop of each run is where it was in both benches, because moving it moves ngspice's time points: with the pump bench's first stop placed as the vco bench places its own, vlock moved by up to 64 µV and a sample's static phase error by up to 0.011 ps. As it stands, `signoff sim signoff/mazik.toml vco --corner typical -j 1 --out build/sim/vco_typical_final` and `signoff sim signoff/mazik.toml pump --corner typical -j 2 --out build/sim/pump_typical_merged` give every figure of the sign-off run of the previous revision to the last digit, the nominal pump run and its 20 samples alike.
