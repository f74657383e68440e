# Corner crossings

The sign-off corners tie the process to the supply, the temperature and the passives: slow is ss at 1.71 V and 125 °C with the resistors and capacitors high, and fast is ff at 1.89 V and -40 °C with them low. The specification's ranges also allow the crossings below, so each block's shortest bench is run once at each of them, by hand and outside CI, with `make crossings`. A table written by `make crossings` names the netlists it ran on, and every other figure on this page comes from a hand run on the schematic. The coil's Q follows the metal's temperature, as it does at the sign-off corners.

| Crossing | Process | Supply (V) | Temperature (°C) | Resistors and capacitors | Coil Q |
|---|---|---|---|---|---|
| slow_cold | ss | 1.71 | -40 | high | 10 |
| fast_hot | ff | 1.71 | 125 | low | 8 |
| slow_passives_low | ss | 1.71 | 125 | low | 8 |
| fast_passives_high | ff | 1.89 | -40 | high | 10 |

## Oscillator

The vco bench runs every band at both window ends and at park, the lock point, the start-up gain, the bank's Q, the largest device voltages over a cycle and vctrl's ripple. The window runs from 0.45 V to the lower of vdd - 0.3 V and 1.40 V.

Every band oscillates at every crossing, and the specification's band rows hold with the margins below. Reach is the plan's 25 MHz on each side of park, the start-up gain is the plan's 2.5 (asked at slow with Q = 8), the bank's Q is the bank row's 30 at 2.4 GHz, and the device voltages are held to the 1.95 V to which the kit documents its 1.8 V devices. The figures come from `make crossings` on the extracted bank, with the fixed MIM trimmed to 3.6 by 9 µm (see the design note on the fixed MIM's trim). The figures in brackets are the schematic's, with the fixed MIM at 9 by 9 µm, from an earlier `make crossings` run on older cells.

| Figure | Limit | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| Lowest band (GHz) | at most 2.34 | 2.174 (2.164) | 2.213 (2.214) | 2.216 (2.216) | 2.172 (2.164) |
| Highest band (GHz) | at least 2.46 | 2.648 (2.641) | 2.472 (2.481) | 2.469 (2.473) | 2.656 (2.657) |
| Least overlap (% of a step) | at least 30 | 221 (233) | 303 (315) | 310 (330) | 231 (232) |
| Reach below and above park (MHz) | at least 25 each | 32.7, 40.1 (33.0, 38.7) | 27.1, 26.2 (27.2, 26.0) | 25.6, 27.2 (25.6, 27.1) | 34.8, 39.7 (35.6, 37.6) |
| Start-up gain at park, lock band | at least 2.5 | 3.70 (3.71) | 3.22 (3.24) | 3.43 (3.45) | 3.59 (3.53) |
| Bank's least Q | at least 30 | 67 (75) | 63 (71) | 64 (72) | 85 (99) |
| Largest oxide and drain-source voltage (V) | at most 1.95 | 1.78, 1.52 (1.78, 1.52) | 1.85, 1.46 (1.85, 1.46) | 1.88, 1.54 (1.89, 1.54) | 1.94, 1.46 (1.93, 1.46) |
| vctrl ripple at 2 f0 (mV peak) | | 0.36 (1.06) | 0.68 (1.77) | 0.70 (1.92) | 0.44 (1.15) |

The highest band has its least margin at slow_passives_low, 8.8 MHz on the extracted bank, and 11.8 MHz at fast_hot. There the resistors are low, so the bias sets a tail current of 6.5 mA against 4.4 mA at typical, and the large swing drives the varactors into inversion over more of the cycle at the bottom of the window. These two crossings set the trim. The earlier schematic run gave 13 MHz at slow_passives_low, but a hand run of the vco bench on today's schematic there (`benches/vco.py --corner slow_passives_low`, MIM at 9 by 9 µm) gives 2.4685 GHz, 8.5 MHz of margin, a bank Q of 72, 1.886 V of oxide and 0.85 mV of ripple at 2 f0. The gain at park reaches -147 and -151 MHz/V at the cold crossings, against -107 MHz/V at typical, which the loop's bandwidth rows must accept. The smallest reach is 25.6 MHz below park at slow_passives_low. Note that a loop calibrated hot can only cool, which moves vctrl up and draws on the reach below park.

Against the schematic, the bank's least Q fell by 8 to 14 at every crossing, and the largest oxide voltage at fast_passives_high rose from 1.929 to 1.940 V, 10 mV under the rating. vctrl's capacitance grew by about 157 fF at every crossing, from the varactor well's wiring, which holds about 97 fF to vss and 32 fF to each tank node in the extraction. The ripple at 2 f0 is 0.70 mV at slow_passives_low against 0.85 mV in today's schematic run there, and the larger fall against the bracketed figures comes mostly from the older cells. The largest forward bias rose from 30 to 58 mV to 37 to 66 mV, still far from a junction's turn-on.

<!-- vco crossings: written by benches/crossings.py -->

Hand runs of `python benches/vco.py --corner CORNER --folder FOLDER --bank extracted` on the extracted bank and the schematic of every other cell, one a crossing, made by `make crossings`.

| Figure | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| bench run | passed | passed | passed | passed |
| CPU time (s) | 120 | 88 | 90 | 107 |
| band_low_ghz | 2.17401 | 2.21296 | 2.21629 | 2.17217 |
| band_high_ghz | 2.64777 | 2.47178 | 2.4688 | 2.65601 |
| overlap_pct | 221.489 | 303.194 | 310.23 | 231.384 |
| reversed_steps | 0 | 0 | 0 | 0 |
| reach_below_mhz | 32.7188 | 27.1254 | 25.5787 | 34.8255 |
| reach_above_mhz | 40.0664 | 26.2018 | 27.1976 | 39.6513 |
| gain_mhz_per_v | -146.757 | -85.3286 | -81.4482 | -151.39 |
| vctrl_cap_low_ff | 992.206 | 935.103 | 921.57 | 989.343 |
| vctrl_cap_high_ff | 1618.26 | 1500.46 | 1494.14 | 1626.41 |
| vpark_v | 1.03809 | 0.835696 | 0.877714 | 1.00717 |
| core_current_ma | 3.38915 | 5.913 | 6.50075 | 3.21258 |
| lock_band | 6 | 3 | 3 | 6 |
| lock_vctrl_v | 1.1034 | 0.807648 | 0.814722 | 1.08676 |
| lock_gain_mhz_per_v | -136.066 | -86.0407 | -82.124 | -136.986 |
| lock_offset_v | 0.0653039 | -0.0280484 | -0.0629916 | 0.0795949 |
| startup_gain | 3.69783 | 3.21782 | 3.42703 | 3.59498 |
| startup_gain_min | 3.01422 | 2.70922 | 2.91007 | 2.92292 |
| bank_q_min | 67.2159 | 62.9243 | 64.1957 | 85.4833 |
| peak_min_v | 0.62009 | 0.825792 | 0.909828 | 0.593438 |
| max_oxide_v | 1.77654 | 1.84691 | 1.88223 | 1.94038 |
| max_drain_v | 1.51665 | 1.45609 | 1.54478 | 1.45967 |
| max_junction_v | 1.71208 | 1.71165 | 1.71204 | 1.89166 |
| max_forward_v | 0.0661175 | 0.0371886 | 0.0397713 | 0.0661928 |
| tank_low_v | -0.39116 | -0.482636 | -0.514686 | -0.397385 |
| vctrl_ripple_f0_mv | 0.00514722 | 0.00757925 | 0.0088044 | 0.00492787 |
| vctrl_ripple_2f0_mv | 0.359722 | 0.683499 | 0.699818 | 0.437516 |
| vctrl_ripple_pp_mv | 4.42902 | 4.72247 | 5.27859 | 4.1444 |
| bench_seconds | 119.6 | 87.6 | 89.4 | 105.8 |

<!-- vco crossings: end -->

## Loop model

The model bench was run by hand at the four crossings of `mazik/spice.py` (`python3 benches/model.py --corner CROSSING`, schematic blocks and the loop model, filter R1 20 kΩ, C1 26 pF, C2 MIM 1.27 pF). The three sign-off corners are `signoff sim signoff/mazik.toml model --corner CORNER -j 1` with the same filter. The crossings ran before the bench's oscillator run was trimmed and its on-time run shortened, so their CPU times are higher, and the sign-off corners gave the same figures, to the digits shown, before and after that change. Jitter and supply jitter are estimates from the oscillator's impulse sensitivity and `.noise` at frozen bias points, shaped by the loop.

| Run | Band, lock vctrl (V) | Lock gain (MHz/V) | Bandwidth (MHz) | Phase margin (deg) | Lock time (µs) | Jitter (ps rms) | Supply jitter (ps pk-pk) | Pushing (kHz for 10 mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 7, 0.967 | -99.8 | 2.04 | 59.6 | 15.28 | 0.41 | 0.22 | 15.9 | 284 |
| slow | 2, 0.896 | -95.7 | 1.85 | 59.2 | 15.57 | 1.17 | 0.66 | 48.3 | 244 |
| fast | 11, 1.129 | -99.3 | 2.17 | 58.7 | 15.09 | 1.23 | 1.89 | 134.1 | 268 |
| slow_cold (ss, 1.71 V, -40 °C, passives high) | 5, 1.131 | -121.7 | 2.35 | 56.8 | 16.61 | 7.12 | 9.39 | 675.0 | 314 |
| fast_hot (ff, 1.71 V, 125 °C, passives low) | 3, 0.778 | -79.4 | 1.58 | 58.5 | 15.22 | 10.84 | 10.18 | 736.5 | 323 |
| slow_passives_low (ss, 1.71 V, 125 °C) | 3, 0.746 | -74.0 | 1.51 | 58.1 | 15.26 | 11.16 | 9.87 | 714.7 | 322 |
| fast_passives_high (ff, 1.89 V, -40 °C) | 5, 1.172 | -114.6 | 2.43 | 56.8 | 15.74 | 7.36 | 10.00 | 717.2 | 347 |

Bandwidth, phase margin and lock time hold at every crossing. Jitter and supply jitter do not: at all four crossings the oscillator's supply pushing is 14 times that of the slow corner, and the phase noise through the loop at 1 MHz is about 15 dB worse (-81 to -86 dBc/Hz against -100 to -101 dBc/Hz).

The pushing run was repeated alone at slow and at slow_passives_low with hand-built headers, and gave 48.3 and 714.7 kHz, the same as in the bench runs, so the hand runs of the crossings are not the cause. At slow_passives_low the tank's differential amplitude is 1.00 V against 0.75 V at slow, while vctrl's ripple at 10 MHz is 0.98 mV against 0.64 mV, which accounts for about 100 kHz. Most of the pushing therefore reaches the tank through the core and its tail rather than through vctrl. These rows are not met at the crossings and are listed. The design note on jitter at the crossings has the details.

### Crossings in sign-off

signoff/crossings.toml runs the vco and model benches at slow_cold and slow_passives_low, on the extracted bank and the schematic of every other cell. The figures below come from the recorded runs `signoff sim signoff/crossings.toml BENCH --corner CROSSING -j 1` (`vco_slow_cold`, `model_slow_cold`, `vco_slow_passives_low` and `model_slow_passives_low` in doc/datasheet.md), on the cells with the divider's widened clock couplings, with the CPU time of each run on an 8-core machine shared with other runs.

| Figure | slow_cold | slow_passives_low | Bench |
|---|---|---|---|
| Lowest band (GHz), limit at most 2.34 | 2.173 | 2.215 | vco |
| Highest band (GHz), limit at least 2.46 | 2.646 | 2.468 | vco |
| Least band overlap (%), limit at least 30 | 221.2 | 310.2 | vco |
| Start-up gain, limit at least 2.5 | 3.69 | 3.42 | vco |
| Jitter, estimate (ps rms), limit 1.5 | **7.38, missed** | **10.75, missed** | model |
| Supply jitter, estimate (ps pk-pk), limit 4 | **9.56, missed** | **9.27, missed** | model |
| Cold-start lock (µs), limit 25 | 15.16 | 15.20 | model |
| Bandwidth (MHz), limit 1.4 to 2.8 | 2.47 | 1.60 | model |
| Phase margin (°), limit at least 45 | 50.7 | 54.8 | model |
| Free-running phase noise at 1 MHz (dBc/Hz) | -83.1 | -82.1 | model |
| Slope against the tail current (kHz/µA) | 459.3 | -357.6 | model |
| Pushing, 10 mV at 10 MHz (kHz) | 691.4 | 675.3 | model |
| Tank amplitude at the lock point (V) | 0.721 | 0.993 | model |
| PFD on-time (ps) | 299.9 | 266.7 | model |
| CPU time of the vco run, the model run (s) | 79, 180 | 61, 162 | |

The PFD's reset pull-ups were widened after these runs, and the on-time is now 249.3 ps at slow_cold and 238.1 ps at slow_passives_low in the same bench (the note on the on-time at ss cold).

Both benches run through at both crossings. Jitter and supply jitter are missed there, as in the hand runs above, and both rows stand in signoff/pending. The oscillator's pushing is about nine times that at slow (78.5 kHz), and the magnitude of its slope against the tail current four to six times that at slow (80 kHz/µA). The highest band at slow_passives_low is 7.7 MHz over its row, 1.1 MHz less than before the divider's clock couplings were widened.

## Cold start

`make cold-start-sweep` runs the cold start on the oscillator tables in tests/cases (vco bench deck, schematic, typical, slow and fast), with the filter above, C2 at 2.04 pF and a pump of 109 µA, the charge slope measured at typical. Each corner takes its own bands and 24 placements of 2.4 GHz between the two bands around it, with 8 phases of the div8 count and 16 phases at release, 3200 cases a corner.

| Corner | Lock time (µs) | Median (µs) | Retries | vctrl at lock (V) |
|---|---|---|---|---|
| typical | 13.47 to 16.15 | 14.66 | 0 | 0.861 to 1.105 |
| slow | 13.47 to 16.30 | 14.65 | 0 | 0.699 to 0.993 |
| fast | 13.47 to 16.01 | 14.66 | 0 | 0.971 to 1.183 |

The worst case at each corner releases with the feedback edge about 0.97 of a period ahead, so the loop slips once before it settles. No case needed the retry, and none failed. The sweep takes 22 s of CPU.

## Temperature ramp

`make temperature-ramp` measures the oscillator tables at typical process and 1.71 V at -40, 27 and 125 °C (coil Q 10, 10 and 8), interpolates every band quadratically in temperature, calibrates by the band search, and follows the vctrl that holds 2.4 GHz as the temperature moves in 5 °C steps. Lock holds while that vctrl stays inside the window (0.45 to 1.41 V).

| Calibrated at | Band | Lock holds from | vctrl (V) | Bandwidth (MHz) | Ramp to the other end and back |
|---|---|---|---|---|---|
| -40 °C | 8 | -40 to 50 °C | 0.495 to 1.037 | 1.32 to 2.27 | lock lost at 55 °C, vctrl at the window's bottom |
| 27 °C | 7 | -40 to 77 °C | 0.491 to 1.261 | 1.33 to 2.11 | |
| 125 °C | 3 | 95 to 125 °C | 0.873 to 1.394 | 0.85 to 1.75 | lock lost at 90 °C, vctrl at the window's top |

Lock does not hold over the whole range from either end. The bands fall by 62 to 128 MHz at park between -40 and 125 °C, which is more than one band's whole tuning range (54 to 99 MHz). The design note on the temperature ramp gives the cause. The three oscillator runs take about 310 s of CPU, and the ramp itself under a second.

## Divider, second draw of seeds

The divider bench judges the I/Q and duty rows on 20 fixed seeds. `make divider-second-draw` runs the same bench at typical, slow and fast on a second fixed draw, `signoff sim signoff/mazik.toml divider --seed 31`, into build/divider-seed-31, outside CI. The figures are 3σ about the mean of 20 samples (divider bench, schematic), beside the sign-off seeds.

| Corner | I/Q error, sign-off seeds (°) | I/Q error, seed 31 (°) | Duty, sign-off seeds (%) | Duty, seed 31 (%) |
|---|---|---|---|---|
| typical | -2.09 to 2.23 | -2.24 to 2.28 | 49.14 to 49.81 | 49.08 to 49.87 |
| slow | -2.21 to 2.31 | -2.42 to 2.49 | 49.14 to 50.85 | 49.08 to 50.77 |
| fast | -1.71 to 2.17 | -2.03 to 2.13 | 48.46 to 49.30 | 48.54 to 49.24 |

Both draws hold within the plan's ±2.5° at every corner, the slow corner of seed 31 by 0.01°. The cells before these sizes gave -3.07 to 3.00° at slow on seed 31 against -2.84 to 2.76° on the sign-off seeds. The attempts are in the note on the divider's I/Q margin.
